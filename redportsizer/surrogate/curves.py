# ==============================================================================
# curves.py
# Surrogate transfer curves against the butterfly bench
# ==============================================================================

import argparse
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from redportsizer import ngspice, sizing, snm  # noqa: E402
from redportsizer.surrogate import cell, lattice  # noqa: E402

ROOT      = Path(__file__).resolve().parents[2]
BENCH     = ROOT / "benches" / "butterfly.sp"
POST      = (sys.executable, str(ROOT / "benches" / "butterfly_post.py"))
FORCED_Q  = "v(xdut.q)"
FORCED_QB = "v(xdut.qb)"


def bench_curves(cell_sizing, corner, temp_c, vdd, folder):
    """The butterfly bench's read curves and its read SNM (mV) on the sizing's schematic netlist."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / "dp8t_cell.spice"
    netlist.write_text(ngspice.cell_netlist(cell_sizing))
    run = folder / "run"
    found = ngspice.run(BENCH, netlist, run, corner, temp_c, vdd, expect=("read_snm_mv",), post=POST)
    forced_q, qb = snm.read_curve(run / "read_q.dat", FORCED_Q, FORCED_QB)
    forced_qb, q = snm.read_curve(run / "read_qb.dat", FORCED_QB, FORCED_Q)
    return (forced_q, qb, forced_qb, q), found["read_snm_mv"]


def surrogate_curves(cache, cell_sizing, corner, temp_c, vdd):
    """The surrogate's read curves and its read SNM (mV)."""
    model = cell.Cell.build(cache, cell.population([cell_sizing]), corner, temp_c)
    (found,) = cell.butterfly(model, vdd, vdd)
    if found is None:
        raise cell.CellError(f"{corner}, {temp_c} C: a point of the surrogate's curves did not settle")
    return found, 1e3 * cell.snm_of([found])[0]


def plot(bench, surrogate, title, path):
    figure, axes = plt.subplots(figsize=(5.5, 5.5))
    forced_q, qb, forced_qb, q = bench
    axes.plot(forced_q, qb, color="tab:blue", label="ngspice, QB against forced Q")
    axes.plot(q, forced_qb, color="tab:orange", label="ngspice, forced QB against Q")
    forced_q, qb, forced_qb, q = surrogate
    axes.plot(forced_q, qb, "--", color="black", label="surrogate, QB against forced Q")
    axes.plot(q, forced_qb, ":", color="black", label="surrogate, forced QB against Q")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(title, fontsize=9)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Surrogate transfer curves against the butterfly bench")
    parser.add_argument("--sizing", default=str(sizing.DEFAULT_PATH))
    parser.add_argument("--models", default="build/size_models")
    parser.add_argument("--corner", default="sf")
    parser.add_argument("--temp", type=int, default=125)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--work", default="build/curves")
    parser.add_argument("--out", default="doc/accuracy_butterfly.png")
    args = parser.parse_args(argv)

    try:
        cell_sizing = sizing.load(args.sizing)
        bench, bench_snm = bench_curves(cell_sizing, args.corner, args.temp, args.vdd, args.work)
        surrogate, surrogate_snm = surrogate_curves(lattice.Cache(args.models), cell_sizing, args.corner,
                                                    args.temp, args.vdd)
    except (sizing.SizingError, ngspice.SimulationError, snm.CurveError, cell.CellError,
            lattice.LatticeError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    title = (f"Read butterfly of {Path(args.sizing).name} at {args.corner}, {args.temp} C, {args.vdd:g} V\n"
             f"read SNM {bench_snm:.1f} mV (ngspice), {surrogate_snm:.1f} mV (surrogate)")
    plot(bench, surrogate, title, args.out)
    print(f"curves: read SNM {bench_snm:.2f} mV in ngspice, {surrogate_snm:.2f} mV from the surrogate; "
          f"plot in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
