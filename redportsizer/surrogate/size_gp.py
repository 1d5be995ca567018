# ==============================================================================
# size_gp.py
# Device outputs over size at every sweep bias
# ==============================================================================

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import characterise, npz
from redportsizer.surrogate import acm, devices, gidl, gp

OUTPUTS   = ("vt", "n", "log_id")
AXES      = (characterise.VGS, characterise.VDS, np.array(characterise.VSB_VALUES))
GRID_SIZE = tuple(len(axis) for axis in AXES)


class SizeModelError(ValueError):
    """A sweep or model file that can't be used, named in the message."""


# ------------------------------------------------------------------------------
# Targets on the bias grid
# ------------------------------------------------------------------------------

def grid_order(sweep):
    """Index of every grid bias (VGS, VDS, VSB) in the sweep's bias arrays."""
    found = np.full(GRID_SIZE, -1)
    places = []
    for axis, values, name in zip(AXES, (sweep.vgs, sweep.vds, sweep.vsb), ("VGS", "VDS", "VSB")):
        place = np.searchsorted(axis, values)
        inside = place < len(axis)
        if not np.all(inside) or not np.allclose(axis[np.minimum(place, len(axis) - 1)], values, atol=1e-9):
            raise SizeModelError(f"{sweep.path}: a {name} point is off the sweep grid")
        places.append(place)
    found[tuple(places)] = np.arange(len(sweep.vgs))
    if np.any(found < 0) or len(sweep.vgs) != found.size:
        raise SizeModelError(f"{sweep.path}: the biases don't fill the sweep grid once each")
    return found


def size_inputs(w_um, l_um, low, high):
    """(log W, log L) scaled to [0, 1] over the lattice."""
    columns = np.column_stack([np.log(np.atleast_1d(w_um)), np.log(np.atleast_1d(l_um))])
    return (columns - low) / (high - low)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

@dataclass
class SizeModel:
    """VT, n and log id of one device and condition, a process over size at each grid bias."""
    device:     str
    corner:     str
    temp_c:     int
    low:        np.ndarray
    high:       np.ndarray
    posteriors: dict

    def outputs(self, w_um, l_um):
        """VT, n and log id on the grid at one size, each of shape GRID_SIZE."""
        x = size_inputs(w_um, l_um, self.low, self.high)
        return {name: posterior.predict(x)[0].reshape(GRID_SIZE) for name, posterior in self.posteriors.items()}

    def grid(self, w_um, l_um, vgs, vds, vsb):
        """VT, n and log IS on the grid at one size; the axes must be the sweep grid."""
        for axis, given, name in zip(AXES, (vgs, vds, vsb), ("VGS", "VDS", "VSB")):
            given = np.asarray(given, dtype=float)
            if given.shape != axis.shape or not np.allclose(given, axis, atol=1e-9):
                raise SizeModelError(f"{self.device} {self.corner} {self.temp_c} C: the {name} points "
                                     f"are not the sweep grid")
        found = self.outputs(w_um, l_um)
        gate, drain, _ = np.meshgrid(*AXES, indexing="ij")
        forward, reverse = acm.forward_reverse(gate, drain, found["vt"], found["n"], self.temp_c)
        with np.errstate(divide="ignore", invalid="ignore"):
            log_is = found["log_id"] - np.log(forward - reverse)
        if not np.all(np.isfinite(log_is)):
            raise SizeModelError(f"{self.device} {self.corner} {self.temp_c} C, W {w_um:g} L {l_um:g}: "
                                 f"log IS is not finite on the grid")
        return {"vt": found["vt"], "n": found["n"], "log_is": log_is}

    def save(self, path):
        devices.save_posteriors(path, self)


MODEL_KEYS = devices.model_keys(OUTPUTS)


def load(path):
    """A size model, refused with its name when missing, garbled or of the wrong shape."""
    raw = npz.open_npz(path, MODEL_KEYS, SizeModelError)
    count = int(np.prod(GRID_SIZE))
    posteriors = {}
    for name in OUTPUTS:
        x, alpha, mean, theta = (raw[f"{name}_{part}"] for part in ("x", "alpha", "mean", "theta"))
        if x.ndim != 2 or x.shape[1] != 2 or alpha.shape != (len(x), count) or mean.shape != (count,) \
                or theta.shape != (4,):
            raise SizeModelError(f"{path}: {name} arrays have shapes {x.shape}, {alpha.shape}, "
                                 f"{mean.shape}, {theta.shape}")
        try:
            posteriors[name] = gp.posterior_from_arrays(raw, name)
        except gp.GaussianProcessError as error:
            raise SizeModelError(f"{path}: {error}") from None
    return SizeModel(device=str(raw["device"]), corner=str(raw["corner"]), temp_c=int(raw["temp_c"]),
                     low=raw["low"], high=raw["high"], posteriors=posteriors)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(sweep):
    """The size model of one sweep: hyperparameters and weights of each output from its lattice sizes."""
    order = grid_order(sweep).ravel()
    lattice = np.flatnonzero(sweep.kind == "lattice")
    if lattice.size < 4:
        raise SizeModelError(f"{sweep.path}: {lattice.size} lattice sizes; at least 4 are needed")
    logs = np.column_stack([np.log(sweep.w_um[lattice]), np.log(sweep.l_um[lattice])])
    low, high = logs.min(0), logs.max(0)
    x = (logs - low) / (high - low)
    found = devices.targets(sweep)
    with np.errstate(divide="ignore"):
        found["log_id"] = np.log(sweep.data["id"])
    posteriors = {}
    for name in OUTPUTS:
        y = found[name][lattice][:, order]
        if not np.all(np.isfinite(y)):
            raise SizeModelError(f"{sweep.path}: {name} is not finite at a lattice point")
        posteriors[name] = gp.condition(x, y, gp.fit_hyper(x, y))
    return SizeModel(sweep.device, sweep.corner, sweep.temp_c, low, high, posteriors)


def model_path(folder, device, corner, temp_c):
    return devices.model_path(folder, device, corner, temp_c)


def fit_all(char_dir, out_dir, conditions=None, device_list=tuple(characterise.DEVICES)):
    conditions = conditions or [(c, t) for c in characterise.CORNERS for t in characterise.TEMPS_C]
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    written = []
    for device in device_list:
        for corner, temp_c in conditions:
            sweep = devices.load_sweep(devices.model_path(char_dir, device, corner, temp_c))
            path = model_path(out_dir, device, corner, temp_c)
            fit(sweep).save(path)
            gidl.fit(sweep).save(gidl.model_path(out_dir, device, corner, temp_c))
            written.append(path)
    return written


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Device outputs over size at every sweep bias")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--out", default="build/size_models")
    args = parser.parse_args(argv)

    begin = time.perf_counter()
    try:
        written = fit_all(args.char, args.out)
    except (devices.ModelError, SizeModelError, gp.GaussianProcessError, gidl.GidlError) as error:
        print(f"size_gp: {error}", file=sys.stderr)
        return 1
    print(f"size_gp: {len(written)} models in {time.perf_counter() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
