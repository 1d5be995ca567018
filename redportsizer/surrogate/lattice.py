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
    shape = values.shape
    flat_gate = values.reshape(*shape[:-3], shape[-3], shape[-2] * shape[-1])
    along_gate = np.matmul(gate, flat_gate).reshape(shape)
    along_drain = np.matmul(drain, values)
    along_both = np.matmul(drain, along_gate)
    return np.stack([values, along_gate, along_drain, along_both], axis=-5)


def flat_table(values, axes=AXES):
    """The coefficients of one lattice as rows of (term, output) over its points, VSB fastest.

    The points come last so that every step of an interpolation runs over one
    long row of points."""
    table = coefficients(values, axes)
    return np.ascontiguousarray(table.reshape(12, -1))


def corner_steps(drains, bodies):
    """Point steps from the lower corner of a lattice cell to its eight corners, VGS end slowest."""
    return np.array([(p * drains + q) * bodies + r for p in (0, 1) for q in (0, 1) for r in (0, 1)])


# ------------------------------------------------------------------------------
# Lattice of one or more device sizes
# ------------------------------------------------------------------------------

@dataclass
class Lattice:
    """VT, n and log IS of a device on the bias lattice, for one size or a stack of sizes.

    `values` has shape (3, VGS, VDS, VSB) for one size. A stack keeps only the
    coefficient rows of its sizes side by side, and its entries pair with the
    biases they are evaluated at."""
    device: str
    temp_c: int
    values: np.ndarray
    axes:   tuple = AXES

    def __post_init__(self):
        self.shape = self.values.shape[-3:]
        self.count = None
        self.temps = None
        self.flat = flat_table(self.values, self.axes)

    def parameters(self, vgs, vds, vsb, members=None):
        """VT, n and log IS at the biases, and their slopes in VGS, VDS and VSB.

        Returns (values, slopes): values has shape (3, count) and slopes shape
        (3, 3, count), the first index the output, the second the bias. On a
        stack, `members` names the lattice of each bias; without it the stack
        pairs with the biases one to one."""
        shape = np.broadcast(np.asarray(vgs), np.asarray(vds), np.asarray(vsb)).shape
        vgs, vds, vsb = (np.ravel(np.broadcast_to(v, shape)) for v in (vgs, vds, vsb))
        count = len(vgs)
        gate, drain, body = (axis.place(v) for axis, v in zip(self.axes, (vgs, vds, vsb)))
        stacked = self.count is not None
        if members is not None:
            if not stacked:
                raise LatticeError("members name lattices of a stack, and this lattice is one size")
            rows = np.ravel(np.broadcast_to(np.asarray(members, dtype=int), shape))
            if rows.size and (rows.min() < 0 or rows.max() >= self.count):
                raise LatticeError(f"a member index is outside the stack of {self.count} lattices")
        elif stacked:
            if self.count != count:
                raise LatticeError(f"a stack of {self.count} lattices can't pair with {count} biases")
            rows = np.arange(count)
        else:
            rows = None

        # the eight corners of each point's lattice cell in one gather: (term, output, VGS end, VDS end,
        # VSB end, point); np.take, because indexing by an array of positions is many times slower here
        gates, drains, bodies = self.shape
        base = (gate.index * drains + drain.index) * bodies + body.index
        if rows is not None:
            base = base + rows * (gates * drains * bodies)
        at = (corner_steps(drains, bodies)[:, None] + base[None, :]).ravel()
        corners = np.take(self.flat, at, axis=1).reshape(4, 3, 2, 2, 2, count)

        # along VSB (linear), then VDS, then VGS
        def along_body(weights):
            return weights[0] * corners[:, :, :, :, 0] + weights[1] * corners[:, :, :, :, 1]

        def along_drain(held, value, bend):
            # the terms that pair with the VGS knot value, and those that pair with the VGS bend
            knot = (value[0] * held[0, :, :, 0] + bend[0] * held[2, :, :, 0]
                    + value[1] * held[0, :, :, 1] + bend[1] * held[2, :, :, 1])
            curved = (value[0] * held[1, :, :, 0] + bend[0] * held[3, :, :, 0]
                      + value[1] * held[1, :, :, 1] + bend[1] * held[3, :, :, 1])
            return knot, curved

        def along_gate(knot, curved, value, bend):
            return value[0] * knot[:, 0] + bend[0] * curved[:, 0] + value[1] * knot[:, 1] + bend[1] * curved[:, 1]

        held = along_body(body.value)
        knot, curved = along_drain(held, drain.value, drain.bend)
        values = along_gate(knot, curved, gate.value, gate.bend)
        slopes = np.empty((3, 3, count))
        slopes[:, 0] = along_gate(knot, curved, gate.slope, gate.bend_slope)
        slopes[:, 1] = along_gate(*along_drain(held, drain.slope, drain.bend_slope), gate.value, gate.bend)
        slopes[:, 2] = along_gate(*along_drain(along_body(body.slope), drain.value, drain.bend),
                                  gate.value, gate.bend)
        return values, slopes

    @classmethod
    def stack(cls, lattices):
        """One lattice per bias, for a population of sizes of one device, at one temperature or at each
        lattice's own; `temps` then holds each member's."""
        first = lattices[0]
        for lattice in lattices[1:]:
            if lattice.device != first.device:
                raise LatticeError(f"can't stack a {lattice.device} at {lattice.temp_c} C with a "
                                   f"{first.device} at {first.temp_c} C")
            if lattice.axes is not first.axes:
                raise LatticeError("can't stack lattices on different bias points")
        temps = np.array([lattice.temp_c for lattice in lattices])
        stacked = cls.__new__(cls)
        stacked.device, stacked.axes = first.device, first.axes
        stacked.temp_c, stacked.temps = (first.temp_c, None) if np.all(temps == first.temp_c) else (None, temps)
        stacked.values, stacked.shape, stacked.count = None, first.shape, len(lattices)

        # the coefficients act along the bias axes alone, so each lattice's own rows stack as they are
        stacked.flat = np.concatenate([lattice.flat for lattice in lattices], axis=1)
        return stacked


def build(model, w_um, l_um):
    """The lattice of one size from one prediction of the model on the lattice's axes."""
    found = model.grid(w_um, l_um, VGS_POINTS, VDS_POINTS, VSB_POINTS)
    return Lattice(model.device, model.temp_c, np.stack([found[name] for name in OUTPUTS]))


# ------------------------------------------------------------------------------
# Cache by device, size and condition
# ------------------------------------------------------------------------------

# glibc's mallopt parameters, and the bounds set here
M_TRIM_THRESHOLD = -1
M_TOP_PAD        = -2
M_MMAP_THRESHOLD = -3
MMAP_FLOOR       = 32 << 20
TRIM_FLOOR       = 1 << 30
TOP_PAD          = 64 << 20


def keep_freed_memory():
    """Keep freed blocks in the process rather than return them to the kernel; True where glibc took it.

    glibc maps every block over 128 kB afresh and unmaps it when freed, and
    most temporaries of an evaluation are of that size, so each of their pages
    faulted again on its next use. That took two thirds of the time of a
    lattice evaluation on this machine."""
    import ctypes
    import ctypes.util
    name = ctypes.util.find_library("c")
    try:
        libc = ctypes.CDLL(name)
        settings = ((M_MMAP_THRESHOLD, MMAP_FLOOR), (M_TRIM_THRESHOLD, TRIM_FLOOR), (M_TOP_PAD, TOP_PAD))
        return all(libc.mallopt(option, value) == 1 for option, value in settings)
    except (OSError, AttributeError, TypeError):
        return False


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
        keep_freed_memory()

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
