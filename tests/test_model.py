"""The behavioural model, its parameter writer and its comparison, without the transistor block."""

import dataclasses
import json
import re
import shutil

import pytest

from islotune import equations, measure, model, render, sizing

from benchrun import bench_points, bounded, check_limit

CHIPS = ("ref", "cs47")
HAND_TOLERANCE = 0.005    # of the hand value
# A track of 1.75 us instead of the chip's 19.75 us keeps the gmin and M3 leakage off VB under 0.1 mV.
SHORT_RATE = 500.0        # kHz


# COMPILE AND LOAD
def test_openvaf_compiles_the_model(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    library = model.compile_model(target=tmp_path / "dacea_divider.osdi")
    assert library.stat().st_size > 0


def test_two_pulses_of_the_model_give_equation_1_through_its_gain_and_offset(tmp_path, sized_reference):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    chip, steps, table = sized_reference
    cards, _ = model.read_cards(render.ROOT / "models" / "dacea_ref.model", "dacea_ref")
    parameters = {**cards["tt"], "q_reset_b": 0.0, "i_droop": 0.0}
    short = dataclasses.replace(chip, rate=SHORT_RATE)
    parameter_file = tmp_path / "hand.model"
    parameter_file.write_text(model.parameter_text(short, [{"name": "tt", "figures": [], "static_mv": 0.0,
                                                            "parameters": parameters}],
                                                   {"sizing": "test", "run": "test", "commit": "test", "verdict": "test"}))
    osdi = model.compile_model(target=tmp_path / "dacea_divider.osdi")

    # one warm-up pulse and one measured pulse, both with the actuator at actuator_max
    levels = dict(levels=(model.STEP_COUNT,), warm_up=1, warm_up_level=model.STEP_COUNT)
    text = model.staircase(short, steps, table, **levels)
    deck = model.model_deck(text, short, "tt", parameter_file, osdi)
    points = bench_points(deck)
    folder = model.prepare(tmp_path / "run", bounded(deck, points))
    printed, _ = model.Cores(jobs=1).run(folder)
    check_limit(printed, folder / "run.sp", points)
    timing = model.staircase_timing(short, steps, **levels)
    wave = measure.read_wave(folder / model.WAVE)
    samples, _ = model.sampled(wave, timing, 1.0)

    hand = (parameters["gain"] * equations.divider_difference(chip.vin, chip.cs, chip.actuator_max,
                                                              1e12 * parameters["c_p"])
            + parameters["offset_a"] - parameters["offset_b"])
    assert samples[0] == pytest.approx(hand, rel=HAND_TOLERANCE)


# PARAMETER WRITER INPUTS
def _run_folder(root, chip, skip=None):
    """A run folder with a row of every kind at every corner and each corner's static transfer."""
    spec = root / "spec"
    spec.mkdir(parents=True)
    lines = [",".join(model.VALUES_COLUMNS)]
    for corner in model.CORNERS:
        for row, (_, _, unit) in model.ROWS.items():
            if (row, corner) != skip:
                lines.append(f"{row},{corner},1.0,{unit},layout")
        folder = spec / "static" / corner
        folder.mkdir(parents=True)
        points = equations.actuator_points(chip.actuator_min, chip.actuator_max)
        text = [f"vin {chip.vin:g}", f"cs {1e-12 * chip.cs:.9g}", f"count {len(points)}"]
        text += [f"point {1e-12 * c:.9g} {0.03 * index:.6g} {0.031 * index:.6g}" for index, c in enumerate(points)]
        (folder / measure.STATIC_FILE).write_text("\n".join(text) + "\n")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (root / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {"spec": {"status": "pass"}}}))
    return root


@pytest.fixture
def inputs(tmp_path, sized_reference):
    chip, steps, table = sized_reference
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps({"chip": chip.__dict__, "steps": sizing.record(chip, steps), "devices": table},
                                      default=float))
    return chip, sizing_path, tmp_path


def _write(chip, run, sizing_path, tmp_path):
    return model.write_parameters(render.ROOT / "chips" / f"{chip.name}.toml", run, sizing_path,
                                  out=tmp_path / "out.model", commit="test", jobs=1)


def test_writer_fails_on_a_missing_values_file(inputs):
    chip, sizing_path, tmp_path = inputs
    run = _run_folder(tmp_path / "run", chip)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(model.ModelError, match=r"values\.csv: missing"):
        _write(chip, run, sizing_path, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nreset,tt,1.0\n", "header"),
    ("row,where,value,unit,netlist\nreset,tt,one,mV,layout\n", "not a number"),
    ("row,where,value,unit,netlist\nreset,tt,nan,mV,layout\n", "not finite"),
    ("row,where,value,unit,netlist\nreset,tt,1.0,mV\n", "columns"),
    ("", "header"),
], ids=["header", "word", "nan", "short", "empty"])
def test_writer_fails_on_a_garbled_values_file(inputs, text, message):
    chip, sizing_path, tmp_path = inputs
    run = _run_folder(tmp_path / "run", chip)
    (run / "spec" / "values.csv").write_text(text)
    with pytest.raises(model.ModelError, match=message):
        _write(chip, run, sizing_path, tmp_path)


@pytest.mark.parametrize("row", list(model.ROWS))
def test_writer_fails_on_a_row_that_the_run_lacks(inputs, row):
    chip, sizing_path, tmp_path = inputs
    run = _run_folder(tmp_path / "run", chip, skip=(row, "ff_hot"))
    with pytest.raises(model.ModelError, match=rf"no {row} row at ff_hot"):
        _write(chip, run, sizing_path, tmp_path)


def test_writer_fails_on_a_missing_static_transfer(inputs):
    chip, sizing_path, tmp_path = inputs
    run = _run_folder(tmp_path / "run", chip)
    (run / "spec" / "static" / "ss_cold" / measure.STATIC_FILE).unlink()
    with pytest.raises(model.ModelError, match=r"ss_cold/static\.txt: missing"):
        _write(chip, run, sizing_path, tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("count 8", "count 9"), "point lines for a count"),
    (lambda text: text.replace("point 5e-13 0 0", "point 5e-13 zero 0"), "not a number"),
    (lambda text: text.replace("vin 3.3\n", ""), "no vin line"),
], ids=["count", "word", "vin"])
def test_writer_fails_on_a_garbled_static_transfer(inputs, edit, message):
    chip, sizing_path, tmp_path = inputs
    run = _run_folder(tmp_path / "run", chip)
    path = run / "spec" / "static" / "tt" / measure.STATIC_FILE
    path.write_text(edit(path.read_text()))
    with pytest.raises(model.ModelError, match=message):
        _write(chip, run, sizing_path, tmp_path)


def test_writer_fails_on_a_sizing_of_another_chip(inputs):
    chip, sizing_path, tmp_path = inputs
    run = _run_folder(tmp_path / "run", chip)
    data = json.loads(sizing_path.read_text())
    data["chip"]["cs"] = 47.0
    sizing_path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="sized cs"):
        _write(chip, run, sizing_path, tmp_path)


# COMPARISON
FULL_SCALE = 0.1          # V


def _compare(errors_pct=(0.0, 0.0), ratios=(1.0, 1.0)):
    transistor = ([0.05, 0.06], [60.0, 60.0])
    model_ = ([value + 0.01 * error * FULL_SCALE for value, error in zip(transistor[0], errors_pct)],
              [60.0 * ratio for ratio in ratios])
    return model.compare(transistor, model_, FULL_SCALE)


@pytest.mark.parametrize("error, passes", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_sample_error_at_the_tolerance(error, passes):
    result = _compare(errors_pct=(0.2, error))
    assert result["samples_pass"] is passes
    assert result["settling_pass"]


@pytest.mark.parametrize("ratio, passes", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_settling_ratio_at_the_tolerance(ratio, passes):
    result = _compare(ratios=(1.05, ratio))
    assert result["settling_pass"] is passes
    assert result["samples_pass"]


@pytest.mark.parametrize("errors, pulse", [((0.5, -0.8), 2), ((-0.8, 0.5), 1)])
def test_worst_sample_in_both_orders(errors, pulse):
    result = _compare(errors_pct=errors)
    assert result["worst_error_pct"] == pytest.approx(-0.8)
    assert result["worst_error_pulse"] == pulse


@pytest.mark.parametrize("ratios, pulse", [((1.1, 0.85), 2), ((0.85, 1.1), 1)])
def test_worst_settling_ratio_in_both_orders(ratios, pulse):
    result = _compare(ratios=ratios)
    assert result["worst_ratio"] == pytest.approx(0.85)
    assert result["worst_ratio_pulse"] == pulse


def test_comparison_refuses_views_of_different_lengths():
    with pytest.raises(model.ModelError, match="numbers of pulses"):
        model.compare(([0.05], [60.0]), ([0.05, 0.06], [60.0, 60.0]), FULL_SCALE)


def test_settling_of_a_run_that_needs_none_counts_only_as_none():
    result = model.compare(([0.05], [0.0]), ([0.05], [0.0]), FULL_SCALE)
    assert result["ratios"] == [1.0]
    assert not model.compare(([0.05], [0.0]), ([0.05], [1.0]), FULL_SCALE)["settling_pass"]


def test_staircase_moves_the_actuator_in_the_middle_of_each_reset(sized_reference):
    chip, steps, table = sized_reference
    timing = model.staircase_timing(chip, steps)
    points = timing["stairs"]["points"]
    measured = timing["pulses"][2:]
    assert points[0] == (0.0, model.WARM_UP_LEVEL)
    levels = [points[0][1]] + [level for _, level in points[2::2]]
    assert levels == [model.WARM_UP_LEVEL] + list(model.LEVELS)
    for (start, _), pulse in zip(points[1::2], measured):
        assert pulse["r_rise"] < start < start + render.EDGE < pulse["r_fall"]
    assert timing["samples"][-1] == timing["whole"]["end"]


# RECORDED CHECK
# A chip and corner that missed a tolerance in doc/model.md is listed here with its reason, as a strict xfail.
MISSES = {}
ROW = re.compile(r"^\| (\w+) \| ([-+0-9.]+)% FS \| \d+ \| ([0-9.]+) \| \d+ \| (pass|listed miss) \|$", re.MULTILINE)
SECTION = re.compile(r"<!-- chip (\S+) -->\n(.*?)<!-- end \1 -->", re.DOTALL)


def _recorded():
    if not model.NOTE.exists():
        pytest.fail(f"{model.NOTE} is missing; run make model-check")
    return {chip: {corner: (float(error), float(ratio)) for corner, error, ratio, _ in ROW.findall(text)}
            for chip, text in SECTION.findall(model.NOTE.read_text())}


@pytest.mark.parametrize("chip, corner", [
    pytest.param(chip, corner, marks=pytest.mark.xfail(strict=True, reason=MISSES[(chip, corner)]))
    if (chip, corner) in MISSES else (chip, corner)
    for chip in CHIPS for corner in model.CHECK_CORNERS])
def test_recorded_check_holds_its_tolerances(chip, corner):
    recorded = _recorded()
    assert corner in recorded.get(chip, {}), f"doc/model.md holds no check of {chip} at {corner}"
    error, ratio = recorded[chip][corner]
    assert abs(error) <= 100.0 * model.SAMPLE_TOLERANCE
    assert abs(ratio - 1.0) <= model.SETTLE_TOLERANCE


# CHECK EXIT STATUS
def _record(samples_pass, settling_pass):
    result = {"corner": "tt", "worst_error_pct": 0.5, "worst_ratio": 1.1, "samples_pass": samples_pass,
              "settling_pass": settling_pass}
    return {"chip": "ref", "results": [result, {**result, "corner": "ff_hot", "samples_pass": True,
                                                "settling_pass": True}]}


@pytest.mark.parametrize("samples_pass, settling_pass, status", [(True, True, 0), (False, True, 1), (True, False, 1)])
def test_check_command_fails_on_a_missed_tolerance(monkeypatch, capsys, samples_pass, settling_pass, status):
    seen = {}

    def fake_check(chip, corners, cores, jobs, note):
        seen["note"] = note
        return _record(samples_pass, settling_pass)

    monkeypatch.setattr(model, "check", fake_check)
    assert model.main(["check", "chips/ref.toml", "--no-note"]) == status
    assert seen["note"] is None
    assert ("MISSED" in capsys.readouterr().out) == (status == 1)
