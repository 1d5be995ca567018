# ==============================================================================
# gidl.py
# Gate-induced drain leakage of an off device over size
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import npz

# BSIM4 gives this current apart from id, so the ACM lattice does not carry it.
# It is taken with the gate at the source and no body bias, as the off
# pull-up of a held cell sees it, and is zero where the kit's model has none.
FLOOR_A = 1e-30
KEYS    = ("device", "corner", "temp_c", "log_w", "log_l", "vds", "log_gidl")


class GidlError(ValueError):
    """A sweep or GIDL model file that can't be used, named in the message."""


@dataclass
class GidlModel:
    """log GIDL current on the lattice of sizes (log W x log L) at each swept VDS."""
    device:   str
    corner:   str
    temp_c:   int
    log_w:    np.ndarray
    log_l:    np.ndarray
    vds:      np.ndarray
    log_gidl: np.ndarray

    def current(self, w_um, l_um, vds):
        """GIDL current (A, magnitude) at sizes and VDS, bilinear in log W, log L and linear
        in VDS, held at the lattice's edges."""
        w_um, l_um, vds = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (w_um, l_um, vds)))
        place_w = _place(self.log_w, np.log(w_um))
        place_l = _place(self.log_l, np.log(l_um))
        place_d = _place(self.vds, vds)
        found = np.zeros(w_um.shape)
        for (index_w, weight_w) in place_w:
            for (index_l, weight_l) in place_l:
                for (index_d, weight_d) in place_d:
                    found += weight_w * weight_l * weight_d * self.log_gidl[index_w, index_l, index_d]
        return np.exp(found)

    def save(self, path):
        np.savez(path, device=self.device, corner=self.corner, temp_c=self.temp_c, log_w=self.log_w,
                 log_l=self.log_l, vds=self.vds, log_gidl=self.log_gidl)


def _place(knots, x):
    """The two knots about each x and their weights, held flat outside."""
    held = np.clip(x, knots[0], knots[-1])
    index = np.clip(np.searchsorted(knots, held, side="right") - 1, 0, len(knots) - 2)
    high = (held - knots[index]) / (knots[index + 1] - knots[index])
    return ((index, 1.0 - high), (index + 1, high))


# ------------------------------------------------------------------------------
# Fit from a sweep
# ------------------------------------------------------------------------------

def fit(sweep):
    """The GIDL model of one sweep from its lattice sizes at VGS = 0 and VSB = 0."""
    lattice = np.flatnonzero(sweep.kind == "lattice")
    widths, lengths = np.unique(sweep.w_um[lattice]), np.unique(sweep.l_um[lattice])
    if len(widths) < 2 or len(lengths) < 2 or len(lattice) != len(widths) * len(lengths):
        raise GidlError(f"{sweep.path}: the lattice sizes are not a grid of widths and lengths")
    off = np.flatnonzero((np.abs(sweep.vgs) < 1e-9) & (np.abs(sweep.vsb) < 1e-9))
    off = off[np.argsort(sweep.vds[off])]
    table = np.zeros((len(widths), len(lengths), len(off)))
    for size in lattice:
        row, column = np.searchsorted(widths, sweep.w_um[size]), np.searchsorted(lengths, sweep.l_um[size])
        table[row, column] = np.log(np.abs(sweep.data["igidl"][size, off]) + FLOOR_A)
    return GidlModel(sweep.device, sweep.corner, sweep.temp_c, np.log(widths), np.log(lengths),
                     sweep.vds[off], table)


def model_path(folder, device, corner, temp_c):
    return Path(folder) / f"gidl_{device}_{corner}_{temp_c}.npz"


def load(path):
    raw = npz.open_npz(path, KEYS, GidlError)
    model = GidlModel(str(raw["device"]), str(raw["corner"]), int(raw["temp_c"]), raw["log_w"], raw["log_l"],
                      raw["vds"], raw["log_gidl"])
    shape = (len(model.log_w), len(model.log_l), len(model.vds))
    if model.log_gidl.shape != shape or not np.all(np.isfinite(model.log_gidl)):
        raise GidlError(f"{path}: log_gidl has shape {model.log_gidl.shape}, not {shape}, or a "
                        f"non-finite value")
    return model
