# ==============================================================================
# cost.py
# Surrogate and ngspice cost of one sizing
# ==============================================================================

import argparse
import os
import resource
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import batch, bounds, near, ngspice, reference, sizing, sizing_table, spec
from redportsizer.surrogate import cell, devices, gidl, guard, lattice, mismatch, search, size_gp, spread, study

NAME    = "candidate"
GUARDS  = guard.GUARDS
MODELS  = study.MODELS
WORK    = "build/cost"
REPORT  = "build/cost/cost.txt"
SAMPLES = near.MC_SAMPLES

# the project's aim for ngspice over surrogate time, and the range of
# Trends in Analog IC Design, Chapter 5, Table 5.7; both printed, neither a gate
AIM       = 10_000
PUBLISHED = (69, 470)

BENCHES = tuple(found.name for found in reference.BENCHES)


class CostError(ValueError):
    """An input or run that stops the benchmark, named with its file where it has one."""


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    """Wall seconds and CPU seconds of one piece of work."""
    wall: float
    cpu:  float

    def __add__(self, other):
        return Timing(self.wall + other.wall, self.cpu + other.cpu)


def total(timings):
    found = Timing(0.0, 0.0)
    for timing in timings:
        found = found + timing
    return found


def own_cpu():
    """CPU seconds of this process, every thread of it."""
    return time.process_time()


def child_cpu():
    """CPU seconds of the finished child processes (ngspice and the benches' post scripts)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(call, wall_clock=time.perf_counter, cpu_clock=own_cpu):
    """The result of `call` and its Timing on the two clocks."""
    wall_begin, cpu_begin = wall_clock(), cpu_clock()
    result = call()
    wall_end, cpu_end = wall_clock(), cpu_clock()
    return result, Timing(wall_end - wall_begin, cpu_end - cpu_begin)


def ratio(numerator, denominator):
    """numerator / denominator; a denominator that is not a positive finite number is refused."""
    if not (isinstance(denominator, (int, float)) and np.isfinite(denominator) and denominator > 0):
        raise CostError(f"a ratio over {denominator!r} s is not defined; the surrogate time must be above 0")
    if not (isinstance(numerator, (int, float)) and np.isfinite(numerator) and numerator >= 0):
        raise CostError(f"a ratio of {numerator!r} s is not defined; the ngspice time must be 0 or above")
    return numerator / denominator


# ------------------------------------------------------------------------------
# Plan of ngspice runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    """One ngspice run: a single-cell bench, or a mismatch deck of `samples` copies of the cell."""
    bench:     str
    condition: spec.Condition
    samples:   int
    rows:      tuple

    @property
    def label(self):
        name = f"{self.bench}_{self.condition.corner}_{self.condition.temp_c}C_{self.condition.vdd:g}V"
        return f"mc_{name}" if self.samples > 1 else name

    @property
    def where(self):
        return condition_text(self.condition)


def condition_text(condition):
    return f"{condition.corner}, {condition.temp_c} C, {condition.vdd:g} V"


def bench_of(row):
    """The bench that prints a row's figure; a row no bench of the study prints is refused."""
    bench = row.figure.split(".")[0]
    if bench not in BENCHES:
        raise CostError(f"{row.source}: row '{row.name}' has figure '{row.figure}', which no single-cell bench "
                        f"prints")
    if row.statistic is not None:
        if row.statistic != "sigma/mean":
            raise CostError(f"{row.source}: row '{row.name}' has statistic {row.statistic!r}, not sigma/mean")
        if bench not in near.MC_FIGURES:
            raise CostError(f"{row.source}: row '{row.name}' is a mismatch row of bench '{bench}', which has no "
                            f"mismatch deck")
    return bench


def plan(rows, samples=SAMPLES):
    """One run per condition of every row, the area row apart, in row order.

    A mismatch row's run is a deck of `samples` samples. Rows that need the same
    bench at the same condition share its run."""
    found = {}
    for row in rows:
        if row.figure == search.AREA_ROW:
            continue
        bench = bench_of(row)
        count = samples if row.statistic else 1
        for condition in row.conditions:
            key = (bench, condition, count)
            found[key] = found.get(key, ()) + (row.name,)
    return [Run(bench, condition, count, names) for (bench, condition, count), names in found.items()]


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    """Figures of one run by name (None where the bench printed none), its reason and its time."""
    run:    Run
    values: dict
    reason: str
    timing: Timing


def _number(text):
    return None if text is None or text == reference.NONE else float(text)


def run_one(run, candidate, cell_path, netlist, work):
    """Figures and reason of one run, in its own folder under `work`."""
    folder = Path(work) / run.label
    condition = run.condition
    if run.samples == 1:
        job = reference.Job(sizing_table.Entry(NAME, candidate, 0), reference.bench(run.bench),
                            reference.Condition(condition.corner, condition.temp_c, condition.vdd))
        result = reference.run_job(job, cell_path, folder)
        return {figure: _number(text) for figure, text in result.printed.items()}, result.reason
    deck = near.Deck(run.bench, condition.corner, condition.temp_c, condition.vdd, (NAME,), run.samples, folder)
    found = near.run_deck(deck, netlist)
    reasons = [fields[7] for fields in found if fields[7]]
    return {fields[1]: _number(fields[5]) for fields in found}, reasons[0] if reasons else ""


def run_plan(runs, candidate, work, runner=run_one, wall_clock=time.perf_counter, cpu_clock=child_cpu,
             progress=None):
    """Outcome of every run, one at a time, in an emptied `work` folder.

    Each run's CPU time is that of its finished child processes, so the runs
    must not overlap."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cell_path = work / reference.CELL
    cell_path.write_text(ngspice.cell_netlist(candidate))
    netlist = batch.sized_netlist(work / "cells.spice", [(NAME, candidate)])

    outcomes = []
    for number, run in enumerate(runs, start=1):
        (values, reason), timing = timed(lambda: runner(run, candidate, cell_path, netlist, work),
                                         wall_clock, cpu_clock)
        outcomes.append(Outcome(run, values, reason, timing))
        if progress:
            progress(f"cost: ngspice run {number}/{len(runs)} {run.label}: {timing.wall:.2f} s wall, "
                     f"{timing.cpu:.2f} s CPU{'; none: ' + reason if reason else ''}")
    return outcomes


# ------------------------------------------------------------------------------
# Row figures of both sides
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    """A row's figure at each of its conditions and the worst of them, with its condition."""
    each:  tuple
    worst: float | None
    where: spec.Condition | None


def _worst(row, values):
    """Worst of `values` (one per condition) for the row; None where any is None."""
    if any(value is None for value in values):
        return None, None
    pick = int(np.argmin(values)) if row.low is not None else int(np.argmax(values))
    return values[pick], row.conditions[pick]


def ngspice_figure(row, outcomes):
    """The row's ngspice figure at each of its conditions, sigma/mean of the samples for a mismatch row.

    A condition that no outcome covers is refused, so both sides are seen to run the same conditions."""
    bench = bench_of(row)
    each = []
    for condition in row.conditions:
        found = [outcome for outcome in outcomes
                 if outcome.run.bench == bench and outcome.run.condition == condition
                 and (outcome.run.samples > 1) == bool(row.statistic)]
        if len(found) != 1:
            raise CostError(f"{row.source}: row '{row.name}' at {condition_text(condition)} has {len(found)} "
                            f"ngspice runs, not one")
        values = found[0].values
        if row.statistic:
            mean_name, sigma_name = near.MC_FIGURES[bench]
            each.append(near.sigma_over_mean(values.get(mean_name), values.get(sigma_name)))
        else:
            each.append(values.get(row.figure.split(".")[1]))
    worst, where = _worst(row, each)
    return Figure(tuple(each), worst, where)


def surrogate_figure(target, evaluation):
    """The surrogate's figure of a target at each condition and its worst, for the one sizing evaluated."""
    table = evaluation.each[target.name][:, 0]
    each = tuple(None if np.isnan(value) else float(value) for value in table)
    worst = evaluation.figures[target.name][0]
    return Figure(each, None if np.isnan(worst) else float(worst), evaluation.worst[target.name][0])


def value_text(target, value):
    """A figure as the row reads it; the retention row's surrogate figure is a test at the guarded limit."""
    if value is None:
        return "none"
    if target.row.statistic:
        return f"{value:.4f} {target.row.statistic}"
    return f"{value:.4g} {target.row.unit}"


def retention_text(target, value):
    if value is None:
        return f"unsettled at {target.guarded:g} mV"
    return f"{'holds' if value == 1.0 else 'fails'} at {target.guarded:g} mV"


def side_by_side(found, evaluation, outcomes):
    """One line per row, and one per condition for the report, of the surrogate beside ngspice."""
    summary = [f"{'row':<18} {'conditions':>10}  {'surrogate worst':<38} {'ngspice worst':<38}"]
    detail = [f"{'row':<18} {'condition':<20} {'surrogate':>22} {'ngspice':>18}"]
    for target in found:
        ours = surrogate_figure(target, evaluation)
        theirs = ngspice_figure(target.row, outcomes)
        retention = target.row.figure == search.RETENTION
        text = retention_text if retention else value_text
        ours_text = text(target, ours.worst) + ("" if ours.where is None else f" at {condition_text(ours.where)}")
        theirs_text = value_text(target, theirs.worst) + \
            ("" if theirs.where is None else f" at {condition_text(theirs.where)}")
        count = f"{len(ours.each)} / {len(theirs.each)}"
        summary.append(f"{target.name:<18} {count:>10}  {ours_text:<38} {theirs_text:<38}")
        if retention:
            summary.append(f"{'':<18} {'':>10}  the surrogate tests the hold at the limit less its guard, "
                           f"ngspice scans down from the condition's supply in 10 mV steps")
        for condition, mine, other in zip(target.row.conditions, ours.each, theirs.each):
            detail.append(f"{target.name:<18} {condition_text(condition):<20} {text(target, mine):>22} "
                          f"{value_text(target, other):>18}")
    return summary, detail


# ------------------------------------------------------------------------------
# Surrogate
# ------------------------------------------------------------------------------

def same_figures(found, first, second):
    """Whether two evaluations of the same sizes agree on every row at every condition."""
    return all(np.array_equal(first.each[target.name], second.each[target.name], equal_nan=True)
               for target in found)


def surrogate(found, sizes, models, limits, coefficients):
    """Evaluations and timings of the rows, cold (size models loaded, lattices built) then warm (cached)."""
    cache = lattice.Cache(models, limits)
    cold_evaluation, cold = timed(lambda: search.evaluate(found, sizes, cache, coefficients))
    built, reused = cache.built, cache.reused
    warm_evaluation, warm = timed(lambda: search.evaluate(found, sizes, cache, coefficients))
    if cache.built != built:
        raise CostError(f"the warm evaluation built {cache.built - built} lattices, so it was not warm")
    if not same_figures(found, cold_evaluation, warm_evaluation):
        raise CostError("the warm evaluation's figures differ from the cold one's")
    return cold_evaluation, cold, warm, built, cache.reused - reused


# ------------------------------------------------------------------------------
# Benchmark
# ------------------------------------------------------------------------------

def load_candidate(path, limits):
    """The sizing in `path` and its sizes row, refused with the file when missing or outside the bounds."""
    candidate = sizing.load(path)
    try:
        sizes = cell.population([candidate], limits)
    except cell.CellError as error:
        raise CostError(f"{path}: {error}") from None
    return candidate, sizes


def runs_text(runs):
    plain = [run for run in runs if run.samples == 1]
    decks = [run for run in runs if run.samples > 1]
    samples = sum(run.samples for run in decks)
    return (f"{len(runs)} ngspice runs, one at a time: {len(plain)} single-cell bench runs and {len(decks)} "
            f"mismatch decks of {SAMPLES} samples ({samples} cells)")


def benchmark(args, say, progress):
    """Both sides for one sizing at every condition of the rows, the area row on neither; returns the
    report's further lines.

    The surrogate's time is that of search.evaluate alone, after the rows, guards
    and mismatch coefficients are read. The ngspice time is that of each run from
    its deck to its figures, post scripts included, the cell netlists apart."""
    limits = bounds.load(args.bounds)
    candidate, sizes = load_candidate(args.sizing, limits)
    rows = spec.load(args.config)
    found = search.targets(rows, guard.load(args.guards), args.guards)
    search.check_models(found, args.models)
    runs = plan(rows)
    coefficients = mismatch.load(args.mismatch, limits)
    cores = sorted(os.sched_getaffinity(0))
    sizes_text = ", ".join(f"{role} {candidate.device(role).w:g}/{candidate.device(role).l:g}"
                           for role in sizing.DEVICES)
    say(f"cost: sizing {args.sizing} ({sizes_text} um W/L), rows of {reference._relative(args.config)}, "
        f"guards of {args.guards}")
    say(f"cost: {len(found)} rows, {sum(len(target.row.conditions) for target in found)} conditions "
        f"(cell area is the layout's own and on neither side); cores {','.join(map(str, cores))}")

    # surrogate, cold then warm
    evaluation, cold, warm, built, reused = surrogate(found, sizes, args.models, limits, coefficients)
    say(f"cost: surrogate cold {cold.wall:.3f} s wall, {cold.cpu:.3f} s CPU (size models loaded, "
        f"{built} lattices built)")
    say(f"cost: surrogate warm {warm.wall:.3f} s wall, {warm.cpu:.3f} s CPU (lattices cached, "
        f"{reused} reused, none built)")

    # ngspice, one run at a time
    outcomes = run_plan(runs, candidate, args.work, progress=progress)
    spent = total(outcome.timing for outcome in outcomes)
    say(f"cost: ngspice {spent.wall:.1f} s wall, {spent.cpu:.1f} s CPU of ngspice and the benches' post "
        f"scripts, {runs_text(runs)}")
    for outcome in outcomes:
        if outcome.reason:
            say(f"cost: ngspice none at {outcome.run.label}: {outcome.reason}")

    # ratios, with the aim beside them
    for name, side in (("cold", cold), ("warm", warm)):
        say(f"cost: ratio ngspice/surrogate {name} {ratio(spent.cpu, side.cpu):>10,.0f} on CPU time, "
            f"{ratio(spent.wall, side.wall):>10,.0f} on wall time")
    say(f"cost: aim of the project at least {AIM:,}; Trends in Analog IC Design, Chapter 5, Table 5.7 reports "
        f"{PUBLISHED[0]} to {PUBLISHED[1]} (printed beside the result, not a gate)")

    # figures side by side
    summary, detail = side_by_side(found, evaluation, outcomes)
    for line in summary:
        say(f"cost: {line}")
    times = [f"{outcome.run.label:<40} {outcome.timing.wall:8.2f} {outcome.timing.cpu:8.2f}" for outcome in outcomes]
    return ["", "Figures at each condition", *detail, "", f"{'ngspice run':<40} {'wall s':>8} {'CPU s':>8}", *times]


ERRORS = (CostError, sizing.SizingError, spec.SpecError, guard.GuardError, search.SearchError, bounds.BoundsError,
          mismatch.MismatchError, lattice.LatticeError, size_gp.SizeModelError, gidl.GidlError, devices.ModelError,
          cell.CellError, spread.SpreadError, reference.ReferenceRunError, batch.BatchError, near.NearError,
          ngspice.SimulationError)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Surrogate and ngspice cost of one sizing")
    parser.add_argument("--sizing", default=str(sizing.DEFAULT_PATH))
    parser.add_argument("--config", default=str(spec.DEFAULT_CONFIG))
    parser.add_argument("--guards", default=GUARDS)
    parser.add_argument("--models", default=MODELS)
    parser.add_argument("--mismatch", default=spread.MISMATCH)
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--work", default=WORK, help="run folders, emptied at start")
    parser.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)

    lines = []

    def say(line):
        lines.append(line.rstrip())
        print(line.rstrip(), flush=True)

    def progress(line):
        print(line, file=sys.stderr, flush=True)

    begin = time.perf_counter()
    try:
        extra = benchmark(args, say, progress)
    except ERRORS as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    say(f"cost: {time.perf_counter() - begin:.0f} s in all")
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines + extra) + "\n")
    print(f"cost: report in {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
