# ==============================================================================
# transistor_check.py
# ACM transistor against ngspice, lattice and cost
# ==============================================================================

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from redportsizer import bounds, characterise, ngspice, sizing, spot_check, views
from redportsizer.surrogate import accuracy, devices, lattice, size_gp, transistor

PENDING_ROW = accuracy.PENDING_ROW

# figure name, limit, heading
TARGETS = (("id_median",   0.03, "ID median"),
           ("id_p95",      0.10, "ID p95"),
           ("gmid_median", 0.05, "gm/ID median"))
LIMITS = {name: limit for name, limit, _ in TARGETS}

BENCH_BIASES        = 10000
BENCH_SEED          = 3
BENCH_REPEATS       = 20
BENCH_OPS           = 2000
BENCH_SIZE          = {"nfet": (0.6, 0.2), "pfet": (0.6, 0.2)}
BENCH_BIAS          = (0.9, 0.9, 0.3)
ANALYSIS            = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


class CheckError(ValueError):
    """Errors that can't be summarised, named in the message."""


# ------------------------------------------------------------------------------
# Accuracy against ngspice at random biases
# ------------------------------------------------------------------------------

def errors(cache, points):
    """Relative ID and gm/ID errors of the lattice model at every point of a points file."""
    id_error = np.empty(len(points.vgs))
    gmid_error = np.empty(len(points.vgs))
    sizes = sorted(set(zip(points.w_um.tolist(), points.l_um.tolist())))
    for w_um, l_um in sizes:
        mask = (points.w_um == w_um) & (points.l_um == l_um)
        model = cache.lattice(points.device, w_um, l_um, points.corner, points.temp_c)
        current, slopes = transistor.channel(model, points.vgs[mask], points.vds[mask], points.vsb[mask])
        measured = points.data["id"][mask]
        # a zero current gives a non-finite error, which the summary refuses
        with np.errstate(divide="ignore", invalid="ignore"):
            id_error[mask] = np.abs(current / measured - 1.0)
            gmid_error[mask] = np.abs((slopes[0] / current) / (points.data["gm"][mask] / measured) - 1.0)
    return id_error, gmid_error


def summarise(id_error, gmid_error):
    """The figures of TARGETS; an empty set or a non-finite error can't be summarised."""
    id_error, gmid_error = np.asarray(id_error), np.asarray(gmid_error)
    if id_error.size == 0 or id_error.shape != gmid_error.shape:
        raise CheckError(f"errors of shapes {id_error.shape} and {gmid_error.shape} can't be summarised")
    if not (np.all(np.isfinite(id_error)) and np.all(np.isfinite(gmid_error))):
        raise CheckError("an error is not finite")
    return {"id_median": float(np.median(id_error)), "id_p95": float(np.percentile(id_error, 95)),
            "gmid_median": float(np.median(gmid_error))}


def condition_row(cache, points):
    try:
        figures = summarise(*errors(cache, points))
    except CheckError as error:
        raise CheckError(f"{points.path}: {error}") from None
    return accuracy.Row(points.device, points.corner, points.temp_c, figures)


def misses(rows):
    """(figure, worst row, value, limit) of every target that its worst row misses."""
    found = []
    for name, limit, _ in TARGETS:
        row = accuracy.worst(rows, name)
        if row.figures[name] > limit:
            found.append((name, row, row.figures[name], limit))
    return found


def pending_verdict(found, grid_found, listed, pending="signoff/pending"):
    """A message when the pending list and the misses of both checks disagree, else None."""
    count = len(found) + len(grid_found)
    if count and not listed:
        return f"{count} targets missed and {pending} has no row {PENDING_ROW}"
    if not count and listed:
        return f"every target is met; drop {PENDING_ROW} from {pending}"
    return None


# ------------------------------------------------------------------------------
# Lattice at double spacing
# ------------------------------------------------------------------------------

# every second VGS and VDS point; both axes keep their ends
HALF_AXES = (lattice.CubicAxis(lattice.VGS_POINTS[::2]), lattice.CubicAxis(lattice.VDS_POINTS[::2]),
             lattice.AXES[2])


def interpolation_row(cache, device, corner, temp_c):
    """Largest and median relative ID difference, at the check sizes, between a lattice of
    every second VGS and VDS point and the model at the grid points it leaves out."""
    gate, drain, body = np.meshgrid(lattice.VGS_POINTS, lattice.VDS_POINTS, lattice.VSB_POINTS, indexing="ij")
    left_out = (np.arange(len(lattice.VGS_POINTS))[:, None, None] % 2 == 1) | \
               (np.arange(len(lattice.VDS_POINTS))[None, :, None] % 2 == 1)
    left_out = np.broadcast_to(left_out, gate.shape)
    vgs, vds, vsb = gate[left_out], drain[left_out], body[left_out]
    largest, where, every = -1.0, None, []
    for w_um, l_um in characterise.CHECK_SIZES[device]:
        full = cache.lattice(device, w_um, l_um, corner, temp_c)
        half = lattice.Lattice(device, temp_c, full.values[:, ::2, ::2, :], HALF_AXES)
        difference = np.abs(transistor.channel(half, vgs, vds, vsb)[0] / transistor.channel(full, vgs, vds, vsb)[0]
                            - 1.0)
        if not np.all(np.isfinite(difference)):
            raise CheckError(f"{device} {corner} {temp_c} C, W {w_um:g} L {l_um:g}: a difference is not finite")
        every.append(difference)
        k = int(np.argmax(difference))
        if difference[k] > largest:
            largest = float(difference[k])
            where = f"W {w_um:g} L {l_um:g}, VGS {vgs[k]:.2f} VDS {vds[k]:.2f} VSB {vsb[k]:.2f}"
    return {"condition": f"{device} {corner} {temp_c} C", "largest": largest,
            "median": float(np.median(np.concatenate(every))), "where": where}


# ------------------------------------------------------------------------------
# ngspice operating point of one device
# ------------------------------------------------------------------------------

def operating_point_deck(device, w_um, l_um, vgs, vds, vsb, corner, temp_c, repeats=1, kit=sizing.KIT):
    sign = characterise.SIGN[device]
    model = characterise.DEVICES[device]
    vector = f"@m.x0.m{model}"
    lines = [f"* operating point of {model} W {w_um:g} L {l_um:g}",
             f".lib {sizing.kit_root(kit) / sizing.LIBRARY} {corner}",
             f".temp {temp_c:g}",
             f"vd d 0 {sign * vds:g}",
             f"vg g 0 {sign * vgs:g}",
             "vs s 0 0",
             f"vb b 0 {-sign * vsb:g}",
             f"X0 d g s b {model} L={l_um:g} W={w_um:g} {views.INSTANCE_PARAMETERS}",
             ".control",
             f"repeat {repeats}",
             "op",
             "end",
             "rusage time",
             f"let id_a = abs({vector}[id])",
             f"let gm_s = {vector}[gm]",
             "print id_a gm_s",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def operating_point(device, w_um, l_um, vgs, vds, vsb, corner, temp_c, folder, repeats=1):
    """ngspice's id (A, magnitude) and gm (S) of one device, the run's wall time and the
    analysis time of its `repeats` operating points, as ngspice counts it (s)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = operating_point_deck(device, w_um, l_um, vgs, vds, vsb, corner, temp_c, repeats)
    begin = time.perf_counter()
    output = ngspice.simulate(text, folder, "op")
    took = time.perf_counter() - begin
    found = ngspice.figures(output, folder / "op.log")
    missing = [name for name in ("id_a", "gm_s") if name not in found]
    if missing:
        raise CheckError(f"{folder / 'op.log'}: no figure {', '.join(missing)}")
    analysis = ANALYSIS.findall(output)
    if len(analysis) != 1:
        raise CheckError(f"{folder / 'op.log'}: {len(analysis)} lines of analysis time, not one")
    return found["id_a"], found["gm_s"], took, float(analysis[0])


# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

def benchmark(cache, device, folder, corner="tt", temp_c=27):
    """Wall times of one lattice, one evaluation of 10,000 biases and one ngspice operating point."""
    w_um, l_um = BENCH_SIZE[device]
    model = cache.model(device, corner, temp_c)
    begin = time.perf_counter()
    for _ in range(BENCH_REPEATS):
        one = lattice.build(model, w_um, l_um)
    build_s = (time.perf_counter() - begin) / BENCH_REPEATS

    rng = np.random.default_rng(BENCH_SEED)
    voltages = rng.uniform(0.0, 1.8, (4, BENCH_BIASES))
    voltages[3] = 0.0 if device == "nfet" else 1.8
    begin = time.perf_counter()
    transistor.drain_current(one, *voltages)
    evaluate_s = time.perf_counter() - begin

    # one run of one op, and ngspice's own analysis time of many ops in one run
    _, _, ngspice_s, _ = operating_point(device, w_um, l_um, *BENCH_BIAS, corner, temp_c, folder)
    _, _, _, analysis_s = operating_point(device, w_um, l_um, *BENCH_BIAS, corner, temp_c, folder,
                                          repeats=BENCH_OPS)
    op_s = analysis_s / BENCH_OPS
    if op_s <= 0.0:
        raise CheckError(f"{device}: ngspice counted {analysis_s} s for {BENCH_OPS} operating points")
    per_bias_s = evaluate_s / BENCH_BIASES
    return {"device": device, "build_ms": 1e3 * build_s, "evaluate_ms": 1e3 * evaluate_s,
            "per_bias_us": 1e6 * per_bias_s, "ngspice_ms": 1e3 * ngspice_s, "op_ms": 1e3 * op_s,
            "ratio": ngspice_s / per_bias_s, "op_ratio": op_s / per_bias_s}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _percent(value):
    return f"{100 * value:.1f} %"


def report(rows, interpolation, costs, run):
    lines = ["Accuracy at random biases", "-------------------------", "",
             f"The ID and gm/ID errors of the ACM model on its bias lattice against ngspice, at the "
             f"check sizes and {spot_check.COUNT} random biases per size (seed {spot_check.SEED}), "
             f"are given in the table below (run: {run}).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Device", "     - Corner", "     - Temp (C)"]
    lines += [f"     - {title}" for _, _, title in TARGETS]
    for row in rows:
        lines += [f"   * - {row.device}", f"     - {row.corner}", f"     - {row.temp_c}"]
        lines += [f"     - {_percent(row.figures[name])}" for name, _, _ in TARGETS]
    lines += ["", "The worst condition of each figure is given in the table below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Limit", "     - Worst", "     - Condition"]
    for name, limit, title in TARGETS:
        row = accuracy.worst(rows, name)
        lines += [f"   * - {title}", f"     - {_percent(limit)}", f"     - {_percent(row.figures[name])}",
                  f"     - {row.condition}"]

    lines += ["", "Lattice at double spacing", "-------------------------", "",
              f"The relative ID difference at the check sizes between a lattice of every second VGS "
              f"and VDS point and the model at the grid points that lattice leaves out is given for "
              f"the worst condition of each device in the table below (run: {run}).", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Condition", "     - Median", "     - Largest", "     - At"]
    for device in characterise.DEVICES:
        mine = [row for row in interpolation if row["condition"].startswith(device)]
        row = max(mine, key=lambda r: r["largest"])
        lines += [f"   * - {row['condition']}", f"     - {100 * row['median']:.2f} %",
                  f"     - {100 * row['largest']:.2f} %", f"     - {row['where']}"]

    lines += ["", "Cost", "----", "",
              f"The wall times of one lattice (mean of {BENCH_REPEATS}), one evaluation of ID and its "
              f"slopes at {BENCH_BIASES:,} biases, and one ngspice run of one operating point of the "
              f"same device are given in the table below, at tt, 27 C (run: {run}). The run includes "
              f"the start of ngspice and the loading of the kit's library. The op alone is ngspice's "
              f"own analysis time of {BENCH_OPS:,} operating points in one run, divided by "
              f"{BENCH_OPS:,}. Each ratio divides an ngspice time by the model's time per bias.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Device", "     - Lattice (ms)", f"     - {BENCH_BIASES:,} biases (ms)",
              "     - Per bias (us)", "     - ngspice run (ms)", "     - ngspice op alone (ms)",
              "     - Ratio, run", "     - Ratio, op alone"]
    for cost in costs:
        lines += [f"   * - {cost['device']} W {BENCH_SIZE[cost['device']][0]:g} L "
                  f"{BENCH_SIZE[cost['device']][1]:g}",
                  f"     - {cost['build_ms']:.2f}", f"     - {cost['evaluate_ms']:.1f}",
                  f"     - {cost['per_bias_us']:.2f}", f"     - {cost['ngspice_ms']:.0f}",
                  f"     - {cost['op_ms']:.2f}", f"     - {cost['ratio']:,.0f}",
                  f"     - {cost['op_ratio']:,.0f}"]
    return lines


def grid_misses(path):
    """Names of the grid check's missed targets, one per line of the file accuracy.py writes."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: can't be read ({error.strerror}); run the grid check first") from None
    names = [line.split()[0] for line in lines if line.strip()]
    unknown = [name for name in names if name not in accuracy.LIMITS]
    if unknown:
        raise CheckError(f"{path}: unknown target '{unknown[0]}'")
    return names


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ACM transistor against ngspice, lattice and cost")
    parser.add_argument("--models", default="build/size_models")
    parser.add_argument("--spot", default="build/char/spot")
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--report", default="build/models/transistor.rst")
    parser.add_argument("--grid-misses", default="build/models/accuracy_misses.txt")
    parser.add_argument("--runs", default="build/models/runs")
    parser.add_argument("--run", default="make transistor")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    conditions = [(c, t) for c in characterise.CORNERS for t in characterise.TEMPS_C]
    try:
        cache = lattice.Cache(args.models, bounds.load(args.bounds))
        rows, interpolation = [], []
        for device in characterise.DEVICES:
            for corner, temp_c in conditions:
                points = spot_check.load(devices.model_path(args.spot, device, corner, temp_c))
                if (points.device, points.corner, points.temp_c) != (device, corner, temp_c):
                    raise CheckError(f"{points.path}: holds {points.device} {points.corner} "
                                     f"{points.temp_c} C")
                rows.append(condition_row(cache, points))
                interpolation.append(interpolation_row(cache, device, corner, temp_c))
        costs = [benchmark(cache, device, Path(args.runs) / device) for device in characterise.DEVICES]
        found = misses(rows)
        grid_found = grid_misses(args.grid_misses)
        listed = accuracy.pending_lists(args.pending)
    except (bounds.BoundsError, size_gp.SizeModelError, lattice.LatticeError, spot_check.SpotCheckError,
            ngspice.SimulationError, accuracy.AccuracyError, CheckError) as error:
        print(f"transistor: {error}", file=sys.stderr)
        return 1

    generator = "python -m redportsizer.surrogate.transistor_check"
    Path(args.report).write_text(f".. generated by {generator}; do not edit\n\n"
                                 + "\n".join(report(rows, interpolation, costs, args.run)) + "\n")
    for name, limit, title in TARGETS:
        row = accuracy.worst(rows, name)
        state = "miss" if row.figures[name] > limit else "met"
        print(f"transistor: {title:<14} worst {_percent(row.figures[name]):>8} (limit {_percent(limit)}) "
              f"at {row.condition}: {state}")
    for device in characterise.DEVICES:
        row = max((r for r in interpolation if r["condition"].startswith(device)), key=lambda r: r["largest"])
        print(f"transistor: lattice at double spacing, largest ID difference {100 * row['largest']:.2f} % "
              f"at {row['condition']}, {row['where']}")
    for cost in costs:
        print(f"transistor: {cost['device']} lattice {cost['build_ms']:.2f} ms, {BENCH_BIASES} biases "
              f"{cost['evaluate_ms']:.1f} ms, ngspice run {cost['ngspice_ms']:.0f} ms "
              f"(op alone {cost['op_ms']:.2f} ms), ratio {cost['ratio']:,.0f} ({cost['op_ratio']:,.0f} "
              f"to the op alone)")
    verdict = pending_verdict(found, grid_found, listed, args.pending)
    if verdict:
        print(f"transistor: {verdict}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
