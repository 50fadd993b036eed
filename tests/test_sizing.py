import json
import math

import pytest

from islotune import chip as chipfile
from islotune import cli, sizing


@pytest.fixture
def reference():
    return chipfile.load("chips/ref.toml")


def test_phase_budget_splits_what_the_gaps_leave(reference):
    phases = sizing.phase_budget(reference)
    assert phases["t_reset"] == phases["t_recharge"] == pytest.approx((250.0 - 15.0) / 2.0)
    with pytest.raises(sizing.SizingError) as error:
        sizing.phase_budget(reference, t_gap=90.0)
    assert error.value.step == 1


def test_reset_switch_hand_calculation(reference):
    # 117.5 ns / (2 * 100 pF * ln(3 * 63.46 mV / 1 mV)) = 111.9 ohm at L = 0.5
    step = sizing.reset_switches(reference, sizing.phase_budget(reference), 0.5)
    assert step["r_on_max"] == pytest.approx(111.93, rel=1e-3)
    assert step["w"] >= 2347.0 / 111.93
    assert step["w"] / step["nf"] <= sizing.FINGER_MAX
    assert step["residual_mv"] <= 1.0 / sizing.MARGIN * 1.001


def test_track_drift_takes_the_shortest_length_that_holds(reference):
    phases = sizing.phase_budget(reference)
    step = sizing.track_drift(reference, phases)
    assert step["drift_mv"] <= step["drift_budget_mv"]
    shorter = [length for length in sorted(sizing.NFET_IOFF) if length < step["l"]]
    for length in shorter:
        switch = sizing.reset_switches(reference, phases, length)
        drift = sizing.NFET_IOFF[length] * switch["w"] * (reference.period - reference.pulse) * 1e-9 / (100.5e-12)
        assert 1e3 * drift > step["drift_budget_mv"]


def test_recharge_switch_hand_calculation(reference):
    # 117.5 ns / ((100 * 4 / 104 pF + 0.3 pF) * ln(3 * 3.3 V / 1 mV))
    step = sizing.recharge_switch(reference, sizing.phase_budget(reference))
    c_series = 400.0 / 104.0 * 1e-12 + 0.3e-12
    assert step["r_on_max"] == pytest.approx(117.5e-9 / (c_series * math.log(9900.0)), rel=1e-6)


def test_hold_meets_droop_and_pedestal_with_margin(reference):
    step = sizing.hold(reference, sizing.phase_budget(reference))
    assert step["droop_mv"] <= 2.0 / sizing.MARGIN
    assert step["pedestal_mv"] <= 5.0 / sizing.MARGIN


def test_follower_headroom_fails_the_step_with_its_numbers(reference):
    low = chipfile.parse({**reference.__dict__, "vbuf": 4.6})
    with pytest.raises(sizing.SizingError) as error:
        sizing.follower_bias(low)
    assert error.value.step == 6
    assert "4.661" in str(error.value)


def test_follower_prediction_at_a_tenth_exceeds_the_pulse(reference):
    step = sizing.follower_bias(reference)
    assert step["settle_ns"] < reference.pulse < step["settle_tenth_ns"]


def test_bias_branch_gives_the_follower_current_at_typical(reference):
    follower = sizing.follower_bias(reference)
    bias = sizing.bias_branch(reference, follower)
    current = (reference.vbuf - sizing.MIRROR_VSG) / (bias["segments"] * bias["segment_l"] * sizing.RES_PER_UM)
    assert current / bias["ratio"] == pytest.approx(follower["current"], rel=0.01)
    assert bias["segment_l"] <= sizing.RES_SEGMENT_MAX


def test_size_command_writes_sizing_json(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["size", "chips/ref.toml"]) == 0
    record = json.loads((tmp_path / "build" / "ref" / "sizing.json").read_text())
    assert set(record["steps"]) >= {"phases", "reset", "recharge", "hold", "follower", "bias", "predictions"}


def test_failed_step_keeps_the_earlier_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    earlier = tmp_path / "build" / "ref"
    earlier.mkdir(parents=True)
    (earlier / "sizing.json").write_text("earlier build\n")
    low = tmp_path / "ref.toml"
    low.write_text(open("chips/ref.toml").read().replace("vbuf = 5.0", "vbuf = 4.6"))
    assert cli.main(["build", str(low)]) == 3
    assert "step 6" in capsys.readouterr().err
    assert (earlier / "sizing.json").read_text() == "earlier build\n"
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["ref"]
