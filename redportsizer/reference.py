# ==============================================================================
# reference.py
# ngspice reference figures of the accuracy study
# ==============================================================================

import argparse
import csv
import io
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

from redportsizer import bounds, ngspice, sizing_table

ROOT    = Path(__file__).resolve().parent.parent
SIZINGS = "tests/cases/accuracy_sizings.csv"
OUT     = "tests/cases/accuracy_reference.csv"
WORK    = "build/reference"
WORKERS = 2
HEADER  = ("sizing", "figure", "corner", "temp_c", "vdd", "value", "seconds", "reason")
NONE    = "none"
CELL    = "dp8t_cell.spice"


class ReferenceRunError(RuntimeError):
    """A run that stops the generation, named by its sizing, bench and condition."""


class ReferenceTableError(ValueError):
    """A reference table that can't be used, with its file, line and value in the message."""


# ------------------------------------------------------------------------------
# Benches and conditions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    corner: str
    temp_c: int
    vdd:    float

    @property
    def name(self):
        return f"{self.corner}_{self.temp_c}C_{self.vdd:g}V"

    @property
    def order(self):
        return (ngspice.CORNERS.index(self.corner), self.temp_c, self.vdd)


@dataclass(frozen=True)
class Bench:
    name:       str
    figures:    tuple
    conditions: tuple
    post:       tuple = ()

    @property
    def deck(self):
        return ROOT / "benches" / f"{self.name}.sp"


CORNER_POINTS = tuple(Condition(corner, temp, 1.8) for corner in ngspice.CORNERS for temp in (-40, 125))
SWEEP = tuple(sorted(list(CORNER_POINTS) + [Condition(c.corner, c.temp_c, 1.2) for c in CORNER_POINTS]
                     + [Condition("tt", 27, 1.4)], key=lambda condition: condition.order))
SIDES = tuple(f"{port}_{side}" for port in ("a", "b") for side in ("q", "qb"))

BENCHES = (
    Bench("butterfly",    ("read_snm_mv", "hold_snm_mv"), SWEEP,
          (sys.executable, str(ROOT / "benches" / "butterfly_post.py"))),
    Bench("write_trip",   ("write_trip_mv",) + tuple(f"write_trip_{side}_mv" for side in SIDES), SWEEP),
    Bench("read_current", ("read_current_ua",) + tuple(f"read_current_{side}_ua" for side in SIDES),
          (Condition("ss", -40, 1.8),)),
    Bench("leakage",      ("hold_leakage_pa", "hold_leakage_q_low_pa", "hold_leakage_q_high_pa"),
          (Condition("tt", 27, 1.8),)),
    Bench("retention",    ("drv_mv",), tuple(sorted(CORNER_POINTS, key=lambda condition: condition.order)),
          (sys.executable, str(ROOT / "benches" / "retention_post.py"))),
)
FIGURES = {figure: bench for bench in BENCHES for figure in bench.figures}


def bench(name):
    for found in BENCHES:
        if found.name == name:
            return found
    raise ReferenceRunError(f"bench '{name}' is not one of {', '.join(b.name for b in BENCHES)}")


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    entry:     sizing_table.Entry
    bench:     Bench
    condition: Condition

    @property
    def folder(self):
        return Path(self.entry.name) / f"{self.bench.name}_{self.condition.name}"

    @property
    def name(self):
        return f"{self.entry.name} {self.bench.name} at {self.condition.corner}, " \
               f"{self.condition.temp_c} C, {self.condition.vdd:g} V"


@dataclass(frozen=True)
class Result:
    job:     Job
    printed: dict
    seconds: float
    reason:  str


def jobs(entries):
    """Every run of every sizing, in the table's order."""
    return [Job(entry, bench, condition) for entry in entries for bench in BENCHES
            for condition in sorted(bench.conditions, key=lambda condition: condition.order)]


def _printed(job, folder, found):
    """Each figure of the run as its line printed it, from the run's and the post script's logs."""
    texts = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            match = ngspice.FIGURE.match(line)
            if match and match.group(1) in job.bench.figures:
                texts[match.group(1)] = match.group(2)
    for figure in job.bench.figures:
        if figure not in texts or float(texts[figure]) != found[figure]:
            raise ReferenceRunError(f"{job.name}: figure {figure} = {found[figure]!r} is not printed "
                                    f"as such in {folder}")
    return {figure: texts[figure] for figure in job.bench.figures}


def _own_message(job, folder, error):
    """The bench's own message when it printed no figure; any other failure stops the generation."""
    log = folder / "run.log"
    if not str(error).startswith(f"{log}: no figure "):
        raise ReferenceRunError(f"{job.name}: {error}") from None
    text = log.read_text()
    printed = [figure for figure in ngspice.figures(text, log) if figure in job.bench.figures]
    messages = [line.strip() for line in text.splitlines() if line.startswith(f"{job.bench.deck.name}: ")]
    if printed or len(messages) != 1:
        raise ReferenceRunError(f"{job.name}: {error}, and the log holds figures {printed} and "
                                f"{len(messages)} messages of the bench") from None
    return messages[0]


def run_job(job, cell, folder):
    """Printed figures and wall time of one run, or none with the bench's own message."""
    folder = Path(folder)
    condition = job.condition
    begin = time.perf_counter()
    try:
        found = ngspice.run(job.bench.deck, cell, folder, condition.corner, condition.temp_c, condition.vdd,
                            expect=job.bench.figures, post=list(job.bench.post) or None)
    except ngspice.SimulationError as error:
        seconds = time.perf_counter() - begin
        reason = _own_message(job, folder, error)
        return Result(job, {figure: None for figure in job.bench.figures}, seconds, reason)
    seconds = time.perf_counter() - begin
    return Result(job, _printed(job, folder, found), seconds, "")


def run_jobs(job_list, work, workers):
    """Results of every job in order, on `workers` threads; the first failure stops the rest."""
    if workers < 1:
        raise ReferenceRunError(f"workers = {workers}; at least one is needed")
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)

    # cell netlist of each sizing
    cells = {}
    for job in job_list:
        name = job.entry.name
        if name not in cells:
            cells[name] = work / name / CELL
            cells[name].parent.mkdir(parents=True)
            cells[name].write_text(ngspice.cell_netlist(job.entry.sizing))

    # runs, one folder each
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, cells[job.entry.name], work / job.folder) for job in job_list]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future.done() and future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def commit(excluded=None):
    """Short commit of the checkout, marked when the tree other than `excluded` has changes."""
    status = ["git", "status", "--porcelain", "--", "."]
    if excluded is not None:
        status.append(f":(exclude){excluded}")
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(status, cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return f"{head} with uncommitted changes" if changed else head


def _relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write(path, results, generator):
    """The table of `results`, written to a temporary file and renamed onto `path`."""
    rows = []
    for result in results:
        job = result.job
        for figure in job.bench.figures:
            printed = result.printed[figure]
            rows.append([job.entry.name, figure, job.condition.corner, job.condition.temp_c,
                         f"{job.condition.vdd:g}", NONE if printed is None else printed,
                         f"{result.seconds:.2f}", result.reason if printed is None else ""])
    write_rows(path, rows, [f"generated by {generator}",
                            "seconds is the wall time of one run, repeated on every figure row of that run"])


def write_rows(path, rows, comments):
    """Comment lines, the header and `rows` (lists in HEADER order), renamed onto `path` once written."""
    path = Path(path)
    buffer = io.StringIO()
    buffer.write("".join(f"# {comment}\n" for comment in comments))
    table = csv.writer(buffer, lineterminator="\n")
    table.writerow(HEADER)
    table.writerows(rows)

    # temporary file, then rename
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(buffer.getvalue())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def generate(sizings, out, work=WORK, workers=WORKERS, only=None):
    """Run every bench of every sizing of `sizings` (or of the names in `only`), then write the table."""
    entries = sizing_table.load_bounded(sizings)
    if only:
        names = [entry.name for entry in entries]
        unknown = [name for name in only if name not in names]
        if unknown:
            raise ReferenceRunError(f"{sizings}: holds no sizing {', '.join(unknown)}")
        entries = [entry for entry in entries if entry.name in only]

    results = run_jobs(jobs(entries), work, workers)
    generator = f"redportsizer/reference.py from {_relative(sizings)}"
    if only:
        generator += f" (sizings {' '.join(entry.name for entry in entries)} only)"
    generator += f", commit {commit(_relative(out))}, {workers} workers"
    write(out, results, generator)
    return results


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    sizing:  str
    figure:  str
    corner:  str
    temp_c:  float
    vdd:     float
    value:   float | None
    seconds: float
    reason:  str
    line:    int


def number_field(path, number, column, field, error=ReferenceTableError):
    """A finite number from a table's field, else `error` naming the file, line and column."""
    try:
        value = float(field)
    except ValueError:
        raise error(f"{path}:{number}: {column} {field!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{path}:{number}: {column} {field!r} is not finite")
    return value


def load(path, known=None):
    """Rows of a reference table, each checked, none read as None; figures must be in `known` (the benches')."""
    known = FIGURES if known is None else known
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReferenceTableError(f"{path}: can't be read ({error.strerror})") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ReferenceTableError(f"{path}: holds no header and no row")
    number, line = lines[0]
    if tuple(next(csv.reader([line]))) != HEADER:
        raise ReferenceTableError(f"{path}:{number}: header {line.strip()!r} is not {','.join(HEADER)!r}")

    rows, seen = [], {}
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(HEADER):
            raise ReferenceTableError(f"{path}:{number}: {len(fields)} fields where the header names "
                                      f"{len(HEADER)}: {line.strip()!r}")
        name, figure, corner, temp_c, vdd, value, seconds, reason = fields
        if not name:
            raise ReferenceTableError(f"{path}:{number}: sizing name is empty")
        if figure not in known:
            raise ReferenceTableError(f"{path}:{number}: figure {figure!r} is not one of the benches' figures")
        if corner not in ngspice.CORNERS:
            raise ReferenceTableError(f"{path}:{number}: corner {corner!r} is not one of "
                                      f"{', '.join(ngspice.CORNERS)}")
        temp_c = number_field(path, number, "temp_c", temp_c)
        vdd = number_field(path, number, "vdd", vdd)
        seconds = number_field(path, number, "seconds", seconds)
        if value == NONE:
            if not reason:
                raise ReferenceTableError(f"{path}:{number}: value none without a reason")
            value = None
        else:
            value = number_field(path, number, "value", value)
            if reason:
                raise ReferenceTableError(f"{path}:{number}: reason {reason!r} on a value")

        # one row per sizing, figure and condition
        key = (name, figure, corner, temp_c, vdd)
        if key in seen:
            raise ReferenceTableError(f"{path}:{number}: {name} {figure} at {corner}, {temp_c:g} C, "
                                      f"{vdd:g} V is repeated from line {seen[key]}")
        seen[key] = number
        rows.append(Row(name, figure, corner, temp_c, vdd, value, seconds, reason, number))
    if not rows:
        raise ReferenceTableError(f"{path}: holds a header but no row")
    return rows


def value(rows, sizing, figure, corner, temp_c, vdd):
    """The figure of one row as a float, or None where the bench printed none."""
    for row in rows:
        if (row.sizing, row.figure, row.corner) == (sizing, figure, corner) \
                and math.isclose(row.temp_c, temp_c) and math.isclose(row.vdd, vdd):
            return row.value
    raise ReferenceTableError(f"no row for {sizing} {figure} at {corner}, {temp_c:g} C, {vdd:g} V")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def summary(results, took, workers):
    """Run counts, none rows and mean run times, one line each."""
    sizings = {result.job.entry.name for result in results}
    nones = sum(len(result.job.bench.figures) for result in results if result.reason)
    lines = [f"reference: {len(results)} runs of {len(sizings)} sizings on {workers} workers in {took:.1f} s, "
             f"{nones} rows none",
             f"reference: {sum(result.seconds for result in results) / len(sizings):.1f} s of runs per sizing"]
    for found in BENCHES:
        times = [result.seconds for result in results if result.job.bench is found]
        lines.append(f"reference: {found.name:<12} {len(times):>4} runs, mean {sum(times) / len(times):.2f} s")
    for result in results:
        if result.reason:
            lines.append(f"reference: none for {result.job.name}: {result.reason}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice reference figures of the accuracy study")
    parser.add_argument("--sizings", default=SIZINGS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--work", default=WORK, help="run folders, emptied at start")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--only", nargs="+", metavar="NAME", help="these sizings alone")
    args = parser.parse_args(argv)

    begin = time.perf_counter()
    try:
        results = generate(args.sizings, args.out, args.work, args.workers, args.only)
    except (sizing_table.TableError, bounds.BoundsError, ReferenceRunError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    took = time.perf_counter() - begin
    print("\n".join(summary(results, took, args.workers)))
    print(f"reference: table in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
