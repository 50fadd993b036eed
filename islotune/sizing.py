"""Sizing steps of the DACEA read-out.

Every device constant comes from the device tables that islotune/devices.py measures with ngspice
at the five sign-off corners (islotune/tables/g5v0d10v5.json, made by `make tables`). Each step
takes the worst corner of what it needs and records that corner.
"""

import inspect
import math

import numpy as np

from islotune import devices, equations, render

# SAFETY MARGIN OF EVERY STEP
MARGIN = 3.0

# LIMITS THE STEPS SIZE FOR
T_GAP = 5.0               # ns
RESET_MAX = 1e-3          # V
DROOP_MAX = 2e-3          # V
HOLD_TIME = 20e-6         # s
PEDESTAL_MAX = 5e-3       # V
SETTLE_ACCURACY = 0.01    # of full scale
SETTLE_TIME = 250.0       # ns, the settling row, whatever the pulse
DRIFT_SHARE = 0.25        # of the 1% settling band, left to track drift
DRIFT_TARGET = 0.8        # of that budget, which step 3 sizes for, so that each chip keeps a fifth in hand

# DRAWING RULES OF THE G5V0D10V5 DEVICES
FINGER_MAX = 10.0         # um
WIDTH_MIN = 0.42          # um
LENGTH_MIN = 0.5          # um
DIFFUSION = 0.29          # um, drain or source diffusion beyond the gate in the kit's generator
MIM_EDGE = 0.15           # um, added to each drawn side by the cap_mim_m3_1 model
RES_WIDTH = 0.35          # um, res_high_po_0p35
RES_SEGMENT_MAX = 25.0    # um, longest straight resistor segment of the layout

# SIMULATOR FLOOR
# ngspice puts gmin across every junction, so a hold node at 3.3 V in a well at 5 V leaks
# 1.7 pA through it whatever the model says.
GMIN = 1e-12              # S

# DESIGN CHOICES
# The reset discharges C_S and the recharge only C_S in series with the actuator, so the reset takes
# three quarters of what the gaps leave.
RESET_SHARE = 0.75
M3_LENGTHS = devices.LENGTHS  # um, every length of the device tables is tried for M3
RATIO_MIN = 1.0           # M2 is never narrower than M3
RATIO_STEP = 0.01         # the solved W2 / W3 is rounded up to this
MAX_RATIO_STEPS = 1000    # steps of RATIO_STEP that step 3 takes while the drawn W3 is over its target
HOLD_WIDTHS = (0.42, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 3.0, 4.0)  # um, tried from the narrowest
FOLLOWER_LENGTHS = devices.FOLLOWER_LENGTHS  # um, every follower length of the device tables is tried
FOLLOWER_VSD = 4.0        # V, source to drain of a follower with its output near 4.4 V
SOURCE_VSD = 0.5          # V, source to drain of M8 and M9 at the top of the output range
SOURCE_L = 2.0            # um, long for output resistance and matching of M8, M9 and MB
FOLLOWER_GM_OVER_I = 12.0 # 1/V, moderate inversion at the hot corners, where weak inversion gives only 15
MIRROR_RATIO = 4          # bias branch current over one follower's
DENSITIES = np.logspace(-8, -6, 41)  # A, drain current per square scanned for the followers and sources
# The block must keep every row down to this share of vbuf (4.5 V of 5.0 V, the low supply of the
# crossings study), and the follower headroom binds there at ss and -40 C.
SUPPLY_LOW = 0.9
WIRE_LOAD = 0.2e-12       # F, output wiring and drains besides the load
# VA to ground with M1, M2 and M4 off grows with M2, whose drain junction, gate overlap and strap
# sit on VA. AC runs of the extracted blocks at tt gave 32.6 fF with an 18.74 um M2 (reference
# chip), 26.5 fF with 15.82 um (second chip) and 100.4 fF with 115.32 um (envelope chip
# env_cs100_a1p0_2p0), and this line lies over all three.
VA_FIXED = 20e-15         # F
VA_PER_M2_WIDTH = 0.74e-15  # F per um of M2
# Gate node of a 40/1 follower without a hold capacitor, from the design review's schematic runs;
# the follower bootstraps its own gate, so the node is far smaller than W L C_ox.
GATE_NODE_40_1 = 8.5e-15  # F
INVERTER_DELAY_SHARE = 0.2  # of t_gap, for the D inverter driving the M1 nfet gate


class SizingError(ValueError):
    """A step that cannot be met, with its name and the numbers that failed."""

    def __init__(self, step, message):
        super().__init__(f"step {step}: {message}")
        self.step = step


def _fingers(width, finger_max=FINGER_MAX):
    """Split a width into equal fingers of at most finger_max, each on a 0.01 um grid."""
    width = max(width, WIDTH_MIN)
    count = max(1, math.ceil(width / finger_max - 1e-9))
    finger = math.ceil(100.0 * width / count - 1e-9) / 100.0
    return {"w": round(finger * count, 2), "nf": count, "finger": finger}


def _diffusion(width, nf):
    """Area in um2 and sidewall (pd less the gate edge) in um of a device's drain, as the kit's generator draws it."""
    strips = math.ceil((nf + 1) / 2)
    finger = width / nf
    return finger * DIFFUSION * strips, (finger + 2.0 * DIFFUSION) * strips


def _junction_leak(tables, kind, corner, reverse, area, perimeter):
    junction = tables.junction(kind, corner, reverse)
    return junction["leak_area"] * area + junction["leak_perimeter"] * perimeter


def _junction_cap(tables, kind, corner, reverse, area, perimeter):
    junction = tables.junction(kind, corner, reverse)
    return junction["cap_area"] * area + junction["cap_perimeter"] * perimeter


def _mim(capacitance, tables):
    """Side of a square cap_mim_m3_1 of at least capacitance at typical, on a 0.1 um grid."""
    area, perimeter = tables.mim_density("tt")
    side = 0.1
    while area * side * side + 4.0 * perimeter * side < capacitance:
        side += 0.1
    side = round(side, 1)
    return side, area * side * side + 4.0 * perimeter * side


def _worst(tables, function, pick=max):
    values = {corner: function(corner) for corner in tables.corners}
    corner = pick(values, key=values.get)
    return values[corner], corner


def phase_budget(chip, t_gap=T_GAP):
    """Step 1: t_reset = 3/4 (t_p - 3 t_gap) and t_recharge = 1/4 (t_p - 3 t_gap), in ns."""
    share = RESET_SHARE
    left = chip.pulse - 3.0 * t_gap
    if left <= 0.0:
        raise SizingError(1, f"pulse {chip.pulse:g} ns leaves nothing after three gaps of {t_gap:g} ns")
    return {"t_gap": t_gap, "t_reset": share * left, "t_recharge": (1.0 - share) * left}


def _reset_resistance(chip, phases):
    """Largest R_on2 + R_on3 that settles the reset residual to 1 mV / m in t_reset, in ohm."""
    v_start = equations.reset_start(chip.vin, chip.cs, chip.actuator_max)
    return v_start, phases["t_reset"] * 1e-9 / (chip.cs * 1e-12 * math.log(MARGIN * v_start / RESET_MAX))


def va_parasitic(m2_width):
    """Capacitance from VA to ground besides C_S and the actuator, in F, for an M2 of m2_width um."""
    return VA_FIXED + VA_PER_M2_WIDTH * m2_width


def reset_switches(chip, phases, tables, length=LENGTH_MIN, ratio=1.0):
    """Step 2: (R_on2 + R_on3) C_S ln(m V_IN C_max / (2 (C_S + C_max) 1 mV)) <= t_reset, with M2 = k M3.

    The residual decays in the slow mode, time constant (R_on2 + R_on3) C_S, from the charge that
    grounding VA shares over both branches. M2 has the shortest channel and M3 the given length. R_on W
    of each is taken with the gate at VBUF, at the corner where R_on3 W + R_on2 W / k is largest, so
    W3 = (R_on3 W + R_on2 W / k) / R_sum. The step predicts the residual there, and the injection
    offset q3 / (C_S + C_min + C_P) that half of M3's channel charge leaves on VB after R falls.
    """
    v_start, r_sum_max = _reset_resistance(chip, phases)

    def ron_w(corner):
        return (tables.ron_w("nfet", corner, LENGTH_MIN, chip.vbuf), tables.ron_w("nfet", corner, length, chip.vbuf))

    _, slow = _worst(tables, lambda corner: ron_w(corner)[1] + ron_w(corner)[0] / ratio)
    ron_w2, ron_w3 = ron_w(slow)
    m3 = _fingers((ron_w3 + ron_w2 / ratio) / r_sum_max)
    m2 = _fingers(ratio * m3["w"])
    r_sum = ron_w2 / m2["w"] + ron_w3 / m3["w"]
    residual = v_start * math.exp(-phases["t_reset"] * 1e-9 / (r_sum * chip.cs * 1e-12))

    # The charge tables stop at L = 1 um; per um2 the channel charge no longer depends on L there.
    def charges(corner):
        return tuple(0.5 * size["w"] * size_l * tables.channel_charge("nfet", corner, min(size_l, 1.0), chip.vbuf)
                     for size, size_l in ((m2, LENGTH_MIN), (m3, length)))

    _, most = _worst(tables, lambda corner: sum(charges(corner)))
    q2, q3 = charges(most)
    area, sidewall = _diffusion(m3["w"], m3["nf"])
    c_drain = _junction_cap(tables, "nfet", "tt", chip.vin, area, sidewall)
    offset = q3 / ((chip.cs + chip.actuator_min) * 1e-12 + c_drain)
    excursion = (q2 + q3) / ((chip.actuator_min * 1e-12) + va_parasitic(m2["w"]) + c_drain)
    return {"m2": {**m2, "l": LENGTH_MIN}, "m3": {**m3, "l": length}, "ratio": ratio, "l": length,
            "ron_w": ron_w3, "ron_w_m2": ron_w2, "slow_corner": slow, "r_sum_max": r_sum_max, "r_sum": r_sum,
            "r_on": ron_w2 / m2["w"], "residual_mv": 1e3 * residual, "q2": q2, "q3": q3, "charge_corner": most,
            "c_drain": c_drain, "injection_offset_mv": 1e3 * offset, "excursion_mv": 1e3 * excursion}


def _least_ratio(chip, r_sum_max, tables, length, w3_max):
    """Least k = W2 / W3, on the RATIO_STEP grid and at least RATIO_MIN, with W3 at most w3_max; None if none.

    W3 = (R_on3 W + R_on2 W / k) / R_sum at every corner gives k >= R_on2 W / (w3_max R_sum - R_on3 W).
    """
    least = RATIO_MIN
    for corner in tables.corners:
        room = w3_max * r_sum_max - tables.ron_w("nfet", corner, length, chip.vbuf)
        if room <= 0.0:
            return None
        least = max(least, tables.ron_w("nfet", corner, LENGTH_MIN, chip.vbuf) / room)
    return math.ceil(least / RATIO_STEP - 1e-9) * RATIO_STEP


def track_drift(chip, phases, tables):
    """Step 3: I_off W3 (1/f_rate - t_p) / (C_S + C_min) <= 0.8 of 1/4 of 1% of full scale, with the least channel charge.

    I_off is the off current per um of M3 with VB at V_IN, at the leakiest corner. Only M3 leaks from
    the floating VB, so M2 keeps the shortest channel and may be wider than M3 at no cost in drift. For
    each length of M3 the least k = W2 / W3 that holds the drift to the target is solved from step 2's
    W3, and step 2 is repeated there (k rises by RATIO_STEP, at most MAX_RATIO_STEPS times, while the
    drawn W3 is over the target). Of those lengths the step takes the one whose switches carry the
    least channel charge q2 + q3, which R injects when it falls.
    """
    budget = DRIFT_SHARE * SETTLE_ACCURACY * equations.full_scale(chip.vin, chip.cs, chip.actuator_min,
                                                                  chip.actuator_max)
    target = DRIFT_TARGET * budget
    float_time = (chip.period - chip.pulse) * 1e-9
    held = (chip.cs + chip.actuator_min) * 1e-12
    _, r_sum_max = _reset_resistance(chip, phases)
    candidates, floors, best = [], [], None
    for length in sorted(M3_LENGTHS):
        ioff, leaky = _worst(tables, lambda corner: tables.ioff("nfet", corner, length, chip.vin))
        ratio = _least_ratio(chip, r_sum_max, tables, length, target * held / (ioff * float_time))
        if ratio is None:
            # with k unbounded, W3 = R_on3 W / R_sum
            least = max(tables.ron_w("nfet", corner, length, chip.vbuf) for corner in tables.corners) / r_sum_max
            floors.append(f"L {length:g}: {1e3 * ioff * least * float_time / held:.3f} mV")
            continue
        for step in range(MAX_RATIO_STEPS + 1):
            switch = reset_switches(chip, phases, tables, length, ratio)
            drift = ioff * switch["m3"]["w"] * float_time / held
            if drift <= target:
                break
            if step < MAX_RATIO_STEPS:
                ratio = round(ratio + RATIO_STEP, 6)
        else:
            floors.append(f"L {length:g}: {1e3 * drift:.3f} mV at k {ratio:g}")
            continue
        charge = switch["q2"] + switch["q3"]
        candidates.append({"l": length, "ratio": ratio, "w2": switch["m2"]["w"], "w3": switch["m3"]["w"],
                           "drift_mv": 1e3 * drift, "charge_pc": 1e12 * charge})
        if best is None or charge < best[0]:
            best = (charge, {**switch, "ioff": ioff, "leaky_corner": leaky, "drift_mv": 1e3 * drift})
    if best is None:
        raise SizingError(3, f"no length of M3 keeps the track drift under {1e3 * target:.3f} mV "
                             f"({DRIFT_TARGET:g} of the {1e3 * budget:.3f} mV budget) at any W2 / W3; the least "
                             f"drift at each length, with M2 taking none of R_on, is {', '.join(floors)}")
    return {**best[1], "drift_budget_mv": 1e3 * budget, "drift_target_mv": 1e3 * target,
            "drift_margin": 1.0 - best[1]["drift_mv"] / (1e3 * budget), "candidates": candidates}


def recharge_switch(chip, phases, tables, m2_width):
    """Step 4: R_on (C_S C_max / (C_S + C_max) + C_VA) ln(m V_IN / 1 mV) <= t_recharge.

    M1 is a transmission gate of equal nfet and pfet widths at V_IN, so R_on W = 1 / (1/R_n + 1/R_p),
    with the nfet's gate drive VBUF - V_IN over a source at V_IN and the pfet's V_IN over a well at
    VBUF. R_on is taken at the slowest corner at vbuf and at SUPPLY_LOW times vbuf. The D inverter
    then drives the M1 nfet gate within a fifth of t_gap at the slowest corner. C_VA grows with the
    width of step 3's M2. The step predicts the recharge row at every corner, V_IN exp(-t / (R_on C))
    with t the time from D falling to the bench's reading, render.READ_LEAD before H falls.
    """
    c_series = chip.cs * chip.actuator_max / (chip.cs + chip.actuator_max) * 1e-12 + va_parasitic(m2_width)
    r_on_max = phases["t_recharge"] * 1e-9 / (c_series * math.log(MARGIN * chip.vin / RESET_MAX))
    supplies = (chip.vbuf, SUPPLY_LOW * chip.vbuf)

    # At 4.5 V the nfet half has only 1.2 V of gate drive over its source at V_IN, and the pfet
    # half carries most of the recharge.
    def gate(corner, supply=chip.vbuf):
        nfet = tables.ron_w("nfet", corner, LENGTH_MIN, supply - chip.vin, chip.vin)
        pfet = tables.ron_w("pfet", corner, LENGTH_MIN, chip.vin, supply - chip.vin)
        return 1.0 / (1.0 / nfet + 1.0 / pfet)

    ron_w, slow = _worst(tables, lambda corner: max(gate(corner, supply) for supply in supplies))
    slow_supply = max(supplies, key=lambda supply: gate(slow, supply))
    size = _fingers(ron_w / r_on_max)

    # RESIDUAL AT THE READING
    read = (phases["t_recharge"] - render.READ_LEAD) * 1e-9
    residual, residual_low = ({corner: 1e3 * equations.rc_residual(chip.vin, gate(corner, supply) / size["w"], c_series, read)
                               for corner in tables.corners} for supply in supplies)
    worst = max(residual, key=residual.get)

    gate_cap = tables.gate_cap("nfet", "tt", LENGTH_MIN, chip.vbuf) * size["w"] * LENGTH_MIN
    delay = INVERTER_DELAY_SHARE * phases["t_gap"] * 1e-9
    inverter_n, _ = _worst(tables, lambda corner: tables.ron_w("nfet", corner, LENGTH_MIN, chip.vbuf))
    inverter_p, _ = _worst(tables, lambda corner: tables.ron_w("pfet", corner, LENGTH_MIN, chip.vbuf))
    inverter = {"n": _fingers(inverter_n * gate_cap * math.log(2.0) / delay),
                "p": _fingers(inverter_p * gate_cap * math.log(2.0) / delay)}
    return {**size, "l": LENGTH_MIN, "ron_w": ron_w, "slow_corner": slow, "slow_supply": slow_supply,
            "r_on_max": r_on_max, "r_on": ron_w / size["w"], "c_series": c_series, "residual_by_corner_mv": residual,
            "supply_low": supplies[1], "residual_low_by_corner_mv": residual_low,
            "residual_mv": residual[worst], "residual_corner": worst, "gate_cap": gate_cap,
            "inverter": inverter}


def _gate_node(follower):
    return GATE_NODE_40_1 * follower["w"] * follower["l"] / 40.0


def hold(chip, phases, tables, follower):
    """Step 5: C_H >= m I_leak 20 us / 2 mV, then (dQ_ch/dV)(V_A - V_B)max / (C_H + C_gate) <= 5 mV / m.

    I_leak is the junction leakage of the switch's gate-side diffusion into the well at VBUF at the
    leakiest corner, plus gmin across it. The differential pedestal is the difference of the half
    channel charges of M4 at V_A and M5 at V_B. The single-branch step of the same model, half of M5's
    channel charge over C_H + C_gate, is also held to 5 mV. That is a sizing rule, not a bound on
    either output: over the hold the pedestal bench shows each output moving about twice the model's
    figure, so the step reports the figure at typical, which the agreement tests hold against the
    bench. The switch must settle its gate, R_on (C_H + C_gate) <= t_p / 10. The narrowest width of
    HOLD_WIDTHS that meets all of these is taken.
    """
    v_a = chip.vin
    v_b = chip.vin - equations.divider_difference(chip.vin, chip.cs, chip.actuator_max)
    c_gate = _gate_node(follower)
    tried = []
    for width in sorted(HOLD_WIDTHS):
        size = _fingers(width)
        area, perimeter = _diffusion(size["w"], 1)
        reverse = chip.vbuf - chip.vin
        leak, leaky = _worst(tables, lambda corner: _junction_leak(tables, "pfet", corner, reverse, area, perimeter))
        i_leak = leak + GMIN * reverse
        c_droop = equations.hold_capacitance(i_leak, HOLD_TIME, DROOP_MAX, MARGIN)

        def charges(corner):
            q_a = tables.channel_charge("pfet", corner, LENGTH_MIN, v_a, chip.vbuf - v_a)
            q_b = tables.channel_charge("pfet", corner, LENGTH_MIN, v_b, chip.vbuf - v_b)
            return 0.5 * size["w"] * LENGTH_MIN * abs(q_a - q_b)

        def single_charge(corner):
            return 0.5 * size["w"] * LENGTH_MIN * tables.channel_charge("pfet", corner, LENGTH_MIN, v_b, chip.vbuf - v_b)

        difference, pedestal_corner = _worst(tables, charges)
        single, _ = _worst(tables, single_charge)
        c_pedestal = MARGIN * difference / PEDESTAL_MAX - c_gate
        c_single = single / PEDESTAL_MAX - c_gate
        side, c_hold = _mim(max(c_droop, c_pedestal, c_single), tables)
        node = c_hold + c_gate
        ron_w, slow = _worst(tables, lambda corner: tables.ron_w("pfet", corner, LENGTH_MIN, v_b, chip.vbuf - v_b))
        r_on = ron_w / size["w"]
        tried.append(f"W {size['w']:g}: {1e9 * r_on * node:.1f} ns")
        if r_on * node <= 0.1 * chip.pulse * 1e-9:
            return {**size, "l": LENGTH_MIN, "c_hold_side": side, "c_hold": c_hold, "c_gate": c_gate,
                    "i_leak": i_leak, "leaky_corner": leaky, "r_on": r_on, "slow_corner": slow,
                    "droop_mv": 1e3 * equations.droop(i_leak, node, HOLD_TIME),
                    "pedestal_mv": 1e3 * difference / node, "pedestal_corner": pedestal_corner,
                    "single_pedestal_mv": 1e3 * single / node,
                    "single_pedestal_tt_mv": 1e3 * single_charge("tt") / node,
                    "sized_by": max((c_droop, "droop"), (c_pedestal, "pedestal"), (c_single, "single step"))[1]}
    raise SizingError(5, f"no hold switch settles its gate within a tenth of the pulse ({', '.join(tried)})")


def _follower_candidates(chip, tables, gm, low):
    """Every follower length and density that meets FOLLOWER_GM_OVER_I, with the source density that its room allows.

    Each candidate is (gate area, length, density, gm/I, source density). A refused one, whose room at
    the low supply leaves no current source its V_dsat, is (least room, length, density, its corner).
    """
    vdsat = {corner: np.array([tables.pfet_dc(corner, SOURCE_L, density, SOURCE_VSD)["vdsat"] for density in DENSITIES])
             for corner in tables.corners}
    candidates, refused = [], []
    for length in FOLLOWER_LENGTHS:
        for density in DENSITIES:
            points = {corner: tables.pfet_dc(corner, length, density, FOLLOWER_VSD) for corner in tables.corners}
            gm_over_i = min(point["gm_over_i"] for point in points.values())
            if gm_over_i < FOLLOWER_GM_OVER_I:
                continue
            room = {corner: low - chip.vin - point["vsg"] for corner, point in points.items()}
            fits = np.all([vdsat[corner] <= room[corner] / MARGIN for corner in tables.corners], axis=0)
            if not fits.any():
                tight = min(room, key=room.get)
                refused.append((room[tight], length, float(density), tight))
                continue
            source_density = float(DENSITIES[np.nonzero(fits)[0][-1]])
            current = gm / gm_over_i
            area = 2.0 * current * length ** 2 / density + (2 + MIRROR_RATIO) * current * SOURCE_L ** 2 / source_density
            candidates.append((area, length, float(density), gm_over_i, source_density))
    return candidates, refused


def follower_bias(chip, tables):
    """Step 6: f_3dB >= m ln(100) / (2 pi min(t_p, t_s)), I = 2 pi f_3dB C_load / (gm/I), and V_IN + |V_GS| + V_dsat(M8) <= V_BUF.

    The bandwidth is set for the pulse t_p or for t_s = SETTLE_TIME, the settling row's limit, whichever
    is shorter, because a longer pulse leaves the row at 250 ns. Every follower length of the device
    tables and every density whose gm/I holds FOLLOWER_GM_OVER_I at the worst corner is tried. M8 and
    M9 take the largest density whose V_dsat is at most a third of the room that the follower leaves
    at SUPPLY_LOW times vbuf, at every corner. The pair with the least gate area of M6 to M9 and MB is
    taken, and W = I L / density.
    The step fails where no pair leaves that room, naming the tight corner, so the headroom check
    holds at every corner at vbuf and at the low supply. It reports the least V_BUF at which the
    check holds at each corner.
    """
    c_load = chip.load * 1e-12 + WIRE_LOAD
    f3db = MARGIN * equations.settle_bandwidth(min(chip.pulse, SETTLE_TIME) * 1e-9, SETTLE_ACCURACY)
    gm = 2.0 * math.pi * f3db * c_load
    low = SUPPLY_LOW * chip.vbuf
    candidates, refused = _follower_candidates(chip, tables, gm, low)
    if not candidates:
        if not refused:
            raise SizingError(6, f"no follower current density reaches gm/I = {FOLLOWER_GM_OVER_I:g} /V")
        room, length, density, tight = max(refused)
        raise SizingError(6, f"headroom at {tight}: at {low:.3g} V the best follower of gm/I {FOLLOWER_GM_OVER_I:g} /V "
                             f"(L = {length:g} um, {density:.3g} A per square) leaves {room:.3f} V, too little for "
                             f"three times the V_dsat of any current source")
    _, length, density, gm_over_i, source_density = min(candidates)
    current = math.ceil(1e8 * gm / gm_over_i) / 1e8
    size = _fingers(current * length / density)
    density = current * length / size["w"]
    source = _fingers(current * SOURCE_L / source_density)
    source_density = current * SOURCE_L / source["w"]

    # HEADROOM
    v_out = {corner: chip.vin + tables.pfet_dc(corner, length, density, FOLLOWER_VSD)["vsg"] for corner in tables.corners}
    least_vbuf = {corner: v_out[corner] + tables.pfet_dc(corner, SOURCE_L, source_density, SOURCE_VSD)["vdsat"]
                  for corner in tables.corners}
    room = {corner: chip.vbuf - v_out[corner] for corner in tables.corners}
    tight = max(least_vbuf, key=least_vbuf.get)
    load_side, _ = _mim(chip.load * 1e-12, tables)
    return {**size, "l": length, "current": current, "gm_needed": gm, "f3db": f3db, "density": density,
            "gm_over_i": gm_over_i, "c_load": c_load, "load_side": load_side,
            "headroom_v": room[tight], "headroom_corner": tight, "supply_low": low, "least_vbuf": least_vbuf,
            "source": {**source, "l": SOURCE_L, "density": source_density}}


def bias_branch(chip, follower, tables, ratio=MIRROR_RATIO):
    """Step 7: R = (V_BUF - |V_GS,MB|) / (k I) at typical, with MB k times M8 and M9.

    The corner spread of the follower current is reported from |V_GS,MB| and the resistor's sheet
    value at each corner.
    """
    branch = ratio * follower["current"]
    density = follower["source"]["density"]
    vsg = tables.pfet_dc("tt", SOURCE_L, density, 1.0)["vsg"]
    vsg = tables.pfet_dc("tt", SOURCE_L, density, vsg)["vsg"]
    resistance = (chip.vbuf - vsg) / branch
    per_um = tables.res_sheet("tt")
    length = resistance / per_um
    count = math.ceil(length / RES_SEGMENT_MAX)
    segment = round(length / count, 2)
    spread = {}
    for corner in tables.corners:
        r_corner = resistance * tables.res_sheet(corner) / per_um
        current = branch
        for _ in range(3):
            vsg_corner = tables.pfet_dc(corner, SOURCE_L, current * SOURCE_L / (ratio * follower["source"]["w"]), 1.0)["vsg"]
            current = (chip.vbuf - vsg_corner) / r_corner
        spread[corner] = current / ratio
    diode = _fingers(ratio * follower["source"]["w"])
    return {"ratio": ratio, "branch_current": branch, "vsg": vsg, "resistance": resistance,
            "segments": count, "segment_l": segment, "diode": {**diode, "l": SOURCE_L},
            "current_spread": spread}


def _settle(span, c_load, current, gm):
    """Slew of the full-scale step at the bias current, then ln(100) single-pole time constants, in ns."""
    return 1e9 * (span * c_load / current + c_load / gm * math.log(1.0 / SETTLE_ACCURACY))


def predictions(chip, steps, tables):
    """Step 8: gain, settling, pedestal, recharge, droop, offset and quiescent current for the agreement tests.

    The gain is the follower's gm / (gm + g_ds6 + g_ds8) at typical, applied to equation (1). The
    settling is predicted at the least corner current, and again at a tenth of the current.
    """
    follower, bias, reset, hold_step = steps["follower"], steps["bias"], steps["reset"], steps["hold"]
    span = equations.full_scale(chip.vin, chip.cs, chip.actuator_min, chip.actuator_max)
    current = follower["current"]
    dc = tables.pfet_dc("tt", follower["l"], follower["density"], FOLLOWER_VSD)
    source = tables.pfet_dc("tt", SOURCE_L, follower["source"]["density"], SOURCE_VSD)
    gm = dc["gm_over_i"] * current
    gain = gm / (gm + (dc["gds_over_i"] + source["gds_over_i"]) * current)
    spread = bias["current_spread"]
    least_corner = min(spread, key=spread.get)
    least = spread[least_corner]
    gm_least = tables.pfet_dc("tt", follower["l"], follower["density"] * least / current, FOLLOWER_VSD)["gm_over_i"] * least
    settle = _settle(span, follower["c_load"], least, gm_least)
    tenth = 0.1 * least
    gm_tenth = tables.pfet_dc("tt", follower["l"], follower["density"] * 0.1 * least / current, FOLLOWER_VSD)["gm_over_i"] * tenth
    intercept = (chip.vin * reset["c_drain"] / (chip.cs * 1e-12)
                 + reset["q3"] / ((chip.cs + chip.actuator_mid) * 1e-12))
    return {"full_scale_mv": 1e3 * span,
            "gain": gain,
            "gain_error_pct": 100.0 * (gain - 1.0),
            "reset_residual_mv": reset["residual_mv"],
            "recharge_mv": steps["recharge"]["residual_mv"],
            "recharge_tt_mv": steps["recharge"]["residual_by_corner_mv"]["tt"],
            "recharge_low_tt_mv": steps["recharge"]["residual_low_by_corner_mv"]["tt"],
            "drift_mv": reset["drift_mv"],
            "injection_offset_mv": reset["injection_offset_mv"],
            "intercept_mv": 1e3 * gain * intercept,
            "settle_ns": settle,
            "least_current_corner": least_corner,
            "settle_tenth_ns": _settle(span, follower["c_load"], tenth, gm_tenth),
            "pedestal_mv": hold_step["pedestal_mv"],
            "single_pedestal_mv": hold_step["single_pedestal_mv"],
            "single_pedestal_tt_mv": hold_step["single_pedestal_tt_mv"],
            "droop_mv": hold_step["droop_mv"],
            "quiescent_ua": 1e6 * (bias["branch_current"] + 2.0 * current)}


STEPS = ((1, "phases", phase_budget), (2, "reset", reset_switches), (3, "reset", track_drift),
         (4, "recharge", recharge_switch), (5, "hold", hold), (6, "follower", follower_bias),
         (7, "bias", bias_branch), (8, "predictions", predictions))


def size(chip, tables=None):
    """Run every step and return the results by step name.

    A DeviceTableError inside a step, such as a query outside the measured grid, or arithmetic that
    overflows on an extreme chip file, stops the run as a SizingError of that step.
    """
    tables = tables or devices.load()

    def step(number, function, *arguments):
        try:
            return function(chip, *arguments)
        except SizingError:
            raise
        except (devices.DeviceTableError, ArithmeticError, ValueError) as error:
            raise SizingError(number, f"{function.__name__}: {error}") from None

    phases = step(1, phase_budget)
    follower = step(6, follower_bias, tables)
    reset = step(3, track_drift, phases, tables)
    steps = {"phases": phases,
             "reset": reset,
             "recharge": step(4, recharge_switch, phases, tables, reset["m2"]["w"]),
             "hold": step(5, hold, phases, tables, follower),
             "follower": follower}
    steps["bias"] = step(7, bias_branch, follower, tables)
    steps["predictions"] = step(8, predictions, steps, tables)
    return steps


def record(chip, steps):
    """Each step's number, equation, inputs and result, for build/CHIP/sizing.json."""
    inputs = {"phases": ["pulse"], "reset": ["vin", "cs", "actuator_min", "actuator_max", "rate", "pulse", "vbuf"],
              "recharge": ["vin", "cs", "actuator_max", "vbuf"], "hold": ["vin", "cs", "actuator_max", "vbuf", "pulse"],
              "follower": ["pulse", "load", "vin", "vbuf"], "bias": ["vbuf"],
              "predictions": ["vin", "cs", "actuator_min", "actuator_max"]}
    entries = []
    for number, name, function in STEPS:
        entries.append({"step": number, "name": name, "function": function.__name__,
                        "equation": inspect.getdoc(function).split("\n\n")[0],
                        "inputs": {key: getattr(chip, key) for key in inputs[name]},
                        "result": steps[name]})
    return entries


def device_table(chip, steps):
    """Devices of the block from the steps, as the netlist and layout templates read them."""
    reset, recharge, hold_step = steps["reset"], steps["recharge"], steps["hold"]
    follower, bias = steps["follower"], steps["bias"]

    def mos(model, size, length):
        return {"model": model, "w": round(size["w"], 2), "l": length, "nf": size["nf"]}

    nfet, pfet = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
    devices_ = {
        "M1N": mos(nfet, recharge, recharge["l"]),
        "M1P": mos(pfet, recharge, recharge["l"]),
        "MIN": mos(nfet, recharge["inverter"]["n"], LENGTH_MIN),
        "MIP": mos(pfet, recharge["inverter"]["p"], LENGTH_MIN),
        "M2": mos(nfet, reset["m2"], reset["m2"]["l"]),
        "M3": mos(nfet, reset["m3"], reset["m3"]["l"]),
        "M4": mos(pfet, hold_step, hold_step["l"]),
        "M5": mos(pfet, hold_step, hold_step["l"]),
        "M6": mos(pfet, follower, follower["l"]),
        "M7": mos(pfet, follower, follower["l"]),
        "M8": mos(pfet, follower["source"], follower["source"]["l"]),
        "M9": mos(pfet, follower["source"], follower["source"]["l"]),
        "MB": mos(pfet, bias["diode"], bias["diode"]["l"]),
    }
    load_side = follower["load_side"]
    caps = {
        "CHA": {"w": hold_step["c_hold_side"], "l": hold_step["c_hold_side"]},
        "CHB": {"w": hold_step["c_hold_side"], "l": hold_step["c_hold_side"]},
        "CLP": {"w": load_side, "l": load_side},
        "CLN": {"w": load_side, "l": load_side},
    }
    count = bias["segments"]
    nodes = ["PBIAS"] + [f"RB_{index}" for index in range(1, count)] + ["VSS"]
    resistors = {"RB": {"l": bias["segment_l"], "w": RES_WIDTH,
                        "segments": [{"a": nodes[i], "b": nodes[i + 1]} for i in range(count)]}}
    return {"devices": devices_, "caps": caps, "resistors": resistors}
