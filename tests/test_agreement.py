"""Sizing predictions against the benches, on the schematic at tt."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from islotune import chip as chipfile
from islotune import devices, render, sizing

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
POST = {"static": "static", "settle": "settle"}


def _figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def _simulate(folder, chip, steps, table, name, corner="tt", extra=""):
    """Run one rendered bench on the schematic, then its post script; return every printed figure.

    extra holds control lines that run after the bench's own, before .endc.
    """
    folder.mkdir()
    bench = render.bench(name, chip, steps, table)
    if extra:
        bench = bench.replace("\n.endc\n", f"\n{extra}\n.endc\n")
    title, body = bench.split("\n", 1)
    deck = "\n".join([title, devices.header(corner), render.netlist(chip, steps, table), body])
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SIGNOFF_DIR": str(folder),
                   "PYTHONPATH": str(render.ROOT)}
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    if run.returncode != 0 or "error" in run.stderr.lower():
        raise AssertionError(f"ngspice failed on {name}:\n{run.stdout[-1500:]}\n{run.stderr[-1500:]}")
    figures = _figures(run.stdout)
    if name in POST:
        post = subprocess.run([sys.executable, "-m", "islotune.measure", POST[name]], cwd=render.ROOT,
                              capture_output=True, text=True, env=environment)
        if post.returncode != 0:
            raise AssertionError(f"measure {name} failed:\n{post.stderr}")
        figures.update(_figures(post.stdout))
    return figures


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
        results = pool.map(lambda name: _simulate(root / name, chip, steps, table, name), names)
        figures = dict(zip(names, results))
        # VB floats through the track before the measured pulse; read it 1 us into it and 10 ns before its end
        timing = render.bench_timing(chip, steps)
        track = (timing["pulses"][1]["end"] + 1000.0, timing["measured"]["h_rise"] - 10.0)
        extra = "\n".join([f"meas tran vb_early find v(VB) at={track[0]:g}n",
                           f"meas tran vb_late find v(VB) at={track[1]:g}n",
                           f"let drift_mv = 1e3 * (vb_early - vb_late) * {(chip.period - chip.pulse) / (track[1] - track[0]):.9g}",
                           "print drift_mv"])
        figures["drift"] = _simulate(root / "drift", chip, steps, table, "quiescent", "ff_hot", extra)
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


def test_predicted_settling_at_a_tenth_of_the_bias_exceeds_the_pulse(bench):
    predicted, _ = bench
    assert predicted["settle_tenth_ns"] > 250.0
