"""The behavioural view of the block: its parameter files, from sizing and a sign-off run, and its check against the transistor block."""

import argparse
import csv
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from islotune import chip as chipfile
from islotune import devices, equations, measure, parasitics, ports, render, sizing

ROOT = render.ROOT
SOURCE = ROOT / "models" / "dacea_divider.va"
OSDI = ROOT / "build" / "model" / "dacea_divider.osdi"
WORK = ROOT / "build" / "model"
NOTE = ROOT / "doc" / "model.md"
# The lines of signoff's own .spiceinit for sky130, so that both views run as the benches do.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

CORNERS = tuple(devices.CORNERS)
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
ROWS = {"settling": ("settle", "settle_ns", "ns"), "pedestal": ("pedestal", "pedestal_mv", "mV"),
        "droop": ("droop", "droop_mv", "mV"), "reset": ("reset", "vb_residual_mv", "mV"),
        "quiescent": ("quiescent", "iq_ua", "uA")}

# CHECK
SAMPLE_TOLERANCE = 0.01   # of full scale, VOUTP - VOUTN at every sampling instant
SETTLE_TOLERANCE = 0.20   # of the transistor block's settling time after every H fall
SETTLE_BAND = 0.01        # of full scale
# ff at 125 C, where the leakage that the model carries as fixed currents and conductances is largest
EXTREME = "ff_hot"
CHECK_CORNERS = ("tt", EXTREME)
WARM_UP_LEVEL = 3
LEVELS = (0, 1, 2, 3, 2, 1)   # thirds of the actuator range above actuator_min, one for each measured pulse
STEP_COUNT = 3
WAVE = "staircase.txt"

# FITS
FIT_ITERATIONS = 8
RESET_TOLERANCE = 0.01    # of the reset row, on its logarithm's scale
SETTLE_FIT_TOLERANCE = 0.005
STATIC_TOLERANCE = 1e-3   # of full scale, largest static residual that ends the fit
JOBS = 2


class ModelError(Exception):
    """An input, a compile or a simulation that gives no parameters or no check. The message names the file."""


# READING
def read_values(path):
    """signoff's values.csv as {(row, where): value}, the values as floats."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    reader = csv.DictReader(text.splitlines())
    if tuple(reader.fieldnames or ()) != VALUES_COLUMNS:
        raise ModelError(f"{path}: header {','.join(reader.fieldnames or [])!r}, expected {','.join(VALUES_COLUMNS)!r}")
    values = {}
    for line, record in enumerate(reader, 2):
        if None in record or any(record[column] is None for column in VALUES_COLUMNS):
            raise ModelError(f"{path}:{line}: expected {len(VALUES_COLUMNS)} columns")
        try:
            value = float(record["value"])
        except ValueError:
            raise ModelError(f"{path}:{line}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{line}: value {record['value']} is not finite")
        values[(record["row"], record["where"])] = value
    if not values:
        raise ModelError(f"{path}: no rows")
    return values


def row_value(values, row, corner, path):
    try:
        return values[(row, corner)]
    except KeyError:
        raise ModelError(f"{path}: no {row} row at {corner}") from None


def read_transfer(path):
    """The static bench's transfer: vin, cs, and the arrays C, VOUTP - VOUTN and VA - VB."""
    try:
        return measure.read_static(Path(path))
    except measure.DataError as error:
        raise ModelError(str(error)) from None


def read_sizing(path, chip):
    """Steps by name and the device table from sizing.json, after checking that it sized this chip."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: missing; run islotune size") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    try:
        steps = {entry["name"]: entry["result"] for entry in data["steps"]}
        table, sized = data["devices"], data["chip"]
        for name in ("phases", "reset", "recharge", "hold", "follower", "bias"):
            steps[name]
        for name in ("M1N", "M1P", "M2", "M3", "M4", "M5", "M6", "M8"):
            table["devices"][name]
        table["caps"]["CHA"]
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path}: holds no {error}") from None
    differing = [key for key, value in chip.__dict__.items() if sized.get(key) != value]
    if differing:
        raise ModelError(f"{path}: sized {', '.join(differing)} other than chips/{chip.name}.toml; run islotune size")
    return steps, table


def run_source(run):
    """The commit of the git checkout that holds a sign-off run folder, and the run's verdict with its spec check's."""
    run = Path(run).resolve()
    try:
        report = json.loads((run / "report.json").read_text())
        verdict = f"{report['verdict']}, spec check {report['checks']['spec']['status']}"
    except (FileNotFoundError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"{run}/report.json gives no verdict and spec check ({error!r}); is the run complete?") from None
    found = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = found.stdout.strip() if found.returncode == 0 else None
    return commit, verdict


# RUNNING NGSPICE
def compile_model(source=SOURCE, target=OSDI):
    """Compile the Verilog-A model with OpenVAF into an OSDI library and return its path."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise ModelError("openvaf is not on PATH")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([compiler, str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed on {source} (exit {done.returncode}):\n{(done.stdout + done.stderr)[-1500:]}")
    return target


class Cores:
    """A pool of the cores that ngspice may run on, one run on each; none pins nothing."""

    def __init__(self, cores=None, jobs=JOBS):
        self.cores = list(cores) if cores else None
        self.jobs = len(self.cores) if self.cores else jobs
        self._free = queue.Queue()
        for core in self.cores or [None] * self.jobs:
            self._free.put(core)

    def run(self, folder, deck="run.sp"):
        """Run a deck with one ngspice thread in its folder; return what it printed and the wall time in s."""
        core = self._free.get()
        try:
            command = ["ngspice", "-b", deck]
            if core is not None:
                command = ["taskset", "-c", str(core)] + command
            started = time.monotonic()
            try:
                done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                      env={**os.environ, "OMP_NUM_THREADS": "1"})
            except FileNotFoundError as error:
                raise ModelError(f"{error.filename} is not on PATH") from None
            seconds = time.monotonic() - started
        finally:
            self._free.put(core)
        printed = done.stdout + done.stderr
        (Path(folder) / "run.log").write_text(printed)
        failed = [line for line in printed.splitlines()
                  if re.search(r"^\s*Error|Timestep too small|simulation\(s\) aborted|failed!", line)]
        if done.returncode != 0 or failed:
            raise ModelError(f"ngspice failed on {Path(folder) / deck} (exit {done.returncode}): "
                             f"{'; '.join(failed[:3]) or printed[-800:]}")
        return printed, seconds


def parse_cores(text):
    """'2-5' or '2,3' as a list of core numbers."""
    cores = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        cores += range(int(first), int(last or first) + 1)
    return cores


# MODEL VIEW
def view_block(chip, corner, parameter_file, osdi):
    return render.environment().get_template("model/view.sp.j2").render(
        chip=chip, top=render.top_name(chip), ports=ports.PORTS, corner=corner,
        parameters=Path(parameter_file).resolve(), osdi=Path(osdi).resolve())


def parameter_text(chip, cards, source):
    return render.environment().get_template("model/parameters.model.j2").render(
        chip=chip, top=render.top_name(chip), cards=cards, source=source)


def model_deck(bench_text, chip, corner, parameter_file, osdi):
    title, body = bench_text.split("\n", 1)
    return f"{title}\n{view_block(chip, corner, parameter_file, osdi)}{body}"


def transistor_deck(bench_text, corner, netlist):
    title, body = bench_text.split("\n", 1)
    return f"{title}\n{devices.header(corner)}.include {Path(netlist).resolve()}\n{body}"


def prepare(folder, text):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    return folder


# PARAMETERS FROM SIZING AND THE DEVICE TABLES
def sized_parameters(chip, steps, table, tables, corner, quiescent_ua):
    """Switches, node capacitances, leakage and follower constants at one corner, before any fit."""
    devices_, vin, vbuf = table["devices"], chip.vin, chip.vbuf
    v_b = parasitics.tracking_vb(chip)

    def ron(name, kind, vgs, vsb=0.0):
        size = devices_[name]
        return tables.ron_w(kind, corner, size["l"], vgs, vsb) / size["w"]

    nfet = ron("M1N", "nfet", vbuf - vin, vin)
    pfet = ron("M1P", "pfet", vin, vbuf - vin)
    hold = devices_["M4"]

    def hold_charge(v):
        return 0.5 * hold["w"] * hold["l"] * tables.channel_charge("pfet", corner, hold["l"], v, vbuf - v)

    area, perimeter = tables.mim_density(corner)
    side = table["caps"]["CHA"]["w"]
    c_hold = area * side * side + 4.0 * perimeter * side + steps["hold"]["c_gate"]

    follower, source = devices_["M6"], devices_["M8"]
    current = 1e-6 * quiescent_ua / (steps["bias"]["ratio"] + 2)
    dc = tables.pfet_dc(corner, follower["l"], current * follower["l"] / follower["w"], sizing.FOLLOWER_VSD)
    v_dsat = tables.pfet_dc(corner, source["l"], current * source["l"] / source["w"], sizing.SOURCE_VSD)["vdsat"]
    m3 = devices_["M3"]
    return {"r_recharge": 1.0 / (1.0 / nfet + 1.0 / pfet),
            "r_reset_a": ron("M2", "nfet", vbuf), "r_reset_b": ron("M3", "nfet", vbuf),
            "r_hold_a": ron("M4", "pfet", vin, vbuf - vin), "r_hold_b": ron("M5", "pfet", v_b, vbuf - v_b),
            "c_hold": c_hold, "c_va": sizing.va_parasitic(devices_["M2"]["w"]),
            "q_hold_a": hold_charge(vin), "q_hold_b": hold_charge(v_b),
            "g_drift": tables.ioff("nfet", corner, m3["l"], v_b) * m3["w"] / v_b,
            "i_follower": current, "v_slope": 1.0 / dc["gm_over_i"], "c_out": steps["follower"]["c_load"],
            "v_dsat": v_dsat, "i_bias": steps["bias"]["ratio"] * current,
            "vsg": dc["vsg"]}


def card(parameters):
    """The parameters that the .model card carries, in the model's order."""
    names = ("r_recharge", "r_reset_a", "r_reset_b", "r_hold_a", "r_hold_b", "c_hold", "c_va", "c_p",
             "q_hold_a", "q_hold_b", "q_reset_b", "i_droop", "g_drift", "gain", "offset_a", "offset_b",
             "i_follower", "v_slope", "c_out", "v_dsat", "i_bias")
    return {name: float(parameters[name]) for name in names}


# FITS AGAINST THE RUN'S ROWS
class Fit:
    """One corner's parameters, fitted by running the model's own benches in its own folders."""

    def __init__(self, chip, steps, table, corner, folder, osdi, cores):
        self.chip, self.steps, self.table, self.corner = chip, steps, table, corner
        self.folder, self.osdi, self.cores = Path(folder), osdi, cores
        self.count = 0

    def bench(self, name, parameters):
        """Every figure that a bench prints for the model with these parameters, its post script's too."""
        self.count += 1
        folder = self.folder / f"{self.count:02d}_{name}"
        text = render.bench(name, self.chip, self.steps, self.table)
        parameter_file = self.folder / f"{self.count:02d}_{name}.model"
        parameter_file.parent.mkdir(parents=True, exist_ok=True)
        parameter_file.write_text(parameter_text(self.chip, [{"name": self.corner, "figures": [], "static_mv": 0.0,
                                                              "parameters": card(parameters)}],
                                                 {"sizing": "fit", "run": "fit", "commit": "fit", "verdict": "fit"}))
        prepare(folder, model_deck(text, self.chip, self.corner, parameter_file, self.osdi))
        printed, _ = self.cores.run(folder)
        figures = {name_: float(value) for name_, value in FIGURE.findall(printed)}
        if name == "static":
            return read_transfer(folder / measure.STATIC_FILE)
        if name == "settle":
            try:
                figures.update(measure.settle(folder))
            except measure.DataError as error:
                raise ModelError(str(error)) from None
        return figures


def _secant(function, first, second, target, tolerance, name):
    """x with function(x) within tolerance of target, by the secant method from two guesses."""
    points = [(first, function(first))]
    x = second
    for _ in range(FIT_ITERATIONS):
        value = function(x)
        if abs(value - target) <= tolerance:
            return x, value
        points.append((x, value))
        (x0, f0), (x1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        x = x1 + (target - f1) * (x1 - x0) / (f1 - f0)
        if not x > 0.0:
            x = 0.5 * x1
    raise ModelError(f"{name}: no fit within {FIT_ITERATIONS} runs, last {points[-1][1]:.5g} against {target:.5g}")


def fit_corner(chip, steps, table, tables, corner, run, values, folder, osdi, cores):
    """One .model card: the sized parameters, then each fitted to its row of the run at that corner."""
    path = Path(run) / "spec" / "values.csv"
    rows = {row: row_value(values, row, corner, path) for row in ROWS}
    static_path = Path(run) / "spec" / "static" / corner / measure.STATIC_FILE
    vin, cs, c, out, divider = read_transfer(static_path)
    if not (math.isclose(vin, chip.vin) and math.isclose(cs, 1e-12 * chip.cs)):
        raise ModelError(f"{static_path}: vin {vin:g} V and cs {cs:g} F are not those of chips/{chip.name}.toml")
    netlist = Path(run) / "spec" / "static" / corner / "cells.spice"
    try:
        cp = 1e-15 * parasitics.measure(chip, netlist, corner, Path(folder) / "parasitics")["cp_ff"]
    except parasitics.ParasiticsError as error:
        raise ModelError(f"C_P at {corner}: {error}") from None

    parameters = sized_parameters(chip, steps, table, tables, corner, rows["quiescent"])
    gain, intercept = np.polyfit(divider, out, 1)
    common = parameters["vsg"] + (1.0 - gain) * chip.vin
    parameters.update(c_p=cp, gain=gain, offset_a=common + 0.5 * intercept, offset_b=common - 0.5 * intercept,
                      q_reset_b=0.0)

    # Pedestal, droop and quiescent current scale with one parameter each. The pedestal keeps the
    # sizing's common charge and takes the row's difference, M5 injecting more because VB sits lower.
    common_charge = 0.5 * (parameters["q_hold_a"] + parameters["q_hold_b"])
    difference = 1e-3 * rows["pedestal"] * parameters["c_hold"] / gain
    parameters.update(q_hold_a=common_charge - 0.5 * difference, q_hold_b=common_charge + 0.5 * difference,
                      i_droop=1e-3 * rows["droop"] * parameters["c_hold"] / (gain * 1e-9 * render.HOLD))
    fit = Fit(chip, steps, table, corner, folder, osdi, cores)

    # DROOP
    # Once i_droop is not zero, the held output falls as if 1 pS drained the hold node (0.68 mV over
    # the droop bench at ff and -40 C, with 0.21 mV back for each pA), which the model does not write.
    # The leakage is therefore corrected by the change that the model's own droop bench shows.
    for _ in range(2):
        printed = fit.bench("droop", parameters)
        changes = [printed[f"{branch}_end"] - printed[f"{branch}_start"] for branch in ("voutp", "voutn")]
        change = max(changes, key=abs)
        parameters["i_droop"] += (1e-3 * rows["droop"] - change) * parameters["c_hold"] / (gain * 1e-9 * render.HOLD)

    # RESET SWITCHES
    # The residual falls as exp(-t / (R C)), so its logarithm is nearly linear in the inverse scale of M2 and M3.
    sized = (parameters["r_reset_a"], parameters["r_reset_b"])

    def residual(inverse):
        parameters.update(r_reset_a=sized[0] / inverse, r_reset_b=sized[1] / inverse)
        return math.log(fit.bench("reset", parameters)["vb_residual_mv"])

    inverse, _ = _secant(residual, 1.0, 1.25, math.log(rows["reset"]), RESET_TOLERANCE, f"{corner} reset")
    residual(inverse)

    # OUTPUT LOAD
    # Settling scales with c_out, which sets both the slew and the small-signal time constant.
    def settling(c_out):
        parameters["c_out"] = c_out
        return fit.bench("settle", parameters)["settle_ns"]

    first = parameters["c_out"]
    c_out, _ = _secant(settling, first, first * rows["settling"] / settling(first), rows["settling"],
                       SETTLE_FIT_TOLERANCE * rows["settling"], f"{corner} settling")
    parameters["c_out"] = c_out

    # STATIC TRANSFER
    # The divider's charge after the reset takes what the model does not carry (M3's channel charge
    # on VB when R falls, and the difference of the leakage), and the gain and offset take the rest.
    full_scale = equations.full_scale(chip.vin, chip.cs, chip.actuator_min, chip.actuator_max)
    for _ in range(FIT_ITERATIONS):
        _, _, c_model, out_model, divider_model = fit.bench("static", parameters)
        if not np.allclose(c_model, c):
            raise ModelError(f"{static_path}: actuator values {c} are not those of the model's static bench {c_model}")
        worst = np.max(np.abs(out_model - out))
        if worst <= STATIC_TOLERANCE * full_scale:
            break
        parameters["q_reset_b"] += float(np.mean((divider_model - divider) * (cs + c + cp)))
        slope, model_intercept = np.polyfit(divider_model, out_model, 1)
        parameters["gain"] *= gain / slope
        shift = (intercept - model_intercept) + (gain - slope) * float(np.mean(divider))
        parameters["offset_a"] += 0.5 * shift
        parameters["offset_b"] -= 0.5 * shift
    else:
        raise ModelError(f"{corner} static: VOUTP - VOUTN of the model is still {1e3 * worst:.4f} mV from the run's "
                         f"after {FIT_ITERATIONS} runs")

    # CHECK OF EVERY ROW
    figures = [{"name": row, "model": fit.bench(bench, parameters)[figure], "row": rows[row]}
               for row, (bench, figure, _) in ROWS.items()]
    return {"name": corner, "parameters": card(parameters), "figures": figures, "static_mv": 1e3 * worst,
            "runs": fit.count}


def write_parameters(chip_path, run, sizing_path=None, out=None, commit=None, cores=None, jobs=JOBS, corners=CORNERS):
    """Fit every corner's card against the run and write models/dacea_NAME.model; return its path."""
    chip = chipfile.load(chip_path)
    sizing_path = Path(sizing_path) if sizing_path else ROOT / "build" / chip.name / "sizing.json"
    steps, table = read_sizing(sizing_path, chip)
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    for corner in corners:
        for row in ROWS:
            row_value(values, row, corner, run / "spec" / "values.csv")
        read_transfer(run / "spec" / "static" / corner / measure.STATIC_FILE)
    found, verdict = run_source(run)
    commit = commit or found
    if not commit:
        raise ModelError(f"{run} lies in no git checkout; name its commit with --commit")
    tables = devices.load()
    osdi = compile_model()
    pool = Cores(cores, jobs)
    work = WORK / chip.name / "fit"

    def one(corner):
        return fit_corner(chip, steps, table, tables, corner, run, values, work / corner, osdi, pool)

    with ThreadPoolExecutor(max_workers=pool.jobs) as executor:
        cards = list(executor.map(one, corners))
    source = {"sizing": chipfile._shown(sizing_path), "run": chipfile._shown(run), "commit": commit, "verdict": verdict}
    out = Path(out) if out else ROOT / "models" / f"dacea_{chip.name}.model"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(parameter_text(chip, cards, source))
    return out


# PARAMETER FILES
def read_cards(path, top):
    """The .model cards of a parameter file as {corner: {name: value}}, and its header lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: missing; run make model") from None
    cards, header, current = {}, [], None
    for line in text.splitlines():
        if line.startswith("*"):
            header.append(line[1:].strip())
        elif line.startswith(".model"):
            name = line.split()[1]
            if not name.startswith(f"{top}_"):
                raise ModelError(f"{path}: card {name} is not one of {top}")
            current = cards.setdefault(name[len(top) + 1:], {})
        elif line.startswith("+") and current is not None:
            name, _, value = line[1:].strip().partition("=")
            current[name] = float(value)
    if not cards:
        raise ModelError(f"{path}: no .model cards")
    return cards, header


# CHECK
def staircase_timing(chip, steps, levels=LEVELS, warm_up=2, warm_up_level=WARM_UP_LEVEL, wave=WAVE):
    """Control edges, actuator steps and sampling instants in ns of a run of measured pulses at the chip's rate.

    The warm-up pulses come WARM_UP_SPACING apart, as in the benches, and each measured pulse one
    period after the one before. The actuator takes each measured pulse's level, in steps of a
    third of its range, in the middle of that pulse's reset.
    """
    run = render.moved_in_reset(chip, steps["phases"], levels, warm_up, warm_up_level)
    return {"edge": render.EDGE, "step": render.STEP, "pulses": run["pulses"], "whole": run["schedule"],
            "h_falls": [pulse["h_fall"] for pulse in run["measured"]], "samples": run["samples"],
            "stairs": {"points": run["levels"], "size": (chip.actuator_max - chip.actuator_min) / STEP_COUNT, "count": STEP_COUNT,
                       "levels": list(levels), "wave": wave}}


def staircase(chip, steps, table, **timing):
    values = render.context(chip, steps, table)
    values["t"] = render._wrap(staircase_timing(chip, steps, **timing))
    values["stairs"] = values["t"]["stairs"]
    return render.environment().get_template("model/staircase.sp.j2").render(values)


def texts(chip, steps, table):
    """Every text that the model's templates render for one chip, for the template tests."""
    return {"staircase": staircase(chip, steps, table),
            "view": view_block(chip, "tt", ROOT / "models" / f"dacea_{chip.name}.model", OSDI),
            "parameters": parameter_text(chip, [{"name": "tt", "figures": [{"name": "settling", "model": 1.0, "row": 1.0}],
                                                 "static_mv": 0.0,
                                                 "parameters": card({**sized_parameters(
                                                     chip, steps, table, devices.load(), "tt", 27.0), "c_p": 0.0,
                                                     "gain": 1.0, "offset_a": 1.0, "offset_b": 1.0,
                                                     "q_reset_b": 0.0, "i_droop": 0.0})}],
                                         {"sizing": "build", "run": "run", "commit": "commit", "verdict": "PASS"})}


def sampled(wave, timing, full_scale):
    """VOUTP - VOUTN at each sampling instant and the settling time in ns after each H fall."""
    time_, out = wave
    # wrdata prints ten digits, so the last point can fall a rounding short of the last sampling instant.
    instants = [min(1e-9 * at, time_[-1]) if 1e-9 * at - time_[-1] < 1e-15 else 1e-9 * at for at in timing["samples"]]
    samples = [float(np.interp(at, time_, out)) for at in instants]
    settle = []
    for h_fall, at in zip(timing["h_falls"], instants):
        try:
            settle.append(1e9 * float(measure.settle_time(time_, out, 1e-9 * h_fall, at, SETTLE_BAND * full_scale)))
        except measure.DataError as error:
            raise ModelError(str(error)) from None
    return samples, settle


def compare(transistor, model, full_scale):
    """Errors of the model at each sampling instant in % of full scale and its settling ratios, with the worst of each.

    transistor and model are (samples in V, settling times in ns), one entry for each measured pulse.
    """
    (samples_t, settle_t), (samples_m, settle_m) = transistor, model
    if not (len(samples_t) == len(samples_m) == len(settle_t) == len(settle_m)) or not samples_t:
        raise ModelError("the two views give different numbers of pulses")
    if not full_scale > 0.0:
        raise ModelError(f"full scale {full_scale:g} V is not positive")
    errors = [float(100.0 * (model_ - transistor_) / full_scale) for transistor_, model_ in zip(samples_t, samples_m)]
    ratios = []
    for transistor_, model_ in zip(settle_t, settle_m):
        if transistor_ > 0.0:
            ratios.append(float(model_ / transistor_))
        else:
            ratios.append(1.0 if model_ == 0.0 else math.inf)
    worst_error = max(range(len(errors)), key=lambda index: abs(errors[index]))
    worst_ratio = max(range(len(ratios)), key=lambda index: abs(ratios[index] - 1.0))
    return {"errors_pct": errors, "ratios": ratios,
            "worst_error_pct": errors[worst_error], "worst_error_pulse": worst_error + 1,
            "worst_ratio": ratios[worst_ratio], "worst_ratio_pulse": worst_ratio + 1,
            "samples_pass": bool(abs(errors[worst_error]) <= 100.0 * SAMPLE_TOLERANCE),
            "settling_pass": bool(abs(ratios[worst_ratio] - 1.0) <= SETTLE_TOLERANCE)}


def check_corner(chip, steps, table, corner, netlist, parameter_file, osdi, cores, folder):
    """Run both views of the staircase at one corner and compare them."""
    timing = staircase_timing(chip, steps)
    text = staircase(chip, steps, table)
    full_scale = equations.full_scale(chip.vin, chip.cs, chip.actuator_min, chip.actuator_max)
    decks = {"transistor": transistor_deck(text, corner, netlist),
             "model": model_deck(text, chip, corner, parameter_file, osdi)}

    def run(view):
        where = prepare(Path(folder) / view, decks[view])
        _, seconds = cores.run(where)
        try:
            wave = measure.read_wave(where / WAVE)
        except measure.DataError as error:
            raise ModelError(str(error)) from None
        return view, (sampled(wave, timing, full_scale), seconds)

    with ThreadPoolExecutor(max_workers=2) as executor:
        views = dict(executor.map(run, decks))
    result = compare(views["transistor"][0], views["model"][0], full_scale)
    result.update(corner=corner, full_scale_mv=1e3 * full_scale, levels=list(LEVELS),
                  actuators=[chip.actuator_min + level * timing["stairs"]["size"] for level in LEVELS],
                  samples_mv={view: [1e3 * value for value in views[view][0][0]] for view in views},
                  settle_ns={view: views[view][0][1] for view in views},
                  seconds={view: views[view][1] for view in views})
    return result


def check(chip_path, corners=CHECK_CORNERS, cores=None, jobs=JOBS, note=NOTE):
    """Compare both views over the staircase at each corner, write the chip's section of the note, return the results."""
    chip = chipfile.load(chip_path)
    sizing_path = ROOT / "build" / chip.name / "sizing.json"
    steps, table = read_sizing(sizing_path, chip)
    netlist = ROOT / "build" / chip.name / "extracted" / f"{render.top_name(chip)}.spice"
    if not netlist.exists():
        raise ModelError(f"{netlist}: missing; run islotune build chips/{chip.name}.toml")
    parameter_file = ROOT / "models" / f"dacea_{chip.name}.model"
    cards, header = read_cards(parameter_file, render.top_name(chip))
    missing = [corner for corner in corners if corner not in cards]
    if missing:
        raise ModelError(f"{parameter_file}: no card for {', '.join(missing)}")
    osdi = compile_model()
    pool = Cores(cores, jobs)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, pool.jobs // 2)) as executor:
        results = list(executor.map(lambda corner: check_corner(chip, steps, table, corner, netlist, parameter_file,
                                                                 osdi, pool, WORK / chip.name / "check" / corner),
                                    corners))
    record = {"chip": chip.name, "commit": _commit(), "parameters": chipfile._shown(parameter_file),
              "source": dict(line.split(": ", 1) for line in header if line.startswith(("Sizing:", "Sign-off run:"))),
              "wall_s": time.monotonic() - started, "cores": pool.jobs, "results": results}
    (WORK / chip.name / "check" / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    if note is not None:
        write_note(record, note)
    return record


def _commit():
    found = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = found.stdout.strip() if found.returncode == 0 else "unknown"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"{commit} with uncommitted changes" if dirty else commit


# NOTE
NOTE_TEXT = """# Behavioural model of the divider

<!-- Generated by `make model-check` (islotune/model.py) from the parameter files and the check runs. Do not edit. -->

The block has a behavioural view, `models/dacea_divider.va`, for system simulations where the transistor block is too slow. It is a Verilog-A module with the block's ten ports in the port-table order (VBUF VIN VSS R D H VA VB VOUTP VOUTN). OpenVAF compiles it to an OSDI library, and ngspice loads that with `pre_osdi` in the deck's first `.control` section. As in the benches, C_S and the actuator stay outside the block.

    openvaf models/dacea_divider.va -o build/model/dacea_divider.osdi

A deck uses the view through a subcircuit of the block's own name, so that it instantiates the block exactly as the benches do. `templates/model/view.sp.j2` renders it:

    .control
    pre_osdi build/model/dacea_divider.osdi
    .endc
    .include models/dacea_ref.model
    .subckt dacea_ref VBUF VIN VSS R D H VA VB VOUTP VOUTN
    ndivider VBUF VIN VSS R D H VA VB VOUTP VOUTN dacea_ref_tt
    .ends dacea_ref

## The model

Each control input is read against VBUF / 2 through a quintic step over a 1 V window, which is exactly 0 or 1 outside it. An open switch is therefore an exact open.

| Part | Model | Parameters |
|---|---|---|
| M1 | conductance from VIN to VA while D is low | r_recharge |
| M2, M3 | conductances from VA and VB to VSS while R is high | r_reset_a, r_reset_b |
| M4, M5 | conductances from VA and VB to the hold nodes GA and GB while H is low | r_hold_a, r_hold_b |
| CHA, CHB | hold capacitance of GA and GB | c_hold |
| hold pedestal | charge into GA and GB as H rises, given back as it falls | q_hold_a, q_hold_b |
| reset charge | charge into VB as R falls (M3's channel) | q_reset_b |
| droop | leakage from VBUF into GA and GB, which stops as a hold node nears VBUF | i_droop |
| track drift | conductance from VB to VSS (M3 off) | g_drift |
| parasitics | capacitance of VA and VB to VSS | c_va, c_p |
| M6, M7 | sink of i_follower exp((VOUT - gain V(G) - offset) / v_slope) | gain, offset_a, offset_b, v_slope |
| M8, M9 | source of i_follower tanh((VBUF - VOUT) / v_dsat), which limits the output below VBUF | i_follower, v_dsat |
| CLP, CLN | output load | c_out |
| bias branch | current from VBUF to VSS | i_bias |

Note that once i_droop is not zero, a held output falls as if 1 pS drained its hold node to ground, which the model does not write. In the droop bench at ff and -40 C the output falls by 0.68 mV over the 20 us, less 0.21 mV for each pA of i_droop, and it does not move with i_droop at 0. The droop fit below takes this in. In the operating point each output is set on its target through the follower's gm alone, because Newton's method found no way up the exponential from 0 V at ff and -40 C. The transient starts within microvolts of its own equilibrium.

## Parameters

`make model CHIP=NAME RUN=FOLDER` writes `models/dacea_NAME.model`, with one `.model` card for each of the five sign-off corners. It reads the sizing of `build/NAME/sizing.json`, the device tables of `islotune/tables/g5v0d10v5.json` at the card's corner, and the rows of a complete sign-off run of the transistor block. Parameters that a row sets are fitted by running the model's own copy of that row's bench, rendered from the same template, until it gives the row's figure. The file's header names the sizing, the run, its commit and its verdict, and lists each card's figures against the run's.

| Parameter | Source |
|---|---|
| r_recharge | R_on W of both halves of M1 from the device tables (nfet with VBUF - VIN over a source at VIN, pfet with VIN over a well at VBUF), each over its drawn width, in parallel |
| r_reset_a, r_reset_b | R_on W of M2 and M3 at VBUF over their drawn widths, scaled together until the model's reset bench gives the reset row |
| r_hold_a, r_hold_b | R_on W of the M4 and M5 pfet at V_IN and at the mid-range V_B |
| c_hold | CHA's drawn plate at the corner's MIM density, plus the follower gate node of sizing step 5 |
| c_va | the VA parasitic that sizing gives for the drawn M2 |
| c_p | an AC run of islotune.parasitics at the corner on the run's own extracted netlist (`spec/static/CORNER/cells.spice`), with M5 off |
| q_hold_a, q_hold_b | half the channel charge of M4 and M5 from the tables for their mean, and the pedestal row for their difference, M5 injecting more because VB sits lower |
| i_droop | the droop row, corrected once by the change that the model's own droop bench shows |
| g_drift | M3's off current from the tables at the mid-range V_B, over that voltage |
| gain, offset_a, offset_b | slope and intercept of the run's static transfer (`point C out divider`), VOUTP - VOUTN against VA - VB, refined on the model's own static bench. The common level is the follower's V_SG from the tables. |
| q_reset_b | the difference between the run's VA - VB and the model's at the static sampling instant, times C_S + C + C_P |
| i_follower, i_bias | the quiescent row split by the mirror ratio k of sizing step 7, I_q / (k + 2) for each follower |
| v_slope | the inverse of the follower's gm/I from the tables at that current |
| v_dsat | V_dsat of M8 at its current density from the tables |
| c_out | fitted until the model's settle bench gives the settling row, because it sets both the slew and the time constant |

## Check against the transistor block

`make model-check CHIP=NAME` runs one deck on both views, the extracted netlist `build/NAME/extracted/dacea_NAME.spice` with the kit's models and options as signoff writes them for the benches, and the model with the committed parameters. The deck is `templates/model/staircase.sp.j2`. It has two warm-up pulses 2 us apart, as the benches have, with the actuator at actuator_max, then {count} pulses at the chip's rate. The actuator moves in the middle of each measured reset, while VB is near 0 V, through the levels actuator_min, three steps of a third of the range up to actuator_max, then two steps down, so every measured pulse follows a move. No parameter was taken from this case.

Each measured pulse is judged twice:

- VOUTP - VOUTN at the sampling instant, {lead:g} ns before the next pulse as in the static bench, must be within {sample:g}% of the chip's full scale of the transistor block's.
- The settling time after H falls, until the output stays within {band:g}% of full scale of its value at that sampling instant, must be within {settle:g}% of the transistor block's.

The check runs at tt and at ff and 125 C. We take ff at 125 C as the extreme corner because leakage is largest there, and the model carries it as fixed currents and conductances fitted at one operating point (M3's off current and the hold nodes' junctions), while the transistor block's leakage moves with every node voltage. At ss and -40 C the leakage is negligible and the follower is slower, but both are fitted to rows at that corner. Where a chip's check was also run at ss and -40 C, its rows below show which corner was harder.

A case that misses its tolerance stays in the table as a listed miss, with an xfail test in tests/test_model.py that names it.

## Results
"""


def _section(record):
    lines = [f"<!-- chip {record['chip']} -->", f"### {record['chip']}", "",
             f"Checked at commit {record['commit']} with `{record['parameters']}`, whose cards come from "
             f"`{record['source'].get('Sizing', 'an unnamed sizing')}` and the sign-off run "
             f"{record['source'].get('Sign-off run', 'that its header does not name')}. "
             f"Full scale is {record['results'][0]['full_scale_mv']:.2f} mV by equation (1).", "",
             "| Corner | Worst sample error | At pulse | Worst settling ratio | At pulse | Result |",
             "|---|---|---|---|---|---|"]
    for result in record["results"]:
        verdict = "pass" if result["samples_pass"] and result["settling_pass"] else "listed miss"
        lines.append(f"| {result['corner']} | {result['worst_error_pct']:+.3f}% FS | {result['worst_error_pulse']} | "
                     f"{result['worst_ratio']:.3f} | {result['worst_ratio_pulse']} | {verdict} |")
    lines += ["", "Each measured pulse, VOUTP - VOUTN at its sampling instant in mV and the settling after its H fall in ns, "
                  "transistor block against model:", "",
              "| Corner | Pulse | Actuator (pF) | Transistor (mV) | Model (mV) | Error (% FS) | Transistor (ns) | Model (ns) | Ratio |",
              "|---|---|---|---|---|---|---|---|---|"]
    for result in record["results"]:
        for index, level in enumerate(result["levels"]):
            lines.append(f"| {result['corner']} | {index + 1} | {result['actuators'][index]:.4g} | "
                         f"{result['samples_mv']['transistor'][index]:.3f} | {result['samples_mv']['model'][index]:.3f} | "
                         f"{result['errors_pct'][index]:+.3f} | {result['settle_ns']['transistor'][index]:.1f} | "
                         f"{result['settle_ns']['model'][index]:.1f} | {result['ratios'][index]:.3f} |")
    lines += ["", f"Wall time of each ngspice run, one thread each, {record['cores']} at once, "
                  f"{record['wall_s']:.0f} s for the whole check:", "",
              "| Corner | Transistor block (s) | Model (s) |", "|---|---|---|"]
    for result in record["results"]:
        lines.append(f"| {result['corner']} | {result['seconds']['transistor']:.1f} | {result['seconds']['model']:.2f} |")
    lines.append(f"<!-- end {record['chip']} -->")
    return "\n".join(lines) + "\n"


def write_note(record, note=NOTE):
    """Write the note with this chip's section replaced and every other chip's section kept."""
    note = Path(note)
    sections = {}
    if note.exists():
        for match in re.finditer(r"<!-- chip (\S+) -->\n.*?<!-- end \1 -->\n", note.read_text(), re.S):
            sections[match[1]] = match[0]
    sections[record["chip"]] = _section(record)
    head = NOTE_TEXT.format(count=len(LEVELS), lead=render.SAMPLE_LEAD, sample=100 * SAMPLE_TOLERANCE,
                            band=100 * SETTLE_BAND, settle=100 * SETTLE_TOLERANCE)
    note.parent.mkdir(parents=True, exist_ok=True)
    order = sorted(sections, key=lambda name: (name != "ref", name))
    note.write_text(head + "".join(f"\n{sections[name]}" for name in order))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islotune.model")
    commands = parser.add_subparsers(dest="command", required=True)
    parameters = commands.add_parser("parameters", help="fit models/dacea_NAME.model against a sign-off run")
    parameters.add_argument("chip", help="chip parameter file, such as chips/ref.toml")
    parameters.add_argument("--run", required=True, help="sign-off run folder, such as build/signoff/dacea-ref")
    parameters.add_argument("--commit", help="the run's commit, where its folder lies in no git checkout")
    parameters.add_argument("--sizing", help="sizing.json (default build/NAME/sizing.json)")
    checking = commands.add_parser("check", help="the staircase on both views, into doc/model.md")
    checking.add_argument("chip")
    checking.add_argument("--corners", nargs="+", default=list(CHECK_CORNERS), choices=list(CORNERS))
    checking.add_argument("--no-note", action="store_true", help="leave doc/model.md as it is, as CI does")
    for command in (parameters, checking):
        command.add_argument("--cores", type=parse_cores, help="cores to pin ngspice runs to, such as 2-5")
        command.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once without --cores")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "parameters":
            path = write_parameters(arguments.chip, arguments.run, arguments.sizing, commit=arguments.commit,
                                    cores=arguments.cores, jobs=arguments.jobs)
            print(f"model: wrote {chipfile._shown(path)}")
        else:
            record = check(arguments.chip, arguments.corners, arguments.cores, arguments.jobs,
                           None if arguments.no_note else NOTE)
            missed = []
            for result in record["results"]:
                verdict = "within" if result["samples_pass"] and result["settling_pass"] else "MISSED"
                print(f"model: {record['chip']} {result['corner']}: worst sample {result['worst_error_pct']:+.3f}% FS, "
                      f"worst settling ratio {result['worst_ratio']:.3f}, {verdict} the tolerances")
                if verdict == "MISSED":
                    missed.append(result["corner"])
            if missed:
                print(f"model: {record['chip']} missed a tolerance at {', '.join(missed)}", file=sys.stderr)
                return 1
    except chipfile.ChipError as error:
        print(f"model: {arguments.chip}: {error}", file=sys.stderr)
        return 1
    except (ModelError, devices.DeviceTableError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
