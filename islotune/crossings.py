import argparse
import csv
import fcntl
import io
import math
import os
import pty
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from islotune import chip as chipfile

ROOT = chipfile.ROOT
CONFIG = ROOT / "signoff" / "dacea.toml"
DATA = ROOT / "doc" / "crossings.csv"
NOTE = ROOT / "doc" / "crossings.md"
PLOT = ROOT / "doc" / "crossings_vbuf.png"
SIGNOFF = "signoff"
JOBS = 2

# CROSSINGS
BENCHES = ("static", "settle", "pedestal", "droop", "quiescent", "reset", "recharge")
SUPPLIES = (4.5, 5.0)
MISMATCH = ("pedestal", "offset")
SAMPLES = 40
SWEEP_CORNERS = ("ss_cold", "ss_cold_plow")
SWEEP = (3.9, 4.0, 4.1, 4.2, 4.3, 4.4)   # V, below the crossings' own 4.5 V
# signoff sim ends with 1 where a row is missed, which is a finding and not a failure of the run
SIM_FINDINGS = (0, 1)

FIELDS = ("chip", "row", "corner", "vdd", "value", "unit", "min", "max", "met", "run")
# commits whose pedestal bench read the hold at actuator_max alone; from commit 7f4d6e8 on it reads actuator_min, the
# middle and actuator_max and takes the worst
PEDESTAL_AT_MAX = ("032630d",)
RUN_COMMIT = re.compile(r" on (?P<commit>[0-9a-f]{7,40})(?: with uncommitted changes)?$")


def pedestal_at_max(runs):
    """The commits of PEDESTAL_AT_MAX that made any of these runs, in order."""
    return sorted({match["commit"] for run in runs
                   if (match := RUN_COMMIT.search(run)) and match["commit"] in PEDESTAL_AT_MAX})


class CrossingsError(Exception):
    """A configuration, run or values file that the study cannot read."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    samples: int
    stretch: bool

    def holds(self, value):
        if value is None or not math.isfinite(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        if not math.isfinite(value):
            return -math.inf
        return min(value - self.low if self.low is not None else math.inf,
                   self.high - value if self.high is not None else math.inf)

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.high is None else f"at most {self.high:g}"


def locked_limits(included):
    """The name of the one limits file among the include key's paths, a path or a list of them."""
    paths = [included] if isinstance(included, str) else included
    if not isinstance(paths, list) or not all(isinstance(path, str) for path in paths):
        raise ValueError(f"include {included!r} is neither a path nor a list of paths")
    limits = [path for path in paths if path.endswith("limits.toml")]
    if len(limits) != 1:
        raise ValueError(f"include {included!r} names {len(limits)} limits files, not one")
    return Path(limits[0]).name


def _read(config):
    """The locked file and our configuration that includes it."""
    try:
        own = tomllib.loads(config.read_text())
        locked = tomllib.loads((config.parent / locked_limits(own["include"])).read_text())
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"configuration {config}: {error}") from None
    return locked, own


def corners(config=CONFIG):
    """Every corner of the configuration, the locked ones first, in the order that they are written."""
    config = Path(config)
    locked, own = _read(config)
    try:
        return tuple(corner["name"] for corner in locked.get("corner", []) + own.get("corner", []))
    except (KeyError, TypeError):
        raise CrossingsError(f"configuration {config}: a corner without a name") from None


def rows(config=CONFIG):
    """Every row of a bench that holds at every corner: the locked rows and ours without corners or at."""
    config = Path(config)
    locked, own = _read(config)
    found = {}
    for spec in locked.get("spec", []) + own.get("spec", []):
        if "corners" in spec or "at" in spec:
            continue
        try:
            bench = spec["figure"].split(".")[0]
            name = spec["name"]
        except (KeyError, AttributeError):
            raise CrossingsError(f"configuration {config}: a row without name or figure: {spec}") from None
        if bench not in BENCHES + MISMATCH:
            continue
        if "min" not in spec and "max" not in spec:
            raise CrossingsError(f"configuration {config}: row {name} has no limit")
        found.setdefault(name, Row(name, bench, spec.get("unit", ""), spec.get("min"), spec.get("max"),
                                   spec.get("samples", 0), bool(spec.get("stretch"))))
    return found


WHERE = re.compile(r"^(\S+) vdd=([-+0-9.eE]+)(?: sample \d+|, (?:3sigma|sigma|mean|sigma/mean) of \d+ samples)?$")


def read_values(path, known):
    """(row, corner, vdd) to every value of signoff's spec/values.csv there. A line that cannot be read fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingsError(f"values file {path}: {error}") from None
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CrossingsError(f"values file {path}: no row, where and value columns")
    values = {}
    for number, line in enumerate(reader, start=2):
        match = WHERE.match(line.get("where") or "")
        try:
            value, vdd = float(line["value"]), float(match[2])
        except (ValueError, TypeError):
            raise CrossingsError(f"values file {path}, line {number}: cannot read {dict(line)}") from None
        if line["row"] in known:
            values.setdefault((line["row"], match[1], vdd), []).append(value)
    return values


def worst(row, values):
    """The value of least margin to the row's limits, a value outside counting below every value inside."""
    if not values:
        return None
    return min(values, key=row.margin)


def least_supply(holds):
    """The least supply from which a row holds at every higher supply measured, None where the highest misses."""
    least = None
    for vdd in sorted(holds, reverse=True):
        if not holds[vdd]:
            break
        least = vdd
    return least


def _run(command, label):
    """Run signoff, passing on each line with its time, and fail where signoff itself failed.

    signoff's output goes through a pseudo-terminal, because through a pipe it is buffered to the end
    of the run and the progress lines would all come at once.
    """
    start = time.monotonic()
    print(f"crossings: {label}: {' '.join(command)}", flush=True)
    controller, terminal = pty.openpty()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=terminal, stderr=terminal)
    except OSError as error:
        raise CrossingsError(f"{label}: {error}") from None
    finally:
        os.close(terminal)
    pending = b""
    while True:
        try:
            chunk = os.read(controller, 4096)
        except OSError:   # EIO once signoff has closed its side
            chunk = b""
        if not chunk:
            break
        pending += chunk
        *lines, pending = pending.split(b"\n")
        for line in lines:
            print(f"  [{time.monotonic() - start:5.0f} s] {line.decode(errors='replace').rstrip()}", flush=True)
    os.close(controller)
    if pending.strip():
        print(f"  [{time.monotonic() - start:5.0f} s] {pending.decode(errors='replace').rstrip()}", flush=True)
    if process.wait() not in SIM_FINDINGS:
        raise CrossingsError(f"{label}: signoff ended with {process.returncode}")


def _commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingsError("git rev-parse HEAD failed, so the run cannot be named")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def plan():
    """The signoff sim runs of the study, by label: benches, corners, supplies and samples."""
    return {"corners": (BENCHES, corners(), SUPPLIES, 0),
            "mismatch": (MISMATCH, ("tt",), (4.5,), SAMPLES),
            "sweep": (BENCHES, SWEEP_CORNERS, SWEEP, 0)}


def records_of(chip, benches, values, known, corners, supplies, samples, run):
    """One record for each row of the run's benches at each corner and supply, the value None where none was printed."""
    records = []
    for row in known.values():
        if row.bench not in benches or (row.samples > 0) != (samples > 0):
            continue
        for corner in corners:
            for vdd in supplies:
                value = worst(row, values.get((row.name, corner, vdd), []))
                records.append({"chip": chip, "row": row.name, "corner": corner, "vdd": vdd, "value": value,
                                "unit": row.unit, "min": row.low, "max": row.high, "met": row.holds(value),
                                "run": run})
    return records


def study(chip, jobs=JOBS, out=None):
    """Run every crossing of one chip through signoff sim and return its records."""
    known = rows()
    out = Path(out) if out else ROOT / "build" / "signoff" / f"crossings-{chip}"
    commit = _commit()
    records = []
    for label, (benches, corners, supplies, samples) in plan().items():
        folder = out / label
        command = [SIGNOFF, "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", ",".join(corners),
                   "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in supplies), "--samples", str(samples),
                   "-D", f"variant={chip}", "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
        # A run whose folder holds the values of this very command is read again and not repeated, so
        # that a study cut off part way resumes.
        record = folder / "command.txt"
        if not (record.is_file() and record.read_text() == " ".join(command)
                and (folder / "spec" / "values.csv").is_file()):
            record.unlink(missing_ok=True)
            _run(command, f"{chip} {label}")
            record.write_text(" ".join(command))
        else:
            print(f"crossings: {chip} {label}: read again from {folder.relative_to(ROOT)}", flush=True)
        values = read_values(folder / "spec" / "values.csv", known)
        run = f"{label}: `{' '.join(command)}` on {commit}"
        records += records_of(chip, benches, values, known, corners, supplies, samples, run)
    return records


# DATA AND NOTE
def load(path=None):
    """The records of doc/crossings.csv; a garbled line fails."""
    path = path or DATA
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return []
    except OSError as error:
        raise CrossingsError(f"{path}: {error}") from None
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or tuple(reader.fieldnames) != FIELDS:
        raise CrossingsError(f"{path}: the header is not {','.join(FIELDS)}")
    records = []
    for number, line in enumerate(reader, start=2):
        try:
            records.append({**line, "vdd": float(line["vdd"]),
                            "value": float(line["value"]) if line["value"] else None,
                            "min": float(line["min"]) if line["min"] else None,
                            "max": float(line["max"]) if line["max"] else None,
                            "met": {"yes": True, "no": False}[line["met"]]})
        except (KeyError, ValueError, TypeError):
            raise CrossingsError(f"{path}, line {number}: cannot read {dict(line)}") from None
    return records


def save(records, path=None):
    path = path or DATA
    def text(value):
        return "" if value is None else f"{value:.7g}" if isinstance(value, float) else str(value)

    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(FIELDS)
    for record in records:
        writer.writerow([("yes" if record[field] else "no") if field == "met" else text(record[field])
                         for field in FIELDS])
    Path(path).write_text(buffer.getvalue())


def merge(old, new):
    """The new records of a chip replace every old record of that chip."""
    chips = {record["chip"] for record in new}
    return [record for record in old if record["chip"] not in chips] + new


def _cell(record):
    if record["value"] is None:
        return "no figure, missed"
    return f"{record['value']:.4g}" + ("" if record["met"] else ", missed")


def least_vbuf(records):
    """(chip, corner, row) to the least supply from which the row holds, None where the highest supply run misses."""
    holds = {}
    for record in records:
        if record["corner"] in SWEEP_CORNERS and not record["run"].startswith("mismatch"):
            key = (record["chip"], record["corner"], record["row"])
            holds.setdefault(key, {})[record["vdd"]] = record["met"]
    return {key: least_supply(by_vdd) for key, by_vdd in holds.items()}


def note(records, known=None):
    """The text of doc/crossings.md."""
    known = known or rows()
    lines = ["# Crossings study", "",
             "Generated by `make crossings` (islotune/crossings.py) from doc/crossings.csv. Do not edit.", "",
             "Every bench of each chip was run through `signoff sim` on the extracted block at the crossings "
             "that the ranges allow: each sign-off corner and the passives at the other extreme of ss at -40 C "
             "and ff at 125 C, with tt and the passives high and low, each at VBUF = 4.5 V and 5.0 V. The "
             "mismatch rows ran over their samples at tt and 4.5 V. A figure that misses its limit is marked "
             "missed, and a run that printed no figure counts as missed. CI runs every row at the same corners "
             "at 5.0 V, and again at 4.5 V at ss, -40 C and ff, 125 C with the passives at both extremes, with "
             "the recharge at ss, 125 C as well (the rows NAME_low_supply of signoff/dacea.toml). The other "
             "points at 4.5 V, the mismatch rows at 4.5 V and the sweep run only here.", ""]
    chips = sorted({record["chip"] for record in records}, key=lambda chip: (chip != "ref", chip))
    order = corners()
    least = least_vbuf(records)
    for chip in chips:
        mine = [record for record in records if record["chip"] == chip]
        runs = {}
        for record in mine:
            runs.setdefault(record["run"], f"R{len(runs) + 1}")
        lines += [f"## Chip {chip}", ""]
        main = [record for record in mine if not record["run"].startswith(("sweep", "mismatch"))]
        columns = sorted({(record["corner"], record["vdd"]) for record in main},
                         key=lambda key: (order.index(key[0]) if key[0] in order else len(order), key[1]))
        names = [name for name in known if any(record["row"] == name for record in mine)
                 and known[name].samples == 0]
        by_key = {(record["row"], record["corner"], record["vdd"]): record for record in main}
        lines += ["| Corner | VBUF (V) | " + " | ".join(f"{name} ({known[name].unit})" for name in names) + " | Run |",
                  "|---|---|" + "---|" * len(names) + "---|"]
        lines.append("| limit | | " + " | ".join(known[name].limit() for name in names) + " | |")
        for corner, vdd in columns:
            cells = [_cell(by_key[(name, corner, vdd)]) if (name, corner, vdd) in by_key else "not run"
                     for name in names]
            run = {runs[by_key[(name, corner, vdd)]["run"]] for name in names if (name, corner, vdd) in by_key}
            lines.append(f"| {corner} | {vdd:g} | " + " | ".join(cells) + f" | {', '.join(sorted(run))} |")
        lines.append("")
        at_max = pedestal_at_max(record["run"] for record in mine
                                 if record["row"] in known and known[record["row"]].bench == "pedestal")
        if at_max:
            lines += [f"The pedestal figures of the runs on commit {', '.join(at_max)} were read at actuator_max alone; "
                      f"the pedestal bench reads the worst over actuator_min, the middle and actuator_max from "
                      f"commit 7f4d6e8 on.", ""]
        for record in mine:
            if record["run"].startswith("mismatch"):
                lines.append(f"- {record['row']} over {known[record['row']].samples} samples at {record['corner']}, "
                             f"{record['vdd']:g} V: {_cell(record)} {record['unit']} ({known[record['row']].limit()}), "
                             f"run {runs[record['run']]}")
        lines += ["", f"Least VBUF from which each row holds at every higher supply that was run (sweep of "
                      f"{SWEEP[0]:g} to {SWEEP[-1]:g} V and the crossings at 4.5 and 5.0 V). Below the least VBUF "
                      f"of the gain error the outputs are pinned near VBUF, so a row such as the droop can hold "
                      f"there only because the outputs no longer move. The block holds every row from the "
                      f"greatest figure of its column.", "",
                  "| Row | " + " | ".join(SWEEP_CORNERS) + " |", "|---|" + "---|" * len(SWEEP_CORNERS)]
        for name in names:
            cells = []
            for corner in SWEEP_CORNERS:
                value = least.get((chip, corner, name))
                cells.append("not run" if (chip, corner, name) not in least else
                             "misses at the highest supply run" if value is None else
                             f"{value:g} V or less" if value == SWEEP[0] else f"{value:g} V")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        block = []
        for corner in SWEEP_CORNERS:
            figures = [least.get((chip, corner, name)) for name in names if (chip, corner, name) in least]
            block.append("not run" if not figures else "misses at the highest supply run" if None in figures
                         else f"{max(figures):g} V")
        lines.append("| every row | " + " | ".join(block) + " |")
        lines += ["", "Runs:", ""]
        lines += [f"- {key}: {run}" for run, key in runs.items()]
        lines.append("")
    return "\n".join(lines)


def plot(records, path=None):
    """Gain error and nonlinearity against VBUF at the swept corners, one line per chip and corner."""
    path = path or PLOT
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise CrossingsError("plot: matplotlib is not installed (pip install -e '.[plot]')") from None
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for axis, name in zip(axes, ("gain_error", "nonlinearity")):
        for chip in sorted({record["chip"] for record in records}):
            for corner in SWEEP_CORNERS:
                points = sorted((record["vdd"], record["value"]) for record in records
                                if record["chip"] == chip and record["corner"] == corner and record["row"] == name
                                and record["value"] is not None and not record["run"].startswith("mismatch"))
                if points:
                    axis.plot(*zip(*points), marker="o", label=f"{chip} {corner}")
        limit = [record for record in records if record["row"] == name][:1]
        for bound in ([limit[0]["min"], limit[0]["max"]] if limit else []):
            if bound is not None:
                axis.axhline(bound, color="red", linestyle="--", linewidth=0.8)
        axis.set_xlabel("VBUF (V)")
        axis.set_title(name.replace("_", " "))
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("%")
    axes[1].set_ylabel("% FS")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islotune.crossings",
                                     description="the crossings study of each chip, into doc/crossings.md")
    parser.add_argument("chips", nargs="*", metavar="CHIP")
    parser.add_argument("--jobs", type=int, default=JOBS, help="signoff sim runs at once")
    parser.add_argument("--note", action="store_true", help="only write the note and plot again from the data")
    arguments = parser.parse_args(argv)
    try:
        if arguments.note:
            records = load()
            if not records:
                raise CrossingsError(f"{DATA} holds no records")
            NOTE.write_text(note(records))
            plot(records)
            print(f"crossings: wrote {NOTE} and {PLOT} from {DATA}")
            return 0
        if not arguments.chips:
            raise CrossingsError("no chip named")
        if arguments.jobs < 1:
            raise CrossingsError(f"--jobs {arguments.jobs}: at least 1")
        for chip in arguments.chips:
            if not (ROOT / "chips" / f"{chip}.toml").is_file():
                raise CrossingsError(f"chip {chip}: no chips/{chip}.toml")
        for chip in arguments.chips:
            new = study(chip, arguments.jobs)
            # a lock, so that the study of another chip may run beside this one
            with open(DATA.with_suffix(".lock"), "w") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                records = merge(load(), new)
                save(records)
                NOTE.write_text(note(records))
                plot(records)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {NOTE}, {DATA} and {PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
