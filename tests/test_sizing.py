import dataclasses
import json
import math

import pytest

from islotune import chip as chipfile
from islotune import cli, devices, sizing


@pytest.fixture(scope="module")
def tables():
    return devices.load()


@pytest.fixture
def reference():
    return chipfile.load("chips/ref.toml")


class _Corners:
    corners = ("tt", "ss_cold")


# WORST CORNER
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_picks_the_greater_and_the_least_in_both_orders(values):
    by_corner = dict(zip(_Corners.corners, values))
    assert sizing._worst(_Corners, by_corner.get) == (2.0, _Corners.corners[values.index(2.0)])
    assert sizing._worst(_Corners, by_corner.get, min) == (1.0, _Corners.corners[values.index(1.0)])


# STEP 1
def test_phase_budget_splits_what_the_gaps_leave(reference):
    phases = sizing.phase_budget(reference)
    assert phases["t_reset"] == phases["t_recharge"] == pytest.approx((250.0 - 15.0) / 2.0)
    with pytest.raises(sizing.SizingError) as error:
        sizing.phase_budget(reference, t_gap=90.0)
    assert error.value.step == 1


# STEPS 2 AND 3
def test_reset_switch_hand_calculation(reference, tables):
    # 117.5 ns / (100 pF * ln(3 * 63.46 mV / 1 mV)) = 223.85 ohm for R_on2 + R_on3
    step = sizing.reset_switches(reference, sizing.phase_budget(reference), tables, 1.0, 1.5)
    assert step["r_sum_max"] == pytest.approx(223.85, rel=1e-3)
    ron_w = tables.ron_w("nfet", "ss_hot", 1.0, 5.0)
    assert step["slow_corner"] == "ss_hot"
    assert step["m3"]["w"] >= ron_w * (1.0 + 1.0 / 1.5) / 223.85
    assert step["m3"]["w"] < ron_w * (1.0 + 1.0 / 1.5) / 223.85 + 0.1
    assert step["m2"]["w"] == pytest.approx(1.5 * step["m3"]["w"], abs=0.1)
    assert step["m2"]["w"] / step["m2"]["nf"] <= sizing.FINGER_MAX
    assert step["residual_mv"] <= 1.0 / sizing.MARGIN * 1.001


def test_track_drift_takes_the_shortest_length_then_the_least_ratio(reference, tables):
    phases = sizing.phase_budget(reference)
    step = sizing.track_drift(reference, phases, tables)
    assert step["drift_mv"] <= step["drift_budget_mv"]
    assert step["leaky_corner"] == "ff_hot"
    earlier = [(length, ratio) for length in sizing.RESET_LENGTHS for ratio in sizing.RESET_RATIOS
               if length < step["l"] or (length == step["l"] and ratio < step["ratio"])]
    assert earlier
    for length, ratio in earlier:
        switch = sizing.reset_switches(reference, phases, tables, length, ratio)
        drift = (tables.ioff("nfet", "ff_hot", length, reference.vin) * switch["m3"]["w"]
                 * (reference.period - reference.pulse) * 1e-9 / 100.5e-12)
        assert 1e3 * drift > step["drift_budget_mv"]


def test_track_drift_fails_with_its_numbers_when_no_length_holds(reference, tables):
    fast = chipfile.parse({**reference.__dict__, "rate": 5.0})
    with pytest.raises(sizing.SizingError) as error:
        sizing.track_drift(fast, sizing.phase_budget(fast), tables)
    assert error.value.step == 3
    assert "L 2 with k 3" in str(error.value)


# STEP 4
def test_recharge_switch_hand_calculation(reference, tables):
    # 117.5 ns / ((100 * 4 / 104 pF + 0.3 pF) * ln(3 * 3.3 V / 1 mV))
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference), tables)
    c_series = 400.0 / 104.0 * 1e-12 + 0.3e-12
    assert step["r_on_max"] == pytest.approx(117.5e-9 / (c_series * math.log(9900.0)), rel=1e-6)
    assert step["r_on"] <= step["r_on_max"]
    assert step["inverter"]["n"]["w"] >= sizing.WIDTH_MIN


# STEP 5
def test_hold_meets_droop_and_pedestal_with_margin(reference, tables):
    follower = sizing.follower_bias(reference, tables)
    step = sizing.hold(reference, sizing.phase_budget(reference), tables, follower)
    assert step["droop_mv"] <= 2.0 / sizing.MARGIN
    assert step["pedestal_mv"] <= 5.0 / sizing.MARGIN
    assert step["single_pedestal_mv"] <= 5.0
    assert step["r_on"] * (step["c_hold"] + step["c_gate"]) <= 0.1 * reference.pulse * 1e-9
    # gmin alone puts 1.7 pA on a node 1.7 V below its well
    assert step["i_leak"] >= 1.7e-12


def test_hold_fails_when_no_switch_settles_its_gate(reference, tables):
    short = chipfile.parse({**reference.__dict__, "pulse": 20.0})
    follower = sizing.follower_bias(reference, tables)
    with pytest.raises(sizing.SizingError) as error:
        sizing.hold(short, {"t_gap": 1.0, "t_reset": 8.0, "t_recharge": 8.0}, tables, follower)
    assert error.value.step == 5


# STEP 6
# The chip checks refuse every vbuf but the sign-off supply, so the headroom cases are built as a
# Chip directly and held against the step alone.
def test_follower_bandwidth_hand_calculation(reference, tables):
    step = sizing.follower_bias(reference, tables)
    # 3 ln(100) / (2 pi 250 ns) = 8.795 MHz into 1.2 pF
    assert step["f3db"] == pytest.approx(8.795e6, rel=1e-3)
    assert step["gm_needed"] == pytest.approx(2.0 * math.pi * 8.795e6 * 1.2e-12, rel=1e-3)
    assert step["current"] * step["gm_over_i"] >= step["gm_needed"]
    assert step["gm_over_i"] >= sizing.FOLLOWER_GM_OVER_I


def test_follower_headroom_fails_the_step_with_its_corner(reference, tables):
    low = dataclasses.replace(reference, vbuf=4.6)
    with pytest.raises(sizing.SizingError) as error:
        sizing.follower_bias(low, tables)
    assert error.value.step == 6
    assert "ss_cold" in str(error.value)


def test_follower_headroom_just_holds_and_just_fails(reference, tables):
    step = sizing.follower_bias(reference, tables)
    need = reference.vbuf - step["headroom_v"]
    sizing.follower_bias(dataclasses.replace(reference, vbuf=need * 1.2), tables)
    with pytest.raises(sizing.SizingError):
        sizing.follower_bias(dataclasses.replace(reference, vbuf=need + 0.01), tables)


# STEP 7
def test_bias_branch_gives_the_follower_current_at_typical(reference, tables):
    follower = sizing.follower_bias(reference, tables)
    bias = sizing.bias_branch(reference, follower, tables)
    resistance = bias["segments"] * bias["segment_l"] * tables.res_sheet("tt")
    assert (reference.vbuf - bias["vsg"]) / resistance / bias["ratio"] == pytest.approx(follower["current"], rel=0.01)
    assert bias["current_spread"]["tt"] == pytest.approx(follower["current"], rel=0.02)
    assert bias["segment_l"] <= sizing.RES_SEGMENT_MAX


# STEP 8
def test_predictions_at_a_tenth_of_the_bias_exceed_the_pulse(reference, tables):
    predicted = sizing.size(reference, tables)["predictions"]
    assert predicted["settle_ns"] < reference.pulse < predicted["settle_tenth_ns"]
    assert predicted["quiescent_ua"] < 100.0


# COMMAND
def test_size_command_writes_every_step(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["size", "chips/ref.toml"]) == 0
    record = json.loads((tmp_path / "build" / "ref" / "sizing.json").read_text())
    assert [entry["step"] for entry in record["steps"]] == list(range(1, 9))
    for entry in record["steps"]:
        assert entry["equation"] and entry["inputs"] and entry["result"]
    assert record["devices"]["devices"]["M3"]["w"] == record["steps"][2]["result"]["m3"]["w"]


def test_failed_step_keeps_the_earlier_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    earlier = tmp_path / "build" / "ref"
    earlier.mkdir(parents=True)
    (earlier / "sizing.json").write_text("earlier build\n")
    slow = tmp_path / "ref.toml"
    slow.write_text(open("chips/ref.toml").read().replace("rate = 50.0", "rate = 5.0"))
    assert cli.main(["build", str(slow)]) == 3
    assert "step 3" in capsys.readouterr().err
    assert (earlier / "sizing.json").read_text() == "earlier build\n"
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]


def test_missing_device_tables_stop_the_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(devices, "TABLE_FILE", tmp_path / "none.json")
    assert cli.main(["size", "chips/ref.toml"]) == 4
    assert "make tables" in capsys.readouterr().err
    assert not (tmp_path / "build" / "ref").exists()


def test_failed_extraction_puts_the_earlier_build_back(tmp_path, monkeypatch, capsys):
    from islotune import layout, parasitics

    def no_layout(chip, steps, table, folder):
        (folder / f"dacea_{chip.name}.gds").write_text("new layout\n")

    def failing(chip, folder, root=None):
        raise parasitics.ParasiticsError("signoff extract failed (exit 1)")

    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(layout, "build", no_layout)
    monkeypatch.setattr(parasitics, "report", failing)
    earlier = tmp_path / "build" / "ref"
    earlier.mkdir(parents=True)
    (earlier / "sizing.json").write_text("earlier build\n")
    assert cli.main(["build", "chips/ref.toml"]) == 4
    assert "signoff extract failed" in capsys.readouterr().err
    assert (earlier / "sizing.json").read_text() == "earlier build\n"
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]
