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


def _lobes(pairs):
    found = {"q_low": [], "q_high": []}
    for pair in pairs:
        lobes = None if pair is None else snm.lobes(*pair)
        found["q_low"].append(np.nan if lobes is None else 1e3 * lobes.q_low)
        found["q_high"].append(np.nan if lobes is None else 1e3 * lobes.q_high)
    return {name: np.array(values) for name, values in found.items()}


def read_lobes(model, vdd):
    """Both read SNM lobes (mV) per sizing, NaN where a curve is unsettled."""
    return _lobes(cell.butterfly(model, vdd, vdd))


def write_cases(model, vdd):
    """Write trip (mV) of each port and side per sizing, NaN where the case does not write."""
    trip = cell.write_trip(model, vdd)
    return {name: np.where(trip.wrote[name], values, np.nan) for name, values in trip.cases.items()}


FIGURES = ("read_snm", "write_trip")

# The cell is the same under an exchange of its halves (Q with QB) and of its
# ports (A with B), and so is each device's sigma VT. The read SNM lobes swap
# with the halves, so a Q-half device moves one lobe as its QB-half twin moves
# the other, and every write case sees the eight devices as case a_q sees
# their images. Both lobes therefore share one sigma from the Q-half shifts
# alone, and every write case has the sigma of case a_q.
Q_HALF  = tuple(device for device in cell.DEVICES if device.endswith("_q"))
QB_HALF = tuple(device for device in cell.DEVICES if device not in Q_HALF)


def _shifted_copies(base, steps, devices):
    """The base cell once per device and sign (device by device, plus before minus), each copy
    with that device alone shifted by its sigma VT."""
    count = base.count
    shifts = {}
    for place, device in enumerate(devices):
        values = np.zeros((len(devices), 2, count))
        values[place, 0], values[place, 1] = steps[device], -steps[device]
        shifts[device] = values.ravel()
    return base.copies(2 * len(devices)).shifted(shifts)


def _read_spread(base, steps, vdd):
    count = base.count
    q_curves = cell.half_curves(base, vdd, vdd, "q")
    nominal = _lobes(cell.pair_curves(q_curves, q_curves))
    moved = cell.half_curves(_shifted_copies(base, steps, Q_HALF), vdd, vdd, "q")
    squares = np.zeros(count)
    for place in range(len(Q_HALF)):
        up, down = (_lobes(cell.pair_curves(q_curves, moved[(2 * place + sign) * count:
                                                         (2 * place + sign + 1) * count]))
                    for sign in (0, 1))
        for lobe in nominal:
            squares += ((up[lobe] - down[lobe]) / 2.0) ** 2
    sigma = np.sqrt(squares)
    return Spread(nominal, {lobe: sigma for lobe in nominal})


def _write_case(model, vdd, low=None):
    """Write trip (mV) of case a_q per sizing, NaN where it does not write, and the walk's other node."""
    high, bitline, low, _ = cell.write_walk(model, vdd, "a", "q", low=low)
    trips, wrote = cell.trip_of(high, bitline, low)
    return np.where(wrote, 1e3 * trips, np.nan), low


def _write_spread(base, steps, vdd):
    # a shift in the written (Q) half leaves the other node of the walk as it is
    count = base.count
    nominal, low = _write_case(base, vdd)
    kept = np.tile(np.ravel(low), 2 * len(Q_HALF))
    written, _ = _write_case(_shifted_copies(base, steps, Q_HALF), vdd, kept)
    other, _ = _write_case(_shifted_copies(base, steps, QB_HALF), vdd)
    squares = np.zeros(count)
    for moved, devices in ((written, Q_HALF), (other, QB_HALF)):
        for place in range(len(devices)):
            up = moved[2 * place * count:(2 * place + 1) * count]
            down = moved[(2 * place + 1) * count:(2 * place + 2) * count]
            squares += ((up - down) / 2.0) ** 2
    sigma = np.sqrt(squares)
    cases = [f"{port}_{side}" for port in cell.PORTS for side in cell.HALVES]
    return Spread({case: nominal for case in cases}, {case: sigma for case in cases})


def spread(cache, mismatch, sizes, figure, vdd, corner=CORNER, temp_c=TEMP_C):
    """Mean and sigma of `figure` per case by central differences, each device shifted by its own sigma VT.

    The differences are taken over plus and minus one sigma, so a figure that
    bends inside that span is carried as its chord."""
    if figure not in FIGURES:
        raise SpreadError(f"figure '{figure}' is not one of {', '.join(FIGURES)}")
    sizes = np.atleast_2d(np.asarray(sizes, dtype=float))
    steps = sigmas_vt(mismatch, sizes)
    base = cell.Cell.build(cache, sizes, corner, temp_c)
    if figure == "read_snm":
        return _read_spread(base, steps, vdd)
    return _write_spread(base, steps, vdd)


# ------------------------------------------------------------------------------
# Sampled spread
# ------------------------------------------------------------------------------

SAMPLED = 1024
CHUNK   = 128


@dataclass(frozen=True)
class Sampled:
    """Mean, sample sigma (n - 1) and sigma/mean of a figure over VT draws, with the draws that gave none."""
    mean:   float
    sigma:  float
    ratio:  float
    count:  int
    failed: int


def sampled(cache, mismatch, sizes, figure, vdd, count=SAMPLED, seed=1, corner=CORNER, temp_c=TEMP_C):
    """sigma/mean of `figure` of one sizing over `count` scrambled Sobol draws of the eight VT shifts.

    A draw that does not write reads 0 mV of write trip, and one that does not
    settle is counted in `failed` and left out."""
    from scipy.stats import norm, qmc

    if figure not in FIGURES:
        raise SpreadError(f"figure '{figure}' is not one of {', '.join(FIGURES)}")
    sizes = np.atleast_2d(np.asarray(sizes, dtype=float))
    if len(sizes) != 1:
        raise SpreadError(f"a sampled spread is of one sizing, not {len(sizes)}")
    steps = sigmas_vt(mismatch, sizes)
    draws = norm.ppf(np.clip(qmc.Sobol(len(cell.DEVICES), scramble=True, seed=seed).random(count),
                             1e-12, 1 - 1e-12))
    values = []
    for start in range(0, count, CHUNK):
        part = draws[start:start + CHUNK]
        shifts = {device: part[:, place] * steps[device][0] for place, device in enumerate(cell.DEVICES)}
        model = cell.Cell.build(cache, np.repeat(sizes, len(part), axis=0), corner, temp_c, shifts)
        found = cell.read_snm(model, vdd) if figure == "read_snm" else cell.write_trip(model, vdd).trip_mv
        values.append(found)
    values = np.concatenate(values)
    kept = values[np.isfinite(values)]
    if len(kept) < 2:
        raise SpreadError(f"{len(kept)} of {count} draws settled, too few for a sigma")
    mean, sigma = float(np.mean(kept)), float(np.std(kept, ddof=1))
    return Sampled(mean, sigma, sigma / mean if mean > 0 else float("nan"), count, count - len(kept))
