import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from islotune import measure, render

ROOT = render.ROOT
CASES = ROOT / "tests" / "cases"

# 1% of the span of the settle cases, 100 mV after the step up less 20 mV after the step down
BAND_MV = 0.01 * (100.0 - 20.0)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def _run(capsys, bench, folder):
    status = measure.main([bench, "--dir", str(folder)])
    printed = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", printed.out)}
    return status, figures, printed


def _copy(case, tmp_path):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


# STATIC FIGURES
def test_case_files_follow_the_formulas_the_tests_state():
    c = 0.5e-12 * np.arange(1, 9)
    line = measure.read_static(CASES / "static_line" / "static.txt")
    assert np.allclose(line[2], c, rtol=0, atol=1e-20)
    assert np.allclose(line[3], 0.98 * 3.3 * c / (100e-12 + c) + 1.2e-3, rtol=0, atol=1e-10)
    assert np.allclose(line[4], 3.3 * c / (100e-12 + c) + 1.5e-3, rtol=0, atol=1e-10)
    for case, bow in (("static_bow", 1.0e-4), ("static_bow_over", 1.53e-4), ("static_bow_under", 1.47e-4)):
        _, _, _, out, divider = measure.read_static(CASES / case / "static.txt")
        index = np.arange(8)
        assert np.allclose(out, 0.02 + 0.015 * index + bow * (index - 3.5) ** 2, rtol=0, atol=1e-12)
        assert np.allclose(divider - out, 0.5e-3, rtol=0, atol=1e-12)


def test_straight_line_of_slope_0_98_gives_minus_2_percent(capsys):
    status, figures, _ = _run(capsys, "static", CASES / "static_line")
    assert status == 0
    assert figures["gain_error_pct"] == pytest.approx(-2.00, abs=1e-4)
    assert figures["offset_intercept_mv"] == pytest.approx(1.2, abs=1e-4)
    assert figures["divider_intercept_mv"] == pytest.approx(1.5, abs=1e-4)


def test_bow_gives_its_nonlinearity(capsys):
    # The line through a symmetric bow d (i - 3.5)^2 over i = 0..7 is flat at its mean 42 d / 8 = 5.25 d,
    # so the ends miss it by 12.25 d - 5.25 d = 7 d, on a span of 7 * 15 mV.
    status, figures, _ = _run(capsys, "static", CASES / "static_bow")
    assert status == 0
    assert figures["nonlinearity_pct"] == pytest.approx(100.0 * 7 * 1e-4 / (7 * 0.015), rel=1e-5)


@pytest.mark.parametrize("case, bow, above", [("static_bow_over", 1.53e-4, True), ("static_bow_under", 1.47e-4, False)])
def test_nonlinearity_just_past_and_just_under_1_percent(capsys, case, bow, above):
    status, figures, _ = _run(capsys, "static", CASES / case)
    assert status == 0
    assert figures["nonlinearity_pct"] == pytest.approx(100.0 * 7 * bow / (7 * 0.015), rel=1e-5)
    assert (figures["nonlinearity_pct"] > 1.0) == above


def test_gain_error_is_taken_against_equation_1_not_against_c(capsys):
    # Against C the straight line of the case would show the curvature of equation (1), 0.49%.
    _, figures, _ = _run(capsys, "static", CASES / "static_line")
    assert figures["nonlinearity_pct"] == pytest.approx(0.49, abs=0.005)


# SETTLING
def test_settling_counts_the_last_exit_from_the_band(capsys):
    # Out of the band at 180 ns by 2 mV, back at the final value at 200 ns, linear in between.
    status, figures, _ = _run(capsys, "settle", CASES / "settle_up_late")
    assert status == 0
    late = 180.0 + 20.0 * (2.0 - BAND_MV) / 2.0
    first_entry = 50.0 + 50.0 * (5.0 - BAND_MV) / (5.0 - 0.5)
    assert figures["settle_up_ns"] == pytest.approx(late, rel=1e-5)
    assert abs(figures["settle_up_ns"] - first_entry) > 50.0


@pytest.mark.parametrize("case, worse", [("settle_up_late", "up"), ("settle_down_late", "down")])
def test_settling_prints_the_worse_direction_in_either_order(capsys, case, worse):
    status, figures, _ = _run(capsys, "settle", CASES / case)
    better = {"up": "down", "down": "up"}[worse]
    assert status == 0
    assert figures[f"settle_{worse}_ns"] == pytest.approx(180.0 + 20.0 * (2.0 - BAND_MV) / 2.0, rel=1e-5)
    assert figures[f"settle_{better}_ns"] == pytest.approx(40.0 + 20.0 * (2.0 - BAND_MV) / 1.5, rel=1e-5)
    assert figures["settle_ns"] == figures[f"settle_{worse}_ns"]


def test_settling_band_is_1_percent_of_the_run_s_own_span(capsys, monkeypatch):
    # A full scale doubled in the equation module once widened the band to 2% and passed sign-off.
    _, figures, _ = _run(capsys, "settle", CASES / "settle_up_late")
    monkeypatch.setattr(measure.equations, "full_scale", lambda *arguments, **keywords: 1.0)
    _, planted, _ = _run(capsys, "settle", CASES / "settle_up_late")
    assert figures["settle_span_mv"] == pytest.approx(80.0, rel=1e-9)
    assert planted == figures


@pytest.mark.parametrize("up, down", [(0.02, 0.1), (0.06, 0.06)], ids=["swapped", "flat"])
def test_settling_refuses_a_span_that_does_not_rise(capsys, tmp_path, up, down):
    folder = _copy("settle_up_late", tmp_path)
    path = folder / "settle_wave.txt"
    text = path.read_text().replace(" 3e-06  0.1 ", f" 3e-06  {up:g} ").replace(" 6e-06  0.02 ", f" 6e-06  {down:g} ")
    assert text.count(f" 3e-06  {up:g} ") == text.count(f" 6e-06  {down:g} ") == 1
    path.write_text(text)
    status, figures, printed = _run(capsys, "settle", folder)
    assert status != 0 and not figures and not printed.out
    assert "is not above" in printed.err


def test_settling_inside_the_band_from_the_start_is_zero():
    time = np.array([0.0, 1e-6, 2e-6])
    assert measure.settle_time(time, np.array([1.0, 1.0, 1.0]), 0.5e-6, 2e-6, 1e-3) == 0.0


def test_settling_needs_a_wave_from_h_fall_to_the_sampling_instant():
    time = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(measure.DataError):
        measure.settle_time(time, np.zeros(3), 0.5e-6, 3e-6, 1e-3)


# BROKEN INPUTS
def _broken_static(tmp_path, edit):
    folder = _copy("static_line", tmp_path)
    path = folder / "static.txt"
    path.write_text(edit(path.read_text()))
    return folder


STATIC_BREAKS = {
    "garbled": (lambda text: text.replace("0.04899310345", "0.0489x9310345"), "static.txt:6"),
    "nan": (lambda text: text.replace("0.06461176471", "nan"), "static.txt:7"),
    "too_few": (lambda text: "vin 3.3\ncs 1e-10\ncount 2\npoint 5e-13 0.017 0.018\npoint 1e-12 0.033 0.034\n",
                "count 2"),
    "short_of_count": (lambda text: text.rsplit("point", 1)[0], "7 point lines"),
    "falling_c": (lambda text: text.replace("point 2e-12", "point 1.2e-12"), "static.txt:7"),
    "no_vin": (lambda text: text.replace("vin 3.3\n", ""), "no vin"),
    "empty": (lambda text: "", "empty"),
    "missing_column": (lambda text: text.replace(" 0.1284230769", ""), "static.txt:11"),
}


@pytest.mark.parametrize("name", STATIC_BREAKS)
def test_broken_static_data_fails_naming_the_file(capsys, tmp_path, name):
    edit, words = STATIC_BREAKS[name]
    status, figures, printed = _run(capsys, "static", _broken_static(tmp_path, edit))
    assert status != 0
    assert not figures and not printed.out
    assert "static.txt" in printed.err and words in printed.err


def _line_points():
    return [line.split()[1:] for line in (CASES / "static_line" / "static.txt").read_text().splitlines()
            if line.startswith("point")]


def _static(tmp_path, vin="3.3", cs="1e-10", points=None):
    """A static.txt of the given words, by default with the points of static_line."""
    points = _line_points() if points is None else points
    folder = tmp_path / "static"
    folder.mkdir(parents=True)
    lines = [f"vin {vin}", f"cs {cs}", f"count {len(points)}", *(f"point {' '.join(point)}" for point in points)]
    (folder / "static.txt").write_text("\n".join(lines) + "\n")
    return folder


def _refused(capsys, folder, words):
    status, figures, printed = _run(capsys, "static", folder)
    assert status != 0 and not figures and not printed.out
    assert f"{folder / 'static.txt'}" in printed.err and words in printed.err


def _figures(capsys, folder):
    status, figures, printed = _run(capsys, "static", folder)
    assert status == 0, printed.err
    assert sorted(figures) == ["divider_intercept_mv", "gain_error_pct", "nonlinearity_pct", "offset_intercept_mv"]
    assert all(np.isfinite(value) for value in figures.values())
    return figures


def test_static_file_of_two_points_fails_and_of_three_passes(capsys, tmp_path):
    points = _line_points()[:3]
    _refused(capsys, _static(tmp_path / "two", points=points[:2]), "count 2 is not a whole number of at least 3")
    _figures(capsys, _static(tmp_path / "three", points=points))


@pytest.mark.parametrize("key, value", [("vin", "0"), ("vin", "-3.3"), ("cs", "0"), ("cs", "-1e-10")])
def test_static_vin_or_cs_not_positive_fails(capsys, tmp_path, key, value):
    _refused(capsys, _static(tmp_path, **{key: value}), f"{key} {float(value):g} is not positive")


@pytest.mark.parametrize("key, value", [("vin", "1e-300"), ("cs", "1e-18")])
def test_static_tiny_positive_vin_or_cs_passes(capsys, tmp_path, key, value):
    # a fit on the raw equation (1) at vin 1e-300 V failed inside LAPACK
    figures = _figures(capsys, _static(tmp_path, **{key: value}))
    assert figures["nonlinearity_pct"] == pytest.approx(0.49, abs=0.005)


def test_static_negative_c_fails_and_zero_passes(capsys, tmp_path):
    points = _line_points()
    _refused(capsys, _static(tmp_path / "negative", points=[["-5e-13", *points[0][1:]], *points[1:]]),
             "static.txt:4: C -5e-13 is negative")
    _figures(capsys, _static(tmp_path / "zero", points=[["0", *points[0][1:]], *points[1:]]))


def test_static_flat_output_fails_and_the_least_change_passes(capsys, tmp_path):
    flat = [[f"{0.5e-12 * index:g}", "0.05", "0.051"] for index in range(1, 9)]
    _refused(capsys, _static(tmp_path / "flat", points=flat), "the output does not change over the actuator range")
    flat[-1][1] = "0.050000001"
    figures = _figures(capsys, _static(tmp_path / "rising", points=flat))
    assert figures["nonlinearity_pct"] > 0.0


@pytest.mark.parametrize("key, value, words", [
    ("cs", "1e-30", "equation (1) gives no full scale over the actuator range at vin 3.3 V and cs 1e-30 F"),
    ("vin", "5e-324", "equation (1) gives no full scale"),
    ("vin", "1e-320", "gives no finite gain_error_pct"),
], ids=["cs_swamped", "vin_underflow", "vin_subnormal"])
def test_static_without_a_full_scale_of_equation_1_fails(capsys, tmp_path, key, value, words):
    _refused(capsys, _static(tmp_path, **{key: value}), words)


def test_falling_equation_1_is_left_to_the_gain_error(capsys, monkeypatch):
    # the equation_exchange fault must fail spec:gain_error on a printed figure
    monkeypatch.setattr(measure.equations, "divider_difference",
                        lambda vin, cs, c, cp=0.0: vin * (1.0 - c / (cs + c + cp)))
    status, figures, _ = _run(capsys, "static", CASES / "static_line")
    assert status == 0
    assert figures["gain_error_pct"] == pytest.approx(-198.0, abs=0.01)


def test_missing_static_file_fails(capsys, tmp_path):
    status, figures, printed = _run(capsys, "static", tmp_path)
    assert status != 0 and not figures
    assert f"{tmp_path / 'static.txt'}: missing" in printed.err


@pytest.mark.parametrize("name, edit, words", [
    ("settle_wave.txt", lambda text: "", "empty"),
    ("settle_wave.txt", lambda text: text.replace("time", "tim"), "settle_wave.txt:1"),
    ("settle_wave.txt", lambda text: text.replace("0.0995", "nan", 1), "settle_wave.txt:5"),
    ("settle.txt", lambda text: text.replace("h_fall_up 1e-06", "h_fall_up"), "settle.txt:1"),
    ("settle.txt", lambda text: text.replace("sample_at_down 6e-06", "sample_at_down 9e-06"), "settle_wave.txt"),
    ("settle.txt", lambda text: text.replace("sample_at_up 3e-06\n", ""), "no sample_at_up line"),
    ("settle.txt", lambda text: text.replace("h_fall_down 4e-06", "h_fall_down 7e-06"), "the step down"),
], ids=["empty_wave", "garbled_header", "nan", "garbled_key", "short_wave", "missing_key", "h_fall_after_sample"])
def test_broken_settle_data_fails_naming_the_file(capsys, tmp_path, name, edit, words):
    folder = _copy("settle_up_late", tmp_path)
    path = folder / name
    path.write_text(edit(path.read_text()))
    status, figures, printed = _run(capsys, "settle", folder)
    assert status != 0 and not figures and not printed.out
    assert words in printed.err


def test_settle_wave_of_two_points_fails_and_of_three_passes(capsys, tmp_path):
    folder = _copy("settle_up_late", tmp_path)
    wave = folder / "settle_wave.txt"
    wave.write_text(" time out\n 0 0.02\n 6e-06 0.02\n")
    status, figures, printed = _run(capsys, "settle", folder)
    assert status != 0 and not figures and not printed.out
    assert f"{wave}: 2 points, at least 3 needed" in printed.err

    # straight ramps from each H fall to its sampling instant come within 0.8 mV of the final value 20 ns early
    wave.write_text(" time out\n 0 0.02\n 1e-06 0.02\n 3e-06 0.1\n 4e-06 0.1\n 6e-06 0.02\n")
    status, figures, printed = _run(capsys, "settle", folder)
    assert status == 0, printed.err
    assert figures["settle_up_ns"] == pytest.approx(2000.0 - 20.0, rel=1e-9)
    assert figures["settle_down_ns"] == pytest.approx(2000.0 - 20.0, rel=1e-9)


def test_each_step_is_read_from_its_own_h_fall(capsys, tmp_path):
    # An H fall 30 ns later for the step down shortens that step's figure by 30 ns and leaves the step up alone
    folder = _copy("settle_up_late", tmp_path)
    status, figures, printed = _run(capsys, "settle", folder)
    assert status == 0, printed.err
    assert figures["settle_down_ns"] == pytest.approx(40.0 + 20.0 * (2.0 - BAND_MV) / 1.5, rel=1e-5)
    (folder / "settle.txt").write_text("h_fall_up 1e-06\nsample_at_up 3e-06\nh_fall_down 4.03e-06\nsample_at_down 6e-06\n")
    _, moved, _ = _run(capsys, "settle", folder)
    assert moved["settle_down_ns"] == pytest.approx(figures["settle_down_ns"] - 30.0, rel=1e-5)
    assert moved["settle_up_ns"] == figures["settle_up_ns"]


def test_missing_settle_wave_fails(capsys, tmp_path):
    folder = _copy("settle_up_late", tmp_path)
    (folder / "settle_wave.txt").unlink()
    status, figures, printed = _run(capsys, "settle", folder)
    assert status != 0 and not figures
    assert "settle_wave.txt: missing" in printed.err


def test_no_run_folder_fails(capsys):
    assert measure.main(["static"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# PEDESTAL OVER THE ACTUATOR RANGE
def _pedestal(tmp_path, points, count=None):
    """A pedestal.txt with one line for each (C in pF, differential high, low, VOUTP high, low, VOUTN high, low) in mV."""
    folder = tmp_path / "pedestal"
    folder.mkdir(parents=True)
    lines = [f"count {len(points) if count is None else count}"]
    lines += ["point " + " ".join([f"{1e-12 * point[0]:g}"] + [f"{1e-3 * value:g}" for value in point[1:]])
              for point in points]
    (folder / "pedestal.txt").write_text("\n".join(lines) + "\n")
    return folder


def _pedestal_figures(capsys, folder):
    status, figures, printed = _run(capsys, "pedestal", folder)
    assert status == 0, printed.err
    return figures


# The reference block's steps at ff, 125 C, from the review's second simulation: 0.394 mV at
# actuator_min and 0.230 mV at actuator_max, the middle taken between them.
LOW_END = (0.5, 0.394, -0.1, 2.0, -0.2, 2.1, -0.3)
MIDDLE = (2.25, 0.3, -0.05, 2.2, -0.2, 2.2, -0.2)
HIGH_END = (4.0, 0.230, -0.02, 2.4, -0.1, 2.5, -0.4)


@pytest.mark.parametrize("points, worst_mv, worst_pf", [
    ((LOW_END, MIDDLE, HIGH_END), 0.394, 0.5),
    ((LOW_END[:1] + (0.230,) + LOW_END[2:], MIDDLE, HIGH_END[:1] + (0.394,) + HIGH_END[2:]), 0.394, 4.0),
    ((LOW_END, MIDDLE[:1] + (0.1, -0.45) + MIDDLE[3:], HIGH_END), 0.45, 2.25),
], ids=["worst_at_actuator_min", "worst_at_actuator_max", "worst_in_the_middle_and_negative"])
def test_pedestal_is_the_worst_over_the_actuator_values(capsys, tmp_path, points, worst_mv, worst_pf):
    figures = _pedestal_figures(capsys, _pedestal(tmp_path, points))
    assert figures["pedestal_mv"] == pytest.approx(worst_mv, abs=1e-9)
    assert figures["pedestal_pf"] == pytest.approx(worst_pf, abs=1e-9)
    assert [figures[f"pedestal_point{index}_mv"] for index in (1, 2, 3)] == pytest.approx(
        [max(abs(point[1]), abs(point[2])) for point in points], abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["voutp_larger", "voutn_larger"])
def test_branch_step_is_the_larger_branch_at_any_value(capsys, tmp_path, order):
    steps = (1.5, 2.6)
    first = (0.5, 0.1, -0.1, steps[order[0]], 0.0, 0.0, -1.0)
    second = (4.0, 0.2, -0.1, 1.0, -0.5, 0.0, -steps[order[1]])
    figures = _pedestal_figures(capsys, _pedestal(tmp_path, (first, second)))
    assert figures["branch_step_mv"] == pytest.approx(max(steps[order[0]], steps[order[1]]), abs=1e-9)


def test_pedestal_just_past_the_5_mv_limit_reads_past_it(capsys, tmp_path):
    figures = _pedestal_figures(capsys, _pedestal(tmp_path, (LOW_END, HIGH_END[:1] + (0.0, -5.001) + HIGH_END[3:])))
    assert figures["pedestal_mv"] == pytest.approx(5.001, abs=1e-9)


PEDESTAL_BREAKS = {
    "count_short": (lambda text: text.replace("count 3", "count 4"), "3 point lines for a count of 4"),
    "no_count": (lambda text: text.replace("count 3\n", ""), "no count line"),
    "column_missing": (lambda text: text.replace(" 0.000394 ", " ", 1), "point takes 7 numbers, found 6"),
    "garbled": (lambda text: text.replace("0.000394", "0.000394x", 1), "is not a number"),
    "not_finite": (lambda text: text.replace("0.000394", "nan", 1), "is not a finite number"),
    "empty": (lambda text: "", "empty"),
    "zero_c": (lambda text: text.replace("point 5e-13", "point 0"), "C 0 is not positive"),
    "high_below_low": (lambda text: text.replace("0.000394", "-0.000394", 1), "reads -0.000394 V at most and -0.0001 V at least"),
    "unknown": (lambda text: text + "pedestal 1\n", "unknown entry 'pedestal'"),
}


@pytest.mark.parametrize("name", PEDESTAL_BREAKS)
def test_broken_pedestal_data_fails_naming_the_file(capsys, tmp_path, name):
    folder = _pedestal(tmp_path, (LOW_END, MIDDLE, HIGH_END))
    edit, words = PEDESTAL_BREAKS[name]
    path = folder / "pedestal.txt"
    path.write_text(edit(path.read_text()))
    status, figures, printed = _run(capsys, "pedestal", folder)
    assert status != 0 and not figures and not printed.out
    assert "pedestal.txt" in printed.err and words in printed.err


def test_missing_pedestal_file_fails(capsys, tmp_path):
    folder = tmp_path / "empty_run"
    folder.mkdir()
    status, figures, printed = _run(capsys, "pedestal", folder)
    assert status != 0 and not figures
    assert "pedestal.txt: missing" in printed.err


# HOW SIGNOFF RUNS IT
def _module(arguments, cwd, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "islotune.measure", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def test_post_line_runs_from_the_project_root():
    done = _module(["static"], ROOT, CASES / "static_line")
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^gain_error_pct = -2\b", done.stdout)


def test_equations_imported_from_outside_the_working_folder_fail(tmp_path):
    done = _module(["static"], tmp_path, CASES / "static_line")
    assert done.returncode != 0
    assert not done.stdout
    assert "islotune.equations was imported from" in done.stderr
