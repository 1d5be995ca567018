# ==============================================================================
# devices.py
# Device models fitted to the operating-point sweeps
# ==============================================================================

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import characterise, npz
from redportsizer.surrogate import acm, gp

OUTPUTS        = ("vt", "n", "log_is")
REFERENCE      = ("tt", 27)
ACTIVE_POINTS  = 600
ACTIVE_SEED    = 1
SWEEP_KEYS     = ("device", "model", "corner", "temp_c", "kit", "w_um", "l_um", "kind",
                  "vgs", "vds", "vsb", *characterise.QUANTITIES)
VGS_SPAN       = (0.0, characterise.VGS_STOP)
VDS_SPAN       = (0.0, characterise.VDS_STOP)
VSB_SPAN       = (0.0, max(characterise.VSB_VALUES))


class ModelError(ValueError):
    """A sweep or model file that can't be used, named in the message."""


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

@dataclass
class Sweep:
    path:   Path
    device: str
    corner: str
    temp_c: int
    w_um:   np.ndarray
    l_um:   np.ndarray
    kind:   np.ndarray
    vgs:    np.ndarray
    vds:    np.ndarray
    vsb:    np.ndarray
    data:   dict

    def point(self, size, index):
        return (f"W {self.w_um[size]:g} um, L {self.l_um[size]:g} um, VGS {self.vgs[index]:g} V, "
                f"VDS {self.vds[index]:g} V, VSB {self.vsb[index]:g} V")


def load_sweep(path):
    """A sweep file, refused on a missing array, a non-finite value or a VDS = 0 point."""
    path = Path(path)
    raw = npz.open_npz(path, SWEEP_KEYS, ModelError)
    sweep = Sweep(path=path, device=str(raw["device"]), corner=str(raw["corner"]),
                  temp_c=int(raw["temp_c"]), w_um=raw["w_um"], l_um=raw["l_um"], kind=raw["kind"],
                  vgs=raw["vgs"], vds=raw["vds"], vsb=raw["vsb"],
                  data={quantity: raw[quantity] for quantity in characterise.QUANTITIES})
    if sweep.device not in characterise.DEVICES:
        raise ModelError(f"{path}: device '{sweep.device}' is not one of {', '.join(characterise.DEVICES)}")
    shape = (len(sweep.w_um), len(sweep.vgs))
    for name, values in [("l_um", sweep.l_um), ("kind", sweep.kind)]:
        if values.shape != shape[:1]:
            raise ModelError(f"{path}: {name} has shape {values.shape}, not {shape[:1]}")
    for name, values in [("vds", sweep.vds), ("vsb", sweep.vsb)]:
        if values.shape != shape[1:]:
            raise ModelError(f"{path}: {name} has shape {values.shape}, not {shape[1:]}")
    for quantity, values in sweep.data.items():
        if values.shape != shape:
            raise ModelError(f"{path}: {quantity} has shape {values.shape}, not {shape}")
        bad = np.argwhere(~np.isfinite(values))
        if bad.size:
            size, index = bad[0]
            raise ModelError(f"{path}: {quantity} is not finite at {sweep.point(size, index)}")
    zero = np.flatnonzero(sweep.vds <= 0.0)
    if zero.size:
        raise ModelError(f"{path}: VDS = 0 point at {sweep.point(0, zero[0])}; n and IS are "
                         f"undefined there")
    return sweep


def targets(sweep):
    """VT, n and log IS at every point, refused where one is not finite."""
    vt = sweep.data["vth"]
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        n = 1.0 + sweep.data["gmbs"] / sweep.data["gm"]
        specific = acm.specific_current(sweep.data["id"], sweep.vgs, sweep.vds, vt, n, sweep.temp_c)
        log_is = np.log(specific)
    found = {"vt": vt, "n": n, "log_is": log_is}
    for name, values in found.items():
        bad = np.argwhere(~np.isfinite(values))
        if bad.size:
            size, index = bad[0]
            raise ModelError(f"{sweep.path}: target {name} is not finite at {sweep.point(size, index)}")
    return found


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def box(sweep):
    """Lower and upper ends of (log W, log L, VGS, VDS, VSB) over the sweep's lattice."""
    lattice = sweep.kind == "lattice"
    w, l = sweep.w_um[lattice], sweep.l_um[lattice]
    low = np.array([np.log(w.min()), np.log(l.min()), VGS_SPAN[0], VDS_SPAN[0], VSB_SPAN[0]])
    high = np.array([np.log(w.max()), np.log(l.max()), VGS_SPAN[1], VDS_SPAN[1], VSB_SPAN[1]])
    return low, high


def scaled(w_um, l_um, vgs, vds, vsb, low, high):
    columns = np.broadcast_arrays(np.log(w_um), np.log(l_um), vgs, vds, vsb)
    return (np.column_stack([np.ravel(c) for c in columns]) - low) / (high - low)


def points(sweep, sizes, low, high):
    """Scaled inputs of every bias point of the sizes `sizes`, size by size."""
    return np.concatenate([scaled(sweep.w_um[s], sweep.l_um[s], sweep.vgs, sweep.vds, sweep.vsb,
                                  low, high) for s in sizes])


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

@dataclass
class DeviceModel:
    """Three conditioned processes of one device, corner and temperature."""
    device:     str
    corner:     str
    temp_c:     int
    low:        np.ndarray
    high:       np.ndarray
    posteriors: dict

    def predict(self, w_um, l_um, vgs, vds, vsb):
        x = scaled(w_um, l_um, vgs, vds, vsb, self.low, self.high)
        return {name: posterior.predict(x) for name, posterior in self.posteriors.items()}

    def evaluate(self, w_um, l_um, vgs, vds, vsb):
        """The three outputs and the drain current rebuilt from them, from one prediction."""
        found = self.predict(w_um, l_um, vgs, vds, vsb)
        shape = np.broadcast(np.asarray(vgs), np.asarray(vds)).shape
        vgs, vds = (np.ravel(np.broadcast_to(v, shape)) for v in (vgs, vds))
        found["id"] = acm.drain_current(np.exp(found["log_is"]), vgs, vds, found["vt"], found["n"], self.temp_c)
        return found

    def drain_current(self, w_um, l_um, vgs, vds, vsb):
        return self.evaluate(w_um, l_um, vgs, vds, vsb)["id"]

    def save(self, path):
        save_posteriors(path, self)


def save_posteriors(path, model):
    """A model's condition, input scaling and posteriors as one npz file."""
    arrays = {"device": model.device, "corner": model.corner, "temp_c": model.temp_c,
              "low": model.low, "high": model.high}
    for name, posterior in model.posteriors.items():
        arrays.update(gp.posterior_arrays(name, posterior))
    np.savez(path, **arrays)


def model_keys(outputs):
    return ("device", "corner", "temp_c", "low", "high",
            *(f"{name}_{part}" for name in outputs for part in gp.PARTS))


MODEL_KEYS = model_keys(OUTPUTS)


def load_model(path):
    raw = npz.open_npz(path, MODEL_KEYS, ModelError)
    posteriors = {}
    for name in OUTPUTS:
        x, alpha, theta = raw[f"{name}_x"], raw[f"{name}_alpha"], raw[f"{name}_theta"]
        if x.ndim != 2 or x.shape[1] != 5 or alpha.shape != (len(x),) or theta.shape != (7,):
            raise ModelError(f"{path}: {name} arrays have shapes {x.shape}, {alpha.shape}, {theta.shape}")
        try:
            posteriors[name] = gp.posterior_from_arrays(raw, name)
        except gp.GaussianProcessError as error:
            raise ModelError(f"{path}: {error}") from None
    return DeviceModel(device=str(raw["device"]), corner=str(raw["corner"]), temp_c=int(raw["temp_c"]),
                       low=raw["low"], high=raw["high"], posteriors=posteriors)


def model_path(folder, device, corner, temp_c):
    return Path(folder) / f"{device}_{corner}_{temp_c}.npz"


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def active_set(sweep, count=ACTIVE_POINTS, seed=ACTIVE_SEED, lengths=None):
    """Lattice size, bias index and scaled inputs of each active point, and the scaling box.

    With `lengths`, distances are taken in units of those kernel lengths."""
    low, high = box(sweep)
    lattice = np.flatnonzero(sweep.kind == "lattice")
    candidates = points(sweep, lattice, low, high)
    if lengths is not None:
        candidates = candidates / lengths
    chosen = gp.maxmin_subset(candidates, count, seed)
    sizes, indices = lattice[chosen // len(sweep.vgs)], chosen % len(sweep.vgs)
    x = scaled(sweep.w_um[sizes], sweep.l_um[sizes], sweep.vgs[indices], sweep.vds[indices],
               sweep.vsb[indices], low, high)
    return sizes, indices, x, low, high


def _same_lattice(sweep, reference):
    if (sweep.device != reference.device or sweep.w_um.shape != reference.w_um.shape
            or not np.allclose(sweep.w_um, reference.w_um) or not np.allclose(sweep.l_um, reference.l_um)
            or not np.array_equal(sweep.kind, reference.kind)
            or not np.allclose(sweep.vgs, reference.vgs) or not np.allclose(sweep.vds, reference.vds)
            or not np.allclose(sweep.vsb, reference.vsb)):
        raise ModelError(f"{sweep.path}: sizes or biases differ from {reference.path}")


def fit_device(char_dir, out_dir, device, count=ACTIVE_POINTS, seed=ACTIVE_SEED,
               conditions=None, log=print):
    """Fit at the reference condition, then condition the other sweeps on its hyperparameters."""
    conditions = conditions or [(c, t) for c in characterise.CORNERS for t in characterise.TEMPS_C]
    reference = load_sweep(model_path(char_dir, device, *REFERENCE))
    sizes, indices, x, low, high = active_set(reference, count, seed)

    begin = time.perf_counter()
    reference_targets = targets(reference)
    hypers = {name: gp.fit_hyper(x, reference_targets[name][sizes, indices]) for name in OUTPUTS}
    log(f"fit: {device} hyperparameters at {REFERENCE[0]}, {REFERENCE[1]} C from {count} points "
        f"in {time.perf_counter() - begin:.1f} s")

    Path(out_dir).mkdir(parents=True, exist_ok=True)
    written = []
    for corner, temp_c in conditions:
        if (corner, temp_c) == REFERENCE:
            found = reference_targets
        else:
            sweep = load_sweep(model_path(char_dir, device, corner, temp_c))
            _same_lattice(sweep, reference)
            found = targets(sweep)
        posteriors = {name: gp.condition(x, found[name][sizes, indices], hypers[name]) for name in OUTPUTS}
        model = DeviceModel(device, corner, temp_c, low, high, posteriors)
        path = model_path(out_dir, device, corner, temp_c)
        model.save(path)
        written.append(path)
    return written


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Gaussian-process models of the device sweeps")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--out", default="build/models")
    parser.add_argument("--active", type=int, default=ACTIVE_POINTS)
    parser.add_argument("--devices", nargs="+", default=list(characterise.DEVICES))
    args = parser.parse_args(argv)

    begin = time.perf_counter()
    try:
        written = [path for device in args.devices
                   for path in fit_device(args.char, args.out, device, args.active)]
    except (ModelError, gp.GaussianProcessError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(f"fit: {len(written)} models in {time.perf_counter() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
