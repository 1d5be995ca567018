# ==============================================================================
# size.py
# Search, pick and re-simulation of the cell sizing
# ==============================================================================

import argparse
import csv
import io
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from redportsizer import (batch, bounds, layout_study, near, ngspice, reference, sizing, sizing_table,
                          spec)
from redportsizer.surrogate import cell, guard, lattice, mismatch, search, size_gp, spread, study

ROOT     = Path(__file__).resolve().parent.parent
OUT      = "build/size"
WORKERS  = 2
OTHERS   = 11
SAMPLES  = near.MC_SAMPLES
LOW_VDD  = 1.0

# start of the pick's retention scan above the row's limit (V)
RETENTION_ABOVE = 0.05
PICK     = "pick"
PD_MIN   = "pick_pd_min"
AX_TWICE = "pick_ax_double"

# the line that a pick missing a binding row prints, which the planted fault surrogate_one_pair expects
MISSED = "size: the pick misses"

KIND_OF = {"butterfly.read_snm_mv": "butterfly", "write_trip.write_trip_mv": "write_trip",
           "read_current.read_current_ua": "read_current", "leakage.hold_leakage_pa": "leakage"}


class SizeError(RuntimeError):
    """A search or re-simulation that can't give a pick, named in the message."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass
class Inputs:
    limits:  object
    rows:    list
    targets: list
    area:    float
    grid:    object


def inputs(args):
    """Rows of the configuration with the committed guards; any bad file stops here, before a search."""
    limits = bounds.load(args.bounds)
    rows = spec.load(args.config)
    targets = search.targets(rows, guard.load(args.guards), args.guards)
    search.check_models(targets, args.models)
    if not Path(args.mismatch).is_file():
        raise SizeError(f"{args.mismatch}: the mismatch model is missing (make mismatch)")
    return Inputs(limits, rows, targets, search.area_limit(rows), search.Grid(limits))


def binding(target):
    """A row that gates the pick: every row but the specification's stretch rows."""
    return not target.row.stretch


# ------------------------------------------------------------------------------
# Points to re-simulate
# ------------------------------------------------------------------------------

def spread_along_area(front, chosen, count=OTHERS):
    """Up to `count` front points other than `chosen`, evenly spaced along area."""
    rest = sorted((score for score in front if score is not chosen), key=lambda score: (score.area, score.sizes))
    if len(rest) <= count:
        return rest
    places = np.unique(np.round(np.linspace(0, len(rest) - 1, count)).astype(int))
    return [rest[place] for place in places]


def variants(pick_sizing):
    """The pick with PD cut to the kit's least size, and with AX twice as wide."""
    pd_min = sizing.Sizing(pick_sizing.kit, sizing.Device(sizing.W_MIN_UM, sizing.L_MIN_UM), pick_sizing.pu,
                           pick_sizing.ax, pick_sizing.path)
    ax_twice = sizing.Sizing(pick_sizing.kit, pick_sizing.pd, pick_sizing.pu,
                             sizing.Device(round(2 * pick_sizing.ax.w, 3), pick_sizing.ax.l), pick_sizing.path)
    return {PD_MIN: pd_min, AX_TWICE: ax_twice}


def nominal(row):
    """tt at 27 C at each supply of a row judged at several corners, else the row's own conditions."""
    if len({condition.corner for condition in row.conditions}) > 1:
        return [spec.Condition("tt", 27, vdd) for vdd in sorted({condition.vdd for condition in row.conditions})]
    return list(row.conditions)


# ------------------------------------------------------------------------------
# Re-simulation on the schematic netlist
# ------------------------------------------------------------------------------

@dataclass
class Runs:
    """ngspice figures by (name, figure, corner, temp, vdd), and the retention voltage by (name, condition)."""
    index:     dict = field(default_factory=dict)
    retention: dict = field(default_factory=dict)
    seconds:   float = 0.0


def plan(targets, others, low_conditions):
    """(kind, condition) -> names of the plain decks, and (kind, condition) of the pick's mismatch decks."""
    plain, samples = {}, []

    def add(kind, condition, names):
        if not names:
            return
        plain.setdefault((kind, condition), [])
        plain[(kind, condition)] += [name for name in names if name not in plain[(kind, condition)]]

    for target in targets:
        if target.row.statistic:
            samples += [(KIND_OF[target.row.figure], condition) for condition in target.row.conditions]
            continue
        kind = KIND_OF.get(target.row.figure)
        if kind is None:
            continue
        for condition in target.row.conditions:
            add(kind, condition, [PICK] + ([PD_MIN, AX_TWICE] if kind == "butterfly" else []))
        if binding(target):
            for condition in nominal(target.row):
                add(kind, condition, others)
    for kind in ("butterfly", "write_trip"):
        for condition in low_conditions:
            add(kind, condition, [PICK] + ([PD_MIN, AX_TWICE] if kind == "butterfly" else []))
    return plain, samples


def low_supply(targets):
    """The corner and temperature points of the read SNM rows, at LOW_VDD."""
    points = {(c.corner, c.temp_c) for t in targets if t.row.figure == "butterfly.read_snm_mv" and not t.row.statistic
              for c in t.row.conditions}
    return [spec.Condition(corner, temp_c, LOW_VDD) for corner, temp_c in
            sorted(points, key=lambda point: (ngspice.CORNERS.index(point[0]), point[1]))]


def _add_rows(runs, rows):
    for fields in rows:
        value = None if fields[5] == reference.NONE else float(fields[5])
        runs.index[(fields[0], fields[1], fields[2], int(fields[3]), round(float(fields[4]), 6))] = value


def _session_rows(kind, names, copies, corner, conditions, netlist, work):
    """Reference rows of one stepped session: each cell's figures, or the mean and sigma of its copies."""
    points = [(condition.temp_c, condition.vdd) for condition in conditions]
    label = f"{kind}_{corner}_{names[0]}_{len(names)}" + (f"_mc{copies}" if copies > 1 else "")
    cells = [batch.subckt_name(name) for name in names for _ in range(copies)]
    found = batch.run_points(kind, cells, [netlist], Path(work) / label.lower(), corner, points,
                             seed=near.MC_SEED if copies > 1 else None)
    rows = []
    for (temp_c, vdd), outcomes in found.items():
        rows += near.outcome_rows(kind, names, copies, outcomes, corner, temp_c, vdd, "")
    return rows


def resimulate(named, targets, others, work, workers):
    """ngspice figures of the pick at every condition, with its mismatch samples and retention voltage,
    and of the other points at the binding rows' nominal conditions."""
    begin = time.perf_counter()
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    netlist = batch.sized_netlist(work / "cells.spice", list(named.items()))
    plain, samples = plan(targets, others, low_supply(targets))
    runs = Runs()

    # one session per kind, corner and set of cells, stepping temperature and supply
    sessions = {}
    for (kind, condition), names in plain.items():
        sessions.setdefault((kind, condition.corner, tuple(names), 1), []).append(condition)
    for kind, condition in samples:
        sessions.setdefault((kind, condition.corner, (PICK,), SAMPLES), []).append(condition)
    from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_session_rows, kind, names, copies, corner, conditions, netlist, work)
                   for (kind, corner, names, copies), conditions in sessions.items()]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception() is not None:
                for other in futures:
                    other.cancel()
                raise future.exception()
        for future in futures:
            _add_rows(runs, future.result())

    # Retention voltage of the pick, by the sign-off's own bench, whose scan starts at the supply it
    # is given. A scan from 1.8 V takes about 19 s a run, so it starts RETENTION_ABOVE over the limit;
    # the hold curves at the supplies above it are those of the butterfly decks.
    entry = sizing_table.Entry(PICK, named[PICK], 0)
    jobs, rows_of = [], {}
    for target in targets:
        if target.row.figure == search.RETENTION:
            start = round(1e-3 * target.row.high + RETENTION_ABOVE, 6)
            for condition in target.row.conditions:
                job = reference.Job(entry, reference.bench("retention"),
                                    reference.Condition(condition.corner, condition.temp_c, start))
                jobs.append(job)
                rows_of[job] = condition
    for result in reference.run_jobs(jobs, work / "retention", workers):
        value = result.printed.get("drv_mv")
        runs.retention[rows_of[result.job]] = None if value is None else float(value)
    runs.seconds = time.perf_counter() - begin
    return runs


def ngspice_figure(target, runs, name, conditions=None):
    """(figure, worst condition) of a row from the runs over `conditions` (the row's own by default);
    a figure of None where a run printed none, and ('not run', None) where a condition was not run."""
    conditions = list(conditions or target.row.conditions)
    values = []
    for condition in conditions:
        key = (condition.corner, condition.temp_c, round(condition.vdd, 6))
        if target.row.figure == search.RETENTION:
            if name != PICK or condition not in runs.retention:
                return "not run", None
            values.append((runs.retention[condition], condition))
        elif target.row.statistic:
            mean_name, sigma_name = near.MC_FIGURES[KIND_OF[target.row.figure]]
            pair = [runs.index.get((name, figure) + key, "not run") for figure in (mean_name, sigma_name)]
            if "not run" in pair:
                return "not run", None
            values.append((near.sigma_over_mean(*pair), condition))
        else:
            figure = target.row.figure.split(".")[1]
            value = runs.index.get((name, figure) + key, "not run")
            if value == "not run":
                return "not run", None
            values.append((value, condition))
    for value, condition in values:
        if value is None:
            return None, condition
    chooser = min if target.low else max
    return chooser(values, key=lambda pair: pair[0])


# ------------------------------------------------------------------------------
# RC check of the pick
# ------------------------------------------------------------------------------

def rc_check(pick_sizing, targets, runs, work, workers):
    """The pick drawn, extracted (RC) and benched at the worst schematic condition of each binding row.

    Returns {row: (figure, condition)} and the seconds taken."""
    begin = time.perf_counter()
    entry = sizing_table.Entry(PICK, pick_sizing, 0)
    try:
        netlist = layout_study.build(entry)
    except layout_study.LayoutStudyError as error:
        raise SizeError(f"the pick can't be drawn and extracted: {error}") from None
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)

    found, jobs, decks = {}, [], []
    for target in targets:
        if not binding(target):
            continue
        value, condition = ngspice_figure(target, runs, PICK)
        if condition is None:
            raise SizeError(f"row {target.name} of the pick has no schematic figure to take a worst condition from")
        if target.row.statistic:
            kind = KIND_OF[target.row.figure]
            decks.append((target, condition, near.Deck(kind, condition.corner, condition.temp_c, condition.vdd,
                                                       (PICK,), SAMPLES, work / f"mc_{target.name}")))
        else:
            bench = reference.bench(target.row.figure.split(".")[0])
            jobs.append((target, reference.Job(entry, bench, reference.Condition(condition.corner, condition.temp_c,
                                                                                  condition.vdd))))

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers) as pool:
        job_futures = [(target, job, pool.submit(reference.run_job, job, netlist, work / job.folder))
                       for target, job in jobs]
        deck_futures = [(target, condition, pool.submit(near.run_deck, deck, netlist, ngspice.CELL))
                        for target, condition, deck in decks]
        for target, job, future in job_futures:
            result = future.result()
            value = result.printed.get(target.row.figure.split(".")[1])
            found[target.name] = (None if value is None else float(value),
                                  spec.Condition(job.condition.corner, job.condition.temp_c, job.condition.vdd))
        for target, condition, future in deck_futures:
            rows = future.result()
            values = {fields[1]: None if fields[5] == reference.NONE else float(fields[5]) for fields in rows}
            mean_name, sigma_name = near.MC_FIGURES[KIND_OF[target.row.figure]]
            found[target.name] = (near.sigma_over_mean(values.get(mean_name), values.get(sigma_name)), condition)
    return found, time.perf_counter() - begin


# ------------------------------------------------------------------------------
# Surrogate figures at the re-simulated conditions
# ------------------------------------------------------------------------------

def at_conditions(target, conditions):
    from dataclasses import replace
    return search.Target(replace(target.row, conditions=tuple(conditions)), target.guard, target.source)


def surrogate_nominal(targets, sizes, cache, coefficients):
    """The surrogate's figure of each binding row at its nominal conditions, per sizing (retention apart)."""
    chosen = [at_conditions(target, nominal(target.row)) for target in targets
              if binding(target) and target.row.figure != search.RETENTION]
    found = search.evaluate(chosen, sizes, cache, coefficients)
    return {target.name: found.figures[target.name] for target in chosen}


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

PARETO_HEADER = ("point", *cell.COLUMNS, "area_um2", "least_margin", "row", "unit", "limit", "guard",
                 "conditions", "surrogate", "ngspice", "ngspice_worst", "met")
FIRST_LINE = "# generated by make size (redportsizer/size.py); do not edit"


def _number(value, digits=6):
    if value is None or (isinstance(value, float) and not np.isfinite(value)):
        return "none"
    return f"{value:.{digits}g}"


def _condition_text(condition):
    return "" if condition is None else f"{condition.corner} {condition.temp_c} C {condition.vdd:g} V"


@dataclass
class Line:
    point:     str
    score:     object
    target:    object
    scope:     str
    surrogate: float
    ngspice:   object
    worst:     object

    @property
    def met(self):
        if self.ngspice is None or self.ngspice == "not run":
            return None
        return self.target.row.meets(self.ngspice)


def pareto_text(lines, run):
    buffer = io.StringIO()
    buffer.write(FIRST_LINE + "\n")
    buffer.write(f"# {run}\n")
    table = csv.writer(buffer, lineterminator="\n")
    table.writerow(PARETO_HEADER)
    for line in lines:
        limit = line.target.limit
        met = line.met
        table.writerow([line.point, *[f"{value:.3f}" for value in line.score.sizes], f"{line.score.area:.4f}",
                        f"{line.score.least:.4f}", line.target.name, line.target.row.unit, f"{limit:g}",
                        _number(line.target.guard, 4), line.scope, _number(line.surrogate),
                        "not run" if line.ngspice == "not run" else _number(line.ngspice),
                        _condition_text(line.worst), "not run" if met is None and line.ngspice == "not run"
                        else ("none" if met is None else ("yes" if met else "no"))])
    return buffer.getvalue()


def sizing_text(pick_sizing, score, run):
    return sizing.text(pick_sizing, "Sizing of dp8t_cell, the pick of the sizer",
                       f"make size, {run}, area {score.area:.4f} um2, least margin {score.least:.4f}",
                       "# generated by make size (redportsizer/size.py); do not edit")


def plot(population, pick_score, limit, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    feasible = [score for score in population if score.feasible(limit)]
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    if feasible:
        shown = axes.scatter([s.area for s in feasible], [s.least for s in feasible],
                             c=[s.figures["hold_leakage"] for s in feasible], cmap="viridis", s=22)
        figure.colorbar(shown, ax=axes, label="hold leakage (pA)")
    axes.scatter([pick_score.area], [pick_score.least], marker="*", s=180, facecolor="none", edgecolor="red",
                 label="pick")
    axes.set_xlabel("cell area (um2)")
    axes.set_ylabel("least normalised margin after guards")
    axes.set_title("Feasible points of the final population")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def hypervolume_plot(generations, reference, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot([g.number for g in generations], [g.hypervolume for g in generations], marker=".", color="tab:blue")
    after = search.settled_after([g.hypervolume for g in generations])
    if after is not None:
        axes.axvline(after, color="grey", linestyle="--", label=f"settled after generation {after}")
        axes.legend(loc="lower right")
    area, leakage, margin = reference
    axes.set_xlabel("generation")
    axes.set_ylabel(f"hypervolume ({search.HYPERVOLUME_UNIT})")
    axes.set_title(f"Feasible points judged, reference {area:g} um2, {leakage:g} pA, margin {0.0 - margin:g}")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

class Report:
    def __init__(self):
        self.lines = []

    def say(self, line=""):
        self.lines.append(line)
        print(line, flush=True)


def _first_miss(targets, figures):
    """(target, figure, condition) of the first binding row that a pick's figures miss, or None."""
    for target in targets:
        if not binding(target):
            continue
        value, condition = figures[target.name]
        if value == "not run" or not target.row.meets(value):
            return target, value, condition
    return None


def _limit_text(target):
    bound = f"at least {target.row.low:g}" if target.low else f"at most {target.row.high:g}"
    return f"{bound} {target.row.unit}".rstrip()


def size(args, report):
    out = Path(args.out)
    for name in ("sizing.toml", "pareto.csv"):
        (out / name).unlink(missing_ok=True)
    given = inputs(args)
    targets, limit = given.targets, given.area
    run = f"population {args.population}, {args.generations} generations, seed {args.seed}, {args.workers} workers"

    # search
    begin = time.perf_counter()
    pool = search.Pool(targets, limit, args.models, args.mismatch, str(args.bounds), args.workers, search.CACHE_MOST)
    try:
        result = search.run(given.grid, pool, targets, limit, "hold_leakage", args.population, args.generations,
                            args.seed)
        searched = time.perf_counter() - begin
        report.say(f"size: searched {result.judged} sizings in {searched:.1f} s ({run})")
        report.say("size: CPU time of the search by stage, over both workers and the parent")
        for line in search.profile_lines(result.generations):
            report.say(line)
        report.say("size: hypervolume of the feasible points of every sizing judged, after each generation")
        for line in search.hypervolume_lines(result.generations, result.reference):
            report.say(line)
        if args.search_only:
            if result.front:
                chosen = result.front[search.pick([s.area for s in result.front], [s.least for s in result.front])]
                report.say(f"size: pick {format_sizes(chosen.sizes)}, area {chosen.area:.4f} um2, least margin "
                           f"{chosen.least:.4f} ({chosen.least_row}), of {len(result.front)} feasible front points")
            report.say(f"size: {len(result.front)} feasible front points; --search-only, so nothing is "
                       f"re-simulated or written")
            return
        if not result.front:
            raise SizeError(f"no point is feasible after {args.generations} generations of {args.population} "
                            f"inside {args.bounds}, so there is no pick and nothing is written")
        chosen = result.front[search.pick([s.area for s in result.front], [s.least for s in result.front])]
        others = spread_along_area(result.front, chosen)
        pick_sizing = sizing.from_values(chosen.sizes, str(out / "sizing.toml"))
        named = {PICK: pick_sizing, **variants(pick_sizing)}
        for place, score in enumerate(others, start=1):
            named[f"front_{place:02d}"] = sizing.from_values(score.sizes, str(out / "pareto.csv"))
        other_names = [name for name in named if name.startswith("front_")]
        report.say(f"size: pick {format_sizes(chosen.sizes)}, area {chosen.area:.4f} um2, least margin "
                   f"{chosen.least:.4f} ({chosen.least_row}), of {len(result.front)} feasible front points")

        # the others' surrogate figures at nominal conditions and the pick's mean/sigma over VT draws,
        # on the idle search workers and their lattice caches
        nominal_future = pool.executor.submit(_nominal, np.array([s.sizes for s in others])) if others else None
        sampled = {}
        for target in targets:
            if target.row.statistic:
                condition = target.row.conditions[0]
                figure = "read_snm" if KIND_OF[target.row.figure] == "butterfly" else "write_trip"
                sampled[target.name] = pool.executor.submit(_sampled, np.array([chosen.sizes]), figure,
                                                            condition.vdd, condition.corner, condition.temp_c)

        # re-simulation on the schematic
        runs = resimulate(named, targets, other_names, out / "resim", args.workers)
        report.say(f"size: re-simulated the pick and {len(other_names)} front points in {runs.seconds:.1f} s")
        sampled = {name: future.result() for name, future in sampled.items()}
        nominal_figures = nominal_future.result() if nominal_future else {}
    finally:
        pool.close()

    other_scores = {name: score for name, score in zip(other_names, others)}

    lines = []
    pick_figures = {}
    for target in targets:
        value, worst = ngspice_figure(target, runs, PICK)
        pick_figures[target.name] = (value, worst)
        lines.append(Line(PICK, chosen, target, "every", chosen.figures[target.name], value, worst))
    for place, name in enumerate(other_names):
        for target in targets:
            if not binding(target) or target.row.figure == search.RETENTION or target.row.statistic:
                continue
            value, worst = ngspice_figure(target, runs, name, nominal(target.row))
            lines.append(Line(name, other_scores[name], target, "nominal",
                              float(nominal_figures[target.name][place]), value, worst))

    _table(report, "schematic", lines)
    miss = _first_miss(targets, pick_figures)
    rc_figures = None
    if miss is None:
        rc_figures, rc_seconds = rc_check(pick_sizing, targets, runs, out / "rc", args.workers)
        report.say(f"size: drew, extracted and benched the pick on RC in {rc_seconds:.1f} s")
        _rc_table(report, targets, pick_figures, rc_figures)
        rc_miss = _first_miss(targets, rc_figures)
    _extras(report, targets, runs, chosen, sampled, lines)

    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text("\n".join(report.lines) + "\n")
    (out / "pareto.csv").write_text(pareto_text(lines, run))
    plot(result.population, chosen, limit, out / "pareto.png")
    hypervolume_plot(result.generations, result.reference, out / "hypervolume.png")
    if miss is not None:
        target, value, condition = miss
        raise SizeError(f"{MISSED[6:]} {target.name} on the schematic: {_number(value, 4)} {target.row.unit} at "
                        f"{_condition_text(condition)} ({_limit_text(target)}), so no sizing is written")
    if rc_miss is not None:
        target, value, condition = rc_miss
        raise SizeError(f"{MISSED[6:]} {target.name} on its RC extraction: {_number(value, 4)} {target.row.unit} "
                        f"at {_condition_text(condition)} ({_limit_text(target)}), so no sizing is written")
    (out / "sizing.toml").write_text(sizing_text(pick_sizing, chosen, run))
    report.say(f"size: wrote {out / 'sizing.toml'}, {out / 'pareto.csv'}, {out / 'report.txt'}, "
               f"{out / 'pareto.png'} and {out / 'hypervolume.png'}")
    (out / "report.txt").write_text("\n".join(report.lines) + "\n")


def _nominal(sizes):
    judge = search._worker["judge"]
    return surrogate_nominal(judge.found, sizes, judge.cache, judge.mismatch)


def _sampled(sizes, figure, vdd, corner, temp_c):
    judge = search._worker["judge"]
    return spread.sampled(judge.cache, judge.mismatch, sizes, figure, vdd, corner=corner, temp_c=temp_c)


def format_sizes(sizes):
    return "  ".join(f"{role.upper()} {sizes[2 * place]:.3f}/{sizes[2 * place + 1]:.3f}"
                     for place, role in enumerate(sizing.DEVICES))


def _table(report, title, lines):
    report.say(f"size: {title} figures, surrogate beside ngspice (worst over the conditions named; the "
               f"surrogate's retention row is whether the hold curves cross three times at the limit less its guard)")
    report.say(f"  {'point':<10} {'row':<18} {'conditions':<8} {'guard':>8} {'surrogate':>10} {'ngspice':>10}  "
               f"{'ngspice worst at':<18} met")
    for line in lines:
        met = line.met
        surrogate = _number(line.surrogate, 4)
        if line.target.row.figure == search.RETENTION:
            surrogate = f"{'holds' if line.surrogate == 1.0 else 'fails'} {line.target.guarded:g}"
        report.say(f"  {line.point:<10} {line.target.name:<18} {line.scope:<8} {_number(line.target.guard, 3):>8} "
                   f"{surrogate:>10} "
                   f"{('not run' if line.ngspice == 'not run' else _number(line.ngspice, 4)):>10}  "
                   f"{_condition_text(line.worst):<18} {'-' if line.ngspice == 'not run' else ('yes' if met else 'no')}")


def _rc_table(report, targets, schematic, rc):
    report.say("size: binding rows of the pick on RC, at the worst schematic condition")
    for target in targets:
        if target.name not in rc:
            continue
        value, condition = rc[target.name]
        report.say(f"  {target.name:<18} schematic {_number(schematic[target.name][0], 4):>10}  RC "
                   f"{_number(value, 4):>10}  at {_condition_text(condition)}  "
                   f"{'met' if target.row.meets(value) else 'missed'} ({_limit_text(target)})")


def _extras(report, targets, runs, chosen, sampled, lines):
    # low supply, which gates nothing
    for figure, label in (("read_snm_mv", "read SNM"), ("write_trip_mv", "write trip")):
        found = [(key[2], key[3], value) for key, value in runs.index.items()
                 if key[0] == PICK and key[1] == figure and key[4] == LOW_VDD]
        text = ", ".join(f"{corner} {temp} C {_number(value, 4)}" for corner, temp, value in
                         sorted(found, key=lambda item: (ngspice.CORNERS.index(item[0]), item[1])))
        report.say(f"size: pick {label} at {LOW_VDD:g} V (mV, gates nothing): {text}")

    # the pick with PD at the kit's least size and with AX twice as wide
    for name, label in ((PD_MIN, "PD cut to 0.42/0.15"), (AX_TWICE, "AX width doubled")):
        for target in targets:
            if target.row.figure == "butterfly.read_snm_mv" and not target.row.statistic:
                value, condition = ngspice_figure(target, runs, name)
                report.say(f"size: pick with {label}: {target.name} {_number(value, 4)} mV at "
                           f"{_condition_text(condition)} ({'met' if target.row.meets(value) else 'missed'})")

    # mean/sigma three ways
    for target in targets:
        if target.row.statistic:
            value, _ = ngspice_figure(target, runs, PICK)
            drawn = sampled.get(target.name)
            report.say(f"size: pick {target.name} sigma/mean: sensitivities {_number(chosen.figures[target.name], 4)}, "
                       f"{drawn.count} Sobol draws on the surrogate {_number(drawn.ratio, 4)} "
                       f"({drawn.failed} unsettled), {SAMPLES} ngspice samples {_number(value, 4)}")

    # success rate over the re-simulated points
    points = {}
    for line in lines:
        if binding(line.target) and line.ngspice != "not run":
            points.setdefault(line.point, True)
            points[line.point] &= bool(line.met)
    met = sum(points.values())
    report.say(f"size: success rate {met} of {len(points)} re-simulated points meet every binding row they were "
               f"re-simulated at")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search, pick and re-simulation of the cell sizing")
    parser.add_argument("--config", default=str(spec.DEFAULT_CONFIG))
    parser.add_argument("--guards", default=guard.GUARDS)
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--models", default=study.MODELS)
    parser.add_argument("--mismatch", default=spread.MISMATCH)
    parser.add_argument("--population", type=int, default=search.POPULATION)
    parser.add_argument("--generations", type=int, default=search.GENERATIONS)
    parser.add_argument("--seed", type=int, default=search.SEED)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--search-only", action="store_true", help="time the search alone and write nothing")
    args = parser.parse_args(argv)
    report = Report()
    try:
        size(args, report)
    except (SizeError, search.SearchError, guard.GuardError, spec.SpecError, bounds.BoundsError,
            lattice.LatticeError, cell.CellError, mismatch.MismatchError, spread.SpreadError, size_gp.SizeModelError,
            near.NearError, batch.BatchError, reference.ReferenceRunError, ngspice.SimulationError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
