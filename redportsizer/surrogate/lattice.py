# ==============================================================================
# lattice.py
# Bias lattices of the device models, cached by size
# ==============================================================================

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import bounds as bounds_file
from redportsizer import characterise
from redportsizer.surrogate import devices, gidl, size_gp

# ------------------------------------------------------------------------------
# Lattice points
# ------------------------------------------------------------------------------

# the bias grid of the sweeps, on which the size models are fitted
VGS_POINTS, VDS_POINTS, VSB_POINTS = size_gp.AXES
OUTPUTS     = devices.OUTPUTS
SIZE_DIGITS = 3


class LatticeError(ValueError):
    """A size or model that can't be put on a lattice, named in the message."""


# ------------------------------------------------------------------------------
# Interpolation along one axis
# ------------------------------------------------------------------------------

@dataclass
class Place:
    """Interval index of each point, and the weights of its two ends and their slopes.

    `value` and `slope` weigh the knot values at the two ends; `bend` and
    `bend_slope` weigh the second derivatives there (zero on a linear axis)."""
    index:      np.ndarray
    value:      np.ndarray
    slope:      np.ndarray
    bend:       np.ndarray
    bend_slope: np.ndarray


def _locate(knots, x):
    x = np.ravel(np.asarray(x, dtype=float))
    held = np.clip(x, knots[0], knots[-1])
    inside = (x >= knots[0]) & (x <= knots[-1])
    index = np.clip(np.searchsorted(knots, held, side="right") - 1, 0, len(knots) - 2)
    step = knots[index + 1] - knots[index]
    low = (knots[index + 1] - held) / step
    return index, step, low, 1.0 - low, inside


class CubicAxis:
    """Natural cubic spline on fixed knots; held flat outside them."""

    def __init__(self, knots):
        self.knots = np.asarray(knots, dtype=float)
        count = len(self.knots)
        step = np.diff(self.knots)
        system = np.zeros((count - 2, count - 2))
        right = np.zeros((count - 2, count))
        for row in range(count - 2):
            before, after = step[row], step[row + 1]
            system[row, row] = 2.0 * (before + after)
            if row > 0:
                system[row, row - 1] = before
            if row < count - 3:
                system[row, row + 1] = after
            right[row, row] = 6.0 / before
            right[row, row + 1] = -6.0 / before - 6.0 / after
            right[row, row + 2] = 6.0 / after
        # second derivatives from knot values, zero at both ends
        self.curvature = np.zeros((count, count))
        self.curvature[1:-1] = np.linalg.solve(system, right)

    def place(self, x):
        index, step, low, high, inside = _locate(self.knots, x)
        value = np.stack([low, high])
        slope = np.stack([-1.0 / step, 1.0 / step]) * inside
        bend = np.stack([low ** 3 - low, high ** 3 - high]) * step ** 2 / 6.0
        bend_slope = np.stack([-(3.0 * low ** 2 - 1.0), 3.0 * high ** 2 - 1.0]) * step / 6.0 * inside
        return Place(index, value, slope, bend, bend_slope)


class LinearAxis:
    """Piecewise-linear interpolation on fixed knots; held flat outside them."""

    def __init__(self, knots):
        self.knots = np.asarray(knots, dtype=float)
        self.curvature = np.zeros((len(self.knots), len(self.knots)))

    def place(self, x):
        index, step, low, high, inside = _locate(self.knots, x)
        zero = np.zeros((2, len(index)))
        return Place(index, np.stack([low, high]), np.stack([-1.0 / step, 1.0 / step]) * inside, zero, zero)


AXES = (CubicAxis(VGS_POINTS), CubicAxis(VDS_POINTS), LinearAxis(VSB_POINTS))


def coefficients(values, axes=AXES):
    """Knot values, and second derivatives along VGS, along VDS and along both."""
    gate, drain = axes[0].curvature, axes[1].curvature
    along_gate = np.einsum("ai,...ijk->...ajk", gate, values)
    along_drain = np.einsum("bj,...ijk->...ibk", drain, values)
    along_both = np.einsum("bj,...ijk->...ibk", drain, along_gate)
    return np.stack([values, along_gate, along_drain, along_both], axis=-5)


# ------------------------------------------------------------------------------
# Lattice of one or more device sizes
# ------------------------------------------------------------------------------

@dataclass
class Lattice:
    """VT, n and log IS of a device on the bias lattice, for one size or a stack of sizes.

    `values` has shape (3, VGS, VDS, VSB) for one size, or (count, 3, VGS, VDS, VSB)
    for a stack whose entries pair with the biases they are evaluated at."""
    device: str
    temp_c: int
    values: np.ndarray
    axes:   tuple = AXES

    def __post_init__(self):
        self.table = coefficients(self.values, self.axes)

    def parameters(self, vgs, vds, vsb, members=None):
        """VT, n and log IS at the biases, and their slopes in VGS, VDS and VSB.

        Returns (values, slopes): values has shape (3, count) and slopes shape
        (3, 3, count), the first index the output, the second the bias. On a
        stack, `members` names the lattice of each bias; without it the stack
        pairs with the biases one to one."""
        shape = np.broadcast(np.asarray(vgs), np.asarray(vds), np.asarray(vsb)).shape
        vgs, vds, vsb = (np.ravel(np.broadcast_to(v, shape)) for v in (vgs, vds, vsb))
        gate, drain, body = (axis.place(v) for axis, v in zip(self.axes, (vgs, vds, vsb)))
        stacked = self.values.ndim == 5
        if members is not None:
            if not stacked:
                raise LatticeError("members name lattices of a stack, and this lattice is one size")
            rows = np.ravel(np.broadcast_to(np.asarray(members, dtype=int), shape))
            if rows.size and (rows.min() < 0 or rows.max() >= len(self.values)):
                raise LatticeError(f"a member index is outside the stack of {len(self.values)} lattices")
        elif stacked and len(self.values) != len(vgs):
            raise LatticeError(f"a stack of {len(self.values)} lattices can't pair with {len(vgs)} biases")
        else:
            rows = np.arange(len(vgs))

        values = np.zeros((3, len(vgs)))
        slopes = np.zeros((3, 3, len(vgs)))
        for p in (0, 1):
            for q in (0, 1):
                for r in (0, 1):
                    at = (gate.index + p, drain.index + q, body.index + r)
                    corner = (np.moveaxis(self.table[(rows, slice(None), slice(None)) + at], 0, -1)
                              if stacked else self.table[(slice(None), slice(None)) + at])
                    # corner: (knot, VGS bend, VDS bend, both) x output x point
                    def mix(g_value, g_bend, d_value, d_bend):
                        return (g_value * d_value * corner[0] + g_bend * d_value * corner[1]
                                + g_value * d_bend * corner[2] + g_bend * d_bend * corner[3])
                    plain = mix(gate.value[p], gate.bend[p], drain.value[q], drain.bend[q])
                    values += body.value[r] * plain
                    slopes[:, 0] += body.value[r] * mix(gate.slope[p], gate.bend_slope[p],
                                                        drain.value[q], drain.bend[q])
                    slopes[:, 1] += body.value[r] * mix(gate.value[p], gate.bend[p],
                                                        drain.slope[q], drain.bend_slope[q])
                    slopes[:, 2] += body.slope[r] * plain
        return values, slopes

    @classmethod
    def stack(cls, lattices):
        """One lattice per bias, for a population of sizes of one device and temperature."""
        first = lattices[0]
        for lattice in lattices[1:]:
            if (lattice.device, lattice.temp_c) != (first.device, first.temp_c):
                raise LatticeError(f"can't stack a {lattice.device} at {lattice.temp_c} C with a "
                                   f"{first.device} at {first.temp_c} C")
            if lattice.axes is not first.axes:
                raise LatticeError("can't stack lattices on different bias points")
        stacked = cls.__new__(cls)
        stacked.device, stacked.temp_c, stacked.axes = first.device, first.temp_c, first.axes
        stacked.values = np.stack([lattice.values for lattice in lattices])

        # the coefficients act along the bias axes alone, so each lattice's own table stacks as it is
        stacked.table = np.stack([lattice.table for lattice in lattices])
        return stacked


def build(model, w_um, l_um):
    """The lattice of one size from one prediction of the model on the lattice's axes."""
    found = model.grid(w_um, l_um, VGS_POINTS, VDS_POINTS, VSB_POINTS)
    return Lattice(model.device, model.temp_c, np.stack([found[name] for name in OUTPUTS]))


# ------------------------------------------------------------------------------
# Cache by device, size and condition
# ------------------------------------------------------------------------------

class Cache:
    """Lattices by (device, W, L, corner, temperature), with each size model loaded once.

    `seconds` counts the CPU time spent loading models and building lattices."""

    def __init__(self, model_dir, limits=None, most=None):
        if most is not None and most < 1:
            raise LatticeError(f"a cache bound of {most} lattices holds none")
        self.model_dir = Path(model_dir)
        self.limits = limits if limits is not None else bounds_file.load()
        self.most = most
        self.models = {}
        self.lattices = {}
        self.built = 0
        self.reused = 0
        self.dropped = 0
        self.seconds = 0.0

    def model(self, device, corner, temp_c):
        key = (device, corner, int(temp_c))
        if key not in self.models:
            path = size_gp.model_path(self.model_dir, *key)
            model = size_gp.load(path)
            if (model.device, model.corner, model.temp_c) != key:
                raise LatticeError(f"{path}: holds {model.device} {model.corner} {model.temp_c} C, "
                                   f"not {device} {corner} {temp_c} C")
            self.models[key] = model
        return self.models[key]

    def gidl(self, device, corner, temp_c):
        """The GIDL model of a device and condition, loaded once."""
        key = ("gidl", device, corner, int(temp_c))
        if key not in self.models:
            path = gidl.model_path(self.model_dir, device, corner, temp_c)
            model = gidl.load(path)
            if (model.device, model.corner, model.temp_c) != key[1:]:
                raise LatticeError(f"{path}: holds {model.device} {model.corner} {model.temp_c} C, "
                                   f"not {device} {corner} {temp_c} C")
            self.models[key] = model
        return self.models[key]

    def check_size(self, device, w_um, l_um):
        if device not in characterise.DEVICES:
            raise LatticeError(f"device '{device}' is not one of {', '.join(characterise.DEVICES)}")
        span = self.limits.model_range(characterise.DEVICES[device])
        for name, value, (lower, upper) in (("W", w_um, span.w), ("L", l_um, span.l)):
            if not lower - 1e-9 <= value <= upper + 1e-9:
                raise LatticeError(f"{device} {name} {value:g} um is outside {lower:g} to {upper:g} um "
                                   f"of {self.limits.path}")

    def lattice(self, device, w_um, l_um, corner, temp_c):
        w_um, l_um = round(float(w_um), SIZE_DIGITS), round(float(l_um), SIZE_DIGITS)
        key = (device, w_um, l_um, corner, int(temp_c))
        if key in self.lattices:
            self.reused += 1
            self.lattices[key] = self.lattices.pop(key)
            return self.lattices[key]
        self.check_size(device, w_um, l_um)
        begin = time.process_time()
        found = build(self.model(device, corner, temp_c), w_um, l_um)
        self.seconds += time.process_time() - begin
        self.built += 1

        # least recently used first out, so the cache never holds more than its bound
        if self.most is not None:
            while len(self.lattices) >= self.most:
                self.lattices.pop(next(iter(self.lattices)))
                self.dropped += 1
        self.lattices[key] = found
        return found
