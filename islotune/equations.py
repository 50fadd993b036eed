"""Equations of the capacitive divider and of the switches around it."""

import math

import numpy as np


def divider_difference(vin, cs, c, cp=0.0):
    """Equation (1): V_A - V_B = V_A (1 - C_S / (C_S + C + C_P)).

    Capacitances in any one unit; the result is in the unit of vin.
    """
    return vin * (1.0 - cs / (cs + c + cp))


def divider_difference_linear(vin, cs, c, cp=0.0):
    """Equation (2): V_A - V_B ~ C V_A / C_S + C_P V_A / C_S, valid for C_S >> C."""
    return c * vin / cs + cp * vin / cs


def parasitic_offset(vin, cs, cp):
    """The offset V_A C_P / C_S that the parasitic at V_B adds by equation (2)."""
    return vin * cp / cs


def actuator_points(actuator_min, actuator_max, count=8):
    """The actuator values at which the static transfer is sampled."""
    return np.linspace(actuator_min, actuator_max, count)


def divider_nonlinearity(vin, cs, actuator_min, actuator_max, cp=0.0, count=8):
    """Largest deviation of equation (1) from its least-squares line, in percent of full scale.

    Full scale is the span of V_A - V_B over the actuator range.
    """
    c = actuator_points(actuator_min, actuator_max, count)
    v = divider_difference(vin, cs, c, cp)
    slope, intercept = np.polyfit(c, v, 1)
    deviation = np.max(np.abs(v - (slope * c + intercept)))
    return 100.0 * deviation / (v[-1] - v[0])


def full_scale(vin, cs, actuator_min, actuator_max, cp=0.0):
    """Span of V_A - V_B over the actuator range."""
    return (divider_difference(vin, cs, actuator_max, cp)
            - divider_difference(vin, cs, actuator_min, cp))


def reset_start(vin, cs, c):
    """VB just after VA is grounded: the divider charge shared over both branches, V_IN C / (2 (C_S + C))."""
    return vin * c / (2.0 * (cs + c))


def reset_time(r_on, cs, v_start, v_end):
    """Time for the slow reset mode, time constant (R_on2 + R_on3) C_S with equal switches, to fall from v_start to v_end."""
    return 2.0 * r_on * cs * math.log(v_start / v_end)


def rc_settle_time(r, c, v_step, v_error):
    """Time for a single-pole RC step of v_step to come within v_error of its end value."""
    return r * c * math.log(v_step / v_error)


def rc_residual(v_step, r, c, time):
    """What is left of a single-pole RC step of v_step after time: v_step exp(-time / (R C))."""
    return v_step * math.exp(-time / (r * c))


def settle_bandwidth(t_settle, accuracy=0.01):
    """Least single-pole bandwidth in Hz that settles to the given fraction within t_settle: ln(1/accuracy) / (2 pi t)."""
    return math.log(1.0 / accuracy) / (2.0 * math.pi * t_settle)


def droop(i_leak, c_hold, t_hold):
    """Voltage lost by a hold node of capacitance c_hold leaking i_leak for t_hold."""
    return i_leak * t_hold / c_hold


def hold_capacitance(i_leak, t_hold, v_droop, margin):
    """Least hold capacitance for which margin times the leakage droops no more than v_droop in t_hold."""
    return margin * i_leak * t_hold / v_droop


def injection_step(charge, capacitance):
    """Voltage step that a charge moves on a node of the given capacitance."""
    return charge / capacitance


def mim_side(capacitance, area_density, edge_growth):
    """Side of a square MIM plate whose drawn side plus edge_growth gives capacitance at area_density."""
    return math.sqrt(capacitance / area_density) - edge_growth
