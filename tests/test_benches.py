import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from islotune import chip as chipfile
from islotune import devices, render, sizing

ORDER = ("h_rise", "r_rise", "r_fall", "d_fall", "h_fall", "end")
SECOND_CHIP = {"name": "cs47", "vin": 3.3, "cs": 47.0, "actuator_min": 1.0, "actuator_max": 2.0,
               "pulse": 250.0, "rate": 50.0, "load": 1.0}
SUFFIXES = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}


@pytest.fixture(scope="module")
def reference():
    return chipfile.load(render.ROOT / "chips" / "ref.toml")


@pytest.fixture(scope="module")
def decks(reference):
    steps = sizing.size(reference)
    table = sizing.device_table(reference, steps)
    return {name: render.bench(name, reference, steps, table) for name in render.BENCHES}


def _number(word):
    match = re.fullmatch(r"([-+0-9.e]+)([unp]?)", word)
    return float(match[1]) * SUFFIXES[match[2]]


def _ns(word):
    return 1e9 * _number(word)


def _pf(word):
    return 1e12 * _number(word)


def _edges(deck, source):
    """Start times in ns of the rising and the falling edges of a control source's PWL."""
    line = re.search(rf"(?im)^{source} +\S+ +0 +PWL\((.*)\)", deck)[1].split()
    points = [(_ns(time), value != "0") for time, value in zip(line[::2], line[1::2])]
    rises = [time for (time, low), (_, high) in zip(points, points[1:]) if not low and high]
    falls = [time for (time, high), (_, low) in zip(points, points[1:]) if high and not low]
    return rises, falls


def _control(deck):
    return re.search(r"(?ms)^\.control$(.*?)^\.endc$", deck)[1]


def _measure_times(deck):
    return [_ns(word) for word in re.findall(r"(?m)^meas .*?\b(?:at|from|to)=(\S+)", _control(deck))]


# TIMING OF THE PHASE TABLE
@pytest.mark.parametrize("second", [False, True], ids=["ref", "cs47"])
def test_bench_timing_keeps_the_phase_table_inside_the_pulse(reference, second):
    chip = chipfile.parse(SECOND_CHIP) if second else reference
    phases = sizing.phase_budget(chip)
    timing = render.bench_timing(chip, {"phases": phases})
    for pulse in timing["pulses"]:
        assert pulse["h_rise"] == pulse["d_rise"]
        assert [pulse[name] for name in ORDER] == sorted(pulse[name] for name in ORDER)
        assert pulse["r_rise"] - pulse["h_rise"] == pytest.approx(phases["t_gap"])
        assert pulse["r_fall"] - pulse["r_rise"] == pytest.approx(phases["t_reset"])
        assert pulse["d_fall"] - pulse["r_fall"] == pytest.approx(phases["t_gap"])
        assert pulse["h_fall"] - pulse["d_fall"] == pytest.approx(phases["t_recharge"])
        assert pulse["end"] - pulse["h_rise"] == pytest.approx(chip.pulse)
        assert pulse["h_fall"] + timing["edge"] <= pulse["end"]


def test_bench_timing_follows_a_chosen_split(reference):
    phases = {"t_gap": 5.0, "t_reset": 150.0, "t_recharge": 85.0}
    measured = render.bench_timing(reference, {"phases": phases})["measured"]
    assert measured["r_fall"] - measured["r_rise"] == pytest.approx(150.0)
    assert measured["h_fall"] - measured["d_fall"] == pytest.approx(85.0)


def test_warm_up_pulses_come_2_us_apart_and_the_measured_one_a_period_later(reference):
    timing = render.bench_timing(reference, {"phases": sizing.phase_budget(reference)})
    starts = [pulse["h_rise"] for pulse in timing["pulses"]]
    assert starts[1] - starts[0] == pytest.approx(2000.0)
    assert starts[2] - starts[1] == pytest.approx(reference.period)
    assert timing["measured"] is timing["pulses"][-1]
    assert starts[0] > 0.0


def test_droop_hold_lengthens_only_the_reset_phase_of_the_measured_pulse(reference):
    timing = render.bench_timing(reference, {"phases": sizing.phase_budget(reference)})
    held, measured = timing["held"][-1], timing["measured"]
    assert timing["held"][:2] == timing["pulses"][:2]
    assert held["r_fall"] - measured["r_fall"] == pytest.approx(render.HOLD)
    assert timing["droop"][1] - timing["droop"][0] == pytest.approx(render.HOLD)
    assert held["r_rise"] < timing["droop"][0] and timing["droop"][1] <= held["r_fall"]


# RENDERED DECKS
@pytest.mark.parametrize("name", render.BENCHES)
def test_every_bench_measures_after_two_warm_up_pulses(decks, reference, name):
    deck = decks[name]
    h_rises, h_falls = _edges(deck, "vh")
    d_rises, d_falls = _edges(deck, "vd")
    r_rises, r_falls = _edges(deck, "vr")
    assert len(h_rises) == len(d_rises) == len(r_rises) == {"static": 10, "settle": 4}.get(name, 3)
    assert h_rises == d_rises
    for index in range(3):
        assert h_rises[index] < r_rises[index] < r_falls[index] < d_falls[index] < h_falls[index]
    assert h_rises[1] - h_rises[0] == pytest.approx(2000.0)
    assert h_rises[2] - h_rises[1] == pytest.approx(reference.period)

    times = _measure_times(deck)
    assert times and min(times) > h_falls[1]
    stop = max(_ns(line.split()[2]) for line in re.findall(r"(?m)^tran .*", _control(deck)))
    assert max(times) <= stop


@pytest.mark.parametrize("name", ["reset", "pedestal", "recharge", "droop"])
def test_pulse_figures_are_taken_in_the_third_pulse(decks, name):
    h_rises, h_falls = _edges(decks[name], "vh")
    assert all(h_rises[2] <= time <= h_falls[2] for time in _measure_times(decks[name]))


def test_reset_residual_is_read_1_ns_before_r_falls(decks):
    _, r_falls = _edges(decks["reset"], "vr")
    found = re.search(r"(?m)^meas tran \w+ find v\(VB\) at=(\S+)", decks["reset"])
    assert _ns(found[1]) == pytest.approx(r_falls[2] - 1.0)


def test_reset_runs_actuator_max_for_the_residual_and_actuator_min_for_the_injection(decks, reference):
    deck = decks["reset"]
    assert _pf(re.search(r"(?m)^\.param actuator=(\S+)$", deck)[1]) == pytest.approx(reference.actuator_max)
    assert re.search(r"(?m)^c\w* +VB +0 +\{actuator\}$", deck)
    lines = _control(deck).strip().split("\n")
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2
    residual = lines.index("print vb_residual_mv")
    injection = lines.index("print vb_injection_mv")
    altered = [index for index, line in enumerate(lines) if line.startswith("alterparam actuator=")]
    assert runs[0] < residual < altered[0] < runs[1] < injection
    assert len(altered) == 1
    assert _pf(lines[altered[0]].split("=")[1]) == pytest.approx(reference.actuator_min)
    assert lines[altered[0] + 1] == "reset"


def test_pedestal_bench_runs_actuator_min_the_middle_and_actuator_max_each_from_its_warm_up_pulses(decks):
    deck = decks["pedestal"]
    assert _pf(re.search(r"(?m)^\.param actuator=(\S+)$", deck)[1]) == pytest.approx(0.5)
    assert re.search(r"(?m)^c\w* +VB +0 +\{actuator\}$", deck)
    commands = _commands(deck)
    trans = [index for index, line in enumerate(commands) if line.startswith("tran ")]
    altered = [index for index, line in enumerate(commands) if line.startswith("alterparam actuator=")]
    # 0.5 pF, 2.25 pF and 4 pF, each run started over after its value is set
    assert [_pf(commands[index].split("=")[1]) for index in altered] == pytest.approx([0.5, 2.25, 4.0])
    assert all(commands[index + 1] == "reset" for index in altered)
    assert len(trans) == 3 and all(before < run for before, run in zip(altered, trans))
    assert all(later > run for run, later in zip(trans, altered[1:]))
    points = re.findall(r'(?m)^echo "point (\S+) (.*)" >> pedestal\.txt$', deck)
    assert [1e12 * float(value) for value, _ in points] == pytest.approx([0.5, 2.25, 4.0], rel=1e-9)
    assert 'echo "count 3" > pedestal.txt' in deck
    assert not [line for line in commands if line.startswith("print")]


@pytest.mark.parametrize("point", [1, 2, 3])
def test_pedestal_is_the_largest_step_from_h_rising_to_h_falling_at_each_value(decks, point):
    deck = decks["pedestal"]
    h_rises, h_falls = _edges(deck, "vh")
    run = deck.split(f"* POINT {point},")[1].split("* POINT")[0]
    assert len(re.findall(r"(?m)^tran ", run)) == 1
    assert "let out = v(VOUTP) - v(VOUTN)" in run
    for name, signal in (("out", "out"), ("voutp", r"v\(VOUTP\)"), ("voutn", r"v\(VOUTN\)")):
        tracked = re.search(rf"(?m)^meas tran {name}_tracked{point} find {signal} at=(\S+)$", run)
        assert _ns(tracked[1]) == pytest.approx(h_rises[2])
        assert re.search(rf"(?m)^let {name}_step{point} = {signal} - {name}_tracked{point}$", run)
        windows = re.findall(rf"(?m)^meas tran {name}_(high|low){point} (max|min) {name}_step{point} from=(\S+) to=(\S+)$",
                             run)
        assert sorted((kind, extreme) for kind, extreme, _, _ in windows) == [("high", "max"), ("low", "min")]
        for _, _, start, end in windows:
            assert _ns(start) == pytest.approx(h_rises[2]) and _ns(end) == pytest.approx(h_falls[2])
    line = re.search(r'(?m)^echo "point \S+ (.*)" >> pedestal\.txt$', run)[1]
    assert line.split() == [f"$&{name}_{kind}{point}" for name in ("out", "voutp", "voutn") for kind in ("high", "low")]


def test_recharge_reads_vin_less_va_1_ns_before_h_falls(decks):
    deck = decks["recharge"]
    _, h_falls = _edges(deck, "vh")
    commands = _commands(deck)
    assert "let short = v(VIN) - v(VA)" in commands
    read = re.search(r"(?m)^meas tran recharge_v find short at=(\S+)$", deck)
    assert _ns(read[1]) == pytest.approx(h_falls[2] - 1.0)
    assert _ns(read[1]) == pytest.approx(h_falls[2] - render.READ_LEAD)
    assert "let recharge_mv = 1e3 * abs(recharge_v)" in commands
    assert len(_runs(deck)) == 1


@pytest.mark.parametrize("name", ["recharge", "droop"])
def test_hold_benches_run_at_actuator_max(decks, reference, name):
    value = re.search(r"(?m)^\.param actuator=(\S+)$", decks[name])[1]
    assert _pf(value) == pytest.approx(reference.actuator_max)


@pytest.mark.parametrize("name", render.BENCHES)
def test_every_bench_states_its_time_step_and_point_count(decks, name):
    comments = [line for line in decks[name].split("\n") if line.startswith("*")]
    stated = [re.search(r"time step at most ([0-9.]+) ns\b.*\babout (\d+) points", line) for line in comments]
    stated = [match for match in stated if match]
    assert len(stated) == 1
    assert float(stated[0][1]) <= 1.0 and int(stated[0][2]) > 0
    for line in re.findall(r"(?m)^tran .*", _control(decks[name])):
        assert _ns(line.split()[1]) <= 1.0


@pytest.mark.parametrize("name", render.BENCHES)
def test_every_bench_leaves_models_cells_and_initial_conditions_to_signoff(decks, reference, name):
    deck = decks[name]
    assert not deck.startswith(".") and deck.split("\n")[0].startswith("*")
    assert not re.search(r"(?im)^\.(include|inc|lib|subckt|ic|nodeset|temp)\b", deck)
    # a bench sets only the integration method, for a stiff R edge, and the solver, and no tolerance
    assert sorted(line.lower() for line in re.findall(r"(?im)^\.option\b.*$", deck)) == [".option klu",
                                                                                       ".option method=gear"]
    assert "num_threads" not in deck
    assert re.search(rf"(?m)^x\w* +VBUF +VIN +0 +R +D +H +VA +VB +VOUTP +VOUTN +dacea_{reference.name}$", deck)
    assert re.search(r"(?m)^v\w* +VBUF +0 +\{vdd\}$", deck)


def test_droop_steps_1_ns_through_the_pulses_up_to_the_hold_and_from_20_ns_before_its_end(decks, reference):
    deck = decks["droop"]
    h_rises, _ = _edges(deck, "vh")
    _, r_falls = _edges(deck, "vr")
    start = _ns(re.search(r"(?m)^meas tran voutp_start find v\(VOUTP\) at=(\S+)$", deck)[1])
    end = _ns(re.search(r"(?m)^meas tran voutp_end find v\(VOUTP\) at=(\S+)$", deck)[1])
    (run,) = _runs(deck)
    for h_rise in h_rises[:2]:
        assert _fine_over(run, h_rise - 1.0, h_rise + reference.pulse)
    assert _fine_over(run, h_rises[2] - 1.0, start)
    assert _fine_over(run, end - 19.999, run["stop"])
    # hand values for the reference chip: the hold from 22281.25 ns to R fall at 42281.25 ns, the run to 42350 ns
    assert (start, end, r_falls[2], run["stop"]) == pytest.approx((22281.25, 42281.25, 42281.25, 42350.0))
    fine = [(low, high) for low, high, is_fine in run["segments"] if is_fine]
    assert [high for _, high in fine] == pytest.approx([350.0, 2350.0, start, run["stop"]])
    assert not _fine_over(run, start + 1.0, start + 2.0) and not _fine_over(run, end - 21.0, end - 20.0)
    assert sum(high - low for low, high in fine) < 3 * (reference.pulse + 20.0) + 100.0


def test_droop_reads_both_outputs_over_the_same_20_us_with_hold_and_reset_asserted(decks):
    deck = decks["droop"]
    h_rises, h_falls = _edges(deck, "vh")
    r_rises, r_falls = _edges(deck, "vr")
    reads = re.findall(r"(?m)^meas tran (\w+) find v\((\w+)\) at=(\S+)$", deck)
    assert len(reads) == len(re.findall(r"(?m)^meas ", deck)) == 4
    times = {name: _ns(time) for name, _, time in reads}
    assert {name: signal for name, signal, _ in reads} == {"voutp_start": "VOUTP", "voutp_end": "VOUTP",
                                                          "voutn_start": "VOUTN", "voutn_end": "VOUTN"}
    assert times["voutp_start"] == times["voutn_start"] and times["voutp_end"] == times["voutn_end"]
    start, end = times["voutp_start"], times["voutp_end"]
    assert end - start == pytest.approx(render.HOLD)
    assert h_rises[2] < r_rises[2] < start and end <= r_falls[2] < h_falls[2]


def _droop_figure(folder, deck, values):
    """The droop figure that the deck's own lines after its reads give for hand values of the four reads."""
    commands = _commands(deck)
    last_read = max(index for index, line in enumerate(commands) if line.startswith("meas "))
    lines = commands[last_read + 1:]
    assert lines == ["let droop_mv = 1e3 * max(abs(voutp_end - voutp_start), abs(voutn_end - voutn_start))",
                     "print droop_mv"]
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    reads = [f"let {name} = {value!r}" for name, value in values.items()]
    text = "\n".join(["* droop pick", "v1 a 0 1", "r1 a 0 1k", ".control", "set num_threads=1", "op",
                      *reads, *lines, ".endc", ".end", ""])
    (folder / "pick.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    printed = re.findall(r"(?m)^droop_mv = (\S+)$", run.stdout)
    return [float(value) for value in printed], run.stdout + run.stderr


# (VOUTP start, end, VOUTN start, end) in V, and the figure in mV
DROOP_PICKS = {
    "voutn_rises_more": ((3.786303, 3.786656, 3.660490, 3.660862), 0.372),
    "voutp_rises_more": ((3.9, 3.9005, 3.8, 3.8003), 0.5),
    "voutp_falls_more": ((4.1, 4.0992, 4.0, 4.0006), 0.8),
    "voutn_falls_more": ((4.2, 4.20025, 4.1, 4.0991), 0.9),
}


@pytest.mark.parametrize("case", DROOP_PICKS)
def test_droop_is_the_larger_change_of_either_output(decks, tmp_path, case):
    reads, expected = DROOP_PICKS[case]
    names = ("voutp_start", "voutp_end", "voutn_start", "voutn_end")
    figures, printed = _droop_figure(tmp_path, decks["droop"], dict(zip(names, reads)))
    assert figures == [pytest.approx(expected, rel=1e-5)], printed


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed in tests/misses.md: the droop is read at the end of the hold, not at its worst instant")
def test_droop_is_read_at_its_worst_instant_over_the_hold(decks):
    deck = decks["droop"]
    for branch in ("voutp", "voutn"):
        extremes = re.findall(rf"(?m)^meas tran \w+ (max|min) \w*{branch}\w* from=\S+ to=\S+$", deck)
        assert sorted(extremes) == ["max", "min"], branch


def test_droop_of_a_missing_read_is_no_figure(decks, tmp_path):
    values = {"voutp_start": 3.9, "voutp_end": 3.9005, "voutn_start": 3.8}
    figures, printed = _droop_figure(tmp_path, decks["droop"], values)
    assert figures == [], printed


# STEP LIMITS OF THE TRANSIENT BENCHES
TRACKED = ("quiescent", "reset", "pedestal", "recharge", "static", "settle", "offset")


def _commands(deck):
    return [line for line in _control(deck).strip().split("\n") if line and not line.startswith("*")]


def _runs(deck):
    """Each tran of a deck as its stop and its segments (start, end, fine) from its stops and step-limit toggles."""
    runs, stops, fine = [], [], None
    for line in _commands(deck):
        if line.startswith("stop when time = "):
            stops.append(_ns(line.split("= ")[1]))
        elif line in ("set nostepsizelimit", "unset nostepsizelimit"):
            fine = line.startswith("unset")
        elif line.startswith("tran "):
            assert len(line.split()) == 3 and fine is not None
            runs.append({"stop": _ns(line.split()[2]), "stops": stops, "starts": [0.0], "fine": [fine]})
            stops = []
        elif line == "resume":
            run = runs[-1]
            run["starts"].append(run["stops"][len(run["starts"]) - 1])
            run["fine"].append(fine)
    for run in runs:
        assert len(run["starts"]) == len(run["stops"]) + 1
        ends = run["starts"][1:] + [run["stop"]]
        run["segments"] = list(zip(run["starts"], ends, run["fine"]))
    return runs


def _pwl_times(deck, source):
    line = re.search(rf"(?im)^{source} +\S+ +0 +PWL\((.*)\)", deck)[1].split()
    return [_ns(word) for word in line[::2]], line[1::2]


def _fine_over(run, start, end):
    return any(fine and low <= start and end <= high for low, high, fine in run["segments"])


@pytest.mark.parametrize("second", [False, True], ids=["ref", "cs47"])
def test_sampling_instants_and_actuator_switches_of_the_settle_timing(reference, second):
    chip = chipfile.parse(SECOND_CHIP) if second else reference
    timing = render.bench_timing(chip, {"phases": sizing.phase_budget(chip)})
    settle = timing["settle"]
    first, second_pulse = settle["measured"]
    assert second_pulse["h_rise"] - first["h_rise"] == pytest.approx(chip.period)
    assert settle["samples"] == pytest.approx([first["h_rise"] + chip.period - 10.0,
                                               second_pulse["h_rise"] + chip.period - 10.0])
    for pulse, switch in zip(settle["measured"], settle["moves"]):
        assert pulse["r_rise"] + timing["edge"] <= switch and switch + timing["edge"] <= pulse["r_fall"]
    assert settle["levels"] == [(0.0, 0), (settle["moves"][0], 0), (settle["moves"][0] + 1.0, 1),
                                (settle["moves"][1], 1), (settle["moves"][1] + 1.0, 0)]
    for schedule, stop in ((timing["late"], timing["measured"]["h_rise"]), (settle["schedule"], settle["samples"][-1])):
        segments = schedule["segments"]
        assert segments[0]["start"] == 0.0 and segments[-1]["end"] == stop
        assert all(one["end"] == two["start"] and one["fine"] != two["fine"] for one, two in zip(segments, segments[1:]))


@pytest.mark.parametrize("name", TRACKED)
def test_new_benches_step_1_ns_around_every_pulse_and_coarse_in_the_tracks(decks, reference, name):
    deck = decks[name]
    h_rises, h_falls = _edges(deck, "vh")
    stated = int(re.search(r"(?m)^\* time step at most 1 ns\b.*\babout (\d+) points", deck)[1])
    for run in _runs(deck):
        assert [segment[0] for segment in run["segments"]] == sorted(segment[0] for segment in run["segments"])
        for h_rise, h_fall in zip(h_rises, h_falls):
            if h_rise < run["stop"]:
                assert _fine_over(run, h_rise - 1.0, min(run["stop"], h_fall + 1.0))
        # only the settle bench reads past H fall, in its measured pulse
        tail = h_falls[2] + 1.5 * reference.pulse
        assert _fine_over(run, h_falls[2], tail) == (name == "settle")
        assert not any(_fine_over(run, h_fall + 10.0, h_fall + 20.0) for h_fall in h_falls[:2])
        coarse = [end - start for start, end, fine in run["segments"] if not fine]
        fine = [end - start for start, end, fine in run["segments"] if fine]
        assert sum(coarse) > 0.8 * run["stop"]
        counted = sum(fine) / 1.0 + sum(coarse) / (run["stop"] / 50.0)
        assert stated == pytest.approx(counted, rel=0.02)


@pytest.mark.parametrize("name, runs", [("static", 1), ("settle", 1), ("offset", 1), ("pedestal", 3)])
def test_every_run_of_the_new_benches_starts_over_with_both_warm_up_pulses(decks, name, runs):
    deck = decks[name]
    h_rises, h_falls = _edges(deck, "vh")
    found = _runs(deck)
    assert len(found) == runs
    commands = _commands(deck)
    trans = [index for index, line in enumerate(commands) if line.startswith("tran ")]
    for number, index in enumerate(trans):
        earlier = commands[trans[number - 1] if number else 0:index]
        if number:
            assert "reset" in earlier
            assert earlier.index("reset") > max(i for i, line in enumerate(earlier) if line.startswith("alterparam "))
    for run in found:
        assert run["stop"] >= h_rises[2] > h_falls[1]


def _stairs(deck):
    """The level steps of node STAIRS as (start, level before, level after), and the step capacitors by level."""
    times, levels = _pwl_times(deck, "vstairs")
    levels = [float(level) for level in levels]
    moves = [(times[index], levels[index], levels[index + 1]) for index in range(len(times) - 1)
             if levels[index + 1] != levels[index]]
    joins = {}
    for number, threshold in re.findall(r"(?m)^vlevel(\d+) +LEVEL\1 +0 +(\S+)$", deck):
        size = re.search(rf"(?m)^cstep{number} +STEP{number} +0 +(\S+)$", deck)[1]
        assert re.search(rf"(?m)^sjoin{number} +VB +STEP{number} +STAIRS +LEVEL{number} +actuator_switch$", deck)
        assert re.search(rf"(?m)^sshort{number} +STEP{number} +0 +LEVEL{number} +STAIRS +actuator_switch$", deck)
        joins[float(threshold)] = _pf(size)
    return moves, joins


def test_static_bench_samples_each_value_10_ns_before_the_next_pulse_would_start(decks, reference):
    deck = decks["static"]
    h_rises, h_falls = _edges(deck, "vh")
    measured = h_rises[2:]
    samples = [_ns(word) for word in re.findall(r"(?m)^meas tran out\d+ find out at=(\S+)$", deck)]
    dividers = [_ns(word) for word in re.findall(r"(?m)^meas tran divider\d+ find divider at=(\S+)$", deck)]
    # hand values for the reference chip: 20 us period, measured pulses 22 us apart from 22.1 us
    assert measured == pytest.approx([22100.0 + 22000.0 * index for index in range(8)])
    assert samples == dividers == pytest.approx([42090.0 + 22000.0 * index for index in range(8)])
    assert samples == pytest.approx([start + reference.period - 10.0 for start in measured])
    for sample, later in zip(samples, measured[1:] + [math.inf]):
        assert sample < later
    (run,) = _runs(deck)
    assert run["stop"] == pytest.approx(samples[-1])
    assert re.search(r"(?m)^let out = v\(VOUTP\) - v\(VOUTN\)$", deck)
    assert re.search(r"(?m)^let divider = v\(VA\) - v\(VB\)$", deck)


def test_static_bench_joins_one_step_capacitor_in_each_track_between_sampling_and_the_next_pulse(decks, reference):
    deck = decks["static"]
    h_rises, _ = _edges(deck, "vh")
    samples = [_ns(word) for word in re.findall(r"(?m)^meas tran out\d+ find out at=(\S+)$", deck)]
    moves, joins = _stairs(deck)
    assert [(before, after) for _, before, after in moves] == [(level, level + 1.0) for level in range(7)]
    assert [start for start, _, _ in moves] == pytest.approx([42100.0 + 22000.0 * index for index in range(7)])
    for (start, _, _), sample, later in zip(moves, samples, h_rises[3:]):
        assert sample < start and start + 1.0 <= later - 1000.0
    assert sorted(joins) == [level + 0.5 for level in range(7)]
    assert list(joins.values()) == pytest.approx([0.5] * 7)
    assert _pf(re.search(r"(?m)^\.param actuator=(\S+)$", deck)[1]) == pytest.approx(reference.actuator_min)
    assert re.search(r"(?m)^c\w* +VB +0 +\{actuator\}$", deck)
    assert re.search(r"(?m)^\.model actuator_switch sw vt=0 vh=0 ron=1 roff=1e16$", deck)
    assert "alterparam" not in deck


def test_static_bench_writes_the_value_of_each_point(decks, reference):
    deck = decks["static"]
    lines = re.findall(r'(?m)^echo "point (\S+) \$&out(\d+) \$&divider(\d+)" >> static\.txt$', deck)
    assert [float(value) * 1e12 for value, _, _ in lines] == pytest.approx(
        list(np.linspace(reference.actuator_min, reference.actuator_max, 8)), rel=1e-9)
    assert [(out, divider) for _, out, divider in lines] == [(str(index), str(index)) for index in range(1, 9)]
    assert re.search(rf'(?m)^echo "vin {reference.vin:g}" > static\.txt$', deck)
    assert re.search(r'(?m)^echo "cs (\S+)" >> static\.txt$', deck)[1] == f"{1e-12 * reference.cs:.9g}"
    assert 'echo "count 8" >> static.txt' in deck


def test_a_staircase_of_three_values_joins_two_steps_at_hand_times():
    chip = chipfile.parse(SECOND_CHIP)
    stairs = render.staircase(chip, sizing.phase_budget(chip), [1.0, 1.5, 2.0])
    assert stairs["steps"] == pytest.approx([0.5, 0.5])
    assert stairs["levels"] == [(0.0, 0), (42100.0, 0), (42101.0, 1), (64100.0, 1), (64101.0, 2)]
    assert stairs["samples"] == pytest.approx([42090.0, 64090.0, 86090.0])


def test_edges_are_written_exactly_at_the_end_of_the_longest_bench(decks, reference):
    timing = render.bench_timing(reference, {"phases": sizing.phase_budget(reference)})
    last = timing["static"]["pulses"][-1]
    assert last["d_fall"] == pytest.approx(176286.25, abs=1e-9)
    rises, falls = _edges(decks["static"], "vd")
    assert falls[-1] == last["d_fall"]
    assert rises[-1] == last["d_rise"]
    assert re.search(r"(?m)^vr .* 176281\.25n \{vdd\} 176282\.25n 0\)$", decks["static"])


@pytest.mark.parametrize("values", [[1.0, 2.0, 1.5], [2.0, 1.0], [1.0, 1.0, 2.0]], ids=["falls", "down", "equal"])
def test_a_staircase_that_does_not_rise_is_refused(reference, values):
    with pytest.raises(ValueError, match="must rise"):
        render.staircase(reference, sizing.phase_budget(reference), values)


def test_settle_switch_moves_the_actuator_up_in_the_third_reset_and_down_in_the_fourth(decks, reference):
    deck = decks["settle"]
    r_rises, r_falls = _edges(deck, "vr")
    moves, joins = _stairs(deck)
    assert [(before, after) for _, before, after in moves] == [(0.0, 1.0), (1.0, 0.0)]
    for (start, _, _), rise, fall in zip(moves, r_rises[2:], r_falls[2:]):
        assert rise + 1.0 <= start and start + 1.0 <= fall
    assert joins == {0.5: pytest.approx(reference.actuator_max - reference.actuator_min)}
    assert _pf(re.search(r"(?m)^\.param actuator=(\S+)$", deck)[1]) == pytest.approx(reference.actuator_min)
    assert re.search(r"(?m)^\.model actuator_switch sw vt=0 vh=0 ron=1 roff=1e16$", deck)
    assert len(_runs(deck)) == 1 and "alterparam" not in deck


def test_settle_bench_writes_each_h_fall_and_the_static_sampling_instant_after_it(decks, reference):
    deck = decks["settle"]
    h_rises, h_falls = _edges(deck, "vh")
    echoed = dict(re.findall(r'(?m)^echo "(\w+) (\S+)" >>? settle\.txt$', deck))
    assert sorted(echoed) == ["h_fall_down", "h_fall_up", "sample_at_down", "sample_at_up"]
    assert float(echoed["h_fall_up"]) * 1e9 == pytest.approx(h_falls[2])
    assert float(echoed["h_fall_down"]) * 1e9 == pytest.approx(h_falls[3])
    assert float(echoed["sample_at_up"]) * 1e9 == pytest.approx(h_rises[2] + reference.period - 10.0)
    assert float(echoed["sample_at_down"]) * 1e9 == pytest.approx(h_rises[3] + reference.period - 10.0)
    # hand values for the reference chip
    assert float(echoed["sample_at_up"]) == pytest.approx(42.09e-6) and float(echoed["sample_at_down"]) == pytest.approx(62.09e-6)
    (run,) = _runs(deck)
    assert run["stop"] == pytest.approx(float(echoed["sample_at_down"]) * 1e9)
    for h_fall in h_falls[2:]:
        assert _fine_over(run, h_fall, h_fall + 2.0 * reference.pulse)
    assert re.findall(r"(?m)^wrdata (\S+) out$", deck) == ["settle_wave.txt"]


def test_offset_is_averaged_late_in_the_track_at_mid_range(decks, reference):
    deck = decks["offset"]
    h_rises, h_falls = _edges(deck, "vh")
    assert _pf(re.search(r"(?m)^\.param actuator=(\S+)$", deck)[1]) == pytest.approx(reference.actuator_mid)
    windows = re.findall(r"(?m)^meas tran \w+ avg \w+ from=(\S+) to=(\S+)$", deck)
    assert len(windows) == 2
    for start, end in windows:
        assert _ns(end) == pytest.approx(h_rises[2])
        assert _ns(start) > h_falls[1] + 0.9 * (h_rises[2] - h_falls[1])
    assert "alterparam" not in deck
    assert re.search(r"(?m)^let offset_mv = 1e3 \* \(out_late - divider_late\)$", deck)


# READINGS AT THE EXTREMES OF PULSE AND RATE
# The chip checks allow pulses of 10 ns to 10 us and rates of 1 kHz to 1 MHz, with the pulse at most a
# tenth of the period. With the reference chip's other values, step 1 refuses pulses of 15 ns and less,
# step 5 refuses 29 ns at 1 MHz, and step 3 refuses 3750 ns at 1 kHz, so the extremes are taken at the
# nearest round chips that size: 30 ns and 100 ns at 1 MHz, 10 us at 10 kHz, and 4 us at 1 kHz, whose
# runs are the longest. 10 us at 1 kHz sizes too, but its step 3 takes 3.7 s against 0.5 s for 4 us.
EXTREMES = {"p30_r1000": (30.0, 1000.0), "p100_r1000": (100.0, 1000.0), "p10000_r10": (10000.0, 10.0),
            "p4000_r1": (4000.0, 1.0)}
ISSUE_CHIPS = Path(__file__).resolve().parent / "cases" / "chips27"
WINDOW_SHARE = 50         # a window's step limit is at most this share of it, or 1 ns
INSTANT_LEAD = 10.0       # ns stepped at 1 ns before each instant that a find reads
PICOSECOND = 1e-3         # ns
TIME = r"[-+]?[0-9][0-9.]*(?:e[-+]?[0-9]+)?n"
MEASURE = re.compile(rf"meas tran \w+ (?:(?:avg|max|min) \S+ from=({TIME}) to=({TIME})|find \S+ at=({TIME}))")


def _extreme_chip(reference, name):
    pulse, rate = EXTREMES[name]
    return chipfile.parse({**reference.__dict__, "name": name, "pulse": pulse, "rate": rate})


@pytest.fixture(scope="module")
def extreme_decks(reference, sized_reference):
    """Every bench of the extreme chips, the chips of issue 27 and the reference chip, by chip name."""
    tables = devices.load()
    chips = [_extreme_chip(reference, name) for name in EXTREMES]
    chips += [chipfile.load(path) for path in sorted(ISSUE_CHIPS.glob("*.toml"))]
    sized = [(chip, sizing.size(chip, tables)) for chip in chips] + [sized_reference[:2]]
    found = {}
    for chip, steps in sized:
        table = sizing.device_table(chip, steps)
        found[chip.name] = {"chip": chip, "steps": steps,
                            "decks": {name: render.bench(name, chip, steps, table) for name in render.BENCHES}}
    return found


def unheld_readings(deck):
    """Each measure of a deck whose window or instant no step limit holds to its points, as a line that says why.

    A window from= to= needs a limit of at most a WINDOW_SHARE-th of its length, or 1 ns, over all of
    it, and an instant at= needs 1 ns over the INSTANT_LEAD before it. A fine segment's limit is 1 ns
    and a coarse one's the run's length over 50. A measure that cannot be read, or that no transient
    comes before, is named too.
    """
    runs, problems, number = _runs(deck), [], -1
    for line in _commands(deck):
        if line.startswith("tran "):
            number += 1
        if not line.startswith("meas "):
            continue
        match = MEASURE.fullmatch(line)
        if not match:
            problems.append(f"cannot read {line!r}")
            continue
        if number < 0:
            problems.append(f"no transient before {line!r}")
            continue
        run = runs[number]
        if match[3] is None:
            start, end = _ns(match[1]), _ns(match[2])
            limit = max((end - start) / WINDOW_SHARE, 1.0)
        else:
            end = _ns(match[3])
            start, limit = end - INSTANT_LEAD, 1.0
        if not 0.0 <= start < end <= run["stop"]:
            problems.append(f"{line!r} reaches past the run from 0 to {run['stop']:.12g} ns")
            continue
        # the deck's twelve digits leave a segment that meets the reading's edge a rounding over it
        steps = [1.0 if fine else run["stop"] / 50.0 for low, high, fine in run["segments"]
                 if low < end - PICOSECOND and high > start + PICOSECOND]
        if max(steps) > limit:
            problems.append(f"{line!r} is stepped at up to {max(steps):.6g} ns against {limit:.6g} ns")
    return problems


@pytest.mark.parametrize("name", [*EXTREMES, *sorted(path.stem for path in ISSUE_CHIPS.glob("*.toml")), "ref"])
def test_every_window_and_instant_of_every_bench_holds_its_points(extreme_decks, name):
    decks = extreme_decks[name]["decks"]
    assert sorted(decks) == sorted(render.BENCHES)
    for bench, deck in decks.items():
        assert len(re.findall(r"(?m)^meas ", deck)) >= 1, bench
        assert unheld_readings(deck) == [], bench


def test_the_extremes_are_the_chip_checks_own_and_step_1_refuses_the_shortest_pulse(reference):
    for pulse, rate in ((10.0, 1000.0), (10.0, 1.0), (10000.0, 10.0), (100.0, 1000.0)):
        chip = chipfile.parse({**reference.__dict__, "pulse": pulse, "rate": rate})
        if pulse < 30.0:
            with pytest.raises(sizing.SizingError, match="step 1"):
                sizing.size(chip)
    with pytest.raises(chipfile.ChipError, match="pulse"):
        chipfile.parse({**reference.__dict__, "pulse": 100.1, "rate": 1000.0})
    with pytest.raises(chipfile.ChipError, match="pulse"):
        chipfile.parse({**reference.__dict__, "pulse": 10000.0, "rate": 10.01})
    with pytest.raises(chipfile.ChipError, match="rate"):
        chipfile.parse({**reference.__dict__, "pulse": 10000.0, "rate": 0.999})


@pytest.mark.parametrize("name", ["offset", "quiescent", "droop", "static", "settle"])
def test_a_reading_left_in_the_coarse_track_is_named(extreme_decks, monkeypatch, name):
    """The benches of the issue's 400 ns chip with the readings' own segments left out, as before issue 27."""
    entry = extreme_decks["cs100_p400_r20"]
    schedule = render._schedule

    def without_readings(pulses, *arguments, readings=(), **keywords):
        # the droop bench's segment after its hold comes from a pulse of its own with no R rise
        return schedule([pulse for pulse in pulses if "r_rise" in pulse], *arguments, **keywords)

    monkeypatch.setattr(render, "_schedule", without_readings)
    deck = render.bench(name, entry["chip"], entry["steps"], sizing.device_table(entry["chip"], entry["steps"]))
    problems = unheld_readings(deck)
    assert problems and all("stepped at up to" in problem for problem in problems)
    assert unheld_readings(entry["decks"][name]) == []


def test_a_window_just_inside_and_just_past_its_limit(extreme_decks):
    deck = extreme_decks["ref"]["decks"]["offset"]
    (run,) = _runs(deck)
    fine_start = [low for low, _, fine in run["segments"] if fine][-1]
    # the window's own segment starts 10.5 ns before it, so a window 10 ns longer is still held and 11 ns is not
    assert fine_start == pytest.approx(22100.0 - 510.5)
    for start, held in ((21590.0, True), (21589.0, False)):
        moved = re.sub(r"(?m)^(meas tran out_late avg out) from=\S+", rf"\1 from={start:.12g}n", deck)
        assert (unheld_readings(moved) == []) == held


@pytest.mark.parametrize("line", ["meas tran out_late avg out from=21600n", "meas tran out_late avg out from=fast to=22100n",
                                  "meas tran out_late find out at=22110n"])
def test_a_garbled_or_stray_measure_is_named(extreme_decks, line):
    deck = extreme_decks["ref"]["decks"]["offset"]
    garbled = re.sub(r"(?m)^meas tran out_late avg out from=\S+ to=\S+$", line, deck)
    assert garbled != deck
    assert unheld_readings(garbled)
    early = deck.replace("\nset nostepsizelimit\ntran ", "\nmeas tran early find out at=10n\nset nostepsizelimit\ntran ", 1)
    assert unheld_readings(early) == ["no transient before 'meas tran early find out at=10n'"]


def _true_times(timing):
    """Every number of a bench timing, each also one edge later, and the droop's hold, in ns."""
    numbers = []

    def walk(value):
        if isinstance(value, dict):
            for item in value.values():
                walk(item)
        elif isinstance(value, (list, tuple)):
            for item in value:
                walk(item)
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            numbers.append(float(value))

    walk(timing)
    numbers += [value + timing["edge"] for value in numbers] + [timing["droop"][1] - timing["droop"][0]]
    return np.array(sorted(set(numbers)))


def _written_times(deck):
    """Every time that a deck writes, in ns: numbers with the suffix n, numbers of ns and us in its comments,
    and the instants in s of its echo lines."""
    times = []
    for word in re.findall(r"(?<![\w.+-])([-+]?[0-9][0-9.]*(?:e[-+]?[0-9]+)?)n\b", deck):
        times.append(float(word))
    for line in (line for line in deck.split("\n") if line.startswith("*")):
        for word, unit in re.findall(r"(?<![\w.+-])([-+]?[0-9][0-9.]*(?:e[-+]?[0-9]+)?) (ns|us)\b", line):
            times.append(float(word) * (1e3 if unit == "us" else 1.0))
    for word in re.findall(r'(?m)^echo "(?:h_fall|sample_at)_\w+ (\S+)"', deck):
        try:
            times.append(1e9 * float(word))
        except ValueError:
            raise ValueError(f"echo line time {word!r} is not a number") from None
    return times


def _off_the_picosecond(deck, timing):
    true = _true_times(timing)
    return [time for time in _written_times(deck) if np.min(np.abs(true - time)) > 0.5 * PICOSECOND]


@pytest.mark.parametrize("name", render.BENCHES)
def test_every_time_of_the_longest_runs_is_written_to_the_picosecond(extreme_decks, name):
    entry = extreme_decks["p4000_r1"]
    timing = render.bench_timing(entry["chip"], entry["steps"])
    deck = entry["decks"][name]
    # the static staircase of a 1 kHz chip runs past 8 ms
    assert timing["static"]["schedule"]["end"] > 8e6
    written = _written_times(deck)
    assert len(written) > 10 and max(written) > 1e6
    assert _off_the_picosecond(deck, timing) == []


def test_a_time_written_with_six_digits_at_the_longest_run_is_seen(extreme_decks):
    entry = extreme_decks["p4000_r1"]
    timing = render.bench_timing(entry["chip"], entry["steps"])
    deck = entry["decks"]["static"]
    stops = re.findall(r"(?m)^stop when time = (\S+)n$", deck)
    true = _true_times(timing)
    stop = next(word for word in stops if np.min(np.abs(true - float(f"{float(word):g}"))) > PICOSECOND)
    short = deck.replace(f"stop when time = {stop}n", f"stop when time = {float(stop):g}n")
    assert short != deck and _off_the_picosecond(short, timing) == [float(f"{float(stop):g}")]
    settle = entry["decks"]["settle"]
    garbled = re.sub(r'(?m)^(echo "sample_at_up) \S+"', r'\1 fast"', settle)
    with pytest.raises(ValueError, match="'fast'"):
        _written_times(garbled)


# OLD AGAINST NEW BENCHES
# Every row at every corner, and the mismatch rows over 40 samples, of the reference block from one GDS,
# simulated by signoff sim on four cores each at the same time. The old benches are those of commit
# 93ec659, eight static runs and two settle runs a corner, with each instant written to twelve digits
# as the new ones are; the new benches step 1 ns only through each pulse, measure the static staircase
# in one transient and both settling steps in another. The figures must agree within 1% of the old one,
# plus one printed digit of the droop rows, which signoff reads in 1 uV steps. The nonlinearity is the
# closest: 0.502158 against 0.507167 %FS at tt_plow (0.997%), where VB at the second actuator value
# sits 10 uV higher and the output follows it to 1 uV.
SPEED_CASES = Path(__file__).resolve().parent / "cases" / "bench_speed"
AGREEMENT = 0.01
QUANTUM = {"droop": 0.001, "droop_low_supply": 0.001}


def read_figures(path):
    """The figures of a signoff values.csv by row, place and order of appearance, refusing a garbled line."""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: not a signoff values.csv")
    figures, seen = {}, {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: value {fields[2]!r}") from None
        key = (fields[0], fields[1], seen.setdefault((fields[0], fields[1]), 0))
        seen[(fields[0], fields[1])] += 1
        figures[key] = value
    return figures


def disagreements(old, new):
    """Figures of old and new benches that differ by more than the stated agreement, or that one of them lacks."""
    missing = sorted(set(old) ^ set(new))
    apart = [(key, old[key], new[key]) for key in sorted(set(old) & set(new))
             if abs(new[key] - old[key]) > AGREEMENT * abs(old[key]) + QUANTUM.get(key[0], 1e-12)]
    return missing, apart


def test_new_benches_give_the_old_figures():
    old = read_figures(SPEED_CASES / "old_values.csv")
    new = read_figures(SPEED_CASES / "new_values.csv")
    assert len(old) == 147
    assert disagreements(old, new) == ([], [])


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.02, 0.98])
def test_a_figure_moved_past_the_agreement_is_seen_in_either_direction(factor):
    old = read_figures(SPEED_CASES / "old_values.csv")
    for key, value in old.items():
        if abs(value) * abs(factor - 1.0) <= QUANTUM.get(key[0], 1e-12):
            continue
        new = {**old, key: value * factor}
        assert disagreements(old, new)[1] == [(key, value, value * factor)]
        assert disagreements(new, old)[1]


def test_a_figure_just_inside_the_agreement_passes():
    old = {("settling", "tt", 0): 100.0}
    assert disagreements(old, {("settling", "tt", 0): 100.99}) == ([], [])
    assert disagreements(old, {("settling", "tt", 0): 101.01})[1]


def test_a_missing_or_garbled_figure_fails(tmp_path):
    old = read_figures(SPEED_CASES / "old_values.csv")
    fewer = dict(old)
    fewer.pop(("settling", "tt", 0))
    assert disagreements(old, fewer)[0] == [("settling", "tt", 0)]
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nsettling,tt,fast,ns,layout\n")
    with pytest.raises(ValueError, match="value 'fast'"):
        read_figures(garbled)
    garbled.write_text("settling,tt,1,ns,layout\n")
    with pytest.raises(ValueError, match="not a signoff values.csv"):
        read_figures(garbled)
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "missing.csv")
