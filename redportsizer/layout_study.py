# ==============================================================================
# layout_study.py
# Schematic against RC-extracted figures of drawn sizings
# ==============================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from redportsizer import bounds, reference, sizing, sizing_table, spec, views

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

ROOT             = Path(__file__).resolve().parent.parent
SIZINGS          = "tests/cases/accuracy_sizings.csv"
SIZINGS_TABLE    = "tests/cases/accuracy_reference.csv"
LANDED_SIZING    = "tests/cases/landed_sizing.csv"
LANDED_TABLE     = "tests/cases/landed_reference.csv"
CHOSEN           = "tests/cases/layout_sizings.csv"
OUT              = "tests/cases/layout_reference.csv"
WORK             = "build/layout_study"
CONFIG           = "signoff/study_layouts.toml"
LAYOUT_SCRIPT    = ROOT / "layout" / "dp8t_cell.py"
COUNT            = 8
WORKERS          = 2
EXTRACT_CORES    = 2
EXTRACT_SECONDS  = 300
DRAW_SECONDS     = 120

# devices of each role in the cell
DEVICE_COUNT = {"pd": 2, "pu": 2, "ax": 4}

# picks of the rule, in order
PICK_LANDED   = "the landed cell"
PICK_LEAST    = "least gate area"
PICK_GREATEST = "greatest gate area"
PICK_NARROW   = "smallest device width"
PICK_LONG     = "largest device length"
PICK_MAXIMIN  = "maximin"

MIN = "min"
MAX = "max"


class LayoutStudyError(RuntimeError):
    """A study that can't go on, with the sizing, file or line in the message."""


# ------------------------------------------------------------------------------
# Choice of the drawn sizings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pick:
    entry:  sizing_table.Entry
    reason: str


def gate_area(cell):
    """Sum of W*L over the eight devices, in um2."""
    return sum(DEVICE_COUNT[role] * cell.device(role).w * cell.device(role).l for role in sizing.DEVICES)


def smallest_width(cell):
    return min(cell.device(role).w for role in sizing.DEVICES)


def largest_length(cell):
    return max(cell.device(role).l for role in sizing.DEVICES)


def normalised(cell, limits):
    """The six sizes, each scaled to 0..1 across its bounds."""
    point = []
    for column in sizing_table.COLUMNS:
        role, key = column.split("_")
        lower, upper = getattr(limits.devices[role], key)
        value = getattr(cell.device(role), key)
        point.append(0.0 if upper == lower else (value - lower) / (upper - lower))
    return tuple(point)


def _extreme(entries, measure, greatest):
    """The first entry in table order with the least or greatest measure."""
    values = [round(measure(entry.sizing), 9) for entry in entries]
    return entries[values.index(max(values) if greatest else min(values))]


def next_maximin(chosen, candidates, limits):
    """The candidate farthest from its nearest chosen sizing; the first in table order on a tie."""
    if not candidates:
        raise LayoutStudyError("no study sizing is left to fill the choice")
    points = [normalised(pick.entry.sizing, limits) for pick in chosen]
    best, best_distance = None, -1.0
    for entry in candidates:
        here = normalised(entry.sizing, limits)
        distance = min(math.dist(here, point) for point in points)
        if round(distance, 9) > round(best_distance, 9):
            best, best_distance = entry, distance
    return best


def choose(landed, entries, limits, count=COUNT, excluded=()):
    """The drawn sizings: the landed cell, the extremes of the rule, then maximin picks up to `count`."""
    names = [entry.name for entry in entries]
    unknown = [name for name in excluded if name not in names]
    if landed.name in excluded:
        raise LayoutStudyError(f"the landed cell '{landed.name}' can't be excluded")
    if unknown:
        raise LayoutStudyError(f"excluded sizing {', '.join(unknown)} is not one of the study sizings")
    if landed.name in names:
        raise LayoutStudyError(f"{landed.sizing.path}:{landed.line}: sizing name '{landed.name}' "
                               f"is also a study sizing")
    pool = [entry for entry in entries if entry.name not in excluded]
    if not pool:
        raise LayoutStudyError("every study sizing is excluded")

    # landed cell and extremes
    chosen = [Pick(landed, PICK_LANDED)]
    extremes = ((PICK_LEAST, gate_area, False), (PICK_GREATEST, gate_area, True),
                (PICK_NARROW, smallest_width, False), (PICK_LONG, largest_length, True))
    for reason, measure, greatest in extremes:
        entry = _extreme(pool, measure, greatest)
        if entry.name not in [pick.entry.name for pick in chosen] and len(chosen) < count:
            chosen.append(Pick(entry, reason))

    # maximin fill
    while len(chosen) < count:
        taken = {pick.entry.name for pick in chosen}
        left = [entry for entry in pool if entry.name not in taken]
        if not left:
            raise LayoutStudyError(f"only {len(chosen)} sizings can be chosen, {count} are needed")
        chosen.append(Pick(next_maximin(chosen, left, limits), PICK_MAXIMIN))
    return chosen


def _atomic_write(path, text):
    """`text` written to a temporary file beside `path`, then renamed onto it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def choice_text(chosen, generator, excluded=()):
    """The choice as a sizing table, with each pick's reason in a comment."""
    lines = [f"# generated by {generator}"]
    if excluded:
        lines.append(f"# excluded after a failed draw or LVS: {' '.join(excluded)}")
    for pick in chosen:
        cell = pick.entry.sizing
        lines.append(f"# {pick.entry.name}: {pick.reason}, gate area {gate_area(cell):.4f} um2")
    lines.append(",".join(sizing_table.HEADER))
    for pick in chosen:
        cell = pick.entry.sizing
        sizes = [f"{getattr(cell.device(role), key):.3f}" for role in sizing.DEVICES for key in ("w", "l")]
        lines.append(",".join([pick.entry.name] + sizes))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Rows and their worst conditions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    condition: reference.Condition
    value:     float | None
    reason:    str


@dataclass(frozen=True)
class Target:
    """One row of one sizing: its worst schematic figure, or why it is skipped."""
    entry:  sizing_table.Entry
    row:    spec.Row
    worst:  Figure
    skip:   str

    @property
    def bench(self):
        return reference.bench(self.row.figure.split(".")[0])


def figure_name(row):
    return row.figure.split(".")[1]


def sense(row):
    return MIN if row.low is not None else MAX


def study_rows(config=spec.DEFAULT_CONFIG):
    """Cell rows of the sign-off configuration that a single bench run judges, each at conditions it benches."""
    rows = []
    for row in spec.load(config):
        bench_name, _, figure = row.figure.partition(".")
        if row.statistic is not None or figure not in reference.FIGURES:
            continue
        bench = reference.FIGURES[figure]
        if bench.name != bench_name:
            raise LayoutStudyError(f"{row.source}: row '{row.name}' reads {row.figure}, which bench "
                                   f"{bench.name} prints")
        benched = {(point.corner, point.temp_c, point.vdd) for point in bench.conditions}
        for condition in row.conditions:
            if (condition.corner, condition.temp_c, condition.vdd) not in benched:
                raise LayoutStudyError(f"{row.source}: row '{row.name}' is judged at {condition.corner}, "
                                       f"{condition.temp_c} C, {condition.vdd:g} V, which the reference "
                                       f"does not bench")
        rows.append(row)
    if not rows:
        raise LayoutStudyError(f"{config}: holds no cell row that a bench run judges")
    return rows


def worst(figures, row_sense):
    """The worst figure: a none before any number, then the least (min) or greatest (max); the first on a tie."""
    if not figures:
        raise LayoutStudyError("no figure to pick the worst of")
    if row_sense not in (MIN, MAX):
        raise LayoutStudyError(f"row sense {row_sense!r} is not '{MIN}' or '{MAX}'")
    ordered = sorted(figures, key=lambda figure: figure.condition.order)
    for figure in ordered:
        if figure.value is None:
            return figure
    pick = min if row_sense == MIN else max
    return pick(ordered, key=lambda figure: figure.value)


def loss(row_sense, schematic, extracted):
    """Relative loss from schematic to RC figure, positive when the RC figure is worse."""
    if row_sense not in (MIN, MAX):
        raise LayoutStudyError(f"row sense {row_sense!r} is not '{MIN}' or '{MAX}'")
    if schematic is None or extracted is None:
        raise LayoutStudyError(f"a loss needs two figures, not {schematic!r} and {extracted!r}")
    if schematic == 0:
        raise LayoutStudyError("a relative loss from a schematic figure of 0 is undefined")
    change = schematic - extracted if row_sense == MIN else extracted - schematic
    return change / abs(schematic)


def _index(tables):
    """Rows of the reference tables by sizing, figure and condition, each with its file."""
    found = {}
    for path, rows in tables:
        for row in rows:
            found[(row.sizing, row.figure, row.corner, round(row.temp_c, 6), round(row.vdd, 6))] = (path, row)
    return found


def targets(picks, rows, tables):
    """Each chosen sizing's rows, each at its worst schematic condition or skipped with the reason."""
    found = _index(tables)
    planned = []
    for pick in picks:
        entry = pick.entry
        for row in rows:
            figure = figure_name(row)
            figures = []
            for condition in row.conditions:
                key = (entry.name, figure, condition.corner, round(condition.temp_c, 6), round(condition.vdd, 6))
                if key not in found:
                    holding = [str(path) for path, table_rows in tables
                               if any(table_row.sizing == entry.name for table_row in table_rows)]
                    files = " or ".join(holding or [str(path) for path, _ in tables])
                    raise LayoutStudyError(f"{files}: no row for {entry.name} {figure} at {condition.corner}, "
                                           f"{condition.temp_c} C, {condition.vdd:g} V")
                _, table_row = found[key]
                figures.append(Figure(reference.Condition(condition.corner, condition.temp_c, condition.vdd),
                                      table_row.value, table_row.reason))
            chosen = worst(figures, sense(row))
            skip = ""
            if chosen.value is None:
                skip = f"no figure on the schematic ({chosen.reason})"
            elif chosen.value == 0:
                skip = f"schematic figure 0 {row.unit}, so no relative loss"
            planned.append(Target(entry, row, chosen, skip))
    return planned


# ------------------------------------------------------------------------------
# Drawing and extraction
# ------------------------------------------------------------------------------

def sizing_text(entry):
    """A sizing file of one table entry, as cells/dp8t/sizing.toml holds it."""
    return sizing.text(entry.sizing, f"Sizing {entry.name} of the layout study",
                       f"{_relative(entry.sizing.path)}:{entry.line}, sizing {entry.name}")


def _relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def _tail(text, count=6):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])


def _check_extracted(name, path):
    """The RC netlist must hold dp8t_cell with the schematic's ports."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutStudyError(f"{name}: {path} can't be read ({error.strerror}) after extraction") from None
    for number, line in enumerate(text.splitlines(), start=1):
        match = views.SUBCKT_LINE.match(line.strip())
        if match and match.group(1) == views.CELL:
            if tuple(match.group(2).split()) != views.PORTS:
                raise LayoutStudyError(f"{name}: {path}:{number}: ports '{match.group(2).strip()}', "
                                       f"expected '{' '.join(views.PORTS)}'")
            return
    raise LayoutStudyError(f"{name}: {path}: holds no .subckt {views.CELL}")


# The extraction configuration finds the views at build/layout_study/$sizing,
# so the folders are fixed rather than an option.
def folder_of(name):
    return ROOT / WORK / name


def extracted_path(name):
    return folder_of(name) / "extracted" / f"{views.CELL}.spice"


def build(entry, config=CONFIG):
    """Sizing file, GDS, schematic netlist and RC netlist of one sizing; the RC netlist's path."""
    draw(entry)
    name = entry.name
    folder = folder_of(name)

    # RC extraction and LVS
    netlist = extracted_path(name)
    command = ["signoff", "extract", config, views.CELL, "-D", f"sizing={name}", "-j", str(EXTRACT_CORES),
               "--out", str(folder / "signoff"), "--to", str(netlist.parent)]
    try:
        extracted = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_SECONDS)
    except FileNotFoundError:
        raise LayoutStudyError(f"{name}: signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutStudyError(f"{name}: signoff extract ran past {EXTRACT_SECONDS} s") from None
    if extracted.returncode != 0:
        raise LayoutStudyError(f"{name}: signoff extract failed: {_tail(extracted.stdout + extracted.stderr)}")
    _check_extracted(name, netlist)
    return netlist


def draw(entry):
    """Sizing file, GDS and schematic netlist of one sizing in its own emptied folder."""
    name = entry.name
    folder = folder_of(name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    sizing_path = folder / "sizing.toml"
    sizing_path.write_text(sizing_text(entry))

    # layout
    gds = folder / "gds" / f"{views.CELL}.gds"
    command = [sys.executable, str(LAYOUT_SCRIPT), "--sizing", str(sizing_path), "--out", str(gds)]
    try:
        drawn = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=DRAW_SECONDS)
    except subprocess.TimeoutExpired:
        raise LayoutStudyError(f"{name}: the layout generator ran past {DRAW_SECONDS} s") from None
    if drawn.returncode != 0 or not gds.is_file():
        raise LayoutStudyError(f"{name}: the layout generator failed to draw: "
                               f"{_tail(drawn.stdout + drawn.stderr)}")

    # schematic and its netlist
    schematic = folder / "xschem"
    try:
        views.render(sizing_path, schematic)
        views.netlist(schematic / f"{views.CELL}.sch", schematic / f"{views.CELL}.spice")
    except (views.ViewsError, sizing.SizingError) as error:
        raise LayoutStudyError(f"{name}: {error}") from None
    return folder


# ------------------------------------------------------------------------------
# Bench runs on the RC netlists
# ------------------------------------------------------------------------------

def runs(planned):
    """One job per sizing, bench and condition that a measured row needs, in the reference's order."""
    needed = {(target.entry.name, target.bench.name, target.worst.condition): target
              for target in planned if not target.skip}
    entries = []
    for target in planned:
        if target.entry not in entries:
            entries.append(target.entry)
    jobs = []
    for entry in entries:
        for bench in reference.BENCHES:
            conditions = [condition for (name, bench_name, condition) in needed
                          if name == entry.name and bench_name == bench.name]
            for condition in sorted(set(conditions), key=lambda condition: condition.order):
                jobs.append(reference.Job(entry, bench, condition))
    return jobs


def run_benches(jobs, workers=WORKERS):
    """Results of every job on its sizing's RC netlist; a run with no figure stops the study."""
    if workers < 1:
        raise LayoutStudyError(f"workers = {workers}; at least one is needed")
    for job in jobs:
        shutil.rmtree(folder_of(job.entry.name) / "runs" / job.folder.name, ignore_errors=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(reference.run_job, job, extracted_path(job.entry.name),
                               folder_of(job.entry.name) / "runs" / job.folder.name) for job in jobs]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future.done() and future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            error = failed[0].exception()
            raise LayoutStudyError(f"RC run stopped: {error}") from None
        results = [future.result() for future in futures]

    for result in results:
        if result.reason:
            raise LayoutStudyError(f"{result.job.entry.name}: {result.job.bench.name} printed no figure on the "
                                   f"RC netlist at {result.job.condition.corner}, {result.job.condition.temp_c} C, "
                                   f"{result.job.condition.vdd:g} V: {result.reason}")
    return results


@dataclass(frozen=True)
class Measured:
    target:    Target
    extracted: float | None
    loss:      float | None


def measure(planned, results):
    """Each target with its RC figure and loss; skipped targets carry neither."""
    printed = {(result.job.entry.name, result.job.bench.name, result.job.condition): result.printed
               for result in results}
    found = []
    for target in planned:
        if target.skip:
            found.append(Measured(target, None, None))
            continue
        key = (target.entry.name, target.bench.name, target.worst.condition)
        extracted = float(printed[key][figure_name(target.row)])
        found.append(Measured(target, extracted, loss(sense(target.row), target.worst.value, extracted)))
    return found


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def _condition_text(condition):
    return f"{condition.corner} {condition.temp_c:>4} C {condition.vdd:g} V"


def summary_lines(picks, measured, times, took):
    """Choice, then per sizing and row the two figures and the loss, then the largest loss per row."""
    lines = ["layout_study: chosen sizings (um, W/L)"]
    for pick in picks:
        cell = pick.entry.sizing
        sizes = "  ".join(f"{role.upper()} {cell.device(role).w:.3f}/{cell.device(role).l:.3f}"
                          for role in sizing.DEVICES)
        lines.append(f"  {pick.entry.name:<7} {sizes}  area {gate_area(cell):.4f} um2  {pick.reason}")

    lines.append("layout_study: schematic and RC figures at the worst schematic condition "
                 "(loss positive when RC is worse)")
    lines.append(f"  {'sizing':<7} {'row':<18} {'condition':<18} {'schematic':>11} {'rc':>11} {'loss':>8}")
    for item in measured:
        target = item.target
        where = _condition_text(target.worst.condition)
        schematic = "none" if target.worst.value is None else f"{target.worst.value:.4g}"
        if target.skip or item.loss is None:
            note = f"skipped: {target.skip}" if target.skip else "not run"
            lines.append(f"  {target.entry.name:<7} {target.row.name:<18} {where:<18} {schematic:>11} "
                         f"{'-':>11} {'-':>8}  {note}")
            continue
        lines.append(f"  {target.entry.name:<7} {target.row.name:<18} {where:<18} {schematic:>11} "
                     f"{item.extracted:>11.4g} {item.loss * 100:>7.2f}%")

    lines.append("layout_study: largest loss per row")
    for name in dict.fromkeys(item.target.row.name for item in measured):
        losses = [item for item in measured if item.target.row.name == name and item.loss is not None]
        if not losses:
            lines.append(f"  {name:<18} no sizing measured")
            continue
        largest = max(losses, key=lambda item: item.loss)
        lines.append(f"  {name:<18} {largest.loss * 100:>7.2f}%  {largest.target.entry.name} at "
                     f"{_condition_text(largest.target.worst.condition)} over {len(losses)} sizings")

    lines.append("layout_study: wall times")
    for label, seconds in times:
        lines.append(f"  {label:<34} {seconds:>7.1f} s")
    lines.append(f"  {'total':<34} {took:>7.1f} s")
    return lines


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def load_inputs(sizings, sizings_table, landed_sizing, landed_table, bounds_path=bounds.DEFAULT_PATH):
    """Study and landed sizings, their reference tables and the bounds, each checked."""
    limits = bounds.load(bounds_path)
    entries = sizing_table.load(sizings, limits)
    landed_entries = sizing_table.load(landed_sizing, limits)
    if len(landed_entries) != 1:
        raise LayoutStudyError(f"{landed_sizing}: holds {len(landed_entries)} sizings, not the landed one alone")
    tables = [(Path(sizings_table), reference.load(sizings_table)),
              (Path(landed_table), reference.load(landed_table))]
    return limits, entries, landed_entries[0], tables


def generator_text(arguments, workers, excluded):
    text = (f"redportsizer/layout_study.py from {arguments.sizings} and {arguments.landed_sizing}, "
            f"RC netlists of {arguments.config}, commit {reference.commit()}, {workers} workers")
    if excluded:
        text += f", excluded {' '.join(excluded)}"
    return text


def study(arguments):
    """Choose, draw, extract and bench; both tables are written only when every step has passed."""
    begin = time.perf_counter()
    times = []
    limits, entries, landed, tables = load_inputs(arguments.sizings, arguments.sizings_table,
                                                  arguments.landed_sizing, arguments.landed_table,
                                                  arguments.bounds)

    # The landed entry is the hand choice that was committed when the study
    # ran; the sizer's pick is drawn and extracted by make size itself.
    excluded = tuple(arguments.exclude or ())
    picks = choose(landed, entries, limits, COUNT, excluded)
    rows = study_rows(arguments.spec)
    planned = targets(picks, rows, tables)
    if arguments.list:
        return picks, [Measured(target, None, None) for target in planned], times, time.perf_counter() - begin

    # draw and extract
    for pick in picks:
        start = time.perf_counter()
        build(pick.entry, arguments.config)
        times.append((f"draw and extract {pick.entry.name}", time.perf_counter() - start))

    # bench runs
    start = time.perf_counter()
    jobs = runs(planned)
    results = run_benches(jobs, arguments.workers)
    times.append((f"{len(jobs)} RC runs on {arguments.workers} workers", time.perf_counter() - start))
    measured = measure(planned, results)

    # both tables written aside, then renamed together
    generator = generator_text(arguments, arguments.workers, excluded)
    out = Path(arguments.out)
    aside = out.with_name(f".{out.name}.new")
    reference.write(aside, results, generator)
    try:
        _atomic_write(arguments.chosen, choice_text(picks, generator, excluded))
        os.replace(aside, out)
    finally:
        aside.unlink(missing_ok=True)
    return picks, measured, times, time.perf_counter() - begin


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

ERRORS = (LayoutStudyError, bounds.BoundsError, sizing.SizingError, sizing_table.TableError,
          reference.ReferenceTableError, reference.ReferenceRunError, spec.SpecError)


def parser():
    found = argparse.ArgumentParser(prog="python -m redportsizer.layout_study",
                                    description="Schematic against RC-extracted figures of drawn study sizings")
    found.add_argument("--sizings", default=SIZINGS)
    found.add_argument("--sizings-table", default=SIZINGS_TABLE, help="schematic reference of the sizings")
    found.add_argument("--landed-sizing", default=LANDED_SIZING)
    found.add_argument("--landed-table", default=LANDED_TABLE, help="schematic reference of the landed cell")
    found.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    found.add_argument("--spec", default=str(spec.DEFAULT_CONFIG), help="sign-off configuration of the rows")
    found.add_argument("--config", default=CONFIG, help="extraction configuration with [vars] sizing")
    found.add_argument("--chosen", default=CHOSEN, help="table of the drawn sizings to write")
    found.add_argument("--out", default=OUT, help="RC reference table to write")
    found.add_argument("--workers", type=int, default=WORKERS)
    found.add_argument("--exclude", action="append", metavar="NAME",
                       help="a study sizing that failed to draw or to match, replaced by the next maximin pick")
    found.add_argument("--list", action="store_true", help="print the choice and worst conditions, run nothing")
    return found


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        picks, measured, times, took = study(arguments)
    except ERRORS as error:
        print(f"layout_study: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary_lines(picks, measured, times, took)))
    if not arguments.list:
        print(f"layout_study: choice in {arguments.chosen}, RC table in {arguments.out}")
        for pick in picks:
            print(f"layout_study: RC netlist of {pick.entry.name} in {_relative(extracted_path(pick.entry.name))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
