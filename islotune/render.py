"""Jinja2 rendering of the block netlist, the benches and the Magic script."""

from pathlib import Path

import jinja2

from islotune import equations

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
BENCHES = ("quiescent", "reset", "pedestal", "recharge", "droop", "static", "settle", "offset")

# BENCH TIMING, ns
EDGE = 1.0
STEP = 1.0
LEAD = 100.0
WARM_UP_SPACING = 2000.0
HOLD = 20000.0
QUIESCENT_WINDOW = 500.0
OFFSET_WINDOW = 500.0
SAMPLE_LEAD = 10.0
READ_LEAD = 1.0           # the reset and recharge figures are read this long before their phase ends
FINE_LEAD = 20.0
# Fine steps last this many pulse widths past each H fall, which covers the settling row and its margin.
FINE_TAIL = 2.0
# ngspice's step limit without a given tmax, once nostepsizelimit is set: the run's length over 50
TSTOP_SHARE = 50.0


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class _Table(dict):
    """A dict whose entries read as attributes in templates."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


def _wrap(value):
    if isinstance(value, dict):
        return _Table({key: _wrap(item) for key, item in value.items()})
    if isinstance(value, list):
        return [_wrap(item) for item in value]
    return value


def top_name(chip):
    return f"dacea_{chip.name}"


def context(chip, steps, table):
    return {"chip": chip, "top": top_name(chip), "steps": _wrap(steps),
            "d": _wrap(table["devices"]), "c": _wrap(table["caps"]), "r": _wrap(table["resistors"])}


def netlist(chip, steps, table):
    return environment().get_template("dacea.spice.j2").render(context(chip, steps, table))


def bench(name, chip, steps, table):
    values = context(chip, steps, table)
    values["t"] = _wrap(bench_timing(chip, steps))
    values["actuators"] = [float(value) for value in equations.actuator_points(chip.actuator_min, chip.actuator_max)]
    return environment().get_template(f"benches/{name}.sp.j2").render(values)


def magic_script(chip, steps, table, plan):
    values = context(chip, steps, table)
    values["plan"] = _wrap(plan)
    return environment().get_template("dacea.tcl.j2").render(values)


def _pulse(start, phases, held=0.0):
    """Edge starts of one pulse in ns, in the order of the phase table; held lengthens the reset phase."""
    gap = phases["t_gap"]
    r_fall = start + gap + phases["t_reset"] + held
    h_fall = r_fall + gap + phases["t_recharge"]
    return {"h_rise": start, "d_rise": start, "r_rise": start + gap, "r_fall": r_fall,
            "d_fall": r_fall + gap, "h_fall": h_fall, "end": h_fall + gap}


def bench_timing(chip, steps):
    """Control edges of the benches in ns: two warm-up pulses 2 us apart, then the measured pulse.

    The measured pulse comes one chip period after the second warm-up pulse, so that it starts from a
    track at the chip's rate. Each edge starts at its time and lasts EDGE. The droop bench lengthens
    the reset phase of its measured pulse by HOLD and takes the droop over the HOLD that follows the
    normal end of the reset phase. The static and settle benches sample SAMPLE_LEAD before the pulse
    that would follow the measured one, and the settle bench moves its actuator in the middle of the
    measured reset phase, while VA and VB are near 0 V.
    """
    phases = steps["phases"]
    starts = [LEAD, LEAD + WARM_UP_SPACING, LEAD + WARM_UP_SPACING + chip.period]
    pulses = [_pulse(start, phases) for start in starts]
    measured = pulses[-1]
    held = pulses[:-1] + [_pulse(measured["h_rise"], phases, HOLD)]
    held_end = held[-1]["end"]
    hold_step = held_end / TSTOP_SHARE
    droop = (measured["r_fall"], measured["r_fall"] + HOLD)
    sample_at = measured["h_rise"] + chip.period - SAMPLE_LEAD
    offset = (measured["h_rise"] - OFFSET_WINDOW, measured["h_rise"])
    return {
        "edge": EDGE, "step": STEP, "pulses": pulses, "measured": measured, "end": measured["end"],
        "points": round(measured["end"] / STEP),
        "quiescent": (measured["h_rise"] - QUIESCENT_WINDOW, measured["h_rise"]),
        "residual_at": measured["r_fall"] - READ_LEAD,
        "injection": (measured["r_fall"], measured["d_fall"]),
        "pedestal": (measured["h_rise"], measured["h_fall"]),
        "recharge_at": measured["h_fall"] - READ_LEAD,
        "held": held, "held_end": held_end, "droop": droop, "hold_step": hold_step,
        "held_points": round(droop[0] / STEP) + round((held_end - droop[0]) / hold_step),
        "sample_at": sample_at, "switch_at": round(0.5 * (measured["r_rise"] + measured["r_fall"])),
        "tracked": _schedule(pulses, sample_at, chip.pulse), "offset": offset,
        "late": _schedule(pulses, offset[1], chip.pulse),
        "whole": _schedule(pulses, measured["end"], chip.pulse),
    }


def _schedule(pulses, stop, pulse_width):
    """Step limits of a transient up to stop: segments with a 1 ns limit and segments with the coarse limit.

    A fine segment runs from FINE_LEAD before each pulse to FINE_TAIL pulse widths past its H fall. In
    between, nostepsizelimit leaves ngspice a limit of stop / TSTOP_SHARE. A bench switches between the
    two at each segment boundary with a stop and a resume.
    """
    fine = []
    for pulse in pulses:
        if pulse["h_rise"] >= stop:
            continue
        start = max(0.0, pulse["h_rise"] - FINE_LEAD)
        end = min(stop, pulse["h_fall"] + FINE_TAIL * pulse_width)
        if fine and start <= fine[-1][1]:
            fine[-1] = (fine[-1][0], max(end, fine[-1][1]))
        else:
            fine.append((start, end))
    segments, time = [], 0.0
    for start, end in fine:
        if start > time:
            segments.append({"start": time, "end": start, "fine": False})
        segments.append({"start": start, "end": end, "fine": True})
        time = end
    if time < stop:
        segments.append({"start": time, "end": stop, "fine": False})
    coarse = stop / TSTOP_SHARE
    points = sum((segment["end"] - segment["start"]) / (STEP if segment["fine"] else coarse) for segment in segments)
    return {"segments": segments, "end": stop, "coarse_step": coarse, "points": round(points)}
