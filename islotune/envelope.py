import math
import sys
import time
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from islotune import chip as chipfile
from islotune import devices, sizing

GRID = chipfile.ROOT / "tests" / "cases" / "envelope"
NOTE = chipfile.ROOT / "doc" / "envelope.md"

# TIMING OF THE MAP
MAP_PULSE = 250.0   # ns
MAP_RATE = 50.0     # kHz

FORMATS = {"vin": "{:.1f}", "cs": "{:.1f}", "actuator_min": "{:.1f}", "actuator_max": "{:.1f}",
           "pulse": "{:.0f}", "rate": "{:.0f}", "vbuf": "{:.1f}", "load": "{:.1f}"}


class GridError(Exception):
    """A grid folder that is missing or holds no chip file."""


@dataclass(frozen=True)
class Outcome:
    path: Path
    values: dict                 # the file's numbers by key, None where unreadable
    chip: chipfile.Chip | None = None
    steps: dict | None = None
    error: Exception | None = None

    @property
    def name(self):
        return self.path.stem

    @property
    def label(self):
        if isinstance(self.error, chipfile.ChipError):
            return "chip file"
        if isinstance(self.error, sizing.SizingError):
            return f"step {self.error.step}"
        return "sized"


def _file_values(path):
    """The numbers of a refused chip file, so that it can still be placed in the map."""
    try:
        data = tomllib.loads(Path(path).read_bytes().decode("utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError):
        data = {}
    values = {}
    for key in chipfile.UNITS:
        raw = data.get(key)
        number = isinstance(raw, (int, float)) and not isinstance(raw, bool) and math.isfinite(raw)
        values[key] = float(raw) if number else None
    return values


def survey(folder=GRID, tables=None):
    """Load and size every file of the grid folder in sorted order.

    A chip-file refusal and a sizing stop are recorded as outcomes, and any other exception propagates.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise GridError(f"no grid folder at {chipfile._shown(folder)}")
    paths = sorted(folder.iterdir())
    if not paths:
        raise GridError(f"the grid folder {chipfile._shown(folder)} holds no chip file")
    tables = devices.load() if tables is None else tables

    outcomes = []
    for number, path in enumerate(paths, 1):
        try:
            chip = chipfile.load(path, tables)
            steps = sizing.size(chip, tables)
            outcome = Outcome(path, {key: getattr(chip, key) for key in chipfile.UNITS}, chip, steps)
        except (chipfile.ChipError, sizing.SizingError) as error:
            outcome = Outcome(path, _file_values(path), error=error)
        print(f"envelope: {number:2d}/{len(paths)} {outcome.name}: {outcome.label}", file=sys.stderr, flush=True)
        outcomes.append(outcome)
    return outcomes


# NOTE TEXT

def _value(outcome, key):
    value = outcome.values[key]
    return "" if value is None else FORMATS[key].format(value)


def _range(outcome):
    low, high = _value(outcome, "actuator_min"), _value(outcome, "actuator_max")
    return f"{low} to {high}" if low and high else ""


def _span(outcomes, keys, unit):
    keys = (keys,) if isinstance(keys, str) else keys
    values = sorted({outcome.values[key] for outcome in outcomes for key in keys if outcome.values[key] is not None})
    if not values:
        return f"no readable {' or '.join(keys)}"
    low, high = (FORMATS[keys[0]].format(value) for value in (values[0], values[-1]))
    return f"{low} {unit}" if low == high else f"{low} to {high} {unit}"


def _on_map(outcome):
    values = outcome.values
    return (values["pulse"] == MAP_PULSE and values["rate"] == MAP_RATE and values["cs"] is not None
            and bool(_range(outcome)))


def _outcome_cell(outcome):
    if isinstance(outcome.error, chipfile.ChipError):
        return f"chip file ({outcome.error.key})"
    return outcome.label


def _message(outcome):
    # Paths are shown from the repository root, so that the note does not depend on where the
    # repository lies.
    text = str(outcome.error).replace(str(outcome.path), chipfile._shown(outcome.path))
    return " ".join(text.split())


def _sizes(steps):
    reset = steps["reset"]
    m2, m3 = reset["m2"], reset["m3"]
    return [f"{m2['w']:.2f}/{m2['l']:.2f}", f"{m3['w']:.2f}/{m3['l']:.2f}", f"{reset['ratio']:.2f}",
            f"{reset['drift_mv']:.3f} of {reset['drift_budget_mv']:.3f}", f"{steps['recharge']['w']:.2f}",
            f"{1e15 * steps['hold']['c_hold']:.1f}", f"{1e6 * steps['follower']['current']:.2f}"]


def _row(cells):
    return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"


def _table(header, rows):
    lines = [_row(header), _row(["---"] * len(header))]
    return lines + [_row(row) for row in rows]


def _counted(count, text):
    if count == 0:
        return f"none is {text}"
    return f"{count} {'is' if count == 1 else 'are'} {text}"


def _summary(outcomes, folder):
    refused = Counter(outcome.error.key for outcome in outcomes if isinstance(outcome.error, chipfile.ChipError))
    stopped = Counter(outcome.error.step for outcome in outcomes if isinstance(outcome.error, sizing.SizingError))
    sized = sum(outcome.label == "sized" for outcome in outcomes)

    refusal = _counted(sum(refused.values()), "refused by the chip-file check")
    if refused:
        refusal += " (" + ", ".join(f"{count} under {key}" for key, count in sorted(refused.items())) + ")"
    stops = [_counted(count, f"stopped at step {step}") for step, count in sorted(stopped.items())]
    parts = [_counted(sized, "sized"), refusal] + (stops or [_counted(0, "stopped by a sizing step")])
    counts = ", ".join(parts[:-1]) + " and " + parts[-1]

    spans = (f"cs {_span(outcomes, 'cs', 'pF')}, actuator ranges within "
             f"{_span(outcomes, ('actuator_min', 'actuator_max'), 'pF')}, pulses of {_span(outcomes, 'pulse', 'ns')} and "
             f"rates of {_span(outcomes, 'rate', 'kHz')}, at vin {_span(outcomes, 'vin', 'V')}, vbuf "
             f"{_span(outcomes, 'vbuf', 'V')} and a load of {_span(outcomes, 'load', 'pF')}")
    return (f"We load every chip file of {chipfile._shown(folder)}/ with the chip-file check and size it against the "
            f"device tables. The {len(outcomes)} files span {spans}. Of these, {counts}.")


def render(outcomes, folder=GRID):
    """The text of doc/envelope.md for the outcomes of survey()."""
    pulse, rate = FORMATS["pulse"].format(MAP_PULSE), FORMATS["rate"].format(MAP_RATE)
    lines = ["# Chip envelope", "",
             f"This file is generated by `make envelope` (islotune/envelope.py) from {chipfile._shown(folder)}/ "
             f"and must not be edited.", "", _summary(outcomes, folder), ""]

    # MAP AT THE REFERENCE TIMING
    placed = [outcome for outcome in outcomes if _on_map(outcome)]
    ranges = sorted({(outcome.values["actuator_max"], outcome.values["actuator_min"]) for outcome in placed})
    columns = [f"{FORMATS['actuator_min'].format(low)} to {FORMATS['actuator_max'].format(high)} pF"
               for high, low in ranges]
    rows = []
    for cs in sorted({outcome.values["cs"] for outcome in placed}):
        row = [FORMATS["cs"].format(cs)]
        for high, low in ranges:
            cell = [outcome.label for outcome in placed if outcome.values["cs"] == cs
                    and (outcome.values["actuator_max"], outcome.values["actuator_min"]) == (high, low)]
            row.append(", ".join(cell))
        rows.append(row)
    lines += [f"## Map at {pulse} ns and {rate} kHz", "",
              f"Each cell gives the outcome of the chip of that cs and actuator range at a {pulse} ns pulse "
              f"and a {rate} kHz rate.", ""]
    lines += _table(["cs (pF)"] + columns, rows) if rows else ["No chip of the grid has this timing."]
    lines.append("")

    # OTHER TIMING
    timed = sorted((outcome for outcome in outcomes if not _on_map(outcome)
                    and outcome.values["pulse"] is not None and outcome.values["rate"] is not None),
                   key=lambda outcome: (outcome.values["pulse"], outcome.values["rate"], outcome.name))
    if timed:
        lines += ["## Pulse and rate", "",
                  "These chips change the pulse or the rate from the timing of the map.", ""]
        lines += _table(["Pulse (ns)", "Rate (kHz)", "cs (pF)", "Actuator (pF)", "Outcome"],
                        [[_value(outcome, "pulse"), _value(outcome, "rate"), _value(outcome, "cs"), _range(outcome),
                          outcome.label] for outcome in timed])
        lines.append("")

    # EVERY CHIP
    lines += ["## Every chip", "",
              "Widths and lengths are in um and k is W2 / W3. The drift of step 3 is given against its budget "
              "in mV, and the follower column gives the current of each follower.", ""]
    header = ["Chip", "cs (pF)", "Actuator (pF)", "Pulse (ns)", "Rate (kHz)", "Outcome", "M2 W/L", "M3 W/L", "k",
              "Drift (mV)", "M1 W", "C_H (fF)", "Follower (uA)", "Reason"]
    rows = []
    for outcome in outcomes:
        row = [outcome.name, _value(outcome, "cs"), _range(outcome), _value(outcome, "pulse"),
               _value(outcome, "rate"), _outcome_cell(outcome)]
        if outcome.steps is not None:
            row += _sizes(outcome.steps) + [""]
        else:
            row += [""] * 7 + [_message(outcome)]
        rows.append(row)
    lines += _table(header, rows)
    return "\n".join(lines) + "\n"


def note(folder=GRID, tables=None):
    """The text of doc/envelope.md for the grid folder, written nowhere."""
    return render(survey(folder, tables), folder)


def write(text, path=NOTE):
    """Replace the note whole, so that a failed write leaves the earlier one as it was."""
    staging = path.with_name(f".{path.name}.tmp")
    try:
        staging.write_text(text, encoding="utf-8")
        staging.replace(path)
    except BaseException:
        staging.unlink(missing_ok=True)
        raise


def main():
    started = time.monotonic()
    try:
        text = note(GRID)
    except GridError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 2
    write(text)
    print(f"envelope: {chipfile._shown(NOTE)} written in {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
