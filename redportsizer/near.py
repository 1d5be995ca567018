# ==============================================================================
# near.py
# Further sizings until every row has some near its limit
# ==============================================================================

import argparse
import multiprocessing
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import batch, bounds, reference, sizing_table, spec

ROOT       = Path(__file__).resolve().parent.parent
SIZINGS    = "tests/cases/accuracy_sizings.csv"
TABLE      = "tests/cases/accuracy_reference.csv"
OUT_SIZING = "tests/cases/near_sizings.csv"
OUT_TABLE  = "tests/cases/near_reference.csv"
WORK       = "build/near"
WORKERS    = 2

# draws: scrambled Sobol of 2**BASE2 sizings, a new seed each batch
FIRST_SEED   = 8
BASE2        = 9
MOST_BATCHES = 12

# then screened batches of 2**SCREENED_BASE2 draws, of which the surrogate picks those to run
SCREENED_BASE2   = 12
SCREENED_BATCHES = 4

# a sizing is near a row's limit when its figure lies within these factors of it
NEAR       = (0.5, 2.0)
NEEDED     = 20
NEEDED_MC  = 10

# mismatch runs: samples per sizing, the kit's seed, and the window of the
# surrogate's row figure inside which a drawn sizing gets them (and, in a screened batch, any run)
MC_SAMPLES = 40
MC_SEED    = 1
MC_WINDOW  = (0.4, 2.5)

# cells per deck: a transient slows with every flip of every cell, an operating point does not
DECK_CELLS = {"butterfly": 64, "write_trip": 32, "read_current": 128, "leakage": 128}

KINDS = {"butterfly.read_snm_mv": "butterfly", "write_trip.write_trip_mv": "write_trip",
         "read_current.read_current_ua": "read_current", "leakage.hold_leakage_pa": "leakage"}
MC_FIGURES = {"butterfly": ("read_snm_mc_mean_mv", "read_snm_mc_sigma_mv"),
              "write_trip": ("write_trip_mc_mean_mv", "write_trip_mc_sigma_mv")}
KNOWN = set(reference.FIGURES) | {name for pair in MC_FIGURES.values() for name in pair}


class NearError(RuntimeError):
    """A draw, run or table that stops the generation, named in the message."""


# ------------------------------------------------------------------------------
# Row figures of a sizing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StudyRow:
    """A row of the sign-off configuration as the study judges it."""
    row:    spec.Row
    kind:   str | None
    figure: str

    @property
    def name(self):
        return self.row.name

    @property
    def limit(self):
        return self.row.low if self.row.low is not None else self.row.high

    @property
    def statistic(self):
        return self.row.statistic is not None

    @property
    def needed(self):
        return NEEDED_MC if self.statistic else NEEDED

    def near(self, value):
        return value is not None and NEAR[0] * self.limit <= value <= NEAR[1] * self.limit


def study_rows(rows):
    """The rows that have ngspice figures, each with its batch kind; area is the layout's own."""
    found = []
    for row in rows:
        if row.figure == "dp8t_cell.area_um2":
            continue
        bench, figure = row.figure.split(".")
        if row.statistic is not None and row.statistic != "sigma/mean":
            raise NearError(f"{row.source}: row '{row.name}' has statistic {row.statistic!r}, not sigma/mean")
        found.append(StudyRow(row, KINDS.get(row.figure), figure))
    return found


def _index(rows):
    """(sizing, figure, corner, temp, vdd) -> value of reference rows."""
    return {(row.sizing, row.figure, row.corner, int(row.temp_c), round(row.vdd, 6)): row.value for row in rows}


def row_figure(study_row, index, name):
    """The row's figure of one sizing: the worst over its conditions, none where a condition has none,
    and missing where a condition was not run. For a statistic row, sigma/mean of the samples."""
    values = []
    for condition in study_row.row.conditions:
        key_base = (name, condition.corner, condition.temp_c, round(condition.vdd, 6))
        if study_row.statistic:
            mean_name, sigma_name = MC_FIGURES[study_row.kind]
            keys = [(key_base[0], mean_name) + key_base[1:], (key_base[0], sigma_name) + key_base[1:]]
            if any(key not in index for key in keys):
                return "missing"
            values.append(sigma_over_mean(*(index[key] for key in keys)))
        else:
            key = (key_base[0], study_row.figure) + key_base[1:]
            if key not in index:
                return "missing"
            values.append(index[key])
    if any(value is None for value in values):
        return None
    return max(values) if study_row.row.low is None else min(values)


def near_count(study_row, index, names):
    """Names of the sizings whose row figure lies near the limit."""
    return [name for name in names if study_row.near(_number(row_figure(study_row, index, name)))]


def _number(value):
    return value if isinstance(value, float) or isinstance(value, int) else None


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Deck:
    kind:      str
    corner:    str
    temp_c:    int
    vdd:       float
    names:     tuple
    samples:   int
    folder:    Path


def decks(kind, conditions, names, work, samples=1):
    """Decks of `kind` over `names` at each condition, cut to the deck size; a sample count above
    one repeats each sizing that many times in the kit's mismatch section."""
    per_deck = max(1, DECK_CELLS[kind] // samples)
    made = []
    for condition in conditions:
        for start in range(0, len(names), per_deck):
            chunk = tuple(names[start:start + per_deck])
            label = f"{kind}_{condition.corner}_{condition.temp_c}C_{condition.vdd:g}V_{chunk[0]}"
            made.append(Deck(kind, condition.corner, condition.temp_c, condition.vdd, chunk, samples,
                             Path(work) / ("mc_" + label if samples > 1 else label)))
    return made


def run_deck(deck, netlist, cell=None, reuse=False):
    """Reference rows of one deck: per sizing, the kind's figures, or the mismatch mean and sigma.

    `cell` names the one subcircuit of every cell; by default each sizing has its own."""
    cells = [cell or batch.subckt_name(name) for name in deck.names for _ in range(deck.samples)]
    begin = time.perf_counter()
    outcomes = batch.run(deck.kind, cells, [netlist], deck.folder, deck.corner, deck.temp_c, deck.vdd,
                         seed=MC_SEED if deck.samples > 1 else None, reuse=reuse)
    seconds = (time.perf_counter() - begin) / len(deck.names)
    return outcome_rows(deck.kind, deck.names, deck.samples, outcomes, deck.corner, deck.temp_c, deck.vdd,
                        f"{seconds:.2f}")


def outcome_rows(kind, names, samples, outcomes, corner, temp_c, vdd, seconds):
    """Reference rows of one batch's outcomes: per sizing, the kind's figures, or the mean and sigma of
    its `samples` copies; `seconds` is the text of the seconds field."""
    rows = []
    for position, name in enumerate(names):
        where = [name, None, corner, temp_c, f"{vdd:g}"]
        if samples > 1:
            group = outcomes[position * samples:(position + 1) * samples]
            figure = batch.FIGURES[kind][0]
            found = batch.spread([outcome.figures.get(figure) for outcome in group])
            failed = [outcome.reason for outcome in group if outcome.reason]
            for column, value in zip(MC_FIGURES[kind], (None, None) if found is None else found[:2]):
                reason = f"{len(failed)} of {samples} samples print no figure: {failed[0]}" if failed else ""
                rows.append(where[:1] + [column] + where[2:] + [_field(value), seconds, reason])
            continue
        outcome = outcomes[position]
        for figure in batch.FIGURES[kind]:
            value = outcome.figures.get(figure)
            rows.append(where[:1] + [figure] + where[2:] + [_field(value), seconds,
                                                              outcome.reason if value is None else ""])
    return rows


def sigma_over_mean(mean, sigma):
    """sigma/mean of a mismatch run; none where either is none or the mean is not above zero."""
    return None if mean is None or sigma is None or mean <= 0 else sigma / mean


def _field(value):
    return reference.NONE if value is None else f"{value:.6g}"


def run_decks(deck_list, netlist, workers, reuse=False):
    """Rows of every deck in order, on `workers` threads; the first failure stops the rest."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, deck, netlist, None, reuse) for deck in deck_list]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future.done() and future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [row for future in futures for row in future.result()]


# ------------------------------------------------------------------------------
# Surrogate screen of the mismatch rows
# ------------------------------------------------------------------------------

def _surrogate_values(study_row_name, config, sizings, models, coefficients, bounds_path):
    """The surrogate's row figure of each sizing (sigma/mean for a statistic row), None where it has
    none; in a worker process."""
    from redportsizer.surrogate import lattice, mismatch, study

    limits = bounds.load(bounds_path)
    study_row = next(row for row in study_rows(spec.load(config)) if row.name == study_row_name)
    return study.row_figures(study_row, sizings, lattice.Cache(models, limits),
                                   mismatch.load(coefficients, limits))


def screened(study_row, entries, args):
    """Names whose surrogate row figure lies within MC_WINDOW of the row's limit, on `args.workers`
    processes."""
    parts = np.array_split(np.arange(len(entries)), max(1, min(args.workers, len(entries))))
    sizings = [[entries[position].sizing for position in part] for part in parts]
    with ProcessPoolExecutor(max_workers=len(parts), mp_context=multiprocessing.get_context("spawn")) as pool:
        found = list(pool.map(_surrogate_values, [study_row.name] * len(parts), [args.config] * len(parts),
                              sizings, [args.models] * len(parts), [args.mismatch] * len(parts),
                              [args.bounds] * len(parts)))
    return in_window(study_row, [entry.name for entry in entries], [value for part in found for value in part])


def in_window(study_row, names, values):
    """Names whose surrogate figure lies within MC_WINDOW of the row's limit; none where it has none."""
    if len(names) != len(values):
        raise NearError(f"{len(values)} surrogate figures for {len(names)} sizings of row {study_row.name}")
    low, high = MC_WINDOW[0] * study_row.limit, MC_WINDOW[1] * study_row.limit
    return [name for name, value in zip(names, values) if value is not None and low <= value <= high]


# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------

def counts_line(study_rows_list, index, names):
    return ", ".join(f"{row.name} {len(near_count(row, index, names))}/{row.needed}" for row in study_rows_list)


def generate(args):
    limits = bounds.load(args.bounds)
    rows_list = study_rows(spec.load(args.config))
    base = sizing_table.load(args.sizings, limits)
    table = reference.load(args.reference)
    index = _index(table)
    names = [entry.name for entry in base]
    work = Path(args.work)
    if not args.resume:
        shutil.rmtree(work, ignore_errors=True)
    made_rows, drawn, log = [], [], []

    def add(new_rows):
        made_rows.extend(new_rows)
        for fields in new_rows:
            value = None if fields[5] == reference.NONE else float(fields[5])
            index[(fields[0], fields[1], fields[2], int(fields[3]), round(float(fields[4]), 6))] = value

    def say(line):
        log.append(line)
        print(f"near: {line}", flush=True)

    # mismatch runs of the study sizings, which the base reference lacks
    netlist = batch.sized_netlist(work / "base" / "cells.spice", [(entry.name, entry.sizing) for entry in base])
    for row in rows_list:
        if row.statistic:
            add(run_decks([deck for condition in row.row.conditions
                           for deck in decks(row.kind, (condition,), names, work / "base", MC_SAMPLES)],
                          netlist, args.workers, args.resume))
    say(f"study sizings: {counts_line(rows_list, index, names)}")

    # further batches while any row is short
    for batch_number in range(args.batches):
        short = [row for row in rows_list if len(near_count(row, index, names)) < row.needed]
        if not short:
            break
        missing = [row.name for row in short if row.kind is None]
        if missing:
            raise NearError(f"rows {', '.join(missing)} are short of near-limit sizings and have no batch bench")
        seed = FIRST_SEED + batch_number
        rows = sizing_table.sobol(limits, seed, BASE2)
        batch_names = [f"n{seed:02d}_{position:03d}" for position in range(len(rows))]
        drawn += list(zip(batch_names, rows, [seed] * len(rows)))
        sizing_table.write(work / f"draw_{seed}.csv", rows, f"redportsizer/near.py, seed {seed}", batch_names)
        entries = sizing_table.load(work / f"draw_{seed}.csv", limits)
        netlist = batch.sized_netlist(work / f"seed_{seed}" / "cells.spice",
                                      [(entry.name, entry.sizing) for entry in entries])
        begin = time.perf_counter()

        # plain figures at every condition of each short row
        plain = {}
        for row in short:
            if not row.statistic:
                plain.setdefault(row.kind, set()).update(row.row.conditions)
        plain_decks = [deck for kind, conditions in plain.items()
                       for deck in decks(kind, sorted(conditions, key=lambda c: (c.corner, c.temp_c, c.vdd)),
                                         batch_names, work / f"seed_{seed}")]

        add(run_decks(plain_decks, netlist, args.workers, args.resume))

        # mismatch runs of the sizings that the surrogate screens for each short statistic row
        mc_decks = []
        for row in short:
            if row.statistic:
                chosen = screened(row, entries, args)
                say(f"seed {seed}: {len(chosen)} of {len(entries)} sizings screened for {row.name}")
                mc_decks += [deck for condition in row.row.conditions
                             for deck in decks(row.kind, (condition,), chosen,
                                               work / f"seed_{seed}_{row.name}", MC_SAMPLES)]
        add(run_decks(mc_decks, netlist, args.workers, args.resume))
        deck_list = plain_decks + mc_decks
        names += batch_names
        say(f"seed {seed}: {len(deck_list)} decks in {time.perf_counter() - begin:.0f} s for "
            f"{', '.join(row.name for row in short)}; {counts_line(rows_list, index, names)}")

    # screened batches while any row is still short: a larger draw, of which only the sizings that
    # the surrogate places near a short row's limit are run, and only for that row
    for batch_number in range(args.screened_batches):
        short = [row for row in rows_list if len(near_count(row, index, names)) < row.needed]
        if not short:
            break
        seed = FIRST_SEED + args.batches + batch_number
        rows = sizing_table.sobol(limits, seed, SCREENED_BASE2)
        batch_names = [f"n{seed:02d}_{position:04d}" for position in range(len(rows))]
        sizing_table.write(work / f"draw_{seed}.csv", rows, f"redportsizer/near.py, seed {seed}", batch_names)
        entries = sizing_table.load(work / f"draw_{seed}.csv", limits)
        begin = time.perf_counter()
        chosen = {}
        for row in short:
            chosen[row.name] = screened(row, entries, args)
            say(f"seed {seed}: {len(chosen[row.name])} of {len(entries)} sizings screened for {row.name}")
        kept = [entry for entry in entries if any(entry.name in found for found in chosen.values())]
        if not kept:
            say(f"seed {seed}: no sizing screened for any short row")
            continue
        netlist = batch.sized_netlist(work / f"seed_{seed}" / "cells.spice",
                                      [(entry.name, entry.sizing) for entry in kept])
        deck_list = []
        for row in short:
            if not chosen[row.name]:
                continue
            samples = MC_SAMPLES if row.statistic else 1
            for condition in sorted(row.row.conditions, key=lambda c: (c.corner, c.temp_c, c.vdd)):
                deck_list += decks(row.kind, (condition,), chosen[row.name], work / f"seed_{seed}_{row.name}",
                                   samples)
        add(run_decks(deck_list, netlist, args.workers, args.resume))
        drawn += [(entry.name, rows[int(entry.name.split("_")[1])], seed) for entry in kept]
        names += [entry.name for entry in kept]
        say(f"seed {seed}: {len(deck_list)} decks of {len(kept)} screened sizings in "
            f"{time.perf_counter() - begin:.0f} s for {', '.join(row.name for row in short)}; "
            f"{counts_line(rows_list, index, names)}")

    # tables, whether every row was met or not
    short = [row for row in rows_list if len(near_count(row, index, names)) < row.needed]
    commit = reference.commit()
    generator = f"redportsizer/near.py from {args.sizings} and {args.reference}, commit {commit}"
    if drawn:
        seeds = sorted({seed for _, _, seed in drawn})
        uniform = [seed for seed in seeds if seed < FIRST_SEED + args.batches]
        screened_seeds = [seed for seed in seeds if seed >= FIRST_SEED + args.batches]
        described = f"scrambled Sobol seeds {uniform[0]} to {uniform[-1]} of {2 ** BASE2} sizings each, all run"
        if screened_seeds:
            described += (f"; seeds {screened_seeds[0]} to {screened_seeds[-1]} of {2 ** SCREENED_BASE2} each, "
                          f"of which only the sizings screened for a short row are run and listed, each named "
                          f"by its position in the draw")
        sizing_table.write(args.out_sizings, [row for _, row, _ in drawn], f"{generator}, {described}",
                           [name for name, _, _ in drawn])
    reference.write_rows(args.out, made_rows, [
        f"generated by {generator}, {args.workers} workers",
        f"seconds is the wall time of a batch deck over its sizings; mismatch rows are {MC_SAMPLES} samples "
        f"of the kit's mismatch section, seed {MC_SEED}"] + log)
    for row in short:
        print(f"near: {row.name} has {len(near_count(row, index, names))} near-limit sizings of "
              f"{row.needed} after {args.batches} batches and {args.screened_batches} screened batches",
              file=sys.stderr)
    return 1 if short else 0


# ------------------------------------------------------------------------------
# Mismatch of the drawn sizings, schematic and RC
# ------------------------------------------------------------------------------

LAYOUT_SIZINGS = "tests/cases/layout_sizings.csv"
LAYOUT_OUT     = "tests/cases/layout_mismatch.csv"
NETLISTS       = ("schematic", "rc")


def layout_mismatch(args):
    """Mismatch rows of every drawn sizing on its schematic netlist and on its RC extraction.

    The RC rows carry the sizing's name with '@rc' added, so both sit in one table."""
    from redportsizer import layout_study

    limits = bounds.load(args.bounds)
    rows_list = [row for row in study_rows(spec.load(args.config)) if row.statistic]
    entries = sizing_table.load(args.layout_sizings, limits)
    work = Path(args.work)
    shutil.rmtree(work, ignore_errors=True)
    deck_list = []
    for entry in entries:
        extracted = layout_study.extracted_path(entry.name)
        if not extracted.exists():
            raise NearError(f"{extracted}: the RC netlist of {entry.name} is missing; run make layout-reference")
        schematic = batch.sized_netlist(work / entry.name / "cells.spice", [(entry.name, entry.sizing)])
        for netlist, cell, label in ((schematic, batch.subckt_name(entry.name), entry.name),
                                     (extracted, batch.CELL, f"{entry.name}@rc")):
            for row in rows_list:
                for condition in row.row.conditions:
                    folder = work / label.replace("@", "_") / f"{row.kind}_{condition.vdd:g}V"
                    deck_list.append((Deck(row.kind, condition.corner, condition.temp_c, condition.vdd, (label,),
                                           MC_SAMPLES, folder), netlist, cell))

    begin = time.perf_counter()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = [pool.submit(run_deck, deck, netlist, cell) for deck, netlist, cell in deck_list]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future.done() and future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        made = [row for future in futures for row in future.result()]
    took = time.perf_counter() - begin
    reference.write_rows(args.out, made, [
        f"generated by redportsizer/near.py layouts from {args.layout_sizings}, RC netlists of "
        f"{layout_study.CONFIG}, commit {reference.commit()}, {args.workers} workers",
        f"mismatch rows are {MC_SAMPLES} samples of the kit's mismatch section, seed {MC_SEED}; a name ending "
        f"in @rc is the RC extraction; seconds is the wall time of the deck; all decks took {took:.0f} s"])
    print(f"near: {len(deck_list)} mismatch decks of {len(entries)} drawn sizings in {took:.0f} s, table in {args.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Further sizings until every row has some near its limit")
    parser.add_argument("mode", nargs="?", choices=("draw", "layouts"), default="draw")
    parser.add_argument("--config", default=str(spec.DEFAULT_CONFIG))
    parser.add_argument("--bounds", default=str(bounds.DEFAULT_PATH))
    parser.add_argument("--sizings", default=SIZINGS)
    parser.add_argument("--reference", default=TABLE)
    parser.add_argument("--models", default="build/size_models")
    parser.add_argument("--mismatch", default="build/mismatch/coefficients.toml")
    parser.add_argument("--batches", type=int, default=MOST_BATCHES, help="most further batches")
    parser.add_argument("--screened-batches", type=int, default=SCREENED_BATCHES,
                        help="most screened batches after the others")
    parser.add_argument("--resume", action="store_true", help="read finished decks of the work folder again")
    parser.add_argument("--layout-sizings", default=LAYOUT_SIZINGS)
    parser.add_argument("--out-sizings", default=OUT_SIZING)
    parser.add_argument("--out", help=f"default {OUT_TABLE}, or {LAYOUT_OUT} in layouts mode")
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if args.out is None:
        args.out = LAYOUT_OUT if args.mode == "layouts" else OUT_TABLE
    if args.mode == "layouts" and args.work == WORK:
        args.work = "build/near_layouts"
    try:
        return layout_mismatch(args) if args.mode == "layouts" else generate(args)
    except (NearError, batch.BatchError, reference.ReferenceTableError, sizing_table.TableError,
            bounds.BoundsError, spec.SpecError) as error:
        print(f"near: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
