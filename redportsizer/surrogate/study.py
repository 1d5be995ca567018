# ==============================================================================
# study.py
# Surrogate cell figures against the ngspice reference
# ==============================================================================

import argparse
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import bounds, reference, sizing, sizing_table, spec
from redportsizer.surrogate import cell, devices, lattice, size_gp, spread

ROOT     = Path(__file__).resolve().parents[2]
SIZINGS  = "tests/cases/accuracy_sizings.csv"
TABLE    = "tests/cases/accuracy_reference.csv"
MODELS   = "build/size_models"
PENDING  = "signoff/pending"

# median relative error of the specification's accuracy target
TARGETS = {"read_current": 0.10, "write_trip": 0.10}

SIDES = tuple(f"{port}_{side}" for port in cell.PORTS for side in cell.HALVES)

# the retention scan takes every tenth 10 mV step, then the steps below the last that held
RETENTION_STRIDE = 10


class StudyError(ValueError):
    """An input that the study can't use, named in the message."""


# ------------------------------------------------------------------------------
# Surrogate figures at the reference's conditions
# ------------------------------------------------------------------------------

def bench_figures(model, vdd, bench):
    """The surrogate's figures of one bench for every sizing of `model`, by reference name.

    A write case that does not write, or any unsettled point, reads None."""
    found = {}
    if bench == "butterfly":
        found["read_snm_mv"] = cell.read_snm(model, vdd)
        found["hold_snm_mv"] = cell.hold_snm(model, vdd)
    elif bench == "write_trip":
        trip = cell.write_trip(model, vdd)
        every = np.ones(model.count, dtype=bool)
        for side in SIDES:
            wrote = trip.wrote[side]
            every &= wrote
            found[f"write_trip_{side}_mv"] = np.where(wrote, trip.cases[side], np.nan)
        found["write_trip_mv"] = np.where(every, trip.trip_mv, np.nan)
    elif bench == "read_current":
        current = cell.read_current(model, vdd)
        found["read_current_ua"] = current.current_ua
        for side in SIDES:
            found[f"read_current_{side}_ua"] = current.cases[side]
    elif bench == "retention":
        found["drv_mv"] = cell.retention_voltage(model, vdd, stride=RETENTION_STRIDE)
    elif bench == "leakage":
        total, _, cases = cell.hold_leakage(model, vdd)
        found["hold_leakage_pa"] = total
        found["hold_leakage_q_low_pa"] = cases["q_low"]
        found["hold_leakage_q_high_pa"] = cases["qb_low"]
    else:
        raise StudyError(f"bench '{bench}' has no surrogate equations")
    return {name: [None if not np.isfinite(value) else float(value) for value in values]
            for name, values in found.items()}


def needed(rows):
    """(corner, temp) -> {(vdd, bench)} over the reference rows."""
    wanted = {}
    for row in rows:
        bench = reference.FIGURES[row.figure].name
        wanted.setdefault((row.corner, int(row.temp_c)), set()).add((row.vdd, bench))
    return wanted


def evaluate(cache, sizes, rows):
    """Surrogate figure per (figure, corner, temp, vdd) -> list over sizings, and the time taken."""
    found = {}
    begin = time.perf_counter()
    for (corner, temp_c), wanted in sorted(needed(rows).items()):
        model = cell.Cell.build(cache, sizes, corner, temp_c)
        for vdd, bench in sorted(wanted):
            for name, values in bench_figures(model, vdd, bench).items():
                found[(name, corner, temp_c, round(vdd, 6))] = values
    return found, time.perf_counter() - begin


# ------------------------------------------------------------------------------
# Surrogate figures of a row
# ------------------------------------------------------------------------------

def row_figures(study_row, sizings, cache, model):
    """The surrogate's figure of a study row (near.StudyRow) for each sizing: worst over the row's
    conditions, None where any has none."""
    sizes = cell.population(sizings)
    values = np.full(len(sizings), np.nan)
    first = True
    for condition in study_row.row.conditions:
        if study_row.statistic:
            figure = "read_snm" if study_row.figure == "read_snm_mv" else "write_trip"
            found = spread.spread(cache, model, sizes, figure, condition.vdd, condition.corner,
                                  condition.temp_c).ratio()
        else:
            bench = study_row.row.figure.split(".")[0]
            model_cell = cell.Cell.build(cache, sizes, condition.corner, condition.temp_c)
            found = np.array([np.nan if value is None else value for value in
                              bench_figures(model_cell, condition.vdd, bench)[study_row.figure]])
        if first:
            values, first = found, False
        elif study_row.row.low is not None:
            values = np.where(np.isnan(values) | np.isnan(found), np.nan, np.minimum(values, found))
        else:
            values = np.where(np.isnan(values) | np.isnan(found), np.nan, np.maximum(values, found))
    return [None if np.isnan(value) else float(value) for value in values]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    sizing:    str
    figure:    str
    corner:    str
    temp_c:    int
    vdd:       float
    ngspice:   float | None
    surrogate: float | None

    @property
    def condition(self):
        return f"{self.corner}, {self.temp_c} C, {self.vdd:g} V"

    @property
    def error(self):
        return relative_error(self.ngspice, self.surrogate)


def relative_error(reference_value, value):
    """Relative error; inf where only one side has a figure or the reference is 0, None where neither has."""
    if reference_value is None and value is None:
        return None
    if reference_value is None or value is None:
        return float("inf")
    if reference_value == 0:
        return 0.0 if value == 0 else float("inf")
    return (value - reference_value) / abs(reference_value)


@dataclass(frozen=True)
class Group:
    """A figure at a set of conditions whose errors are pooled."""
    name:       str
    figure:     str
    conditions: tuple
    unit:       str


def groups(rows):
    """Pooled figures: the rows of the specification at their conditions, 1.4 V apart."""
    nominal = sorted({(row.corner, int(row.temp_c)) for row in rows
                      if row.figure == "write_trip_mv" and row.vdd == 1.8})
    return (Group("read_current", "read_current_ua", (("ss", -40, 1.8),), "uA"),
            Group("write_trip", "write_trip_mv", tuple((c, t, 1.8) for c, t in nominal), "mV"),
            Group("read_snm", "read_snm_mv", tuple((c, t, 1.8) for c, t in nominal), "mV"),
            Group("write_trip_1v2", "write_trip_mv", tuple((c, t, 1.2) for c, t in nominal), "mV"),
            Group("read_snm_1v2", "read_snm_mv", tuple((c, t, 1.2) for c, t in nominal), "mV"),
            Group("write_trip_1v4", "write_trip_mv", (("tt", 27, 1.4),), "mV"),
            Group("read_snm_1v4", "read_snm_mv", (("tt", 27, 1.4),), "mV"),
            Group("hold_snm", "hold_snm_mv", tuple((c, t, 1.8) for c, t in nominal), "mV"),
            Group("hold_leakage", "hold_leakage_pa", (("tt", 27, 1.8),), "pA"),
            Group("retention", "drv_mv", tuple((c, t, 1.8) for c, t in nominal), "mV"))


def pairs(entries, rows, found):
    """Every (sizing, figure, condition) of the reference with the surrogate's figure beside it."""
    index = {entry.name: position for position, entry in enumerate(entries)}
    made = []
    for row in rows:
        if row.sizing not in index:
            raise StudyError(f"{row.sizing} of the reference (line {row.line}) is not in the sizing table")
        key = (row.figure, row.corner, int(row.temp_c), round(row.vdd, 6))
        made.append(Pair(row.sizing, row.figure, row.corner, int(row.temp_c), row.vdd, row.value,
                         found[key][index[row.sizing]]))
    return made


@dataclass(frozen=True)
class Summary:
    group:    Group
    count:    int
    neither:  int
    one_side: int
    median:   float
    largest:  Pair
    absolute: float

    @property
    def largest_error(self):
        return abs(self.largest.error)


def summarise(group, all_pairs):
    """Median and largest relative error of a group; pairs where neither side has a figure are counted apart."""
    chosen = [pair for pair in all_pairs if pair.figure == group.figure
              and (pair.corner, pair.temp_c, round(pair.vdd, 6)) in {(c, t, round(v, 6)) for c, t, v in group.conditions}]
    if not chosen:
        raise StudyError(f"no reference rows for {group.name}")
    judged = [pair for pair in chosen if pair.error is not None]
    if not judged:
        raise StudyError(f"{group.name}: no sizing has a figure on either side")
    errors = [abs(pair.error) for pair in judged]
    both = [abs(pair.surrogate - pair.ngspice) for pair in judged if np.isfinite(pair.error)]
    return Summary(group, len(judged), len(chosen) - len(judged),
                   sum(1 for pair in judged if not np.isfinite(pair.error)),
                   statistics.median(errors), worst(judged),
                   statistics.median(both) if both else float("nan"))


def worst(judged):
    """The pair of largest absolute relative error; the first of equals."""
    return max(judged, key=lambda pair: abs(pair.error))


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def pending_row(name):
    return f"redportsizer:accuracy:{name}"


def listed_rows(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: can't be read ({error.strerror})") from None
    return {line.split()[0] for line in lines if line.split()}


def verdicts(summaries, listed):
    """Per target: met or missed, and a problem where the pending list disagrees."""
    found, problems = {}, []
    for summary in summaries:
        limit = TARGETS.get(summary.group.name)
        if limit is None:
            continue
        met = summary.median <= limit
        found[summary.group.name] = met
        row = pending_row(summary.group.name)
        if not met and row not in listed:
            problems.append(f"{summary.group.name} misses its target and the pending list has no row {row}")
        if met and row in listed:
            problems.append(f"{summary.group.name} meets its target, so the row {row} must be dropped")
    return found, problems


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _percent(value):
    return "inf" if not np.isfinite(value) else f"{100 * value:.1f}"


def _figure(value):
    return "none" if value is None else f"{value:.4g}"


def report_lines(summaries, met):
    lines = [".. generated by redportsizer/surrogate/study.py; do not edit", "",
             "The surrogate's figures of the sizings kept apart from the fit, against the ngspice "
             "reference of the project's benches on each sizing's schematic netlist. A sizing that "
             "prints no figure on both sides (no write) is counted apart, and one that prints a figure "
             "on one side only counts as an infinite error.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Points", "     - Median error (%)", "     - Largest error (%)",
             "     - Largest at", "     - Median absolute error", "     - Neither side", "     - One side only",
             "     - Target"]
    for summary in summaries:
        pair = summary.largest
        limit = TARGETS.get(summary.group.name)
        target = "none" if limit is None else (f"{100 * limit:g} % median, "
                                               f"{'met' if met[summary.group.name] else 'missed'}")
        lines += [f"   * - {summary.group.name}", f"     - {summary.count}", f"     - {_percent(summary.median)}",
                  f"     - {_percent(summary.largest_error)}",
                  f"     - {pair.sizing}, {pair.condition} ({_figure(pair.surrogate)} against "
                  f"{_figure(pair.ngspice)})",
                  f"     - {summary.absolute:.3g} {summary.group.unit}", f"     - {summary.neither}",
                  f"     - {summary.one_side}", f"     - {target}"]
    return lines


# ------------------------------------------------------------------------------
# Landed cell: surrogate, schematic and RC extraction
# ------------------------------------------------------------------------------

LANDED_SIZING    = "tests/cases/sized_sizing.csv"
LANDED_REFERENCE = "tests/cases/sized_reference.csv"
RC_FIGURES       = "build/signoff/dp8t/spec/values.csv"
LANDED_ROWS      = {"read_snm": "read_snm_mv", "write_trip": "write_trip_mv",
                    "read_snm_1v2": "read_snm_mv", "write_trip_1v2": "write_trip_mv",
                    "read_current": "read_current_ua", "hold_leakage": "hold_leakage_pa",
                    "retention_voltage": "drv_mv"}


def check_landed(entries, landed):
    """The landed sizing table must hold exactly the committed sizing."""
    if len(entries) != 1:
        raise StudyError(f"{entries[0].sizing.path}: holds {len(entries)} sizings, not the landed one alone")
    drawn, committed = entries[0].sizing, landed
    for role in sizing.DEVICES:
        if drawn.device(role) != committed.device(role):
            raise StudyError(f"{drawn.path}: {role} {drawn.device(role)} is not the committed "
                             f"{committed.device(role)} of {committed.path}; run make landed-reference")


def rc_figures(path):
    """Sign-off figures per (row, corner, temp, vdd) from its values table; statistics rows left out."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: can't be read ({error.strerror}); run signoff first") from None
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise StudyError(f"{path}:1: header {lines[0] if lines else ''!r} is not row,where,value,...")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if line.count('"') or line.split(",")[0] not in LANDED_ROWS:
            continue
        name, where, value = line.split(",")[:3]
        words = where.split()
        temp_c, vdd = 27, 1.8
        for word in words[1:]:
            key, _, setting = word.partition("=")
            if key == "temp":
                temp_c = int(setting)
            elif key == "vdd":
                vdd = float(setting)
            else:
                raise StudyError(f"{path}:{number}: condition {word!r} is not temp= or vdd=")
        try:
            found[(name, words[0], temp_c, vdd)] = float(value)
        except ValueError:
            raise StudyError(f"{path}:{number}: value {value!r} is not a number") from None
    if not found:
        raise StudyError(f"{path}: holds none of the rows {', '.join(LANDED_ROWS)}")
    return found


def landed_lines(cache, landed_entries, landed_rows, rc):
    """Row by row: the landed cell's surrogate, schematic ngspice and RC sign-off figures."""
    sizes = cell.population([entry.sizing for entry in landed_entries])
    found, _ = evaluate(cache, sizes, landed_rows)
    lines = []
    for (name, corner, temp_c, vdd), extracted in sorted(rc.items()):
        figure = LANDED_ROWS[name]
        schematic = reference.value(landed_rows, landed_entries[0].name, figure, corner, temp_c, vdd)
        surrogate = found[(figure, corner, temp_c, round(vdd, 6))][0]
        lines.append((name, f"{corner}, {temp_c} C, {vdd:g} V", surrogate, schematic, extracted))
    return lines


def landed_report(landed):
    lines = [".. generated by redportsizer/surrogate/study.py landed; do not edit", "",
             "The landed cell's figures three ways: the surrogate, ngspice on the schematic netlist, "
                 "and the sign-off run on the RC extraction of its layout.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Condition", "     - Surrogate", "     - Schematic", "     - RC",
             "     - Surrogate against schematic (%)", "     - RC against schematic (%)"]
    for name, where, surrogate, schematic, extracted in landed:
        ratio = relative_error(schematic, surrogate)
        loss = relative_error(schematic, extracted)
        lines += [f"   * - {name}", f"     - {where}", f"     - {_figure(surrogate)}", f"     - {_figure(schematic)}",
                  f"     - {_figure(extracted)}", f"     - {_percent(ratio) if ratio is not None else 'none'}",
                  f"     - {_percent(loss) if loss is not None else 'none'}"]
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def ngspice_seconds(rows):
    """Wall seconds of the reference's runs, each run once."""
    runs = {}
    for row in rows:
        bench = reference.FIGURES[row.figure].name
        runs[(row.sizing, bench, row.corner, row.temp_c, row.vdd)] = row.seconds
    return sum(runs.values())


ERRORS = (bounds.BoundsError, sizing_table.TableError, reference.ReferenceTableError, cell.CellError,
          lattice.LatticeError, size_gp.SizeModelError, devices.ModelError, StudyError)


def run_study(args, limits, cache):
    """Errors of the sizings kept apart from the fit; exit status 1 where the pending list disagrees."""
    entries = sizing_table.load(args.sizings, limits)
    rows = reference.load(args.reference)
    sizes = cell.population([entry.sizing for entry in entries], limits)
    found, seconds = evaluate(cache, sizes, rows)
    summaries = [summarise(group, pairs(entries, rows, found)) for group in groups(rows)]
    met, problems = verdicts(summaries, listed_rows(args.pending))

    for summary in summaries:
        pair = summary.largest
        print(f"study: {summary.group.name:<15} median {_percent(summary.median):>6} %  largest "
              f"{_percent(summary.largest_error):>6} % at {pair.sizing}, {pair.condition} "
              f"({_figure(pair.surrogate)} against {_figure(pair.ngspice)} {summary.group.unit}); "
              f"{summary.count} points, {summary.neither} with no figure on either side, "
              f"{summary.one_side} on one side only")
    ngspice_s = ngspice_seconds(rows)
    print(f"study: surrogate {seconds:.2f} s for {len(entries)} sizings here, against {ngspice_s:.0f} s of "
          f"ngspice runs recorded in {args.reference}")
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(report_lines(summaries, met)) + "\n")
    for name, state in met.items():
        print(f"study: target {name}: median {'met' if state else 'missed'} "
              f"(limit {100 * TARGETS[name]:g} %)")
    for problem in problems:
        print(f"study: {problem}", file=sys.stderr)
    return 1 if problems else 0


def run_landed(args, limits, cache):
    """The landed cell's figures three ways."""
    entries = sizing_table.load(args.landed_sizing, limits)
    check_landed(entries, sizing.load())
    landed = landed_lines(cache, entries, reference.load(args.landed_reference), rc_figures(args.rc))
    for name, where, surrogate, schematic, extracted in landed:
        print(f"study: landed {name:<13} {where:<18} surrogate {_figure(surrogate):>8}  schematic "
              f"{_figure(schematic):>8}  rc {_figure(extracted):>8}")
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(landed_report(landed)) + "\n")
    return 0


def run_cost(args, limits, cache):
    """Surrogate time for the sizings at every condition of the table just written, beside its ngspice time."""
    entries = sizing_table.load(args.sizings, limits)
    rows = reference.load(args.reference)
    sizes = cell.population([entry.sizing for entry in entries], limits)

    # the size models load once per run, so they are timed apart
    begin = time.perf_counter()
    for corner, temp_c in needed(rows):
        for device in set(cell.ROLE_DEVICE.values()):
            cache.model(device, corner, temp_c)
    loading = time.perf_counter() - begin
    _, seconds = evaluate(cache, sizes, rows)
    runs = {(row.sizing, reference.FIGURES[row.figure].name, row.corner, row.temp_c, row.vdd) for row in rows}
    per_run = len(runs) / len(entries)
    ngspice_s = ngspice_seconds(rows)
    lines = [f"cost: {len(entries)} sizings, {per_run:.0f} bench runs each; size models loaded once in {loading:.2f} s",
             f"cost: ngspice   {ngspice_s / len(entries):8.2f} s per sizing ({ngspice_s / len(runs):.2f} s per run)",
             f"cost: surrogate {seconds / len(entries):8.4f} s per sizing "
             f"({1e3 * seconds / len(entries) / per_run:.2f} ms per sizing and bench condition)",
             f"cost: ratio     {ngspice_s / seconds:8.0f}"]
    print("\n".join(lines))
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    return 0


POINT_COUNTS = (16, 21, 31, 41, 61)
FINE_POINTS  = 361


def run_points(args, limits, cache):
    """Read SNM and write trip at a few point counts against a fine curve, with their times."""
    entries = sizing_table.load(args.sizings, limits)
    sizes = cell.population([entry.sizing for entry in entries], limits)
    lines = []
    for corner, temp_c in (("sf", 125), ("fs", -40)):
        model = cell.Cell.build(cache, sizes, corner, temp_c)
        fine_snm = cell.read_snm(model, 1.8, FINE_POINTS)
        fine_trip = cell.write_trip(model, 1.8, FINE_POINTS).trip_mv
        for count in POINT_COUNTS:
            begin = time.perf_counter()
            found_snm = cell.read_snm(model, 1.8, count)
            middle = time.perf_counter()
            found_trip = cell.write_trip(model, 1.8, count).trip_mv
            end = time.perf_counter()
            lines.append(f"points: {corner} {temp_c:>4} C {count:>3} points: read SNM within "
                         f"{np.nanmax(np.abs(found_snm - fine_snm)):5.2f} mV "
                         f"({1e3 * (middle - begin) / len(sizes):4.1f} ms a sizing), write trip within "
                         f"{np.nanmax(np.abs(found_trip - fine_trip)):5.2f} mV "
                         f"({1e3 * (end - middle) / len(sizes):4.1f} ms a sizing)")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Surrogate cell figures against the ngspice reference")
    parser.add_argument("mode", nargs="?", choices=("study", "landed", "cost", "points"), default="study")
    parser.add_argument("--sizings", default=SIZINGS)
    parser.add_argument("--reference", default=TABLE)
    parser.add_argument("--models", default=MODELS)
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--report", default="build/accuracy/study.rst")
    parser.add_argument("--landed-sizing", default=LANDED_SIZING)
    parser.add_argument("--landed-reference", default=LANDED_REFERENCE)
    parser.add_argument("--rc", default=RC_FIGURES, help="sign-off values table of the landed cell")
    args = parser.parse_args(argv)

    modes = {"study": run_study, "landed": run_landed, "cost": run_cost, "points": run_points}
    try:
        limits = bounds.load(args.bounds)
        return modes[args.mode](args, limits, lattice.Cache(args.models, limits))
    except ERRORS as error:
        print(f"study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
