#!/usr/bin/env python3
# ==============================================================================
# butterfly_post.py
# Read and hold SNM from the butterfly curves
# ==============================================================================

import os
import sys
from pathlib import Path

from redportsizer import snm

FORCED_Q  = "v(xdut.q)"
FORCED_QB = "v(xdut.qb)"


def curves(folder, mode):
    """QB against forced Q and Q against forced QB, each checked to swing rail to rail."""
    forced_q, qb = snm.read_curve(folder / f"{mode}_q.dat", FORCED_Q, FORCED_QB)
    forced_qb, q = snm.read_curve(folder / f"{mode}_qb.dat", FORCED_QB, FORCED_Q)

    # a forcing source that missed its node leaves the other node unmoved
    for name, forced, response in ((f"{mode}_q.dat", forced_q, qb), (f"{mode}_qb.dat", forced_qb, q)):
        half = forced[-1] / 2
        if not (response[0] > half > response[-1]):
            raise snm.CurveError(f"{folder / name}: the response runs from {response[0]:.3f} V "
                                 f"to {response[-1]:.3f} V, not across half the supply ({half:.3f} V)")
    return forced_q, qb, forced_qb, q


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("butterfly_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        read = snm.snm(*curves(Path(folder), "read"))
        hold = snm.snm(*curves(Path(folder), "hold"))
    except snm.CurveError as error:
        print(f"butterfly_post.py: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {read * 1e3:.2f}")
    print(f"hold_snm_mv = {hold * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
