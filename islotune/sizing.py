"""Sizing steps of the DACEA read-out.

The device constants below are single ngspice operating points of g5v0d10v5 devices with
libs.tech/combined/sky130.lib.spice, taken at the five sign-off corners (tt 27 C, ss and ff at
-40 C and 125 C) by the deck tests/cases/device_constants.sp and its channel-length sweep. Each
step takes the worst corner of its constant. The measured device tables replace them later.
"""

import math

from islotune import equations

# SAFETY MARGIN OF EVERY STEP
MARGIN = 3.0

# SWITCH CONSTANTS
# nfet on-resistance times width, gate at 5 V, 50 mV across, worst of five corners (ss 125 C),
# and off current per um at 3.17 V across, ff 125 C, both against channel length
NFET_RON_W = {0.5: 2347.0, 0.6: 2714.0, 0.8: 3555.0, 1.0: 4320.0, 1.5: 6438.0, 2.0: 8554.0}   # ohm um
NFET_IOFF = {0.5: 3.02e-10, 0.6: 1.65e-10, 0.8: 6.04e-11, 1.0: 3.60e-11, 1.5: 2.15e-11, 2.0: 1.30e-11}  # A/um
# transmission gate halves at 3.3 V, gate drive 5 V, L = 0.5, worst corner
TG_NFET_RON_W = 12713.0   # ohm um, ss 125 C
TG_PFET_RON_W = 10983.0   # ohm um, ss 125 C
# pfet hold switch at 3.17 V with its gate at 0 V and bulk at VBUF, L = 0.5, ss 125 C
PFET_RON_W = 11655.0      # ohm um
# gate oxide of g5v0d10v5 devices, toxe = 11.6 nm
COX = 2.98e-15            # F/um2
VTH_N = 0.8               # V, nfet threshold with source at 0 V
VTH_P_BODY = 1.3          # V, pfet threshold with source at 3.2 V and bulk at 5 V
# hold-node leakage: junction leakage of an off 1/0.5 pfet plus ngspice's gmin across it,
# 1.71 pA at every corner, so the simulator floor dominates the model's junction current
I_LEAK = 1.71e-12         # A
C_GATE_BOOTSTRAPPED = 8.5e-15  # F, follower gate node without a hold capacitor

# FOLLOWER AND MIRROR CONSTANTS
FOLLOWER_VSG_MAX = 1.211  # V, pfet 40/1 at 5 uA, ss -40 C
MIRROR_VSG = 1.139        # V, pfet 20/2 at 4 uA, tt 27 C
MIRROR_VSG_SPREAD = (0.943, 1.288)  # V, ff 125 C and ss -40 C
MIRROR_VDSAT = 0.15       # V, weak to moderate inversion
FOLLOWER_GM_OVER_I = 15.0 # 1/V, moderate inversion
WIRE_LOAD = 0.2e-12       # F, output wiring and drains, first estimate

# PASSIVES
MIM_DENSITY = 2.0e-15     # F/um2, cap_mim_m3_1
MIM_EDGE = 0.15           # um, added to each drawn side
RES_PER_UM = 1005.0       # ohm per um of res_high_po_0p35, 100 um measured at tt
RES_SEGMENT_MAX = 25.0    # um, longest straight segment of the bias resistor

# DRAWING LIMITS
FINGER_MAX = 10.0         # um
T_GAP = 5.0               # ns
DROOP_MAX = 2e-3          # V
HOLD_TIME = 20e-6         # s
PEDESTAL_MAX = 5e-3       # V
RESET_MAX = 1e-3          # V


class SizingError(ValueError):
    """A step that cannot be met, with its name and the numbers that failed."""

    def __init__(self, step, message):
        super().__init__(f"step {step}: {message}")
        self.step = step


def _fingers(width, finger_max=FINGER_MAX):
    """Split a width into equal fingers of at most finger_max, each on a 0.01 um grid."""
    count = max(1, math.ceil(width / finger_max - 1e-9))
    finger = math.ceil(100.0 * width / count - 1e-9) / 100.0
    return {"w": round(finger * count, 2), "nf": count, "finger": finger}


def phase_budget(chip, t_gap=T_GAP):
    """Step 1: t_reset = t_recharge = (t_p - 3 t_gap) / 2, in ns."""
    share = 0.5 * (chip.pulse - 3.0 * t_gap)
    if share <= 0.0:
        raise SizingError(1, f"pulse {chip.pulse:g} ns leaves nothing after three gaps of {t_gap:g} ns")
    return {"t_gap": t_gap, "t_reset": share, "t_recharge": share}


def reset_switches(chip, phases, length=0.5):
    """Step 2: 2 R_on C_S ln(m V_IN C_max / (2 (C_S + C_max) 1 mV)) <= t_reset, with M2 = M3.

    Also predicts the residual at the slowest corner and the injection offset q3 / (C_S + C_min + C_P),
    with q3 half the channel charge W L Cox (V_R - V_th).
    """
    v_start = equations.reset_start(chip.vin, chip.cs, chip.actuator_max)
    log_term = math.log(MARGIN * v_start / RESET_MAX)
    r_on_max = phases["t_reset"] * 1e-9 / (2.0 * chip.cs * 1e-12 * log_term)
    size = _fingers(NFET_RON_W[length] / r_on_max)
    r_on = NFET_RON_W[length] / size["w"]
    residual = v_start * math.exp(-phases["t_reset"] * 1e-9 / (2.0 * r_on * chip.cs * 1e-12))
    q3 = 0.5 * size["w"] * length * COX * (chip.vbuf - VTH_N)
    offset = q3 / ((chip.cs + chip.actuator_min) * 1e-12)
    return {**size, "l": length, "r_on_max": r_on_max, "r_on": r_on,
            "residual_mv": 1e3 * residual, "injection_offset_mv": 1e3 * offset}


def track_drift(chip, phases):
    """Step 3: the shortest L with I_off (1/f_rate - t_p) / (C_S + C_min) <= 1/4 of 1% of full scale.

    Step 2 is repeated at each length, because a longer channel needs a wider switch.
    """
    budget = 0.25 * 0.01 * equations.full_scale(chip.vin, chip.cs, chip.actuator_min, chip.actuator_max)
    float_time = (chip.period - chip.pulse) * 1e-9
    tried = []
    for length in sorted(NFET_IOFF):
        switch = reset_switches(chip, phases, length)
        drift = NFET_IOFF[length] * switch["w"] * float_time / ((chip.cs + chip.actuator_min) * 1e-12)
        tried.append(f"L {length:g}: {1e3 * drift:.3f} mV")
        if drift <= budget:
            return {**switch, "drift_mv": 1e3 * drift, "drift_budget_mv": 1e3 * budget}
    raise SizingError(3, f"no channel length keeps the track drift under {1e3 * budget:.3f} mV ({', '.join(tried)})")


def recharge_switch(chip, phases, c_va=0.3e-12):
    """Step 4: R_on (C_S C_max / (C_S + C_max) + C_VA) ln(m V_IN / 1 mV) <= t_recharge.

    M1 is a transmission gate of equal nfet and pfet widths, so R_on W = 1 / (1/Rn + 1/Rp).
    """
    c_series = chip.cs * chip.actuator_max / (chip.cs + chip.actuator_max) * 1e-12 + c_va
    r_on_max = phases["t_recharge"] * 1e-9 / (c_series * math.log(MARGIN * chip.vin / RESET_MAX))
    ron_w = 1.0 / (1.0 / TG_NFET_RON_W + 1.0 / TG_PFET_RON_W)
    size = _fingers(ron_w / r_on_max)
    return {**size, "l": 0.5, "r_on_max": r_on_max, "r_on": ron_w / size["w"]}


def hold(chip, phases, width=1.0, length=0.5):
    """Step 5: C_H >= m I_leak 20 us / 2 mV, and (dQ/dV)(V_A - V_B)max / (C_H + C_gate) <= 5 mV / m.

    dQ/dV is half the channel capacitance W L Cox of M4 or M5. Each branch's own step,
    W L Cox (V_B - V_th) / 2 / (C_H + C_gate), is also held to 5 mV, because the follower drags its
    bootstrapped gate after a larger step for longer than the reset phase, which the droop row sees.
    The switch must also settle the gate, R_on (C_H + C_gate) <= t_p / 10.
    """
    c_droop = equations.hold_capacitance(I_LEAK, HOLD_TIME, DROOP_MAX, MARGIN)
    dq_dv = 0.5 * width * length * COX
    swing = equations.divider_difference(chip.vin, chip.cs, chip.actuator_max)
    c_pedestal = MARGIN * dq_dv * swing / PEDESTAL_MAX - C_GATE_BOOTSTRAPPED
    v_ov = chip.vin * chip.cs / (chip.cs + chip.actuator_max) - VTH_P_BODY
    c_single = dq_dv * v_ov / PEDESTAL_MAX - C_GATE_BOOTSTRAPPED
    c_hold = max(c_droop, c_pedestal, c_single)
    side = math.ceil(10.0 * equations.mim_side(c_hold, MIM_DENSITY, MIM_EDGE)) / 10.0
    c_hold = MIM_DENSITY * (side + MIM_EDGE) ** 2
    node = c_hold + C_GATE_BOOTSTRAPPED
    r_on = PFET_RON_W / width
    if r_on * node > 0.1 * chip.pulse * 1e-9:
        raise SizingError(5, f"R_on {r_on:.0f} ohm on {1e15 * node:.0f} fF exceeds a tenth of the pulse")
    single = 0.5 * width * length * COX * v_ov / node
    return {"w": width, "l": length, "nf": 1, "c_hold_side": side, "c_hold": c_hold,
            "droop_mv": 1e3 * equations.droop(I_LEAK, node, HOLD_TIME),
            "pedestal_mv": 1e3 * dq_dv * swing / node, "single_pedestal_mv": 1e3 * single,
            "r_on": r_on}


def follower_bias(chip, follower_w=40.0, follower_l=1.0):
    """Step 6: f_3dB >= m ln(100) / (2 pi t_p), and I = 2 pi f_3dB C_load / (gm/I).

    Headroom: V_IN + |V_GS| + V_dsat(M8) <= V_BUF at the worst corner. Settling is predicted as
    slew over full scale plus ln(100) single-pole time constants, and again at a tenth of the current.
    """
    c_load = chip.load * 1e-12 + WIRE_LOAD
    f3db = MARGIN * equations.settle_bandwidth(chip.pulse * 1e-9)
    gm = 2.0 * math.pi * f3db * c_load
    current = math.ceil(1e7 * gm / FOLLOWER_GM_OVER_I) / 1e7
    need = chip.vin + FOLLOWER_VSG_MAX + MIRROR_VDSAT
    if need > chip.vbuf:
        raise SizingError(6, f"headroom V_IN + |V_GS| + V_dsat = {need:.3f} V exceeds vbuf {chip.vbuf:g} V")
    span = equations.full_scale(chip.vin, chip.cs, chip.actuator_min, chip.actuator_max)

    def settle(i):
        return (span * c_load / i + c_load / (FOLLOWER_GM_OVER_I * i) * math.log(100.0)) * 1e9

    return {"w": follower_w, "l": follower_l, "nf": _fingers(follower_w)["nf"], "current": current,
            "headroom_v": chip.vbuf - need, "settle_ns": settle(current), "settle_tenth_ns": settle(0.1 * current)}


def bias_branch(chip, bias, ratio=4, source_w=20.0, source_l=2.0):
    """Step 7: R = (V_BUF - |V_GS,MB|) / (k I), with MB k times M8 and M9."""
    branch = ratio * bias["current"]
    resistance = (chip.vbuf - MIRROR_VSG) / branch
    length = resistance / RES_PER_UM
    count = math.ceil(length / RES_SEGMENT_MAX)
    segment = round(length / count, 2)
    spread = [(chip.vbuf - vsg) / resistance / ratio for vsg in MIRROR_VSG_SPREAD]
    source = _fingers(source_w)
    diode = _fingers(ratio * source_w)
    return {"ratio": ratio, "branch_current": branch, "resistance": resistance,
            "segments": count, "segment_l": segment, "source": {**source, "l": source_l},
            "diode": {**diode, "l": source_l}, "current_spread": spread}


def predictions(chip, steps):
    """Step 8: gain from equation (1), settling, pedestal, droop and quiescent current."""
    span = equations.full_scale(chip.vin, chip.cs, chip.actuator_min, chip.actuator_max)
    bias = steps["bias"]
    return {"full_scale_mv": 1e3 * span,
            "gain": 1.0,
            "reset_residual_mv": steps["reset"]["residual_mv"],
            "injection_offset_mv": steps["reset"]["injection_offset_mv"],
            "settle_ns": steps["follower"]["settle_ns"],
            "settle_tenth_ns": steps["follower"]["settle_tenth_ns"],
            "pedestal_mv": steps["hold"]["pedestal_mv"],
            "droop_mv": steps["hold"]["droop_mv"],
            "quiescent_ua": 1e6 * (bias["branch_current"] + 2.0 * steps["follower"]["current"])}


def size(chip):
    """Run every step and return the steps and the device table of the block."""
    phases = phase_budget(chip)
    reset = track_drift(chip, phases)
    recharge = recharge_switch(chip, phases)
    hold_step = hold(chip, phases)
    follower = follower_bias(chip)
    bias = bias_branch(chip, follower)
    steps = {"phases": phases, "reset": reset, "recharge": recharge, "hold": hold_step,
             "follower": follower, "bias": bias}
    steps["predictions"] = predictions(chip, steps)
    return steps


def device_table(chip, steps):
    """Devices of the block from the steps, as the netlist and layout templates read them."""
    reset, recharge, hold_step = steps["reset"], steps["recharge"], steps["hold"]
    follower, bias = steps["follower"], steps["bias"]

    def mos(model, w, l, nf):
        return {"model": model, "w": round(w, 2), "l": l, "nf": nf}

    nfet, pfet = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
    devices = {
        "M1N": mos(nfet, recharge["w"], recharge["l"], recharge["nf"]),
        "M1P": mos(pfet, recharge["w"], recharge["l"], recharge["nf"]),
        "MIN": mos(nfet, 1.0, 0.5, 1),
        "MIP": mos(pfet, 2.0, 0.5, 1),
        "M2": mos(nfet, reset["w"], reset["l"], reset["nf"]),
        "M3": mos(nfet, reset["w"], reset["l"], reset["nf"]),
        "M4": mos(pfet, hold_step["w"], hold_step["l"], 1),
        "M5": mos(pfet, hold_step["w"], hold_step["l"], 1),
        "M6": mos(pfet, follower["w"], follower["l"], follower["nf"]),
        "M7": mos(pfet, follower["w"], follower["l"], follower["nf"]),
        "M8": mos(pfet, bias["source"]["w"], bias["source"]["l"], bias["source"]["nf"]),
        "M9": mos(pfet, bias["source"]["w"], bias["source"]["l"], bias["source"]["nf"]),
        "MB": mos(pfet, bias["diode"]["w"], bias["diode"]["l"], bias["diode"]["nf"]),
    }
    load_side = math.ceil(10.0 * equations.mim_side(chip.load * 1e-12, MIM_DENSITY, MIM_EDGE)) / 10.0
    caps = {
        "CHA": {"w": hold_step["c_hold_side"], "l": hold_step["c_hold_side"]},
        "CHB": {"w": hold_step["c_hold_side"], "l": hold_step["c_hold_side"]},
        "CLP": {"w": load_side, "l": load_side},
        "CLN": {"w": load_side, "l": load_side},
    }
    count = bias["segments"]
    nodes = ["PBIAS"] + [f"RB_{index}" for index in range(1, count)] + ["VSS"]
    resistors = {"RB": {"l": bias["segment_l"], "w": 0.35,
                        "segments": [{"a": nodes[i], "b": nodes[i + 1]} for i in range(count)]}}
    return {"devices": devices, "caps": caps, "resistors": resistors}
