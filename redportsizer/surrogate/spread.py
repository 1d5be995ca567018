# ==============================================================================
# spread.py
# Mean and sigma of cell figures from VT sensitivities
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from redportsizer import sizing, snm
from redportsizer.surrogate import cell

MISMATCH = "build/mismatch/coefficients.toml"
CORNER   = "tt"
TEMP_C   = 27

# device of each shifted instance and the sizing column pair that sizes it
ROLE_OF = {device: device.split("_")[0][:2] for device in cell.DEVICES}


class SpreadError(ValueError):
    """A spread that can't be computed, named in the message."""


@dataclass(frozen=True)
class Spread:
    """Nominal figure and sigma per case, each an array over the sizings; NaN where unsettled."""
    mean:  dict
    sigma: dict

    def ratio(self):
        """sigma/mean of the worst case per sizing, the figure of the sign-off's statistic rows.

        A case whose mean is zero or below, or NaN, gives NaN: such a cell has no spread to judge."""
        names = list(self.mean)
        means = np.vstack([self.mean[name] for name in names])
        sigmas = np.vstack([self.sigma[name] for name in names])
        with np.errstate(divide="ignore", invalid="ignore"):
            ratios = np.where(means > 0, sigmas / means, np.nan)
        worst = np.max(np.where(np.isnan(ratios), -np.inf, ratios), axis=0)
        return np.where(np.any(np.isnan(ratios), axis=0), np.nan, worst)


def sigmas_vt(model, sizes):
    """sigma VT (V) of every shifted device per sizing, from the fitted mismatch model."""
    found = {}
    for device in cell.DEVICES:
        role = ROLE_OF[device]
        column = sizing.DEVICES.index(role)
        widths, lengths = sizes[:, 2 * column], sizes[:, 2 * column + 1]
        found[device] = np.asarray(model.sigma_vt(cell.ROLE_DEVICE[role], widths, lengths), dtype=float)
    return found


def read_lobes(model, vdd):
    """Both read SNM lobes (mV) per sizing, NaN where a curve is unsettled."""
    found = {"q_low": [], "q_high": []}
    for pair in cell.butterfly(model, vdd, vdd):
        lobes = None if pair is None else snm.lobes(*pair)
        found["q_low"].append(np.nan if lobes is None else 1e3 * lobes.q_low)
        found["q_high"].append(np.nan if lobes is None else 1e3 * lobes.q_high)
    return {name: np.array(values) for name, values in found.items()}


def write_cases(model, vdd):
    """Write trip (mV) of each port and side per sizing, NaN where the case does not write."""
    trip = cell.write_trip(model, vdd)
    return {name: np.where(trip.wrote[name], values, np.nan) for name, values in trip.cases.items()}


FIGURES = {"read_snm": read_lobes, "write_trip": write_cases}


def spread(cache, mismatch, sizes, figure, vdd, corner=CORNER, temp_c=TEMP_C):
    """Mean and sigma of `figure` per case by central differences, each device shifted by its own sigma VT.

    The differences are taken over plus and minus one sigma, so a figure that
    bends inside that span is carried as its chord."""
    if figure not in FIGURES:
        raise SpreadError(f"figure '{figure}' is not one of {', '.join(FIGURES)}")
    sizes = np.atleast_2d(np.asarray(sizes, dtype=float))
    figure_of = FIGURES[figure]
    steps = sigmas_vt(mismatch, sizes)
    nominal = figure_of(cell.Cell.build(cache, sizes, corner, temp_c), vdd)

    squares = {name: np.zeros(len(sizes)) for name in nominal}
    for device in cell.DEVICES:
        up = figure_of(cell.Cell.build(cache, sizes, corner, temp_c, {device: steps[device]}), vdd)
        down = figure_of(cell.Cell.build(cache, sizes, corner, temp_c, {device: -steps[device]}), vdd)
        for name in nominal:
            squares[name] += ((up[name] - down[name]) / 2.0) ** 2
    return Spread(nominal, {name: np.sqrt(values) for name, values in squares.items()})
