#!/usr/bin/env python3
# ==============================================================================
# retention_post.py
# Data retention voltage from the stepped hold curves
# ==============================================================================

import os
import re
import sys
from pathlib import Path

from redportsizer import snm

FORCED_Q  = "v(xdut.q)"
FORCED_QB = "v(xdut.qb)"
STEP_FILE = re.compile(r"^hold_q_(\d+)\.dat$")


def steps(folder):
    """The step indices that retention.sp wrote, checked to run from 0 without a gap."""
    found = sorted(int(match.group(1)) for match in map(STEP_FILE.match, os.listdir(folder)) if match)
    if not found:
        raise snm.CurveError(f"{folder}: holds no hold_q_N.dat")
    if found != list(range(len(found))):
        missing = sorted(set(range(found[-1] + 1)) - set(found))
        raise snm.CurveError(f"{folder}: hold_q_{missing[0]}.dat is missing")
    return found


def holds(folder, index):
    """Supply of a step and whether its hold curves cross three times (both lobes open)."""
    forced_q, qb = snm.read_curve(folder / f"hold_q_{index}.dat", FORCED_Q, FORCED_QB)
    forced_qb, q = snm.read_curve(folder / f"hold_qb_{index}.dat", FORCED_QB, FORCED_Q)
    return forced_q[-1], snm.lobes(forced_q, qb, forced_qb, q).smaller > 0


def retention(folder):
    """Lowest supply (V) of the unbroken run of three-crossing steps from the top, and
    whether the scan reached its last step still holding."""
    last = None
    for index in steps(folder):
        supply, held = holds(folder, index)
        if not held:
            if last is None:
                raise snm.CurveError(f"{folder / f'hold_q_{index}.dat'}: the hold curves cross once at "
                                     f"{supply:.3f} V, the top of the scan")
            return last, False
        last = supply
    return last, True


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("retention_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        supply, floor = retention(Path(folder))
    except snm.CurveError as error:
        print(f"retention_post.py: {error}", file=sys.stderr)
        return 1
    if floor:
        print(f"retention_post.py: the hold curves still cross three times at {supply:.3f} V, the "
              f"last step of the scan", file=sys.stderr)
    print(f"drv_mv = {supply * 1e3:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
