#!/usr/bin/env python3
# ==============================================================================
# ncurve_post.py
# SVNM, SINM, WTV and WTI from the N-curve
# ==============================================================================

import os
import sys
from pathlib import Path

from redportsizer import ncurve


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("ncurve_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        voltage, current = ncurve.read_curve(Path(folder) / "ncurve.dat")
        found = ncurve.margins(voltage, current)
    except ncurve.NCurveError as error:
        print(f"ncurve_post.py: {error}", file=sys.stderr)
        return 1
    for line in ncurve.lines(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
