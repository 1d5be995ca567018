# ==============================================================================
# ncurve.py
# N-curve margins of a cell in its read condition
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import snm

FORCED   = "v(xdut.q)"
CURRENT  = "i(vforceq)"
MIN_CROSSINGS = 3


class NCurveError(ValueError):
    """A curve file or curve that can't be used, with its file and line in the message."""


@dataclass(frozen=True)
class Margins:
    """Crossings and margins of an N-curve: V in volts, I in amperes.

    The current is the one injected into Q by the forcing source. It crosses
    zero upwards at the stable point A near 0 V and, last, upwards at the
    stable point B near the supply, and downwards at the metastable point M
    between them. Where the two halves' curves nearly meet about M, as with
    both wordlines on, it crosses there three times or more (a third stable
    point between two metastable ones, as at sf, -40 C); the margins then run
    from A to the first downward crossing and from the last one to B, each
    stable state's margin ending at the metastable point nearest to it, as the
    read SNM's lobes do (snm.lobes).
    SVNM is M - A and SINM the greatest current between them, the noise that
    upsets a read; WTV is B - M and WTI the magnitude of the least current
    between them, what a write must overcome (Grossar et al., Read stability
    and write-ability analysis of SRAM cells for nanometer technologies)."""
    points:      tuple
    svnm:        float
    sinm:        float
    wtv:         float
    wti:         float

    @property
    def stable_low(self):
        return self.points[0]

    @property
    def stable_high(self):
        return self.points[-1]


def read_curve(path):
    """Forced Q and the current injected into Q, from the bench's wrdata file."""
    try:
        forced, current = snm.read_curve(path, FORCED, CURRENT)
    except snm.CurveError as error:
        raise NCurveError(str(error)) from None
    # ngspice counts a source's current from its plus node through it, so what it injects is the negative
    return np.asarray(forced), -np.asarray(current)


def crossings(voltage, current):
    """Zero crossings of the current along the sweep, (V, +1 upwards or -1 downwards), interpolated."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.size < 2 or np.any(np.diff(voltage) <= 0):
        raise NCurveError("an N-curve needs a rising sweep of at least two points, one current each")
    found = []
    sign = np.sign(current)
    for k in range(len(current) - 1):
        if sign[k] == 0:
            continue
        following = next((j for j in range(k + 1, len(current)) if sign[j] != 0), None)
        if following is None or sign[following] == sign[k]:
            continue
        if following == k + 1:
            share = current[k] / (current[k] - current[k + 1])
            found.append((voltage[k] + share * (voltage[k + 1] - voltage[k]), int(sign[following])))
        else:
            found.append((float(np.mean(voltage[k + 1:following])), int(sign[following])))
    return found


def margins(voltage, current):
    """Margins of an N-curve that crosses zero upwards first and last, three times or more, or None
    where it crosses once (a cell with one stable state), which gives no margin."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    found = crossings(voltage, current)
    directions = [direction for _, direction in found]
    if len(found) < MIN_CROSSINGS or directions[0] != 1 or directions[-1] != 1:
        return None
    points = tuple(float(value) for value, _ in found)
    low, first, last, high = points[0], points[1], points[-2], points[-1]
    between_low = (voltage >= low) & (voltage <= first)
    between_high = (voltage >= last) & (voltage <= high)
    sinm = float(np.max(current[between_low])) if np.any(between_low) else 0.0
    wti = float(-np.min(current[between_high])) if np.any(between_high) else 0.0
    return Margins(points, first - low, sinm, high - last, wti)


def butterfly_points(forced_q, qb, forced_qb, q):
    """Q at each crossing of two butterfly curves (QB against forced Q, Q against forced QB), rising:
    the states that the N-curve's crossings must fall on."""
    order = np.argsort(forced_qb)
    mapped = np.interp(qb, np.asarray(forced_qb)[order], np.asarray(q)[order])
    gap = mapped - np.asarray(forced_q)
    return [value for value, _ in crossings(forced_q, gap)] if np.all(np.diff(forced_q) > 0) else []


def lines(found):
    """The figures that the bench prints, none for a curve with no margins."""
    if found is None:
        return []
    return [f"svnm_mv = {1e3 * found.svnm:.2f}", f"sinm_ua = {1e6 * found.sinm:.3f}",
            f"wtv_mv = {1e3 * found.wtv:.2f}", f"wti_ua = {1e6 * found.wti:.3f}"]
