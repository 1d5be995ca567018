# ==============================================================================
# test_acm.py
# Tests of the ACM inversion against a hand calculation
# ==============================================================================

import numpy as np
import pytest

from redportsizer.surrogate import acm

# Hand calculation at VGS 0.9 V, VDS 0.1 V, VT 0.6 V, n 1.25, 27 C, id 20 uA:
#   phi_t   = 1.380649e-23 * 300.15 / 1.602176634e-19     = 25.8649 mV
#   VP - VS = (0.9 - 0.6) / 1.25                           = 0.24 V
#   VP - VD = 0.24 - 0.1                                   = 0.14 V
#   q_f + ln q_f = 0.24 / 0.0258649 + 1 = 10.27898,  q_f   = 8.17758
#   q_r + ln q_r = 0.14 / 0.0258649 + 1 =  6.41274,  q_r   = 4.83654
#   i_f = 8.17758^2 + 2 * 8.17758                          = 83.2280
#   i_r = 4.83654^2 + 2 * 4.83654                          = 33.0652
#   IS  = 20 uA / (83.2280 - 33.0652)                      = 0.398702 uA
Q_F, Q_R = 8.17758, 4.83654
I_F, I_R = 83.2280, 33.0652
IS_HAND  = 0.398702e-6


def test_hand_charges_solve_the_relation():
    assert Q_F + np.log(Q_F) == pytest.approx(10.27898, abs=2e-5)
    assert Q_R + np.log(Q_R) == pytest.approx(6.41274, abs=2e-5)


def test_inversion_levels_match_hand_values():
    forward, reverse = acm.forward_reverse(0.9, 0.1, 0.6, 1.25, 27)
    assert forward == pytest.approx(I_F, rel=1e-5)
    assert reverse == pytest.approx(I_R, rel=1e-5)


def test_specific_current_matches_hand_value():
    assert acm.specific_current(20e-6, 0.9, 0.1, 0.6, 1.25, 27) == pytest.approx(IS_HAND, rel=1e-5)


def test_drain_current_inverts_specific_current():
    assert acm.drain_current(IS_HAND, 0.9, 0.1, 0.6, 1.25, 27) == pytest.approx(20e-6, rel=1e-5)


def test_inversion_level_is_three_at_pinch_off():
    assert acm.inversion_level(0.0, 27) == pytest.approx(3.0, rel=1e-12)


def test_deep_subthreshold_and_strong_inversion_stay_finite():
    levels = acm.inversion_level(np.array([-3.0, 30.0]), -40)
    assert np.all(np.isfinite(levels)) and levels[0] > 0.0 and levels[1] > 1e6


def test_thermal_voltage_at_27_c():
    assert acm.thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)
