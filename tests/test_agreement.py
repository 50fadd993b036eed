"""Sizing predictions against the benches, on the schematic at tt."""

import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from islotune import chip as chipfile
from islotune import render, sizing

from benchrun import simulate


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    chip = chipfile.load(render.ROOT / "chips" / "ref.toml")
    steps = sizing.size(chip)
    table = sizing.device_table(chip, steps)
    root = tmp_path_factory.mktemp("agreement")
    names = ("static", "settle", "pedestal", "droop")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda name: simulate(root / name, chip, steps, table, name), names)
        figures = dict(zip(names, results))
        # VB floats through the track before the measured pulse; read it 1 us into it and 10 ns before its end
        timing = render.bench_timing(chip, steps)
        track = (timing["pulses"][1]["end"] + 1000.0, timing["measured"]["h_rise"] - 10.0)
        extra = "\n".join([f"meas tran vb_early find v(VB) at={track[0]:g}n",
                           f"meas tran vb_late find v(VB) at={track[1]:g}n",
                           f"let drift_mv = 1e3 * (vb_early - vb_late) * {(chip.period - chip.pulse) / (track[1] - track[0]):.9g}",
                           "print drift_mv"])
        figures["drift"] = simulate(root / "drift", chip, steps, table, "quiescent", "ff_hot", extra)
    return steps["predictions"], figures


# GAIN
def test_predicted_gain_within_two_percent_of_the_static_slope(bench):
    predicted, figures = bench
    slope = 1.0 + figures["static"]["gain_error_pct"] / 100.0
    assert abs(predicted["gain"] - slope) <= 0.02, (predicted["gain"], slope)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md: the half-split injection model reads 2.6 times high")
def test_predicted_intercept_within_a_factor_of_two_of_the_static_intercept(bench):
    predicted, figures = bench
    measured = figures["static"]["offset_intercept_mv"]
    assert measured > 0.0
    assert 0.5 <= predicted["intercept_mv"] / measured <= 2.0, (predicted["intercept_mv"], measured)


# SETTLING, DRIFT AND HOLD
@pytest.mark.parametrize("bench_name, figure, factor", [
    ("settle", "settle_ns", 2.5),
    ("drift", "drift_mv", 3.0),
    ("pedestal", "pedestal_mv", 3.0),
    ("droop", "droop_mv", 3.0),
])
def test_prediction_within_the_stated_factor_of_the_bench(bench, bench_name, figure, factor):
    predicted, figures = bench
    measured = figures[bench_name][figure]
    assert measured > 0.0
    assert 1.0 / factor <= predicted[figure] / measured <= factor, (predicted[figure], measured)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md: each output moves about twice the first model's step")
def test_predicted_single_branch_step_within_a_factor_of_two_of_the_bench(bench):
    predicted, figures = bench
    measured = figures["pedestal"]["branch_step_mv"]
    assert measured > 0.0
    assert 0.5 <= predicted["single_pedestal_tt_mv"] / measured <= 2.0, (predicted["single_pedestal_tt_mv"], measured)


# RECHARGE
def test_predicted_recharge_within_a_factor_of_two_of_the_extracted_bench(extracted_reference, tmp_path):
    """At tt on the extracted block, where the VA wiring that the prediction estimates is drawn.

    The figure is V_IN exp(-t / (R_on C)) after about 13 time constants, so a factor of 2 in it holds
    the recharge time constant within about 5%.
    """
    built = extracted_reference
    figures = simulate(tmp_path / "recharge", built["chip"], built["steps"], built["table"], "recharge", "tt",
                       netlist=built["netlist"].read_text())
    predicted = built["steps"]["predictions"]["recharge_tt_mv"]
    assert figures["recharge_mv"] > 0.0
    assert 0.5 <= predicted / figures["recharge_mv"] <= 2.0, (predicted, figures["recharge_mv"])


def test_predicted_settling_at_a_tenth_of_the_bias_exceeds_the_pulse(bench):
    predicted, _ = bench
    assert predicted["settle_tenth_ns"] > 250.0
