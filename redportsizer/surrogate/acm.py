# ==============================================================================
# acm.py
# ACM charge-based relation between current and bias
# ==============================================================================

import numpy as np
from scipy import special

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
ZERO_C    = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + ZERO_C) / CHARGE


def charge(normalised):
    """Normalised charge q with q + ln q = u + 1, where u = (VP - V)/phi_t."""
    # Wright's omega is W0(exp(z)) without forming exp(z), so no overflow.
    return special.wrightomega(np.asarray(normalised, dtype=float) + 1.0).real


def inversion_level(pinch_minus_v, temp_c):
    """Inversion level i = q^2 + 2q, with q + ln q = (VP - V)/phi_t + 1."""
    found = charge(np.asarray(pinch_minus_v, dtype=float) / thermal_voltage(temp_c))
    return found * found + 2.0 * found


def forward_reverse(vgs, vds, vt, n, temp_c):
    """Forward and reverse inversion levels; voltages are magnitudes for either type."""
    source = (np.asarray(vgs, dtype=float) - vt) / n
    drain = source - vds
    return inversion_level(source, temp_c), inversion_level(drain, temp_c)


def specific_current(id_a, vgs, vds, vt, n, temp_c):
    """IS,eff that makes ID = IS (if - ir) hold at this bias."""
    forward, reverse = forward_reverse(vgs, vds, vt, n, temp_c)
    return np.asarray(id_a, dtype=float) / (forward - reverse)


def drain_current(specific, vgs, vds, vt, n, temp_c):
    forward, reverse = forward_reverse(vgs, vds, vt, n, temp_c)
    return specific * (forward - reverse)
