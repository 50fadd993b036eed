"""Rendered benches and small decks of our own run with ngspice outside signoff, for the agreement, device and C_P tests."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from islotune import devices, render

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
POST = {"static": "static", "settle": "settle", "pedestal": "pedestal"}

# COUNT LIMITS
# ngspice 45 ignores itl5 and limpts, and its least time step is 1e-11 of the largest, so a transient
# can crawl without end (ref's reset bench with the reset and recharge shares swapped took steps of
# about 3e-20 s after R rose). Each transient of a test is held to a count of time points instead, by
# "stop after", which counts the points that the run has written. Healthy runs write 1.2 to 1.5 times
# their bench's estimate in the tests and up to 3.3 times in sign-off runs.
POINT_FACTOR = 10         # of the "about N points" that a bench's title line gives for each run
DIRECT_POINTS = 1000      # a transient of a small deck of our own
ESTIMATE = re.compile(r"^\*.*\babout (\d+) points\b", re.MULTILINE)
STOPPED = re.compile(r"condition met: stop\s+after (\d+)")
ABORTED = ("Timestep too small", "simulation aborted")


def bounded(deck, points):
    """The deck with breakpoints that pause every run once it has written one point past points.

    The bench's own resume lines would carry a paused run on, so each of them meets a further
    breakpoint one point later and the control section runs to its end. The breakpoints go into
    the last control section, the one that runs the transients, and again after each reset, which
    deletes them.
    """
    head, found, control = deck.rpartition("\n.control\n")
    if not found:
        raise AssertionError("the deck holds no .control section to bound")
    resumes = len(re.findall(r"(?m)^resume\s*$", control))
    stops = "".join(f"stop after {points + 1 + index}\n" for index in range(resumes + 1))
    control = re.sub(r"(?m)^reset\s*\n", lambda line: line[0] + stops, control)
    return f"{head}\n.control\n{stops}{control}"


def check_limit(printed, deck, points):
    """Fail with a line that names the deck where a run met a breakpoint of bounded or ngspice gave it up."""
    if any(int(number) > points for number in STOPPED.findall(printed)):
        pytest.fail(f"ngspice stopped {deck} at its count limit: a transient may write {points} time points "
                    f"(stop after {points + 1})")
    aborted = [line.strip() for line in printed.splitlines() if any(word in line for word in ABORTED)]
    if aborted:
        pytest.fail(f"ngspice gave up on {deck}: {aborted[0]}")


def bench_points(bench):
    """The most time points that each run of a rendered bench may write."""
    estimates = [int(number) for number in ESTIMATE.findall(bench.rpartition("\n.control\n")[0])]
    if len(estimates) != 1:
        raise AssertionError(f"the bench's title lines give {len(estimates)} estimates of its points, not one")
    return POINT_FACTOR * estimates[0]


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def direct_run(folder, name, corner, body, analyses, points=DIRECT_POINTS):
    """Run each analysis in turn on a small deck of our own and return the values that its echo lines print.

    analyses holds (command, {name: expression}) pairs, and each expression is read in its own analysis's plot.
    A transient may write at most points time points.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    control = []
    for command, results in analyses:
        control.append(command)
        control += [f"let {result} = {expression}" for result, expression in results.items()]
        control.append("echo RESULT " + " ".join(f"$&{result}" for result in results))
    deck = folder / f"{name}_{corner}.sp"
    deck.write_text(bounded(f"* direct {name} at {corner}\n{devices.header(corner)}{body}\n"
                            ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n", points))
    result = subprocess.run(["ngspice", "-b", "-D", "ngbehavior=hsa", deck.name], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    check_limit(result.stdout + result.stderr, deck, points)
    lines = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("RESULT")]
    printed = f"{result.stdout[-2000:]}{result.stderr[-2000:]}"

    # pytest.fail and not assert, so that a strict xfail never takes a broken run for its expected miss
    if len(lines) != len(analyses):
        pytest.fail(f"ngspice printed {len(lines)} of {len(analyses)} RESULT lines:\n{printed}")
    values = {}
    for (command, results), line in zip(analyses, lines):
        try:
            numbers = [float(value) for value in line]
        except ValueError:
            numbers = []
        if len(numbers) != len(results):
            pytest.fail(f"{command}: RESULT line holds {line}:\n{printed}")
        values.update(zip(results, numbers))
    return values


def operating_point(folder, corner, body, results):
    """Run .op on a small deck of our own and return the values that its echo line prints."""
    return direct_run(folder, "op", corner, body, [("op", results)])


def simulate(folder, chip, steps, table, name, corner="tt", extra="", netlist=None, vdd=None, points=None):
    """Run one rendered bench at a corner, then its post script; return every printed figure.

    The block is the schematic unless netlist gives another text of the same subcircuit, such as
    the extracted one. extra holds control lines that run after the bench's own, before .endc.
    vdd replaces the sign-off supply of the header, which the bench applies to VBUF, R, D and H.
    Each transient may write at most points time points, by default POINT_FACTOR times the bench's
    own estimate.
    """
    folder.mkdir()
    bench = render.bench(name, chip, steps, table)
    if extra:
        bench = bench.replace("\n.endc\n", f"\n{extra}\n.endc\n")
    title, body = bench.split("\n", 1)
    block = netlist if netlist is not None else render.netlist(chip, steps, table)
    header = devices.header(corner)
    if vdd is not None:
        if header.count(".param vdd=5.0") != 1:
            raise AssertionError("the device header holds no single .param vdd=5.0 to replace")
        header = header.replace(".param vdd=5.0", f".param vdd={vdd:g}")
    if points is None:
        points = bench_points(bench)
    deck = bounded("\n".join([title, header, block, body]), points)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SIGNOFF_DIR": str(folder),
                   "PYTHONPATH": str(render.ROOT)}
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    check_limit(run.stdout + run.stderr, folder / "run.sp", points)
    if run.returncode != 0 or "error" in run.stderr.lower():
        raise AssertionError(f"ngspice failed on {name}:\n{run.stdout[-1500:]}\n{run.stderr[-1500:]}")
    printed = figures(run.stdout)
    if name in POST:
        post = subprocess.run([sys.executable, "-m", "islotune.measure", POST[name]], cwd=render.ROOT,
                              capture_output=True, text=True, env=environment)
        if post.returncode != 0:
            raise AssertionError(f"measure {name} failed:\n{post.stderr}")
        printed.update(figures(post.stdout))
    return printed
