# ==============================================================================
# accuracy.py
# Device-model error at sizes off the sweep lattice
# ==============================================================================

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import characterise
from redportsizer.surrogate import devices, gp

PENDING_ROW = "redportsizer:surrogate:device_accuracy"

# figure name, limit, unit, heading
TARGETS = (("vt_median_mv",    5.0,  "mV", "VT median"),
           ("id_median_below", 0.03, "",   "id median below VT"),
           ("id_p95_below",    0.10, "",   "id p95 below VT"),
           ("id_median_above", 0.03, "",   "id median above VT"),
           ("id_p95_above",    0.10, "",   "id p95 above VT"))
LIMITS = {name: limit for name, limit, _, _ in TARGETS}


class AccuracyError(ValueError):
    """Errors that can't be summarised, named in the message."""


@dataclass
class Row:
    device:  str
    corner:  str
    temp_c:  int
    figures: dict

    @property
    def condition(self):
        return f"{self.device} {self.corner} {self.temp_c} C"


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def size_errors(model, sweep, size):
    """VT error in mV, relative id error and the below-VT mask at every bias of one size."""
    found = model.evaluate(sweep.w_um[size], sweep.l_um[size], sweep.vgs, sweep.vds, sweep.vsb)
    vt = sweep.data["vth"][size]
    measured = sweep.data["id"][size]
    return (np.abs(found["vt"] - vt) * 1e3, np.abs(found["id"] / measured - 1.0), sweep.vgs < vt)


def summarise(vt_error_mv, id_error, below):
    """The five figures of TARGETS; an empty region or a non-finite error can't be summarised."""
    vt_error_mv, id_error, below = (np.asarray(a) for a in (vt_error_mv, id_error, below))
    if vt_error_mv.size == 0 or not np.all(np.isfinite(vt_error_mv)) or not np.all(np.isfinite(id_error)):
        raise AccuracyError("an error is missing or not finite")
    figures = {"vt_median_mv": float(np.median(vt_error_mv))}
    for region, mask in (("below", below), ("above", ~below)):
        if not mask.any():
            raise AccuracyError(f"no point {region} VT")
        figures[f"id_median_{region}"] = float(np.median(id_error[mask]))
        figures[f"id_p95_{region}"] = float(np.percentile(id_error[mask], 95))
    return figures


def condition_row(model, sweep):
    sizes = np.flatnonzero(sweep.kind == "check")
    if sizes.size == 0:
        raise AccuracyError(f"{sweep.path}: no size of kind 'check'")
    parts = [size_errors(model, sweep, size) for size in sizes]
    figures = summarise(*(np.concatenate(part) for part in zip(*parts)))
    return Row(sweep.device, sweep.corner, sweep.temp_c, figures)


# ------------------------------------------------------------------------------
# Worst rows and misses
# ------------------------------------------------------------------------------

def worst(rows, figure):
    """The row with the greatest `figure`; the first one wins a tie."""
    if not rows:
        raise AccuracyError("no rows to pick from")
    best = rows[0]
    for row in rows[1:]:
        if row.figures[figure] > best.figures[figure]:
            best = row
    return best


def misses(rows):
    """(figure, worst row, value, limit) of every target that its worst row misses."""
    found = []
    for name, limit, _, _ in TARGETS:
        row = worst(rows, name)
        if row.figures[name] > limit:
            found.append((name, row, row.figures[name], limit))
    return found


def pending_verdict(found, listed, pending="signoff/pending"):
    """A message when targets are missed and the pending list lacks the row, else None.

    The row also carries the transistor check, so whether it can be dropped is
    decided there, from the misses this check writes."""
    if found and not listed:
        return f"{len(found)} targets missed and {pending} has no row {PENDING_ROW}"
    return None


def pending_lists(path, row=PENDING_ROW):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AccuracyError(f"{path}: can't be read ({error.strerror})") from None
    return any(line.split()[:1] == [row] for line in lines)


# ------------------------------------------------------------------------------
# Bin edges
# ------------------------------------------------------------------------------

def edge_rows(model, sweep):
    """Per bin edge: ngspice's id step across it beyond the slope either side, and model error."""
    sizes = np.flatnonzero(sweep.kind == "edge")
    count = len(characterise.EDGE_OFFSETS)
    found = []
    for group in sizes.reshape(-1, count):
        currents = sweep.data["id"][group]
        steps = currents[1:] / currents[:-1] - 1.0
        jump = steps[1] - 0.5 * (steps[0] + steps[2])
        vt = sweep.data["vth"][group[1]]
        strong, weak = sweep.vgs > vt + 0.3, sweep.vgs < vt - 0.1
        errors = np.concatenate([size_errors(model, sweep, size)[1] for size in group])
        found.append({"sizes": ", ".join(f"{sweep.w_um[s]:g}/{sweep.l_um[s]:g}" for s in group),
                      "step_strong": float(np.median(np.abs(jump[strong]))),
                      "step_weak": float(np.median(np.abs(jump[weak]))),
                      "model_median": float(np.median(errors))})
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _cell(name, value, unit=False):
    if name == "vt_median_mv":
        return f"{value:.2f} mV" if unit else f"{value:.2f}"
    return f"{100 * value:.1f} %"


def table(rows, heading, run):
    lines = [heading, "-" * len(heading), "",
             f"The errors at the check sizes of every condition are given in the table below "
             f"(run: {run}). Each id figure is the relative error of the current rebuilt from "
             f"the three models.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Device", "     - Corner", "     - Temp (C)"]
    lines += [f"     - {title}" + (f" ({unit})" if unit else "") for _, _, unit, title in TARGETS]
    for row in rows:
        lines += [f"   * - {row.device}", f"     - {row.corner}", f"     - {row.temp_c}"]
        lines += [f"     - {_cell(name, row.figures[name])}" for name, _, _, _ in TARGETS]
    lines += ["", "The worst condition of each figure is given in the table below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Limit", "     - Worst", "     - Condition"]
    for name, limit, _, title in TARGETS:
        row = worst(rows, name)
        lines += [f"   * - {title}", f"     - {_cell(name, limit, True)}",
                  f"     - {_cell(name, row.figures[name], True)}", f"     - {row.condition}"]
    return lines


def edge_table(edges, run):
    lines = ["", "Bin edges", "---------", "",
             f"Each bin edge of the combined library is straddled by four sizes 10 nm apart. The "
             f"step of ngspice's id across the edge, less the mean of the steps either side "
             f"(median over the bias points), and the model's median id error at the four sizes "
             f"are given in the table below, for tt at 27 C (run: {run}).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Device", "     - Sizes W/L (um)", "     - Step above VT + 0.3 V",
             "     - Step below VT - 0.1 V", "     - Model id error"]
    for device, rows in edges.items():
        for row in rows:
            lines += [f"   * - {device}", f"     - {row['sizes']}", f"     - {100 * row['step_strong']:.2f} %",
                      f"     - {100 * row['step_weak']:.2f} %", f"     - {100 * row['model_median']:.1f} %"]
    return lines


def plot(model, sweep, path, size):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.4))
    current = model.drain_current(sweep.w_um[size], sweep.l_um[size], sweep.vgs, sweep.vds, sweep.vsb)
    for vds, colour in ((0.1, "tab:blue"), (0.9, "tab:orange"), (1.8, "tab:green")):
        mask = np.isclose(sweep.vds, vds) & (sweep.vsb == 0.0)
        axes.semilogy(sweep.vgs[mask], sweep.data["id"][size][mask], "o", color=colour, markersize=3,
                      label=f"ngspice, VDS {vds:g} V")
        axes.semilogy(sweep.vgs[mask], current[mask], "-", color=colour, label=f"model, VDS {vds:g} V")
    axes.set_xlabel("VGS (V)")
    axes.set_ylabel("id (A)")
    axes.set_title(f"{sweep.device} W {sweep.w_um[size]:g} um, L {sweep.l_um[size]:g} um, "
                   f"{sweep.corner}, {sweep.temp_c} C, VSB 0")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Active-set study
# ------------------------------------------------------------------------------

def active_study(char_dir, counts, device, metric=False):
    """Error at the check sizes and prediction cost for each active-set size, tt at 27 C.

    With `metric`, each output's active set is picked again in units of the
    kernel lengths of a first fit, and the hyperparameters are fitted again."""
    sweep = devices.load_sweep(devices.model_path(char_dir, device, *devices.REFERENCE))
    found = devices.targets(sweep)

    def posterior(name, count, lengths=None):
        sizes, indices, x, low, high = devices.active_set(sweep, count, lengths=lengths)
        y = found[name][sizes, indices]
        return gp.condition(x, y, gp.fit_hyper(x, y)), low, high

    results = []
    for count in counts:
        begin = time.perf_counter()
        posteriors = {}
        for name in devices.OUTPUTS:
            posteriors[name], low, high = posterior(name, count)
            if metric:
                posteriors[name], low, high = posterior(name, count, posteriors[name].hyper.lengths)
        fit_s = time.perf_counter() - begin
        model = devices.DeviceModel(device, *devices.REFERENCE, low, high, posteriors)
        check = np.flatnonzero(sweep.kind == "check")
        begin = time.perf_counter()
        for size in check:
            model.predict(sweep.w_um[size], sweep.l_um[size], sweep.vgs, sweep.vds, sweep.vsb)
        cost_us = 1e6 * (time.perf_counter() - begin) / (len(check) * len(sweep.vgs) * len(devices.OUTPUTS))
        row = condition_row(model, sweep)
        results.append({"count": count, "fit_s": fit_s, "cost_us": cost_us, **row.figures})
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def evaluate(char_dir, model_dir, conditions=None, device_list=tuple(characterise.DEVICES)):
    conditions = conditions or [(c, t) for c in characterise.CORNERS for t in characterise.TEMPS_C]
    """Rows of every condition, bin-edge rows and the model and sweep of each device at tt, 27 C."""
    rows, edges, references = [], {}, {}
    for device in device_list:
        for corner, temp_c in conditions:
            sweep = devices.load_sweep(devices.model_path(char_dir, device, corner, temp_c))
            model = devices.load_model(devices.model_path(model_dir, device, corner, temp_c))
            rows.append(condition_row(model, sweep))
            if (corner, temp_c) == devices.REFERENCE:
                edges[device] = edge_rows(model, sweep)
                references[device] = (model, sweep)
    return rows, edges, references


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device-model error at sizes off the sweep lattice")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--models", default="build/models")
    parser.add_argument("--report", default="build/models/accuracy.rst")
    parser.add_argument("--plot", default="build/models/id_vgs.png")
    parser.add_argument("--run", default="make fit")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--misses", default="build/models/accuracy_misses.txt")
    parser.add_argument("--study", type=int, nargs="+", metavar="COUNT",
                        help="compare active-set sizes at tt, 27 C instead")
    parser.add_argument("--metric", action="store_true",
                        help="in the study, pick each active set again in kernel-length units")
    args = parser.parse_args(argv)

    try:
        if args.study:
            print(f"{'device':<6} {'points':>6} {'fit s':>6} {'us/pt':>6} "
                  + " ".join(f"{name:>16}" for name, _, _, _ in TARGETS))
            for device in characterise.DEVICES:
                for result in active_study(args.char, args.study, device, args.metric):
                    print(f"{device:<6} {result['count']:>6} {result['fit_s']:>6.1f} {result['cost_us']:>6.2f} "
                          + " ".join(f"{_cell(name, result[name]):>16}" for name, _, _, _ in TARGETS))
            return 0

        rows, edges, references = evaluate(args.char, args.models)
        lines = table(rows, "Accuracy at the check sizes", args.run) + edge_table(edges, args.run)
        generator = "python -m redportsizer.surrogate.accuracy"
        Path(args.report).write_text(f".. generated by {generator}; do not edit\n\n" + "\n".join(lines) + "\n")
        model, reference = references["nfet"]
        plot(model, reference, args.plot, int(np.flatnonzero(reference.kind == "check")[2]))
        found = misses(rows)
        listed = pending_lists(args.pending)
        Path(args.misses).write_text("".join(f"{name} {value:.6g} {limit:g} {row.condition}\n"
                                             for name, row, value, limit in found))
    except (devices.ModelError, AccuracyError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1

    for name, limit, _, title in TARGETS:
        row = worst(rows, name)
        state = "miss" if row.figures[name] > limit else "met"
        print(f"accuracy: {title:<20} worst {_cell(name, row.figures[name], True):>9} "
              f"(limit {_cell(name, limit, True)}) at {row.condition}: {state}")
    verdict = pending_verdict(found, listed, args.pending)
    if verdict:
        print(f"accuracy: {verdict}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
