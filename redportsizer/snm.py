# ==============================================================================
# snm.py
# Static noise margin of a butterfly, Seevinck rotation
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS = 10
GAP_FLOOR  = 1e-6
ROOT_HALF  = 1.0 / math.sqrt(2.0)


class CurveError(ValueError):
    """A curve file or curve that can't be used, with its file and line in the message."""


@dataclass(frozen=True)
class Lobes:
    """Side of the largest square in each lobe, in volts."""
    q_low:  float
    q_high: float

    @property
    def smaller(self):
        return min(self.q_low, self.q_high)


# ------------------------------------------------------------------------------
# Curve files
# ------------------------------------------------------------------------------

def read_curve(path, forced, response):
    """Columns `forced` and `response` of a curve file that ngspice's wrdata wrote with vector names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: can't be read ({error.strerror})") from None
    if not text.strip():
        raise CurveError(f"{path}: is empty")
    lines = text.splitlines()

    names = lines[0].split()
    for name in (forced, response):
        if name not in names:
            raise CurveError(f"{path}:1: no column '{name}' in header {lines[0].strip()!r}")
    columns = (names.index(forced), names.index(response))

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise CurveError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append([values[column] for column in columns])

    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, a butterfly needs at least {MIN_POINTS}")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise CurveError(f"{path}:{number}: forced {forced} does not rise ({data[number - 3, 0]} then {data[number - 2, 0]})")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def _rotated(x, y, name):
    """A curve in the rotated frame, u along x - y, v along x + y, sorted by u."""
    u = (np.asarray(x, float) - np.asarray(y, float)) * ROOT_HALF
    v = (np.asarray(x, float) + np.asarray(y, float)) * ROOT_HALF
    steps = np.diff(u)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CurveError(f"curve {name} folds back along the rotated axis, so it is no inverter curve")
    order = np.argsort(u)
    return u[order], v[order]


def lobes(forced_q, qb, forced_qb, q):
    """Both lobes of a butterfly from QB against forced Q and Q against forced QB.

    The lobe of each stable state ends at the saddle nearest to it, so a third
    stable point between the two (read curves with a gain under one, as at sf
    and -40 C) does not shrink the margin of either state. A pair of curves with
    no saddle (one stable state) has no lobes, and both are returned as zero."""
    for name, values in (("forced Q", forced_q), ("QB", qb), ("forced QB", forced_qb), ("Q", q)):
        if len(values) < MIN_POINTS or not np.all(np.isfinite(values)):
            raise CurveError(f"curve {name} needs at least {MIN_POINTS} finite points")
    u1, v1 = _rotated(forced_q, qb, "QB(Q)")
    u2, v2 = _rotated(q, forced_qb, "Q(QB)")

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if low >= high:
        raise CurveError("the two curves share no span along the rotated axis")
    u = np.union1d(u1, u2)
    u = u[(u >= low) & (u <= high)]

    # distance along the 45-degree diagonal, positive where Q is low
    gap = np.interp(u, u1, v1) - np.interp(u, u2, v2)

    # Gaps under the solver's noise carry no sign, so curves that meet at a
    # rail (hold at full supply) add no crossing there.
    gap[np.abs(gap) < GAP_FLOOR] = 0.0

    # saddles: the gap turns from positive to negative
    signed = np.flatnonzero(gap)
    saddles = [(left, right) for left, right in zip(signed[:-1], signed[1:]) if gap[left] > 0 > gap[right]]
    if not saddles:
        return Lobes(0.0, 0.0)

    left = saddles[0][0]
    start = left
    while start > 0 and gap[start - 1] >= 0:
        start -= 1
    right = saddles[-1][1]
    stop = right
    while stop < len(gap) - 1 and gap[stop + 1] <= 0:
        stop += 1
    return Lobes(float(gap[start:left + 1].max() * ROOT_HALF),
                 float(-gap[right:stop + 1].min() * ROOT_HALF))


def snm(forced_q, qb, forced_qb, q):
    """Static noise margin in volts, the smaller lobe; zero when the curves cross once."""
    return lobes(forced_q, qb, forced_qb, q).smaller
