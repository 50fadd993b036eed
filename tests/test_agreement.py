"""Sizing predictions against the benches, on the schematic at tt, for the reference and the second chip."""

import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from islotune import chip as chipfile
from islotune import measure, render, sizing

from benchrun import simulate


CHIPS = ("ref", "cs47")


def chips(**missed):
    """Both chips as the bench parameter, each named chip marked as a listed miss with its reason."""
    return pytest.mark.parametrize("bench", [
        pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"listed in tests/misses.md: {missed[name]}"))
        if name in missed else name for name in CHIPS], indirect=True)


@pytest.fixture(scope="module")
def bench(request, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    chip = chipfile.load(render.ROOT / "chips" / f"{request.param}.toml")
    steps = sizing.size(chip)
    table = sizing.device_table(chip, steps)
    root = tmp_path_factory.mktemp(f"agreement_{chip.name}")
    runs = {"static": ("static", "tt"), "settle": ("settle", "tt"), "pedestal": ("pedestal", "tt"),
            "droop": ("droop", "tt"), "quiescent_tt": ("quiescent", "tt"),
            "quiescent_least": ("quiescent", steps["predictions"]["least_current_corner"]),
            "reset_slow": ("reset", steps["reset"]["slow_corner"]),
            "reset_charge": ("reset", steps["reset"]["charge_corner"])}

    # VB floats through the track before the measured pulse; read it 1 us into it and 10 ns before its end
    timing = render.bench_timing(chip, steps)
    track = (timing["pulses"][1]["end"] + 1000.0, timing["measured"]["h_rise"] - 10.0)
    drift = "\n".join([f"meas tran vb_early find v(VB) at={track[0]:g}n",
                       f"meas tran vb_late find v(VB) at={track[1]:g}n",
                       f"let drift_mv = 1e3 * (vb_early - vb_late) * {(chip.period - chip.pulse) / (track[1] - track[0]):.9g}",
                       "print drift_mv"])
    runs["drift"] = ("quiescent", steps["reset"]["leaky_corner"], drift)

    def run(item):
        label, (name, corner, *extra) = item
        return label, simulate(root / label, chip, steps, table, name, corner, *extra)

    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = dict(pool.map(run, runs.items()))
    _, _, c, out, divider = measure.read_static(root / "static" / measure.STATIC_FILE)
    figures["static"]["follower_gain"] = np.polyfit(divider, out, 1)[0]
    return steps, figures


# GAIN
@chips()
def test_predicted_gain_error_within_a_quarter_of_the_follower_slope(bench):
    """The prediction is the follower's gm / (gm + g_ds6 + g_ds8), so it is held to the slope of VOUTP - VOUTN
    against the bench's own VA - VB."""
    steps, figures = bench
    predicted = steps["predictions"]["gain_error_pct"]
    measured = 100.0 * (figures["static"]["follower_gain"] - 1.0)
    assert measured < 0.0
    assert 0.8 <= predicted / measured <= 1.25, (predicted, measured)


@chips()
def test_predicted_gain_error_within_a_factor_of_two_of_the_static_bench(bench):
    steps, figures = bench
    predicted = steps["predictions"]["gain_error_pct"]
    measured = figures["static"]["gain_error_pct"]
    assert measured < 0.0
    assert 0.5 <= predicted / measured <= 2.0, (predicted, measured)


@chips()
def test_predicted_intercept_within_a_factor_of_two_of_the_static_intercept(bench):
    steps, figures = bench
    predicted = steps["predictions"]["intercept_mv"]
    measured = figures["static"]["offset_intercept_mv"]
    assert measured > 0.0
    assert 0.5 <= predicted / measured <= 2.0, (predicted, measured)


# RESET
@chips(cs47="the fast mode leaves the slow mode a third of the estimated start")
def test_predicted_reset_residual_bounds_the_bench_within_a_factor_of_2_5(bench):
    """Step 2 predicts the residual at the corner of the largest R_on W, where the bench reads it too.

    The figure is v_start exp(-t / tau) after about six time constants, so a factor of 2.5 holds tau
    within about 15%.
    """
    steps, figures = bench
    predicted = steps["predictions"]["reset_residual_mv"]
    measured = figures["reset_slow"]["vb_residual_mv"]
    assert measured > 0.0
    assert 1.0 <= predicted / measured <= 2.5, (predicted, measured)


@chips(ref="the R fall excursion model reads 2.4 times high")
def test_predicted_excursion_within_a_factor_of_two_at_the_charge_corner(bench):
    """Step 2's excursion of VB when R falls, (q2 + q3) over the VA node, against the reset bench's swing."""
    steps, figures = bench
    predicted = steps["reset"]["excursion_mv"]
    measured = figures["reset_charge"]["vb_injection_mv"]
    assert measured > 0.0
    assert 0.5 <= predicted / measured <= 2.0, (predicted, measured)


# SUPPLY CURRENT
@chips()
def test_predicted_quiescent_current_within_5_percent_at_typical(bench):
    steps, figures = bench
    predicted = steps["predictions"]["quiescent_ua"]
    measured = figures["quiescent_tt"]["iq_ua"]
    assert measured > 0.0
    assert predicted == pytest.approx(measured, rel=0.05, abs=0.0)


@chips()
@pytest.mark.parametrize("run", ["quiescent_least", "drift"])
def test_bias_spread_within_5_percent_of_the_bench_current(bench, run):
    """The branch and both followers draw (k + 2) times the follower current of step 7's spread."""
    steps, figures = bench
    corner = {"quiescent_least": steps["predictions"]["least_current_corner"],
              "drift": steps["reset"]["leaky_corner"]}[run]
    bias = steps["bias"]
    predicted = 1e6 * (bias["ratio"] + 2) * bias["current_spread"][corner]
    assert predicted == pytest.approx(figures[run]["iq_ua"], rel=0.05, abs=0.0), corner


# SETTLING, DRIFT AND HOLD
@chips()
def test_predicted_settling_bounds_the_bench_within_a_factor_of_two(bench):
    """Slew at the least corner current and then ln(100) time constants is an upper estimate."""
    steps, figures = bench
    predicted = steps["predictions"]["settle_ns"]
    measured = figures["settle"]["settle_ns"]
    assert measured > 0.0
    assert 1.0 <= predicted / measured <= 2.0, (predicted, measured)


@chips()
@pytest.mark.parametrize("bench_name, figure", [
    ("drift", "drift_mv"),
    ("pedestal", "pedestal_mv"),
])
def test_prediction_within_a_factor_of_1_5_of_the_bench(bench, bench_name, figure):
    steps, figures = bench
    predicted = steps["predictions"][figure]
    measured = figures[bench_name][figure]
    assert measured > 0.0
    assert 1.0 / 1.5 <= predicted / measured <= 1.5, (predicted, measured)


@chips()
def test_predicted_droop_within_a_factor_of_two_of_the_bench(bench):
    steps, figures = bench
    predicted = steps["predictions"]["droop_mv"]
    measured = figures["droop"]["droop_mv"]
    assert measured > 0.0
    assert 0.5 <= predicted / measured <= 2.0, (predicted, measured)


@chips()
def test_predicted_single_branch_step_within_a_factor_of_two_of_the_bench(bench):
    steps, figures = bench
    predicted = steps["predictions"]["single_pedestal_tt_mv"]
    measured = figures["pedestal"]["branch_step_mv"]
    assert measured > 0.0
    assert 0.5 <= predicted / measured <= 2.0, (predicted, measured)


# RECHARGE
@pytest.mark.parametrize("built", ["extracted_reference", "extracted_second"])
def test_predicted_recharge_within_a_factor_of_two_of_the_extracted_bench(request, built, tmp_path):
    """At tt and 4.5 V on the extracted block, where the VA wiring that the prediction estimates is drawn.

    M1 is sized at the low supply, so at 5.0 V the residual is microvolts and no test of the time
    constant. At 4.5 V the figure is V_IN exp(-t / (R_on C)) after about 12 time constants, so a
    factor of 2 in it holds the recharge time constant within about 6%.
    """
    built = request.getfixturevalue(built)
    figures = simulate(tmp_path / "recharge", built["chip"], built["steps"], built["table"], "recharge", "tt",
                       netlist=built["netlist"].read_text(), vdd=4.5)
    predicted = built["steps"]["predictions"]["recharge_low_tt_mv"]
    assert figures["recharge_mv"] > 0.0
    assert 0.5 <= predicted / figures["recharge_mv"] <= 2.0, (predicted, figures["recharge_mv"])


@chips()
def test_predicted_settling_at_a_tenth_of_the_bias_exceeds_the_pulse(bench):
    steps, _ = bench
    assert steps["predictions"]["settle_tenth_ns"] > 250.0


# LEAST VBUF
def test_predicted_least_vbuf_splits_the_static_bench_at_slow_and_cold(tmp_path):
    """Step 6 gives V_IN + |V_GS| + V_dsat(M8) at ss, -40 C. 0.1 V above it the gain error row holds,
    and 0.15 V below it M8 is in triode and the gain error is past 5%."""
    chip = chipfile.load(render.ROOT / "chips" / "ref.toml")
    steps = sizing.size(chip)
    table = sizing.device_table(chip, steps)
    least = steps["follower"]["least_vbuf"]["ss_cold"]
    assert 4.2 < least < 4.5
    supplies = {"above": round(least + 0.1, 3), "below": round(least - 0.15, 3)}

    def run(label):
        return label, simulate(tmp_path / label, chip, steps, table, "static", "ss_cold", vdd=supplies[label])

    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = dict(pool.map(run, supplies))
    assert abs(figures["above"]["gain_error_pct"]) < 5.0, (supplies, figures["above"]["gain_error_pct"])
    assert abs(figures["below"]["gain_error_pct"]) > 5.0, (supplies, figures["below"]["gain_error_pct"])
