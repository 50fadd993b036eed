"""Post scripts of the static, settle and pedestal benches: read what the deck wrote and print figures."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from islotune import equations

MIN_POINTS = 3
SETTLE_BAND = 0.01          # of full scale
STATIC_FILE = "static.txt"
SETTLE_FILE = "settle.txt"
SETTLE_WAVE = "settle_wave.txt"
SETTLE_DIRECTIONS = ("up", "down")
PEDESTAL_FILE = "pedestal.txt"
PEDESTAL_COLUMNS = ("c", "out_high", "out_low", "voutp_high", "voutp_low", "voutn_high", "voutn_low")
STATIC_KEYS = {"vin": 1, "cs": 1, "count": 1}
SETTLE_KEYS = {f"{name}_{direction}": 1 for direction in SETTLE_DIRECTIONS for name in ("h_fall", "sample_at")}


class DataError(Exception):
    """A data file that cannot be used. The message names the file, and the line where there is one."""


# READING
def _lines(path):
    """The non-blank lines of a file as (line number, words)."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot be read ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    return lines


def _number(path, line, word):
    try:
        value = float(word)
    except ValueError:
        raise DataError(f"{path}:{line}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{path}:{line}: {word} is not a finite number")
    return value


def _keyed(path, keys, repeated=None, width=3):
    """Values of the single keys, and the rows of the repeated key, each as a tuple of width numbers."""
    values, rows = {}, []
    for line, words in _lines(path):
        key, rest = words[0], words[1:]
        if key == repeated:
            if len(rest) != width:
                raise DataError(f"{path}:{line}: {key} takes {width} numbers, found {len(rest)}")
            rows.append((line, tuple(_number(path, line, word) for word in rest)))
        elif key in keys:
            if key in values:
                raise DataError(f"{path}:{line}: {key} is given twice")
            if len(rest) != keys[key]:
                raise DataError(f"{path}:{line}: {key} takes {keys[key]} number, found {len(rest)}")
            values[key] = _number(path, line, rest[0])
        else:
            raise DataError(f"{path}:{line}: unknown entry {key!r}")
    missing = [key for key in keys if key not in values]
    if missing:
        raise DataError(f"{path}: no {missing[0]} line")
    return values, rows


def read_static(path):
    """vin, cs, and the arrays C, VOUTP - VOUTN and VA - VB, in SI units."""
    values, rows = _keyed(path, STATIC_KEYS, repeated="point")
    count = values["count"]
    if count != int(count) or count < MIN_POINTS:
        raise DataError(f"{path}: count {count:g} is not a whole number of at least {MIN_POINTS} points")
    if len(rows) != count:
        raise DataError(f"{path}: {len(rows)} point lines for a count of {count:g}")
    for (_, previous), (line, row) in zip(rows, rows[1:]):
        if row[0] <= previous[0]:
            raise DataError(f"{path}:{line}: C {row[0]:g} does not rise from {previous[0]:g}")
    for key in ("vin", "cs"):
        if not values[key] > 0.0:
            raise DataError(f"{path}: {key} {values[key]:g} is not positive")
    line, first = rows[0]
    if first[0] < 0.0:
        raise DataError(f"{path}:{line}: C {first[0]:g} is negative")
    table = np.array([row for _, row in rows])
    return values["vin"], values["cs"], table[:, 0], table[:, 1], table[:, 2]


def read_pedestal(path):
    """One dict for each actuator value, with C in F and the largest and least steps in V over its hold."""
    values, rows = _keyed(path, {"count": 1}, repeated="point", width=len(PEDESTAL_COLUMNS))
    count = values["count"]
    if count != int(count) or count < 1:
        raise DataError(f"{path}: count {count:g} is not a whole number of at least 1 point")
    if len(rows) != count:
        raise DataError(f"{path}: {len(rows)} point lines for a count of {count:g}")
    for line, row in rows:
        if not row[0] > 0.0:
            raise DataError(f"{path}:{line}: C {row[0]:g} is not positive")
        for name, high, low in zip(("out", "voutp", "voutn"), row[1::2], row[2::2]):
            if high < low:
                raise DataError(f"{path}:{line}: the {name} step reads {high:g} V at most and {low:g} V at least")
    return [dict(zip(PEDESTAL_COLUMNS, row)) for _, row in rows]


def read_wave(path):
    """Time and VOUTP - VOUTN from a wrdata file with a 'time out' header."""
    lines = _lines(path)
    line, header = lines[0]
    if header != ["time", "out"]:
        raise DataError(f"{path}:{line}: header {' '.join(header)!r}, expected 'time out'")
    rows = []
    for line, words in lines[1:]:
        if len(words) != 2:
            raise DataError(f"{path}:{line}: expected time and value, found {len(words)} words")
        rows.append(tuple(_number(path, line, word) for word in words))
        if len(rows) > 1 and rows[-1][0] < rows[-2][0]:
            raise DataError(f"{path}:{line}: time {rows[-1][0]:g} goes back from {rows[-2][0]:g}")
    if len(rows) < MIN_POINTS:
        raise DataError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


# FIGURES
def _unit(values):
    """values moved and scaled onto 0 at the first point and 1 at the last."""
    return (values - values[0]) / (values[-1] - values[0])


def static_figures(vin, cs, c, out, divider):
    """Gain error against equation (1) after offset removal, nonlinearity against C, and both intercepts."""
    expected = equations.divider_difference(vin, cs, c)
    full_scale = expected[-1] - expected[0]
    # Only a zero full scale is refused. A falling one is kept, so that a divider wired the wrong way
    # round reads as a gain error near -200% on the gain row instead of a refusal.
    if full_scale == 0.0:
        raise DataError(f"equation (1) gives no full scale over the actuator range at vin {vin:g} V and cs {cs:g} F")
    span = out[-1] - out[0]
    if span == 0.0:
        raise DataError("the output does not change over the actuator range")

    # Fit on 0 to 1 and scale back afterwards. polyfit squares its abscissa, and under about 1e-162
    # LAPACK writes to stdout, where the figures go, and raises LinAlgError.
    with np.errstate(all="ignore"):
        rise, intercept = np.polyfit(_unit(expected), out, 1)
        divider_rise, divider_intercept = np.polyfit(_unit(expected), divider, 1)
        line = np.polyval(np.polyfit(_unit(c), out, 1), _unit(c))
        slope = rise / full_scale
        figures = {"gain_error_pct": 100.0 * (slope - 1.0),
                   "nonlinearity_pct": 100.0 * np.max(np.abs(out - line)) / abs(span),
                   "offset_intercept_mv": 1e3 * (intercept - slope * expected[0]),
                   "divider_intercept_mv": 1e3 * (divider_intercept - divider_rise / full_scale * expected[0])}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"the fit against equation (1), full scale {full_scale:g} V, gives no finite {name}")
    return figures


def pedestal_figures(points):
    """The differential step and the larger branch step, each at its worst over the actuator values.

    pedestal_pf is the actuator value where the differential step is worst, and the first of them
    where two are equal.
    """
    if not points:
        raise DataError("no actuator value to take the pedestal at")
    steps = [max(abs(point["out_high"]), abs(point["out_low"])) for point in points]
    branches = [max(abs(point[key]) for key in PEDESTAL_COLUMNS[3:]) for point in points]
    worst = max(range(len(points)), key=lambda index: steps[index])
    figures = {"pedestal_mv": 1e3 * steps[worst], "pedestal_pf": 1e12 * points[worst]["c"],
               "branch_step_mv": 1e3 * max(branches)}
    for index, step in enumerate(steps, 1):
        figures[f"pedestal_point{index}_mv"] = 1e3 * step
    return figures


def settle_time(time, out, start, final_at, band):
    """Time in s from start until out last comes back within band of its value at final_at.

    The output may enter the band and leave it again, so the crossing after its last exit counts.
    """
    if time[0] > start or time[-1] < final_at or final_at <= start:
        raise DataError(f"the wave covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {final_at:g} s")
    final = np.interp(final_at, time, out)
    inside = (time > start) & (time < final_at)
    times = np.concatenate(([start], time[inside], [final_at]))
    error = np.concatenate(([np.interp(start, time, out)], out[inside], [final])) - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    edge = math.copysign(band, error[last])
    share = (error[last] - edge) / (error[last] - error[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - start


# COMMANDS
def static(folder):
    path = folder / STATIC_FILE
    vin, cs, c, out, divider = read_static(path)
    try:
        return static_figures(vin, cs, c, out, divider)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def settle(folder):
    """Settling of both directions against a band of 1% of the run's own span.

    Both steps lie in one wave, each read from its own H fall to its own sampling instant. The span
    is the output at the sampling instant after the step up less that after the step down, so the
    band does not rest on equation (1) or on anything else outside the run.
    """
    path = folder / SETTLE_FILE
    values, _ = _keyed(path, SETTLE_KEYS)
    wave = folder / SETTLE_WAVE
    time, out = read_wave(wave)
    finals = {}
    for direction in SETTLE_DIRECTIONS:
        sample_at = values[f"sample_at_{direction}"]
        if time[0] > sample_at or time[-1] < sample_at:
            raise DataError(f"{wave}: the wave covers {time[0]:g} to {time[-1]:g} s, not the sampling instant "
                            f"{sample_at:g} s of the step {direction}")
        finals[direction] = float(np.interp(sample_at, time, out))
    span = finals["up"] - finals["down"]
    if not span > 0.0:
        raise DataError(f"{folder}: the output after the step up ({finals['up']:g} V) is not above the output "
                        f"after the step down ({finals['down']:g} V)")
    band = SETTLE_BAND * span
    figures = {}
    for direction in SETTLE_DIRECTIONS:
        try:
            seconds = settle_time(time, out, values[f"h_fall_{direction}"], values[f"sample_at_{direction}"], band)
        except DataError as error:
            raise DataError(f"{wave}: the step {direction}: {error}") from None
        figures[f"settle_{direction}_ns"] = 1e9 * seconds
    figures["settle_ns"] = max(figures.values())
    figures["settle_span_mv"] = 1e3 * span
    return figures


def pedestal(folder):
    path = folder / PEDESTAL_FILE
    points = read_pedestal(path)
    try:
        return pedestal_figures(points)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def check_equations(root):
    """The equations must be the project's own copy under root, so that a fault planted in a copy runs."""
    module = Path(equations.__file__).resolve()
    if not module.is_relative_to(Path(root).resolve()):
        raise DataError(f"islotune.equations was imported from {module}, not from under {Path(root).resolve()}; "
                        "run from the project root with PYTHONPATH=.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islotune.measure")
    parser.add_argument("bench", choices=["static", "settle", "pedestal"])
    parser.add_argument("--dir", help="run folder of the deck (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("islotune.measure: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        check_equations(Path.cwd())
        figures = {"static": static, "settle": settle, "pedestal": pedestal}[args.bench](Path(folder))
    except DataError as error:
        print(f"islotune.measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
