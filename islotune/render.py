"""Jinja2 rendering of the block netlist, the benches and the Magic script."""

import math
from pathlib import Path

import jinja2

from islotune import equations, ports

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
# A measure's window or instant that no pulse's fine segment covers gets one of its own, from at least
# this long before it.
WINDOW_LEAD = 10.0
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
    return {"chip": chip, "top": top_name(chip), "ports": ports.PORTS, "bench_nets": ports.BENCH_NETS,
            "steps": _wrap(steps),
            "d": _wrap(table["devices"]), "c": _wrap(table["caps"]), "r": _wrap(table["resistors"])}


def netlist(chip, steps, table):
    return environment().get_template("dacea.spice.j2").render(context(chip, steps, table))


def bench(name, chip, steps, table):
    values = context(chip, steps, table)
    values["t"] = _wrap(bench_timing(chip, steps))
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
    normal end of the reset phase. The static bench measures a staircase of actuator values in one
    transient, and the settle bench steps the actuator up and then down in one transient.
    """
    phases = steps["phases"]
    starts = [LEAD, LEAD + WARM_UP_SPACING, LEAD + WARM_UP_SPACING + chip.period]
    pulses = [_pulse(start, phases) for start in starts]
    measured = pulses[-1]
    held = pulses[:-1] + [_pulse(measured["h_rise"], phases, HOLD)]
    held_end = held[-1]["end"]
    droop = (measured["r_fall"], measured["r_fall"] + HOLD)
    offset = (measured["h_rise"] - OFFSET_WINDOW, measured["h_rise"])
    quiescent = (measured["h_rise"] - QUIESCENT_WINDOW, measured["h_rise"])
    residual_at = measured["r_fall"] - READ_LEAD
    injection = (measured["r_fall"], measured["d_fall"])
    pedestal = (measured["h_rise"], measured["h_fall"])
    recharge_at = measured["h_fall"] - READ_LEAD

    # The held pulse is stepped up to the start of its hold, and again from FINE_LEAD before R falls at
    # its end, where the droop is read, to the end of the pulse.
    released = {"h_rise": droop[1], "h_fall": held[-1]["h_fall"], "end": held_end}
    held_steps = held[:-1] + [{**held[-1], "end": droop[0]}, released]

    static = staircase(chip, phases, equations.actuator_points(chip.actuator_min, chip.actuator_max))
    static["schedule"] = _schedule(static["pulses"], static["samples"][-1], chip.pulse,
                                   readings=[(at, at) for at in static["samples"]])
    return {
        "edge": EDGE, "step": STEP, "pulses": pulses, "measured": measured, "end": measured["end"],
        "points": round(measured["end"] / STEP),
        "quiescent": quiescent, "residual_at": residual_at, "injection": injection, "pedestal": pedestal,
        "recharge_at": recharge_at, "held": held, "held_end": held_end, "droop": droop, "offset": offset,
        "held_schedule": _schedule(held_steps, held_end, chip.pulse, readings=[(at, at) for at in droop]),
        "late": _schedule(pulses, offset[1], chip.pulse, readings=[quiescent, offset]),
        "whole": _schedule(pulses, measured["end"], chip.pulse,
                           readings=[(residual_at, residual_at), injection, pedestal, (recharge_at, recharge_at)]),
        "static": static, "settle": settling(chip, phases), "held_values": pedestal_points(chip),
    }


def pedestal_points(chip):
    """Actuator values of the pedestal bench: both ends of the range and the middle."""
    return [float(chip.actuator_min), 0.5 * (chip.actuator_min + chip.actuator_max), float(chip.actuator_max)]


def settling(chip, phases):
    """Pulses of the settle bench: the actuator steps up in the first measured pulse and down in the next.

    Each measured pulse is sampled SAMPLE_LEAD before the pulse that follows it one period later. The
    second measured pulse starts from the track that the first one left, whose output holds the
    step's memory of about 0.2% of full scale, where a run of its own would start from warm-up
    pulses at actuator_max.
    """
    run = moved_in_reset(chip, phases, levels=(1, 0), warm_up=2, warm_up_level=0)
    return {**run, "steps": [float(chip.actuator_max - chip.actuator_min)]}


def moved_in_reset(chip, phases, levels, warm_up, warm_up_level):
    """Pulses of a run whose actuator takes each measured pulse's level in the middle of its reset.

    The warm-up pulses come WARM_UP_SPACING apart and each measured pulse one period after the one
    before. A move lands in the middle of the reset phase, while VA and VB are near 0 V, and each
    measured pulse is sampled SAMPLE_LEAD before the next pulse would start. The levels are the
    (time, level) corners of the level node's PWL that parts.stairs reads.
    """
    starts = [LEAD + index * WARM_UP_SPACING for index in range(warm_up)]
    starts += [starts[-1] + chip.period * (index + 1) for index in range(len(levels))]
    pulses = [_pulse(start, phases) for start in starts]
    measured = pulses[warm_up:]
    moves = [round(0.5 * (pulse["r_rise"] + pulse["r_fall"])) for pulse in measured]
    samples = [pulse["h_rise"] + chip.period - SAMPLE_LEAD for pulse in measured]
    corners, previous = [(0.0, warm_up_level)], warm_up_level
    for move, level in zip(moves, levels):
        if level != previous:
            corners += [(move, previous), (move + EDGE, level)]
            previous = level
    return {"pulses": pulses, "measured": measured, "moves": moves, "samples": samples, "levels": corners,
            "schedule": _schedule(pulses, samples[-1], chip.pulse, tailed=len(measured),
                                  readings=[(at, at) for at in samples])}


def staircase(chip, phases, actuators):
    """Pulses of one transient that measures a pulse at each actuator value in turn, the values rising.

    The first value has the two warm-up pulses and its measured pulse one period later, as every
    bench has. Each later value is reached by joining a step capacitor at 0 V to VB at the instant
    where the next pulse would start, SAMPLE_LEAD after the sampling instant of the one before, and
    its own measured pulse follows WARM_UP_SPACING later. A capacitor joined at 0 V leaves the charge
    of the VB node as it was, so VB moves to the divider's value at the new actuator, off only by the
    difference between the charge that M3 injected and that leaked at the two values (1.1 mV at ss,
    125 C from actuator_min to actuator_max of the reference block). The measured pulse resets VA and
    VB, so that difference reaches its output only through the hold node's share of VB when H falls,
    about 0.15% of it. A capacitor that left VB would take its charge away with it, so the values
    only rise.
    """
    if any(later <= earlier for earlier, later in zip(actuators, actuators[1:])):
        raise ValueError(f"the actuator values of a staircase must rise: {', '.join(f'{value:g}' for value in actuators)}")
    starts = [LEAD, LEAD + WARM_UP_SPACING, LEAD + WARM_UP_SPACING + chip.period]
    moves = []
    for _ in actuators[1:]:
        moves.append(starts[-1] + chip.period)
        starts.append(moves[-1] + WARM_UP_SPACING)
    pulses = [_pulse(start, phases) for start in starts]
    measured = pulses[2:]
    samples = [pulse["h_rise"] + chip.period - SAMPLE_LEAD for pulse in measured]
    levels = [(0.0, 0)]
    for level, move in enumerate(moves, 1):
        levels += [(move, level - 1), (move + EDGE, level)]
    return {"pulses": pulses, "measured": measured, "samples": samples, "moves": moves,
            "actuators": [float(value) for value in actuators],
            "steps": [float(later - earlier) for earlier, later in zip(actuators, actuators[1:])],
            "levels": levels}


def _schedule(pulses, stop, pulse_width, tailed=0, readings=()):
    """Step limits of a transient up to stop: segments with a 1 ns limit and segments with the coarse limit.

    A fine segment runs from FINE_LEAD before each pulse to its end, and for the last tailed pulses on
    to FINE_TAIL pulse widths past H fall, where a bench reads the settling. Each reading, the window
    (start, end) of an average, a maximum or a minimum, or an instant given as (at, at), that no pulse's
    segment covers gets a fine segment of its own from at least WINDOW_LEAD before it. In between,
    nostepsizelimit leaves ngspice a limit of stop / TSTOP_SHARE. A bench switches between the two at
    each segment boundary with a stop and a resume.
    """
    fine = []
    for index, pulse in enumerate(pulses):
        if pulse["h_rise"] >= stop:
            continue
        start = max(0.0, pulse["h_rise"] - FINE_LEAD)
        tail = pulse["h_fall"] + FINE_TAIL * pulse_width if index >= len(pulses) - tailed else pulse["end"]
        fine.append((start, min(stop, tail)))

    # A reading's own segment is a whole number of steps and a half long. Its first stop is met
    # exactly, and whole 1 ns steps from there would end a rounding short of its last stop. ngspice
    # drops that breakpoint as reached, but the stop, which compares times within 3 ulps, is missed,
    # and every later toggle of the run comes one segment late.
    for start, end in readings:
        if not any(low <= start and end <= high for low, high in fine):
            length = (math.ceil((end - start + WINDOW_LEAD) / STEP) + 0.5) * STEP
            fine.append((max(0.0, end - length), min(stop, end)))

    merged = []
    for start, end in sorted(fine):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    segments, time = [], 0.0
    for start, end in merged:
        if start > time:
            segments.append({"start": time, "end": start, "fine": False})
        segments.append({"start": start, "end": end, "fine": True})
        time = end
    if time < stop:
        segments.append({"start": time, "end": stop, "fine": False})
    coarse = stop / TSTOP_SHARE
    points = sum((segment["end"] - segment["start"]) / (STEP if segment["fine"] else coarse) for segment in segments)
    return {"segments": segments, "end": stop, "coarse_step": coarse, "points": round(points)}


# SYMBOL GEOMETRY, xschem units
SIDE_PITCH = 20           # between the pins on the left and on the right
END_PITCH = 40            # between the pins at the top and at the bottom, whose labels sit side by side
PIN_STUB = 20
BOX_MARGIN = 30           # from a side's outer pins to the box corners
BOX_HALF_WIDTH = 100
LABEL_INSET = 5
GRID = 10
# Outward unit step of each side. xschem's y axis points down, so the top pins have the least y.
OUTWARD = {"left": (-1, 0), "right": (1, 0), "top": (0, -1), "bottom": (0, 1)}
PIN_DIRECTIONS = {"input": "in", "output": "out"}   # supplies, ground and the divider pins are inout


def _spread(count, pitch):
    """Offsets of count pins, pitch apart and centred on 0."""
    return [pitch * index - pitch * (count - 1) // 2 for index in range(count)]


def _on_grid(value):
    return -(-value // GRID) * GRID


def symbol_geometry(port_table=ports.PORTS):
    """Box and pins of the xschem symbol, the pins in port order and numbered from 1."""
    sides = {side: [port for port in port_table if port.side == side] for side in OUTWARD}
    rows = max(len(sides["left"]), len(sides["right"]))
    columns = max(len(sides["top"]), len(sides["bottom"]))
    half_height = _on_grid(SIDE_PITCH * (rows - 1) // 2 + BOX_MARGIN)
    half_width = max(BOX_HALF_WIDTH, _on_grid(END_PITCH * (columns - 1) // 2 + BOX_MARGIN))

    placed = {}
    for side, (step_x, step_y) in OUTWARD.items():
        pitch = SIDE_PITCH if step_x else END_PITCH
        for port, offset in zip(sides[side], _spread(len(sides[side]), pitch)):
            edge_x, edge_y = (step_x * half_width, offset) if step_x else (offset, step_y * half_height)
            placed[port.name] = {
                "name": port.name, "dir": PIN_DIRECTIONS.get(port.direction, "inout"),
                "x": edge_x + step_x * PIN_STUB, "y": edge_y + step_y * PIN_STUB,
                "stub": (min(edge_x, edge_x + step_x * PIN_STUB), min(edge_y, edge_y + step_y * PIN_STUB),
                         max(edge_x, edge_x + step_x * PIN_STUB), max(edge_y, edge_y + step_y * PIN_STUB)),
                "label_x": edge_x - step_x * LABEL_INSET, "label_y": edge_y - 2 * step_y * LABEL_INSET,
                "flip": int(step_x > 0), "align": "vcenter=true" if step_x else "hcenter=true vcenter=true"}
    pins = [{**placed[port.name], "number": number} for number, port in enumerate(port_table, 1)]
    return {"half_width": half_width, "half_height": half_height, "pins": pins}


def symbol(chip, steps, table):
    """The xschem symbol of the block, its pins numbered in the subcircuit's port order.

    The symbol's spice_sym_def includes the netlist beside it, because xschem would otherwise look
    for a schematic of the same name and, finding none, write an empty .subckt into the testbench.
    """
    values = context(chip, steps, table)
    values["shape"] = symbol_geometry()
    return environment().get_template("dacea.sym.j2").render(values)
