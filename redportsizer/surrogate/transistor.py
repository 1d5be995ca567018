# ==============================================================================
# transistor.py
# ACM drain current and its terminal slopes
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from redportsizer import characterise
from redportsizer.surrogate import acm

SIGN = characterise.SIGN


@dataclass
class Current:
    """Current into the drain and its slopes in each terminal voltage (S)."""
    id:   np.ndarray
    d_vd: np.ndarray
    d_vg: np.ndarray
    d_vs: np.ndarray
    d_vb: np.ndarray


# ------------------------------------------------------------------------------
# Channel current, VDS >= 0, voltages as magnitudes
# ------------------------------------------------------------------------------

def channel(lattice, vgs, vds, vsb, members=None):
    """Drain-to-source current and its slopes in (VGS, VDS, VSB), shape (3, count)."""
    shape = np.broadcast(np.asarray(vgs), np.asarray(vds), np.asarray(vsb)).shape
    vgs, vds, vsb = (np.ravel(np.broadcast_to(np.asarray(v, dtype=float), shape)) for v in (vgs, vds, vsb))
    (vt, n, log_is), slopes = lattice.parameters(vgs, vds, vsb, members)
    if lattice.temps is None:
        phi = acm.thermal_voltage(lattice.temp_c)
    else:
        # a stack over temperatures: each point at its member's
        rows = np.arange(len(vgs)) if members is None else np.ravel(np.broadcast_to(np.asarray(members), shape))
        phi = acm.thermal_voltage(lattice.temps[rows])
    specific = np.exp(log_is)

    # forward and reverse charges
    forward = (vgs - vt) / (n * phi)
    reverse = forward - vds / phi
    q_forward, q_reverse = acm.charge(forward), acm.charge(reverse)
    current = specific * (q_forward * (q_forward + 2.0) - q_reverse * (q_reverse + 2.0))

    # slopes, with d(q^2 + 2q)/du = 2q
    own = np.eye(3)[:, :, None]
    d_vt, d_n, d_log_is = slopes
    d_forward = (own[0] - d_vt) / (n * phi) - (vgs - vt) * d_n / (n * n * phi)
    d_reverse = d_forward - own[1] / phi
    found = current * d_log_is + 2.0 * specific * (q_forward * d_forward - q_reverse * d_reverse)
    return current, found


# ------------------------------------------------------------------------------
# Terminal current
# ------------------------------------------------------------------------------

def drain_current(lattice, vd, vg, vs, vb, members=None):
    """Current into the drain at terminal voltages, with its four slopes.

    The pfet is the nfet form with every voltage negated. A device whose drain
    is below its source is evaluated with the two exchanged and its current
    negated, so the access devices conduct both ways. On a stack of lattices,
    `members` names the lattice of each point."""
    sign = SIGN[lattice.device]
    terminals = [np.asarray(v) for v in (vd, vg, vs, vb)]
    shape = np.broadcast(*terminals, *([] if members is None else [np.asarray(members)])).shape
    vd, vg, vs, vb = (sign * np.ravel(np.broadcast_to(np.asarray(v, dtype=float), shape))
                      for v in terminals)
    if members is not None:
        members = np.ravel(np.broadcast_to(np.asarray(members), shape))

    exchanged = vd < vs
    source = np.where(exchanged, vd, vs)
    drain = np.where(exchanged, vs, vd)
    current, (d_gs, d_ds, d_sb) = channel(lattice, vg - source, drain - source, source - vb, members)

    # slopes at the channel's own drain and source
    d_drain = d_ds
    d_source = -d_gs - d_ds + d_sb
    flip = np.where(exchanged, -1.0, 1.0)

    # negating every voltage and the current leaves the slopes unchanged
    return Current(id=sign * flip * current,
                   d_vd=flip * np.where(exchanged, d_source, d_drain),
                   d_vg=flip * d_gs,
                   d_vs=flip * np.where(exchanged, d_drain, d_source),
                   d_vb=-flip * d_sb)


def gm_over_id(lattice, vgs, vds, vsb):
    """gm/ID at biases given as magnitudes, VDS >= 0 (1/V)."""
    current, slopes = channel(lattice, vgs, vds, vsb)
    return slopes[0] / current
