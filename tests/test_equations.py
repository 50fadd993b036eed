import math

import pytest

from islotune import equations


def test_equation_1_hand_values():
    # 3.3 V * 4 / 104 and, with 1 pF at VB, 3.3 V * 5 / 105
    assert equations.divider_difference(3.3, 100.0, 4.0) == pytest.approx(0.1269231, rel=1e-6)
    assert equations.divider_difference(3.3, 100.0, 4.0, cp=1.0) == pytest.approx(0.1571429, rel=1e-6)
    assert equations.divider_difference(3.3, 100.0, 0.5) == pytest.approx(0.0164179, rel=1e-5)


def test_equation_1_sense_of_its_capacitors():
    # exchanging C_S and C(t) would give 3.3 * 100 / 104 = 3.17 V
    assert equations.divider_difference(3.3, 100.0, 4.0) < 0.2


def test_equation_2_hand_values():
    assert equations.divider_difference_linear(3.3, 100.0, 4.0) == pytest.approx(0.132)
    assert equations.divider_difference_linear(3.3, 100.0, 4.0, cp=1.0) == pytest.approx(0.165)
    assert equations.parasitic_offset(3.3, 100.0, 1.0) == pytest.approx(0.033)


def test_full_scale_of_the_reference_chip():
    # 127 mV at 4 pF less 16.4 mV at 0.5 pF
    assert equations.full_scale(3.3, 100.0, 0.5, 4.0) == pytest.approx(0.1105052, rel=1e-5)


def test_nonlinearity_three_point_hand_value():
    # C = 0, 1, 2 on C_S = 1 gives 0, 1/2, 2/3; the fitted line misses the middle point by 1/9 of a 2/3 span
    assert equations.divider_nonlinearity(1.0, 1.0, 0.0, 2.0, count=3) == pytest.approx(100.0 / 6.0)


def test_nonlinearity_of_the_chips():
    assert equations.divider_nonlinearity(3.3, 100.0, 0.5, 4.0) == pytest.approx(0.49, abs=0.005)
    assert equations.divider_nonlinearity(3.3, 40.0, 0.5, 4.0) == pytest.approx(1.20, abs=0.01)
    assert equations.divider_nonlinearity(3.3, 47.0, 1.0, 2.0) == pytest.approx(0.30, abs=0.01)


def test_reset_start_values_of_the_review():
    assert equations.reset_start(3.3, 100.0, 4.0) == pytest.approx(0.0634615, rel=1e-5)
    assert equations.reset_start(3.3, 100.0, 0.5) == pytest.approx(0.0082090, rel=1e-4)


def test_reset_time_hand_value():
    # 2 * 100 ohm * 100 pF * ln(63.46)
    assert equations.reset_time(100.0, 100e-12, 0.06346, 1e-3) == pytest.approx(83.01e-9, rel=1e-3, abs=0.0)


def test_rc_settle_and_bandwidth_hand_values():
    assert equations.rc_settle_time(1e3, 1e-12, 1.0, 0.01) == pytest.approx(4.605e-9, rel=1e-3, abs=0.0)
    assert equations.settle_bandwidth(250e-9) == pytest.approx(2.9317e6, rel=1e-4)



def test_rc_residual_hand_value():
    # 3.3 V exp(-57.75 ns / (1639.34 ohm * 3.8800 pF)) = 3.3 V exp(-9.0792), and 2 ns later exp(-9.3936)
    assert equations.rc_residual(3.3, 1639.34, 3.880021e-12, 57.75e-9) == pytest.approx(0.37624e-3, rel=1e-4, abs=0.0)
    assert equations.rc_residual(3.3, 1639.34, 3.880021e-12, 59.75e-9) == pytest.approx(0.27473e-3, rel=1e-4, abs=0.0)

def test_hold_equations_hand_values():
    assert equations.hold_capacitance(1.71e-12, 20e-6, 2e-3, 3.0) == pytest.approx(51.3e-15, rel=1e-6, abs=0.0)
    assert equations.droop(1.71e-12, 51.3e-15, 20e-6) == pytest.approx(0.6667e-3, rel=1e-3)
    assert equations.injection_step(1e-15, 100e-15) == pytest.approx(0.01)


def test_mim_side_hand_value():
    assert equations.mim_side(1e-12, 2e-15, 0.15) == pytest.approx(math.sqrt(500.0) - 0.15)
