"""Placement and wiring of the DACEA block, drawn by Magic with the kit's device generators."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from islotune import devices as device_tables
from islotune import ports, render, rings

MAGIC_TIMEOUT = 600  # s
GRID = 0.005

# KIT GENERATOR GEOMETRY
COLUMN_EXTRA = 0.29           # contact column pitch is L plus this
GATE_CONTACT = {False: 0.275, True: 0.32}   # gate edge to poly contact centre, nfet and pfet
POLY_CONTACT_HALF = 0.165
OUTLINE_SLACK = 0.05          # npc beyond the poly contact
GUARD_GROWTH = 1.05           # guard ring centreline beyond the device core, both sides together
CAP_SHIFT = 0.73              # MIM plate centre from the cell origin, away from the contact strip
CAP_BOTTOM_HALF = 0.93        # bottom plate half width beyond w / 2, strip included
CAP_BOTTOM_GROWTH = 0.2
CAP_TOP_INSET = 0.195
CAP_STRIP = (0.43, 0.91)      # contact strip from w / 2
CAP_STRIP_GROWTH = 0.14
RES_SPACING = 0.48
RES_PAD = (-0.055, 2.05)      # end pad m1 from l / 2
RES_RING_X = 1.25
RES_RING_Y = 2.705
DIFF_SURROUND = 0.06          # diffusion beyond each end of a contact column
CONTACT = 0.17                # licon cut, and the space between cuts

# WIRING
GAP = 1.2                     # between device outlines in a row
RING_MARGIN = 1.0             # device outline to ring centreline
EXIT = 0.8                    # gate exit beyond the outer contact column
EXIT_OUTLINE = 0.835          # outline growth on the exit side
OUTER_RING = 1.7              # follower p-tap ring beyond its n-tap ring
TAP = 0.29
WELL_OVER_TAP = 0.33
CHANNEL_MARGIN = 1.0
TRACK = 0.4
TRACK_GAP = 0.6
STUB = 0.3
STRAP = 0.26                  # m2 over a contact column, as wide as its via1
BUS_CLEARANCE = 0.35          # column end to a bus, so that the bus clears the other net's straps
BRIDGE = 0.8                  # landings of one net closer than this share an m2 bridge
DROP = 1.0                    # m4 drop from a MIM top plate
FEED = 1.0                    # feedthrough clearance beside the hold capacitors
SPINE = 1.5                   # VSS spine beyond the leftmost ring
PIN_REACH = 1.0
VIA3_CLEARANCE = 0.6          # via3 patches keep off the via2 of stubs
SWITCHES = ("M1N", "M1P", "M2", "M3")   # via1 along every column

# KIT CURRENT DENSITY
# Average current per um of width at Tj = 90 C, DCCURRENTDENSITY of met3 and met4 in the kit's tech
# LEF (libs.ref/sky130_fd_sc_hd/techlef). The kit states no figure at 125 C, so this one is used.
DENSITY = {"m3": 6.8, "m4": 6.8}   # mA per um

# RULES HELD BY THE PLAN CHECK
# Via entries hold between the boxes that the *_draw procs paint, each a cut with its enclosure.
SPACING = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "via1": 0.06, "via2": 0.12, "via3": 0.08}
WIDE = 3.0                    # metal wider than this in both directions keeps WIDE_SPACING
WIDE_SPACING = {"m1": 0.28, "m2": 0.28, "m3": 0.4, "m4": 0.4}

# Least area of a metal piece in um2, rules met1.6, met2.6, met3.6 and met4.4a of the kit's Magic tech file.
# The m3 and m4 that a via2 or via3 proc adds is smaller than this, so a track is lengthened to it.
MIN_AREA = {"m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}

VIA_SIZE = {"via1": 0.26, "via2": 0.28, "via3": 0.32}
M1_HALF = 0.115               # m1 over a row of contacts or a ring
LI_HALF = 0.085               # li of a tap ring

MIRRORED = (("GA", "GB"), ("VOUTP", "VOUTN"))   # nets of the two branches, drawn as mirror images about x = 0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(x1, y1, x2, y2):
    return tuple(snap(v) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


@dataclass
class Mos:
    name: str
    pfet: bool
    finger: float
    length: float
    fingers: int
    x: float = 0.0
    y: float = 0.0
    guard: bool = False
    bulk: str = ""            # net of the guard ring
    exit: str = "left"        # side of the gate exit
    gate_row: str = "top"
    columns: dict = field(default_factory=dict)   # column index to (net, direction)

    @property
    def pitch(self):
        return self.length + COLUMN_EXTRA

    @property
    def half_width(self):
        return (self.fingers * self.pitch + COLUMN_EXTRA) / 2

    @property
    def half_height(self):
        return self.finger / 2 + GATE_CONTACT[self.pfet] + POLY_CONTACT_HALF + OUTLINE_SLACK

    @property
    def ring_half(self):
        core_y = self.finger + 2 * (GATE_CONTACT[self.pfet] + POLY_CONTACT_HALF)
        return ((self.fingers * self.pitch + COLUMN_EXTRA + GUARD_GROWTH) / 2, (core_y + GUARD_GROWTH) / 2)

    def outline(self):
        """Left, right and half height, the gate exit included."""
        left = self.x - self.half_width - (EXIT_OUTLINE if self.exit == "left" else 0.0)
        right = self.x + self.half_width + (EXIT_OUTLINE if self.exit == "right" else 0.0)
        return left, right, self.half_height

    def column(self, index):
        return self.x + (index - self.fingers / 2) * self.pitch

    def finger_x(self, index):
        return self.x + (index - (self.fingers - 1) / 2) * self.pitch

    def gate_y(self, row=None):
        offset = self.finger / 2 + GATE_CONTACT[self.pfet]
        return self.y + (offset if (row or self.gate_row) == "top" else -offset)

    def exit_x(self):
        if self.exit == "left":
            return self.column(0) - EXIT
        return self.column(self.fingers) + EXIT

    def column_end(self, direction):
        return self.y + (self.finger / 2 if direction == "up" else -self.finger / 2)


class Plan:
    """Shapes of the top cell, with a net on every routing shape for the spacing check."""

    def __init__(self):
        self.devices = []
        self.paint = []
        self.vias = []
        self.labels = []
        self.shapes = []      # (layer, net, box)
        self.tracks = {}
        self.trunks = {}      # net to the boxes of its stacked track, by layer
        self.pairs = {}
        self.buses = {}
        self.unmirrored = {}

    def rect(self, layer, net, x1, y1, x2, y2, draw=True):
        shape = box(x1, y1, x2, y2)
        if draw:
            self.paint.append({"layer": layer, "box": shape})
        self.shapes.append((layer, net, shape))
        return shape

    def via(self, kind, net, x, y, width=None):
        """A via of the kit's *_draw procs, centred at x, y, with the metal each proc adds."""
        size = VIA_SIZE[kind]
        half_w = max(size, width or size) / 2
        half_h = size / 2
        self.via_box(kind, net, x - half_w, y - half_h, x + half_w, y + half_h)

    def via_box(self, kind, net, x1, y1, x2, y2):
        """An array of cuts that a *_draw proc fills into a box, with the metal the proc adds."""
        x1, y1, x2, y2 = box(x1, y1, x2, y2)
        if min(x2 - x1, y2 - y1) < VIA_SIZE[kind] - 1e-6:
            raise RuntimeError(f"layout plan: {kind} of {net} at {(x1, y1, x2, y2)} is under {VIA_SIZE[kind]} um")
        self.vias.append({"kind": kind, "box": (x1, y1, x2, y2)})
        self.shapes.append((kind, net, (x1, y1, x2, y2)))
        if kind == "via1":
            self.rect("m1", net, x1 - 0.05, y1, x2 + 0.05, y2, draw=False)
            self.rect("m2", net, x1, y1 - 0.05, x2, y2 + 0.05, draw=False)
        elif kind == "via2":
            self.rect("m2", net, x1, y1 - 0.05, x2, y2 + 0.05, draw=False)
            self.rect("m3", net, x1 - 0.05, y1 - 0.025, x2 + 0.05, y2 + 0.025, draw=False)
        elif kind == "via3":
            self.rect("m3", net, x1 - 0.05, y1, x2 + 0.05, y2, draw=False)
            self.rect("m4", net, x1 - 0.005, y1 - 0.005, x2 + 0.005, y2 + 0.005, draw=False)

    def stub(self, net, x, y1, y2):
        """An m2 stub from y1 to y2, its ends on vias."""
        self.rect("m2", net, x - STUB / 2, y1, x + STUB / 2, y2)

    def label(self, net, layer, x1, y1, x2, y2):
        self.labels.append({"net": net, "layer": layer, "box": box(x1, y1, x2, y2)})

    def check(self):
        """Raise on two shapes closer than the layer's spacing, unless they are of one net and touch."""
        by_layer = {}
        for layer, net, shape in self.shapes:
            by_layer.setdefault(layer, []).append((net, shape))
        for layer, shapes in by_layer.items():
            for index, (net, first) in enumerate(shapes):
                ax1, ay1, ax2, ay2 = first
                for other, second in shapes[index + 1:]:
                    bx1, by1, bx2, by2 = second
                    space = spacing(layer, first, second) - 1e-6
                    if not (ax1 - space < bx2 and bx1 - space < ax2 and ay1 - space < by2 and by1 - space < ay2):
                        continue
                    if other == net:
                        gap = between(first, second)
                        if gap is None or any(c[0] <= gap[0] and c[1] <= gap[1] and c[2] >= gap[2] and c[3] >= gap[3]
                                              for name, c in shapes if name == net):
                            continue
                    raise RuntimeError(f"layout plan: {layer} of {net} at {first} is too close to {other} at {second}")
        for layer, net, shape, area in self.small_pieces():
            raise RuntimeError(f"layout plan: {layer} of {net} at {shape} covers {area:.4f} um2, "
                               f"under the least area of {MIN_AREA[layer]} um2")

    def small_pieces(self):
        """Layer, net, bounding box and area of every metal piece under its layer's least area.

        A piece is the union of the shapes of one net on one layer that overlap or share an edge.
        """
        by_net = {}
        for layer, net, shape in self.shapes:
            if layer in MIN_AREA:
                by_net.setdefault((layer, net), kdb.Region()).insert(
                    kdb.Box(*(round(value / GRID) for value in shape)))
        found = []
        for (layer, net), region in sorted(by_net.items()):
            for piece in region.merged().each():
                area = piece.area() * GRID * GRID
                if area < MIN_AREA[layer] - 1e-9:
                    bounds = piece.bbox()
                    shape = box(GRID * bounds.left, GRID * bounds.bottom, GRID * bounds.right, GRID * bounds.top)
                    found.append((layer, net, shape, round(area, 6)))
        return found


def spacing(layer, first, second):
    """The layer's spacing between two shapes, the wide one where either is wider than WIDE both ways."""
    if layer in WIDE_SPACING and any(min(x2 - x1, y2 - y1) > WIDE for x1, y1, x2, y2 in (first, second)):
        return WIDE_SPACING[layer]
    return SPACING[layer]


def unmirrored(plan, first, second):
    """Shapes of net first whose mirror image about x = 0 is no shape of net second, and the reverse."""
    def shapes(net):
        return {(layer, shape) for layer, name, shape in plan.shapes if name == net}

    def image(layer, shape):
        x1, y1, x2, y2 = shape
        return layer, box(-x2, y1, -x1, y2)

    ours, theirs = shapes(first), shapes(second)
    odd = [(first, *item) for item in ours if image(*item) not in theirs]
    odd += [(second, *item) for item in theirs if image(*item) not in ours]
    return sorted(odd)


def between(first, second):
    """The gap between two boxes, or None where they touch."""
    ax1, ay1, ax2, ay2 = first
    bx1, by1, bx2, by2 = second
    if ax1 <= bx2 and bx1 <= ax2 and ay1 <= by2 and by1 <= ay2:
        return None
    xs = sorted((max(ax1, bx1), min(ax2, bx2)))
    ys = sorted((max(ay1, by1), min(ay2, by2)))
    return xs[0], ys[0], xs[1], ys[1]


class Channel:
    """Horizontal m3 tracks between two rows; nets in one group share a height and split the width."""

    def __init__(self, groups, widths):
        self.groups = groups
        self.widths = widths
        self.y = {}
        self.reach = {}
        self.landings = {}
        self.buses = {}

    def place(self, bottom):
        for group in self.groups:
            width = max(self.widths.get(net, TRACK) for net in group)
            for net in group:
                self.y[net] = snap(bottom + width / 2)
            bottom += width + TRACK_GAP
        return bottom - TRACK_GAP

    def width(self, net):
        return self.widths.get(net, TRACK)

    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))


def contact_cover(finger):
    """The generator's diffcov for a finger, in percent, so that each contact column holds an odd number of cuts.

    Magic's extresist puts the terminal of a single-sided column at the middle of the gate edge. Where that
    point falls between two cuts, further from them than the cuts sit from the gate, it runs the current along
    the column's diffusion to the cuts, about 90 ohm on an 8 um finger, rather than across it. A column of an
    odd number of cuts, centred on the finger, has a cut at the middle, so an even column of four or more cuts
    loses one. Two cuts stay, because one would cost more than the error it removes.
    """
    column = finger - 2 * DIFF_SURROUND
    cuts = math.floor(round((column + CONTACT) / (2 * CONTACT), 6))
    if cuts % 2 == 1 or cuts < 4:
        return 100
    return math.floor(1e4 * (cuts - 1) * 2 * CONTACT / column) / 100


def from_table(name, spec, **placement):
    return Mos(name=name, pfet=spec["model"].startswith("pfet"), finger=round(spec["w"] / spec["nf"], 3),
               length=spec["l"], fingers=spec["nf"], **placement)


def wide_track(current_ma, layers=("m3", "m4")):
    """Width of a stacked trunk that carries current_ma at the kit's density, on a grid of two steps.

    Two steps keep both edges on the grid about a centreline that is on it.
    """
    if not math.isfinite(current_ma) or current_ma < 0.0:
        raise ValueError(f"layout: a track current of {current_ma} mA")
    step = 2 * GRID
    width = math.ceil(round(current_ma / sum(DENSITY[layer] for layer in layers) / step, 6)) * step
    return max(TRACK, round(width, 3))


PEAK_PHASES = {"VA": "reset", "VB": "reset", "VSS": "reset", "VIN": "recharge"}
PEAK_WORDS = {"reset": "as the reset starts (V_IN / R_on of M2)",
              "recharge": "as the recharge starts (V_IN / R_on of M1)"}


def peak_currents(chip, table, tables):
    """Peak current in mA of each wide net, with the corner of the least on-resistance.

    VA and VB carry V_IN / R_on(M2) when the reset starts, and VIN carries V_IN / R_on(M1) when the
    recharge starts with VA at 0 V, where the nfet half of M1 has VBUF on its gate and its source at 0 V.
    VSS carries the reset current back from M2 to M3.
    """
    try:
        reset, switch_n, switch_p = (table["devices"][name] for name in ("M2", "M1N", "M1P"))
        vin, vbuf = chip.vin, chip.vbuf
        per_corner = {}
        for corner in tables.corners:
            m2 = tables.ron_w("nfet", corner, reset["l"], vbuf) / reset["w"]
            m1_n = tables.ron_w("nfet", corner, switch_n["l"], vbuf) / switch_n["w"]
            m1_p = tables.ron_w("pfet", corner, switch_p["l"], vin, vbuf - vin) / switch_p["w"]
            per_corner[corner] = {"reset": 1e3 * vin / m2, "recharge": 1e3 * vin * (1.0 / m1_n + 1.0 / m1_p)}
    except (KeyError, TypeError) as error:
        raise RuntimeError(f"layout: the device table holds no {error} for the peak currents") from None
    currents = {}
    for net, phase in PEAK_PHASES.items():
        corner = max(per_corner, key=lambda name: per_corner[name][phase])
        currents[net] = (per_corner[corner][phase], corner)
    return currents


@dataclass
class Ring:
    net: str
    kind: str                 # tap type, "p" or "n"
    box: tuple                # centreline (left, bottom, right, top)


class Drawing:
    """The block while its plan is drawn: devices, rows, channels, rings and places, one method to a stage."""

    def __init__(self, chip, table, tables):
        self.chip = chip
        self.table = table
        self.tables = tables
        self.caps = table["caps"]
        self.resistor = table["resistors"]["RB"]
        self.plan = Plan()

    def mos(self, name, even, odd, **placement):
        """A device whose contact columns alternate between two terminals, counted from its outer side."""
        device = from_table(name, self.table["devices"][name], **placement)
        for index in range(device.fingers + 1):
            outer = device.fingers - index if device.exit == "right" else index
            device.columns[index] = even if outer % 2 == 0 else odd
        return device

    def terminals(self):
        mos = self.mos
        self.m1p = mos("M1P", ("VIN", "down"), ("VA", "down"), exit="left", gate_row="bottom")
        self.inverter_p = mos("MIP", ("DB", "down"), ("VBUF", "ring"), exit="left", gate_row="bottom")
        self.m4 = mos("M4", ("VA", "down"), ("GA", "up"), exit="left", gate_row="bottom")
        self.m5 = mos("M5", ("VB", "down"), ("GB", "up"), exit="right", gate_row="bottom")
        self.m8 = mos("M8", ("VBUF", "ring"), ("VOUTP", "up"), exit="left", gate_row="top")
        self.m9 = mos("M9", ("VBUF", "ring"), ("VOUTN", "up"), exit="right", gate_row="top")
        self.mb = mos("MB", ("VBUF", "ring"), ("PBIAS", "up"), exit="none", gate_row="top")
        self.m1n = mos("M1N", ("VIN", "up"), ("VA", "up"), exit="left", gate_row="top")
        self.inverter_n = mos("MIN", ("DB", "up"), ("VSS", "ring"), exit="left", gate_row="top")
        self.m2 = mos("M2", ("VA", "up"), ("VSS", "down"), exit="left", gate_row="bottom")
        self.m3 = mos("M3", ("VB", "up"), ("VSS", "down"), exit="right", gate_row="bottom")
        self.m6 = mos("M6", ("VOUTP", "up"), ("VSS", "up"), exit="left", gate_row="bottom", guard=True, bulk="VOUTP")
        self.m7 = mos("M7", ("VOUTN", "up"), ("VSS", "up"), exit="right", gate_row="bottom", guard=True, bulk="VOUTN")
        self.followers = [self.m6, self.m7]
        self.gates = {"M1P": "D", "MIP": "D", "M4": "H", "M5": "H", "M8": "PBIAS", "M9": "PBIAS", "MB": "PBIAS",
                      "M1N": "DB", "MIN": "D", "M2": "R", "M3": "R", "M6": "GA", "M7": "GB"}

    def rows_n_and_p(self):
        m1p, inverter_p, m4, m5, m8, m9, mb = self.m1p, self.inverter_p, self.m4, self.m5, self.m8, self.m9, self.mb
        m1n, inverter_n, m2, m3 = self.m1n, self.inverter_n, self.m2, self.m3
        mb.x = 0.0
        m8.x = -(mb.half_width + GAP + m8.half_width)
        m9.x = -m8.x
        m4.x = m8.x - m8.half_width - EXIT_OUTLINE - GAP - m4.half_width
        m5.x = -m4.x
        inverter_p.x = m4.x - m4.half_width - EXIT_OUTLINE - GAP - inverter_p.half_width
        m1p.x = inverter_p.x - inverter_p.half_width - EXIT_OUTLINE - GAP - m1p.half_width

        # M2 and M3 close row N at both ends, under the VA and VB pins.
        m2.x = m1p.outline()[0] + EXIT_OUTLINE + m2.half_width
        m3.x = m5.outline()[1] - EXIT_OUTLINE - m3.half_width

        # M1N and MIN stand clear of M4, whose stubs drop into channel NP; under M8 no stub does.
        m1n.x = max(m2.outline()[1], m4.x + m4.half_width) + GAP + EXIT_OUTLINE + m1n.half_width
        inverter_n.x = m1n.x + m1n.half_width + GAP + EXIT_OUTLINE + inverter_n.half_width
        if inverter_n.x + inverter_n.half_width + GAP > m3.outline()[0]:
            raise RuntimeError("layout: row N is too short for M2, M1N, MIN and M3 under row P")
        self.row_p = [m1p, inverter_p, m4, m8, mb, m9, m5]
        self.row_n = [m2, m1n, inverter_n, m3]

    def row_f(self):
        """Followers and hold capacitors."""
        hold = self.caps["CHA"]
        hold_half = hold["w"] / 2 + CAP_BOTTOM_HALF
        self.cha_x = -(FEED + hold_half)
        self.follower_ring = self.m6.ring_half
        self.block_half = (self.follower_ring[0] + OUTER_RING + 0.2,
                           max(self.follower_ring[1] + OUTER_RING, hold["l"] / 2 + CAP_BOTTOM_GROWTH) + 0.2)

        # The VOUTP feedthrough steps left off the stubs that rise from row P to the GA track above it.
        feed_x = self.cha_x - hold_half - FEED
        rising = [device.column(index) for device in self.row_p for index, (net, direction) in device.columns.items()
                  if net == "GA" and direction == "up"]
        while any(abs(feed_x - x) < STUB + SPACING["m2"] + 0.1 for x in rising):
            feed_x -= 0.5
        self.feed_x = feed_x
        self.m6.x = feed_x - FEED - self.block_half[0]
        self.m7.x = -self.m6.x

    def row_c(self):
        """Loads and bias resistor."""
        resistor = self.resistor
        load = self.caps["CLP"]
        load_half = load["w"] / 2 + CAP_BOTTOM_HALF
        self.segments = len(resistor["segments"])
        self.res_pitch = resistor["w"] + RES_SPACING
        self.res_ring = (((self.segments - 1) * self.res_pitch + resistor["w"] + RES_RING_X) / 2,
                         resistor["l"] / 2 + RES_RING_Y)
        self.clp_x = -(self.res_ring[0] + 0.2 + GAP + load_half)

    def currents(self):
        """Peak currents of the wide nets, and the widths of their tracks."""
        self.peaks = peak_currents(self.chip, self.table, self.tables)
        self.widths = {net: wide_track(current) for net, (current, _) in self.peaks.items()}

    def heights(self):
        widths = self.widths
        row_n, row_p = self.row_n, self.row_p

        # The VSS trunk under row N takes the reset current from M2 to M3, which would otherwise cross the ring.
        self.channel_r = Channel([["R"], ["VSS"]], {"VSS": widths["VSS"]})
        top = self.channel_r.place(-TRACK / 2)
        self.r_track = self.channel_r.y["R"]
        ring_n_bottom = top + CHANNEL_MARGIN
        half_n = max(device.half_height for device in row_n)
        y_n = ring_n_bottom + RING_MARGIN + half_n
        for device in row_n:
            device.y = y_n
        ring_n_top = y_n + half_n + RING_MARGIN
        self.channel_np = Channel([["VA", "VB"], ["VIN"], ["DB"], ["D"], ["H"]],
                                  {net: widths[net] for net in ("VA", "VB", "VIN")})
        top = self.channel_np.place(ring_n_top + CHANNEL_MARGIN)
        ring_p_bottom = top + CHANNEL_MARGIN + 0.5
        half_p = max(device.half_height for device in row_p)
        y_p = ring_p_bottom + RING_MARGIN + half_p
        for device in row_p:
            device.y = y_p
        ring_p_top = y_p + half_p + RING_MARGIN
        self.channel_pf = Channel([["PBIAS"], ["VOUTP", "VOUTN"], ["GA", "GB"]], {})
        top = self.channel_pf.place(ring_p_top + CHANNEL_MARGIN + 0.5)
        self.y_f = top + CHANNEL_MARGIN + self.block_half[1]
        self.m6.y = self.m7.y = self.y_f
        self.channel_fc = Channel([["PBIAS"], ["VOUTP", "VOUTN"], ["VSS"]], {})
        top = self.channel_fc.place(self.y_f + self.block_half[1] + CHANNEL_MARGIN)
        row_c_bottom = top + CHANNEL_MARGIN
        self.y_load = row_c_bottom + self.caps["CLP"]["l"] / 2 + CAP_BOTTOM_GROWTH
        self.y_res = row_c_bottom + 0.3 + self.res_ring[1]
        self.ring_heights = {"N": (ring_n_bottom, ring_n_top), "P": (ring_p_bottom, ring_p_top)}

        # Channels beside each row
        self.channel_below = {}
        self.channel_above = {}
        for device in row_n:
            self.channel_above[device.name] = self.channel_np
        for device in row_p:
            self.channel_below[device.name] = self.channel_np
            self.channel_above[device.name] = self.channel_pf
        self.channel_below["M6"] = self.channel_below["M7"] = self.channel_pf
        self.channel_above["M6"] = self.channel_above["M7"] = self.channel_fc
        self.channel_below["M2"] = self.channel_below["M3"] = self.channel_r

    def devices(self):
        plan = self.plan
        for device in self.row_n + self.row_p + self.followers:
            extra = {"guard": 1, "viagt": 100} if device.guard else {"guard": 0}
            if device.name in SWITCHES:
                extra["diffcov"] = contact_cover(device.finger)
            plan.devices.append({"name": device.name, "kind": "mos", "x": snap(device.x), "y": snap(device.y),
                                 "orient": "0", "extra": extra})
        self.cap_places = {"CHA": (self.cha_x, self.y_f, "0"), "CHB": (-self.cha_x, self.y_f, "h"),
                           "CLP": (self.clp_x, self.y_load, "0"), "CLN": (-self.clp_x, self.y_load, "h")}
        for name, (x, y, orient) in self.cap_places.items():
            plan.devices.append({"name": name, "kind": "cap", "x": snap(x), "y": snap(y), "orient": orient,
                                 "extra": {}})
        plan.devices.append({"name": "RB", "kind": "res", "x": 0.0, "y": snap(self.y_res), "orient": "0",
                             "extra": {"guard": 1, "hv_guard": 1, "viagt": 100, "viagb": 100}})

    def outline_box(self, row):
        left = min(device.outline()[0] for device in row) - RING_MARGIN
        right = max(device.outline()[1] for device in row) + RING_MARGIN
        return left, right

    def tap_rings(self):
        n_left, n_right = self.outline_box(self.row_n)
        p_left, p_right = self.outline_box(self.row_p)
        n_bottom, n_top = self.ring_heights["N"]
        p_bottom, p_top = self.ring_heights["P"]
        self.rings = {"N": Ring("VSS", "p", (n_left, n_bottom, n_right, n_top)),
                      "P": Ring("VBUF", "n", (p_left, p_bottom, p_right, p_top))}
        for device in self.followers:
            half = (self.follower_ring[0] + OUTER_RING, self.follower_ring[1] + OUTER_RING)
            self.rings[device.name] = Ring("VSS", "p", (device.x - half[0], device.y - half[1],
                                                        device.x + half[0], device.y + half[1]))
        for ring in self.rings.values():
            tap_ring(self.plan, ring.net, ring.kind, *ring.box)

    def guard_side(self, net, x, half, y):
        """The m1 over the mcon row that the kit draws along one side of a guard ring, for the spacing check.

        The kit starts the row half a cut inside each corner of the centreline box.
        """
        self.plan.rect("m1", net, x - half + 0.085, y - M1_HALF, x + half - 0.085, y + M1_HALF, draw=False)

    def device_metal(self):
        plan = self.plan
        for device in self.row_n + self.row_p + self.followers:
            gate = self.gates[device.name]
            for index in range(device.fingers + 1):
                net = device.columns[index][0]
                x = device.column(index)
                plan.rect("m1", net, x - M1_HALF, device.y - device.finger / 2, x + M1_HALF,
                          device.y + device.finger / 2, draw=False)
            for row in ("top", "bottom"):
                for index in range(device.fingers):
                    x = device.finger_x(index)
                    half = device.length / 2 - 0.02
                    plan.rect("m1", gate, x - half, device.gate_y(row) - M1_HALF, x + half,
                              device.gate_y(row) + M1_HALF, draw=False)
            if device.guard:
                ring_x, ring_y = device.ring_half
                self.guard_side(device.bulk, device.x, ring_x, device.y + ring_y)

    def gate_straps(self):
        for device in self.row_n + self.row_p + self.followers:
            gate = self.gates[device.name]
            y = device.gate_y()
            half = device.length / 2 - 0.02
            left = device.finger_x(0) - half
            right = device.finger_x(device.fingers - 1) + half
            if device.exit != "none":
                left = min(left, device.exit_x() - 0.18)
                right = max(right, device.exit_x() + 0.18)
            self.plan.rect("m1", gate, left, y - M1_HALF, right, y + M1_HALF)

    def column_via(self, device, index, direction):
        x = device.column(index)
        end = device.column_end(direction)
        y = end - 0.13 if direction == "up" else end + 0.13
        self.plan.via("via1", device.columns[index][0], x, y)
        return x, y

    def to_track(self, net, x, y, channel):
        self.plan.stub(net, x, y, channel.y[net])
        self.land(net, x, channel)

    def land(self, net, x, channel):
        channel.touch(net, x)
        channel.landings.setdefault(net, []).append(x)

    def strap(self, device, index):
        """Via1 along a whole column of a switch."""
        x = device.column(index)
        self.plan.via_box("via1", device.columns[index][0], x - STRAP / 2, device.y - device.finger / 2,
                          x + STRAP / 2, device.y + device.finger / 2)

    def bus(self, device, net, channel):
        plan = self.plan
        xs = [device.column(index) for index, (name, _) in device.columns.items() if name == net]
        middle = (min(xs) + max(xs)) / 2
        half_span = max((max(xs) - min(xs) + STRAP) / 2, VIA_SIZE["via2"] / 2 + 0.05)
        left, right = middle - half_span, middle + half_span
        y, half = channel.y[net], channel.width(net) / 2
        sign = 1 if y > device.y else -1
        near = device.y + sign * (device.finger / 2 + BUS_CLEARANCE)
        for x in xs:
            plan.rect("m2", net, x - STRAP / 2, device.y + sign * device.finger / 2, x + STRAP / 2, near)
        plan.rect("m2", net, left, near, right, y + sign * half)
        plan.via_box("via2", net, left + 0.05, y - half + 0.075, right - 0.05, y + half - 0.075)
        channel.touch(net, left)
        channel.touch(net, right)
        channel.buses.setdefault(net, []).append((left, right))
        return left, right

    def drain_and_source_buses(self):
        # M2 and M3 join their columns of one net in an m2 plate that reaches over the whole width of its
        # track, on which a via2 array lands.
        self.buses = {}
        for device in (self.m2, self.m3):
            for net, direction in sorted(set(device.columns.values())):
                channel = self.channel_above[device.name] if direction == "up" else self.channel_below[device.name]
                self.buses[(device.name, net)] = self.bus(device, net, channel)
        ring_bottom = self.rings["N"].box[1]
        for left, right in (self.buses[("M2", "VSS")], self.buses[("M3", "VSS")]):
            self.plan.via_box("via1", "VSS", left, ring_bottom - 0.13, right, ring_bottom + 0.13)

    def channel_stubs(self):
        plan = self.plan
        row_rings = {**{device.name: "N" for device in self.row_n}, **{device.name: "P" for device in self.row_p}}
        for device in self.row_n + self.row_p + self.followers:
            for index, (net, direction) in device.columns.items():
                if device.name in SWITCHES:
                    self.strap(device, index)
                if (device.name, net) in self.buses:
                    continue
                if device.name in SWITCHES:
                    x = device.column(index)
                    y = device.column_end(direction) + (-0.13 if direction == "up" else 0.13)
                else:
                    x, y = self.column_via(device, index, direction)
                if direction == "ring":
                    ring_y = self.rings[row_rings[device.name]].box[1]
                    plan.stub(net, x, y, ring_y)
                    plan.via("via1", net, x, ring_y)
                elif direction == "up":
                    self.to_track(net, x, y, self.channel_above[device.name])
                else:
                    self.to_track(net, x, y, self.channel_below[device.name])
            gate = self.gates[device.name]
            if device.exit == "none":
                continue
            x, y = device.exit_x(), device.gate_y()
            plan.via("via1", gate, x, y)
            if gate == "R":
                plan.stub(gate, x, y, self.r_track)
                plan.via("via2", gate, x, self.r_track)
            elif device.gate_row == "top":
                self.to_track(gate, x, y, self.channel_above[device.name])
            else:
                self.to_track(gate, x, y, self.channel_below[device.name])

    def diode_of_mb(self):
        mb = self.mb
        for index, (net, direction) in mb.columns.items():
            if net == "PBIAS":
                self.plan.via("via1", net, mb.column(index), mb.gate_y())

    def follower_rings(self):
        for device in self.followers:
            ring_top = device.y + device.ring_half[1]
            for index, (net, direction) in device.columns.items():
                x = device.column(index)
                if net == "VSS":
                    self.plan.via("via1", net, x, self.rings[device.name].box[3])
                else:
                    self.plan.via("via1", net, x, ring_top)

    def feedthroughs(self):
        """Feedthroughs across row F."""
        for net, x in (("VOUTP", self.feed_x), ("VOUTN", -self.feed_x), ("PBIAS", 0.0)):
            self.plan.stub(net, x, self.channel_pf.y[net], self.channel_fc.y[net])
            self.land(net, x, self.channel_pf)
            self.land(net, x, self.channel_fc)

    def capacitor(self, name, net, sign, channel):
        """Draw a MIM and drop its top plate on m4 to the net's track in channel; return its place and size."""
        plan = self.plan
        x, y, _ = self.cap_places[name]
        w, l = self.caps[name]["w"], self.caps[name]["l"]
        plate_x = x - sign * CAP_SHIFT
        cap_shapes(plan, net, x, y, w, l, sign)
        target = channel.y[net]
        plan.rect("m4", net, plate_x - DROP / 2, target - 0.2, plate_x + DROP / 2, y - l / 2 + CAP_TOP_INSET + 0.5)
        plan.via("via3", net, plate_x, target, width=DROP - 0.2)
        channel.touch(net, plate_x)
        return x, y, w, l

    def hold_capacitors(self):
        channel_fc = self.channel_fc
        for name, net, sign in (("CHA", "GA", 1), ("CHB", "GB", -1)):
            x, y, w, l = self.capacitor(name, net, sign, self.channel_pf)
            strip = sorted(x + sign * offset for offset in (w / 2 + CAP_STRIP[0], w / 2 + CAP_STRIP[1]))
            vss = channel_fc.y["VSS"]
            self.plan.rect("m4", "VSS", strip[0], y + l / 2, strip[1], vss + 0.2)
            self.plan.via("via3", "VSS", (strip[0] + strip[1]) / 2, vss)
            channel_fc.touch("VSS", (strip[0] + strip[1]) / 2)

    def load_capacitors(self):
        channel_fc = self.channel_fc
        for name, net, sign in (("CLP", "VOUTP", 1), ("CLN", "VOUTN", -1)):
            x, y, w, l = self.capacitor(name, net, sign, channel_fc)
            vss = channel_fc.y["VSS"]
            half = w / 2 + CAP_BOTTOM_HALF
            self.plan.rect("m3", "VSS", x - half, vss, x + half, y - l / 2 - CAP_BOTTOM_GROWTH + 0.1)
            channel_fc.touch("VSS", x - half)
            channel_fc.touch("VSS", x + half)

    def pad(self, index, end):
        low, high = RES_PAD
        if end == "top":
            return self.y_res + self.resistor["l"] / 2 + low, self.y_res + self.resistor["l"] / 2 + high
        return self.y_res - self.resistor["l"] / 2 - high, self.y_res - self.resistor["l"] / 2 - low

    def bias_resistor(self):
        plan, resistor, pad = self.plan, self.resistor, self.pad
        segments, res_ring, y_res = self.segments, self.res_ring, self.y_res
        pad_x = [(index - (segments - 1) / 2) * self.res_pitch for index in range(segments)]
        pad_half = resistor["w"] / 2 - 0.05

        nets = ["PBIAS"] + [segment["b"] for segment in resistor["segments"]]
        for index in range(segments):
            for end in ("top", "bottom"):
                low, high = pad(index, end)
                net = nets[index] if end == "bottom" else nets[index + 1]
                if index % 2 == 1:
                    net = nets[index + 1] if end == "bottom" else nets[index]
                plan.rect("m1", net, pad_x[index] - pad_half, low, pad_x[index] + pad_half, high, draw=False)
        for index in range(segments - 1):
            end = "top" if index % 2 == 0 else "bottom"
            low, high = pad(index, end)
            middle = (low + high) / 2
            plan.rect("m1", nets[index + 1], pad_x[index], middle - 0.15, pad_x[index + 1], middle + 0.15)
        free_end = "top" if (segments - 1) % 2 == 0 else "bottom"
        low, high = pad(segments - 1, free_end)
        ring_y = y_res + (res_ring[1] if free_end == "top" else -res_ring[1])
        plan.rect("m1", "VSS", pad_x[-1] - pad_half, min(low, ring_y), pad_x[-1] + pad_half, max(high, ring_y))
        for y in (y_res - res_ring[1], y_res + res_ring[1]):
            self.guard_side("VSS", 0.0, res_ring[0], y)
        low, high = pad(0, "bottom")
        plan.via("via1", "PBIAS", pad_x[0], low + 0.2)
        self.to_track("PBIAS", pad_x[0], low + 0.2, self.channel_fc)
        ring_bottom = y_res - res_ring[1]
        for x in (-res_ring[0] + 0.25, res_ring[0] - 0.25):
            plan.via("via1", "VSS", x, ring_bottom)
            self.to_track("VSS", x, ring_bottom, self.channel_fc)

    def vss_spine(self):
        ring_n = self.rings["N"].box
        self.spine_x = min(ring_n[0], self.rings["P"].box[0] - 0.5, self.rings["M6"].box[0]) - SPINE
        self.ring_n_middle = (ring_n[1] + ring_n[3]) / 2
        spine_x, middle = self.spine_x, self.ring_n_middle
        self.plan.rect("m2", "VSS", spine_x - STUB / 2, middle - STUB / 2, ring_n[0], middle + STUB / 2)
        self.plan.via("via1", "VSS", ring_n[0], middle)
        self.to_track("VSS", spine_x, middle, self.channel_fc)
        self.to_track("VSS", spine_x, middle, self.channel_r)

    def pin_reach(self):
        self.left_edge = self.spine_x - PIN_REACH
        for net in ("VIN", "D", "H"):
            self.channel_np.touch(net, self.left_edge)

    def landings(self):
        # Stubs of one net that land close together share one via2 and an m2 bridge, since two
        # via2 there would break the via spacing. The via2 takes the outer stub, so that the two branches
        # stay mirrored.
        plan = self.plan
        for channel in (self.channel_r, self.channel_np, self.channel_pf, self.channel_fc):
            for net, xs in channel.landings.items():
                y = channel.y[net]
                xs = sorted(set(xs))

                # A stub that lands on a bus or beside it is bridged to it on m2 and takes its via2.
                for left, right in channel.buses.get(net, []):
                    near = [x for x in xs if left - BRIDGE < x < right + BRIDGE]
                    if near:
                        plan.rect("m2", net, min(near + [left + STUB / 2]) - STUB / 2, y - 0.2,
                                  max(near + [right - STUB / 2]) + STUB / 2, y + 0.2)
                    xs = [x for x in xs if x not in near]
                if not xs:
                    continue
                cluster = [xs[0]]
                for x in xs[1:] + [None]:
                    if x is not None and x - cluster[-1] < BRIDGE:
                        cluster.append(x)
                        continue
                    plan.via("via2", net, max(cluster, key=abs), y)
                    if len(cluster) > 1:
                        plan.rect("m2", net, cluster[0] - STUB / 2, y - 0.2, cluster[-1] + STUB / 2, y + 0.2)
                    cluster = [x]

    def tracks(self):
        plan, r_track = self.plan, self.r_track
        track_shapes(plan, self.channel_r, stacked=("VSS",))
        track_shapes(plan, self.channel_np, stacked=("VA", "VB", "VIN"))
        track_shapes(plan, self.channel_pf)
        track_shapes(plan, self.channel_fc)
        self.r_reach = (self.m2.exit_x(), self.m3.exit_x())
        left, right = track_ends(*self.r_reach, TRACK, ("m3",))
        plan.rect("m3", "R", left, r_track - TRACK / 2, right, r_track + TRACK / 2)

    def labels(self):
        plan, channel_np, channel_fc = self.plan, self.channel_np, self.channel_fc
        left_edge, r_reach, r_track = self.left_edge, self.r_reach, self.r_track
        spine_x, ring_n_middle, ring_p = self.spine_x, self.ring_n_middle, self.rings["P"].box
        for net in ("VIN", "D", "H"):
            y, half = channel_np.y[net], channel_np.width(net) / 2
            plan.label(net, "m3", left_edge, y - half, left_edge + 0.6, y + half)
        for name, net in (("M2", "VA"), ("M3", "VB")):
            middle = sum(self.buses[(name, net)]) / 2
            y, half = channel_np.y[net], channel_np.width(net) / 2
            plan.label(net, "m3", middle - 0.3, y - half, middle + 0.3, y + half)
        plan.label("R", "m3", r_reach[0] - 0.2, r_track - TRACK / 2, r_reach[0] + 0.4, r_track + TRACK / 2)
        plan.label("VSS", "m2", spine_x - STUB / 2, ring_n_middle, spine_x + STUB / 2, ring_n_middle + 0.6)
        plan.label("VBUF", "m1", ring_p[0] - M1_HALF, ring_p[1] + 0.5, ring_p[0] + M1_HALF, ring_p[1] + 1.1)
        for net in ("VOUTP", "VOUTN"):
            low, high = channel_fc.reach[net]
            y = channel_fc.y[net]
            x = low if net == "VOUTP" else high - 0.6
            plan.label(net, "m3", x, y - TRACK / 2, x + 0.6, y + TRACK / 2)

        # Magic numbers the ports in the order they are made, which the LEF keeps.
        labelled = [label["net"] for label in plan.labels]
        if sorted(labelled) != sorted(ports.NAMES):
            raise RuntimeError(f"layout: the labels {' '.join(labelled)} are not the ports {' '.join(ports.NAMES)}")
        plan.labels.sort(key=lambda label: ports.NAMES.index(label["net"]))

    def report(self):
        plan = self.plan
        plan.tracks = {net: {"current_ma": round(current, 2), "corner": corner, "need": self.widths[net],
                             "drawn": drawn_widths(plan, net)}
                       for net, (current, corner) in self.peaks.items()}
        places = {device.name: (snap(device.x), snap(device.y)) for device in (self.m4, self.m5, self.m6, self.m7)}
        places.update({name: (snap(x), snap(y)) for name, (x, y, _) in self.cap_places.items()})
        plan.pairs = {f"{first}/{second}": (places[first], places[second])
                      for first, second in (("M4", "M5"), ("M6", "M7"), ("CHA", "CHB"), ("CLP", "CLN"))}
        plan.buses = {f"{name} {net}": (snap(left), snap(right)) for (name, net), (left, right) in self.buses.items()}
        plan.unmirrored = {f"{first}/{second}": len(unmirrored(plan, first, second)) for first, second in MIRRORED}


def draw(chip, steps, table, tables=None):
    """The plan of the block, checked; tables are the device tables, read from the package by default."""
    tables = tables if tables is not None else device_tables.load()
    drawing = Drawing(chip, table, tables)
    drawing.terminals()
    drawing.rows_n_and_p()
    drawing.row_f()
    drawing.row_c()
    drawing.currents()
    drawing.heights()
    drawing.devices()
    drawing.tap_rings()
    drawing.device_metal()
    drawing.gate_straps()
    drawing.drain_and_source_buses()
    drawing.channel_stubs()
    drawing.diode_of_mb()
    drawing.follower_rings()
    drawing.feedthroughs()
    drawing.hold_capacitors()
    drawing.load_capacitors()
    drawing.bias_resistor()
    drawing.vss_spine()
    drawing.pin_reach()
    drawing.landings()
    drawing.tracks()
    drawing.labels()
    drawing.report()

    plan = drawing.plan
    plan.check()
    return plan


def compute(chip, steps, table, tables=None):
    """Placement and wiring of the block; the returned dict is what the Magic template reads."""
    return finish(draw(chip, steps, table, tables))


def tap_ring(plan, net, kind, x1, y1, x2, y2):
    """A closed tap ring on the centreline box, with li and m1 over contacts on every side.

    The tap is as wide as the generators' guard rings, so that the thick-oxide marker that Magic
    grows around a lone ring stays above its minimum width.
    """
    tap, contact = ("mvpsd", "mvpsc") if kind == "p" else ("mvnsd", "mvnsc")
    if kind == "n":
        reach = TAP / 2 + WELL_OVER_TAP
        plan.paint.append({"layer": "nwell", "box": box(x1 - reach, y1 - reach, x2 + reach, y2 + reach)})
    for ax, ay, bx, by in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        if ay == by:
            contact_box = box(ax + 0.3, ay - CONTACT / 2, bx - 0.3, ay + CONTACT / 2)
        else:
            contact_box = box(ax - CONTACT / 2, ay + 0.3, ax + CONTACT / 2, by - 0.3)
        plan.paint.append({"layer": tap, "box": box(ax - TAP / 2, ay - TAP / 2, bx + TAP / 2, by + TAP / 2)})
        plan.paint.append({"layer": "li", "box": box(ax - LI_HALF, ay - LI_HALF, bx + LI_HALF, by + LI_HALF)})
        plan.paint.append({"layer": contact, "box": contact_box})
        plan.vias.append({"kind": "mcon", "box": contact_box})
        plan.rect("m1", net, ax - M1_HALF, ay - M1_HALF, bx + M1_HALF, by + M1_HALF)


def cap_shapes(plan, net, x, y, w, l, sign):
    """The m3 and m4 of a MIM cell, for the spacing check."""
    half = w / 2 + CAP_BOTTOM_HALF
    plan.rect("m3", "VSS", x - half, y - l / 2 - CAP_BOTTOM_GROWTH, x + half, y + l / 2 + CAP_BOTTOM_GROWTH,
              draw=False)
    plate_x = x - sign * CAP_SHIFT
    inset = w / 2 - CAP_TOP_INSET
    plan.rect("m4", net, plate_x - inset, y - l / 2 + CAP_TOP_INSET, plate_x + inset, y + l / 2 - CAP_TOP_INSET,
              draw=False)
    strip = sorted(x + sign * offset for offset in (w / 2 + CAP_STRIP[0], w / 2 + CAP_STRIP[1]))
    plan.rect("m4", "VSS", strip[0], y - l / 2 - CAP_STRIP_GROWTH, strip[1], y + l / 2 + CAP_STRIP_GROWTH,
              draw=False)


def drawn_widths(plan, net):
    """Least width of the net's stacked track on m3 and on m4, read from the boxes painted for it."""
    widths = {}
    for layer in ("m3", "m4"):
        boxes = plan.trunks.get(net, {}).get(layer)
        if not boxes:
            raise RuntimeError(f"layout: {net} is sized from its peak current but has no {layer} track")
        widths[layer] = min(snap(y2 - y1) for x1, y1, x2, y2 in boxes)
    return widths


def track_words(net, track):
    """The build's line for a wide track, with the width it needs and, where they differ, the width drawn."""
    need, drawn = track["need"], track["drawn"]
    if sorted(drawn) != ["m3", "m4"]:
        raise ValueError(f"layout: the {net} track is drawn on {' and '.join(drawn) or 'no layer'}, not m3 and m4")
    if all(abs(width - need) < 1e-6 for width in drawn.values()):
        widths = f"{need:g} um on {' and '.join(drawn)}"
    elif len(set(drawn.values())) == 1:
        widths = f"{need:g} um needed, {next(iter(drawn.values())):g} um drawn on {' and '.join(drawn)}"
    else:
        widths = f"{need:g} um needed, drawn " + " and ".join(f"{width:g} um on {layer}"
                                                                for layer, width in drawn.items())
    return (f"  track {net:4s} {track['current_ma']:6.2f} mA peak at {track['corner']} "
            f"{PEAK_WORDS[PEAK_PHASES[net]]}, {widths}")


def track_ends(low, high, width, layers):
    """Left and right end of a track over its reach, lengthened about its middle to the layers' least area.

    A track whose landings fall together, such as a feedthrough over a drain stub, would otherwise be
    no longer than it is wide.
    """
    left, right = low - 0.2, high + 0.2
    short = max(MIN_AREA[layer] for layer in layers) / width - (right - left)
    if short > 0.0:
        grow = math.ceil(round(short / (2 * GRID), 6)) * GRID
        left, right = left - grow, right + grow
    return snap(left), snap(right)


def track_shapes(plan, channel, stacked=()):
    for net, (low, high) in channel.reach.items():
        y, half = channel.y[net], channel.width(net) / 2
        layers = ("m3", "m4") if net in stacked else ("m3",)
        left, right = track_ends(low, high, 2 * half, layers)
        drawn = [plan.rect(layer, net, left, y - half, right, y + half) for layer in layers]
        if net not in stacked:
            continue
        trunk = plan.trunks.setdefault(net, {})
        for layer, shape in zip(layers, drawn):
            trunk.setdefault(layer, []).append(shape)

        # Via3 patches fill the gaps between the stubs and the via2 arrays, so that no via3 stacks on a via2
        # where a gap is left.
        kept = [((x1 + x2) / 2 - VIA3_CLEARANCE, (x1 + x2) / 2 + VIA3_CLEARANCE)
                for layer, other, (x1, y1, x2, y2) in plan.shapes
                if layer == "m2" and other == net and y1 <= y <= y2 and x2 - x1 < 0.5]
        kept += [(x1 - VIA3_CLEARANCE + VIA_SIZE["via2"] / 2, x2 + VIA3_CLEARANCE - VIA_SIZE["via2"] / 2)
                 for layer, other, (x1, y1, x2, y2) in plan.shapes
                 if layer == "via2" and other == net and y1 <= y <= y2]
        inset = max(0.16, half - 0.1)
        patches = 0
        start = left
        for first, last in sorted(kept) + [(right, right)]:
            if first - start - 0.2 >= 0.5:
                plan.vias.append({"kind": "via3", "box": box(start + 0.1, y - inset, first - 0.1, y + inset)})
                patches += 1
            start = max(start, last)

        # A track that is no longer than its bus leaves no gap, so its via3 stacks on the bus's via2 array
        # rather than leave the m4 floating.
        if patches == 0:
            for layer, other, (x1, y1, x2, y2) in list(plan.shapes):
                if layer == "via2" and other == net and y1 <= y <= y2:
                    middle, reach = (x1 + x2) / 2, max(x2 - x1, VIA_SIZE["via3"]) / 2
                    plan.via_box("via3", net, middle - reach, y - inset, middle + reach, y + inset)


def finish(plan):
    """The template's view of the plan, with the bounding box."""
    boxes = [shape for _, _, shape in plan.shapes] + [item["box"] for item in plan.paint]
    xs = [value for shape in boxes for value in (shape[0], shape[2])]
    ys = [value for shape in boxes for value in (shape[1], shape[3])]
    width, height = max(xs) - min(xs), max(ys) - min(ys)
    return {"devices": plan.devices, "paint": plan.paint, "vias": plan.vias,
            "labels": plan.labels, "width": snap(width), "height": snap(height), "area": round(width * height, 1),
            "tracks": plan.tracks, "trunks": plan.trunks, "pairs": plan.pairs, "buses": plan.buses,
            "unmirrored": plan.unmirrored}


LEF_PIN = re.compile(r"^  PIN (\S+)\n((?:    .*\n)*?)  END \1$", re.MULTILINE)


def lef_pins(text):
    """Name, DIRECTION and USE of every PIN of a LEF macro, in the order of the file."""
    pins = []
    for match in LEF_PIN.finditer(text):
        name, body = match.groups()
        found = [re.search(rf"^    {key} (\w+) ;$", body, re.MULTILINE) for key in ("DIRECTION", "USE")]
        if not all(found):
            raise ValueError(f"LEF pin {name} has no DIRECTION or no USE")
        pins.append((name, found[0].group(1), found[1].group(1)))
    if len(pins) != len(re.findall(r"^\s*PIN\b", text, re.MULTILINE)):
        raise ValueError("LEF holds a PIN that does not close with its END")
    return pins


def lef_problems(text):
    """What keeps a LEF abstract from being the block of the port table, in order, as a CLASS BLOCK macro."""
    try:
        pins = lef_pins(text)
    except ValueError as error:
        return [str(error)]
    problems = [] if re.search(r"^  CLASS BLOCK ;$", text, re.MULTILINE) else ["is no CLASS BLOCK macro"]
    wanted = [(port.name, port.lef_direction, port.lef_use) for port in ports.PORTS]
    if pins != wanted:
        problems.append(f"has the pins {pins} where the port table gives {wanted}")
    return problems


def magic_command(script):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def build(chip, steps, table, outdir, lef_must_match=True):
    """Render the Magic script for the chip, run Magic in outdir and leave outdir/dacea_NAME.gds and .lef.

    A LEF whose pins are not the port table's stops the build, unless lef_must_match is false, as for
    a layout that is expected to fail LVS, whose shorted ports Magic merges into one pin. It is then
    written with its problem printed, so that lvs and lef judge the layout.
    """
    outdir = Path(outdir)
    top = render.top_name(chip)
    plan = compute(chip, steps, table)
    script = outdir / f"{top}.tcl"
    gds = outdir / f"{top}.gds"
    lef = outdir / f"{top}.lef"
    script.write_text(render.magic_script(chip, steps, table, plan))
    for stale in (gds, lef):
        if stale.exists():
            stale.unlink()
    if shutil.which("magic") is None:
        raise RuntimeError("layout: magic is not on PATH")
    log = outdir / f"{top}.magic.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(magic_command(script.name), cwd=outdir, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"layout: magic did not finish {script.name} within {MAGIC_TIMEOUT} s") from None
    if result.returncode != 0:
        raise RuntimeError(f"layout: magic exited with {result.returncode} on {script.name}, see {log.name}")
    if not gds.exists():
        problems = [line for line in log.read_text(errors="replace").splitlines() if line.startswith(f"{top}: ")]
        reason = f" ({problems[-1]})" if problems else ""
        raise RuntimeError(f"layout: magic wrote no {gds.name}{reason}, see {log.name}")
    if not lef.exists():
        raise RuntimeError(f"layout: magic wrote no {lef.name}, see {log.name}")
    text = lef.read_text()
    problems = lef_problems(text)
    if problems and lef_must_match:
        raise RuntimeError(f"layout: {lef.name} {problems[0]}")
    for problem in problems:
        print(f"islotune: {lef.name} {problem}", flush=True)
    lef.write_text(f"# {top}, generated by islotune from chips/{chip.name}.toml with Magic's lef write\n" + text)
    for line in rings.require(gds):
        print(f"islotune: {line}", flush=True)
    print(f"islotune: layout {plan['width']:g} x {plan['height']:g} um, {plan['area']:g} um2", flush=True)
    for net, track in plan["tracks"].items():
        print(track_words(net, track), flush=True)
    for pair, ((x1, y1), (x2, y2)) in plan["pairs"].items():
        print(f"  pair {pair:8s} ({x1:g}, {y1:g}) and ({x2:g}, {y2:g}) um", flush=True)
    for nets, count in plan["unmirrored"].items():
        state = "mirrored" if count == 0 else f"{count} shapes without a mirror image"
        print(f"  nets {nets:11s} {state}", flush=True)
    return plan
