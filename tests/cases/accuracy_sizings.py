#!/usr/bin/env python3
# ==============================================================================
# accuracy_sizings.py
# Draws the sizings of the surrogate's accuracy study
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from redportsizer import bounds, sizing_table  # noqa: E402

SEED  = 7
COUNT = 30

# 32 points keep the balance of a base-2 Sobol sequence; the first 30 are kept
BASE2 = 5


def draw(limits, seed=SEED, count=COUNT):
    """Scrambled Sobol sizings inside the bounds, snapped to the bounds grid."""
    return sizing_table.sobol(limits, seed, BASE2, count)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizings of the accuracy study")
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".csv")))
    args = parser.parse_args(argv)
    limits = bounds.load(args.bounds)
    rows = draw(limits)
    generator = Path(__file__).resolve().relative_to(ROOT)
    sizing_table.write(args.out, rows, f"{generator}, scrambled Sobol seed {SEED}, "
                                       f"{COUNT} sizings inside {Path(args.bounds).name}")
    print(f"accuracy_sizings: {len(rows)} sizings in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
