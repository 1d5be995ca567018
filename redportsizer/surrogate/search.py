# ==============================================================================
# search.py
# Rows, guards and figures of the cell search
# ==============================================================================

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from redportsizer import gds, sizing, spec
from redportsizer.surrogate import cell, guard, lattice, size_gp, spread

AREA_ROW  = "dp8t_cell.area_um2"
RETENTION = "retention.drv_mv"

# a margin that no sizing can have, for a figure the equations could not settle
UNSETTLED = -1.0

# the least row of a sizing judged on no row with a figure
NO_ROW = "none"

BENCH_OF = {"butterfly.read_snm_mv": "read_snm", "write_trip.write_trip_mv": "write_trip",
            "read_current.read_current_ua": "read_current", "leakage.hold_leakage_pa": "hold_leakage",
            RETENTION: "retention"}

# stages of a judgement, for the profile of the search; the CPU time of each
STAGE_OF = {"read_snm": "transfer curves", "write_trip": "write walks", "read_current": "read current",
            "hold_leakage": "leakage", "retention": "retention tests"}
SPREAD_STAGE = "mean/sigma sensitivities"
LATTICE_STAGE = "lattice builds"
START_STAGE = "process start"
PARENT_STAGE = "pymoo and the parent"
STAGES = (START_STAGE, LATTICE_STAGE, *STAGE_OF.values(), SPREAD_STAGE, PARENT_STAGE)


class SearchError(ValueError):
    """A row, guard or input that the search can't use, named with its file and line where it has one."""


# ------------------------------------------------------------------------------
# Rows with their guards
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    """One row of the configuration with the guard that the search applies to it.

    A row that the guard table refuses for want of near-limit sizings keeps its
    layout term alone, since the surrogate term could not be measured there."""
    row:    spec.Row
    guard:  float
    source: str

    @property
    def name(self):
        return self.row.name

    @property
    def low(self):
        return self.row.low is not None

    @property
    def limit(self):
        return self.row.low if self.low else self.row.high

    @property
    def guarded(self):
        """The limit that the surrogate's figure must meet."""
        return self.limit + self.guard if self.low else self.limit - self.guard

    def margin(self, values):
        """(figure after guard) / limit - 1 for a lower limit, the mirror for an upper; UNSETTLED where NaN."""
        values = np.asarray(values, dtype=float)
        with np.errstate(invalid="ignore"):
            found = (values - self.guard) / self.limit - 1.0 if self.low else 1.0 - (values + self.guard) / self.limit
        return np.where(np.isnan(found), UNSETTLED, found)


def targets(rows, guards, guards_path):
    """A Target per row of the configuration, area apart; every row needs a guard row of the same sense."""
    found = []
    for row in rows:
        if row.figure == AREA_ROW:
            continue
        entry = guards.get(row.name)
        if entry is None:
            raise SearchError(f"{guards_path}: no guard for row '{row.name}' of {row.source}")
        limit = row.low if row.low is not None else row.high
        sense = "min" if row.low is not None else "max"
        if entry.sense != sense or abs(entry.limit - limit) > 1e-9 * max(1.0, abs(limit)):
            raise SearchError(f"{guards_path}: row '{row.name}' is guarded as {entry.sense} {entry.limit:g}, "
                              f"but {row.source} sets {sense} {limit:g}")
        if not entry.refused:
            found.append(Target(row, entry.guard, "table"))
        elif entry.layout_loss is not None:
            found.append(Target(row, guard.layout_term(limit, entry.layout_loss),
                                f"layout term alone ({entry.status})"))
        else:
            raise SearchError(f"{guards_path}: row '{row.name}' is refused ({entry.status}) and has no layout loss")
    return found


def area_limit(rows):
    """The greatest cell area of the configuration's area row."""
    for row in rows:
        if row.figure == AREA_ROW:
            if row.high is None:
                raise SearchError(f"{row.source}: area row '{row.name}' has no max")
            return row.high
    raise SearchError("the configuration has no area row")


def check_models(found, model_dir):
    """Every device model that the rows' conditions need is on disk, else name the row and its file."""
    for target in found:
        for condition in target.row.conditions:
            for device in sorted(set(cell.ROLE_DEVICE.values())):
                path = size_gp.model_path(model_dir, device, condition.corner, condition.temp_c)
                if not Path(path).is_file():
                    raise SearchError(f"{target.row.source}: row '{target.name}' needs {device} at "
                                      f"{condition.corner}, {condition.temp_c} C, which has no model ({path})")


# ------------------------------------------------------------------------------
# Layout area
# ------------------------------------------------------------------------------

class Area:
    """The layout generator's own bounding-box area of each sizing, computed once per sizing."""

    def __init__(self):
        self.layout = gds.cell_script()
        self.known = {}

    def __call__(self, sizes):
        found = np.empty(len(sizes))
        for index, row in enumerate(np.asarray(sizes, dtype=float)):
            key = tuple(np.round(row, 3))
            if key not in self.known:
                self.known[key] = self.layout.area_um2(sizing.from_values(key, "search"))
            found[index] = self.known[key]
        return found


# ------------------------------------------------------------------------------
# Figures of a population
# ------------------------------------------------------------------------------

@dataclass
class Evaluation:
    """Row figures of a population: worst over each row's conditions, with the condition that gives it."""
    sizes:   np.ndarray
    figures: dict = field(default_factory=dict)
    worst:   dict = field(default_factory=dict)
    each:    dict = field(default_factory=dict)


def _condition_figure(model_cell, bench, vdd, test_v=None):
    if bench == "read_snm":
        return cell.read_snm(model_cell, vdd)
    if bench == "write_trip":
        return cell.write_trip(model_cell, vdd).trip_mv
    if bench == "read_current":
        return cell.read_current(model_cell, vdd).current_ua
    if bench == "hold_leakage":
        return cell.hold_leakage(model_cell, vdd)[0]
    if bench == "retention":
        return cell.holds(model_cell, test_v)
    raise SearchError(f"bench '{bench}' has no equations")


def evaluate(found, sizes, cache, mismatch, stages=None, cells=None, rows=None):
    """Figures of every target for the sizes (count, 6), or for the sizes of `rows` alone.

    The retention row is a test, not a voltage: 1 where the hold curves still
    cross three times at the limit less its guard, 0 where they cross once, NaN
    where unsettled. Where `stages` is given, the CPU seconds of each target are
    added to it under its stage, lattice builds apart. The conditions of a row
    at one supply are solved together, in one cell over them all; `cells`
    keeps these cells of all the sizes from one call to the next."""
    all_sizes = np.atleast_2d(np.asarray(sizes, dtype=float))
    rows = None if rows is None else np.asarray(rows, dtype=int)
    sizes = all_sizes if rows is None else all_sizes[rows]
    result = Evaluation(sizes)
    cells = {} if cells is None else cells

    def model_cell(conditions):
        key = tuple((condition.corner, int(condition.temp_c)) for condition in conditions)
        if key not in cells:
            cells[key] = cell.Cell.over_conditions(cache, all_sizes, key)
        if rows is None:
            return cells[key]
        return cells[key].subset((np.arange(len(key))[:, None] * len(all_sizes) + rows[None, :]).ravel())

    for target in found:
        bench = BENCH_OF[target.row.figure]
        begin, built = time.process_time(), cache.seconds
        conditions = target.row.conditions
        table = np.empty((len(conditions), len(sizes)))
        if target.row.statistic:
            figure = "read_snm" if bench == "read_snm" else "write_trip"
            for place, condition in enumerate(conditions):
                table[place] = spread.spread(cache, mismatch, sizes, figure, condition.vdd, condition.corner,
                                             condition.temp_c).ratio()
        else:
            # the conditions of one supply in one solve
            test_v = 1e-3 * target.guarded if bench == "retention" else None
            supplies = {}
            for place, condition in enumerate(conditions):
                supplies.setdefault(round(condition.vdd, 6), []).append(place)
            for places in supplies.values():
                chosen = [conditions[place] for place in places]
                values = _condition_figure(model_cell(chosen), bench, chosen[0].vdd, test_v)
                table[places] = np.asarray(values, dtype=float).reshape(len(places), len(sizes))
        worse_is_low = target.low or bench == "retention"
        ordered = np.where(np.isnan(table), -np.inf if worse_is_low else np.inf, table)
        pick = np.argmin(ordered, axis=0) if worse_is_low else np.argmax(ordered, axis=0)
        value = table[pick, np.arange(len(sizes))]
        result.figures[target.name] = np.where(np.any(np.isnan(table), axis=0), np.nan, value)
        result.worst[target.name] = [target.row.conditions[index] for index in pick]
        result.each[target.name] = table
        if stages is not None:
            building = cache.seconds - built
            stage = SPREAD_STAGE if target.row.statistic else STAGE_OF[bench]
            stages[stage] = stages.get(stage, 0.0) + time.process_time() - begin - building
            stages[LATTICE_STAGE] = stages.get(LATTICE_STAGE, 0.0) + building
    return result


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margins(found, evaluation):
    """Normalised margin of every row after its guard; the retention test gives 0 where it holds."""
    found_margins = {}
    for target in found:
        values = evaluation.figures[target.name]
        if target.row.figure == RETENTION:
            found_margins[target.name] = np.where(values == 1.0, 0.0, UNSETTLED)
        else:
            found_margins[target.name] = target.margin(values)
    return found_margins


def least_margin(found, row_margins):
    """Least margin over the rows that have a figure, the retention test apart, and the row that gives it."""
    names = [target.name for target in found if target.row.figure != RETENTION]
    table = np.vstack([row_margins[name] for name in names])
    pick = np.argmin(table, axis=0)
    return table[pick, np.arange(table.shape[1])], [names[index] for index in pick]


# ------------------------------------------------------------------------------
# Grid of the six variables
# ------------------------------------------------------------------------------

class Grid:
    """W and L of the three devices as integer steps of the bounds' grid from each lower bound."""

    def __init__(self, limits):
        self.grid = limits.grid_um
        ranges = [getattr(limits.devices[role], key) for role in sizing.DEVICES for key in ("w", "l")]
        self.lower = np.array([low for low, _ in ranges])
        self.upper = np.array([high for _, high in ranges])
        self.steps = np.round((self.upper - self.lower) / self.grid).astype(int)

    def sizes(self, indices):
        indices = np.clip(np.round(np.asarray(indices, dtype=float)), 0, self.steps)
        return np.round(self.lower + indices * self.grid, 3)

    def indices(self, sizes):
        return np.round((np.asarray(sizes, dtype=float) - self.lower) / self.grid).astype(int)


# ------------------------------------------------------------------------------
# Scores of a population
# ------------------------------------------------------------------------------

@dataclass
class Score:
    """Objectives, constraints and row figures of one sizing.

    `screened` is true where some rows were not judged because a cheaper row or
    the area already failed (see Judge); `margins` holds the judged rows alone,
    and the others' constraints read 0. `least_row` is NO_ROW where no row with
    a figure was judged, and `least` then reads UNSETTLED."""
    sizes:      tuple
    area:       float
    figures:    dict
    worst:      dict
    margins:    dict
    least:      float
    least_row:  str
    screened:   bool

    def objectives(self, leakage_row):
        leakage = self.figures[leakage_row]
        return [self.area, leakage if np.isfinite(leakage) else 1e9, -self.least]

    def constraints(self, found, limit):
        values = [-self.margins[target.name] if target.name in self.margins else 0.0 for target in found]
        return values + [self.area / limit - 1.0]

    def feasible(self, limit):
        return not self.screened and self.area <= limit and all(value >= 0 for value in self.margins.values())


# benches in the order that the judge takes their rows, the cheapest first; the retention row
# comes last, as its test at the limit less the guard can't tell a miss by more than the guard
JUDGE_ORDER = ("read_current", "hold_leakage", "write_trip", "read_snm", "retention")


def judge_order(found):
    """The rows other than mean/sigma in the order that the judge takes them; rows of a bench keep theirs."""
    cheap = [target for target in found if not target.row.statistic]
    return sorted(cheap, key=lambda target: JUDGE_ORDER.index(BENCH_OF[target.row.figure]))


class Judge:
    """Scores of sizings from the cell equations, taking the rows from the cheapest.

    A sizing over the area limit is judged on no row, and one whose figure of a
    row misses the row's limit itself, by more than its guard, or has no figure,
    on no later row. The mean/sigma rows come last, only where every other row
    is met after its guard. The same sizing is always judged on the same rows,
    and a row it was not judged on reads 0 in its constraints, which the row or
    area that it failed keeps infeasible."""

    def __init__(self, found, limit, cache, mismatch, area=None):
        self.found = found
        self.limit = limit
        self.cache = cache
        self.mismatch = mismatch
        self.area = area or Area()
        self.cheap = judge_order(found)
        self.costly = [target for target in found if target.row.statistic]
        self.stages = {}

    def __call__(self, sizes):
        sizes = np.atleast_2d(np.asarray(sizes, dtype=float))
        count = len(sizes)
        areas = self.area(sizes)
        figures = {target.name: np.full(count, np.nan) for target in self.found}
        worst = {target.name: [target.row.conditions[0]] * count for target in self.found}
        judged = {target.name: np.zeros(count, dtype=bool) for target in self.found}
        cells = {}

        def judge(target, rows):
            if not rows.size:
                return
            found = evaluate([target], sizes, self.cache, self.mismatch, self.stages, cells, rows)
            figures[target.name][rows] = found.figures[target.name]
            for place, row in enumerate(rows):
                worst[target.name][row] = found.worst[target.name][place]
            judged[target.name][rows] = True

        open_rows = areas <= self.limit
        for target in self.cheap:
            judge(target, np.flatnonzero(open_rows))
            if target.row.figure != RETENTION:
                values = figures[target.name]
                open_rows &= np.array([target.row.meets(value) for value in values])
        cheap_margins = margins(self.cheap, Evaluation(sizes, figures))
        passed = open_rows & np.all(np.vstack([cheap_margins[t.name] >= 0 for t in self.cheap]), axis=0)
        if self.costly:
            chosen = np.flatnonzero(passed)
            if chosen.size:
                found = evaluate(self.costly, sizes[chosen], self.cache, self.mismatch, self.stages)
                for target in self.costly:
                    figures[target.name][chosen] = found.figures[target.name]
                    judged[target.name][chosen] = True

        row_margins = {**cheap_margins, **margins(self.costly, Evaluation(sizes, figures))}
        scores = []
        for index in range(count):
            kept = {t.name: float(row_margins[t.name][index]) for t in self.found if judged[t.name][index]}
            ranked = [t.name for t in self.found if t.name in kept and t.row.figure != RETENTION]
            least_row = min(ranked, key=lambda name: kept[name]) if ranked else NO_ROW
            screened = not all(judged[t.name][index] for t in self.found)
            scores.append(Score(tuple(np.round(sizes[index], 3)), float(areas[index]),
                                {name: float(values[index]) for name, values in figures.items()},
                                {name: values[index] for name, values in worst.items()},
                                kept, kept[least_row] if ranked else UNSETTLED, least_row, screened))
        return scores


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

_worker = {}


def _start_worker(found, limit, model_dir, mismatch_path, bounds_path, most):
    from redportsizer import bounds
    from redportsizer.surrogate import mismatch as mismatch_module
    begin = time.process_time()
    limits = bounds.load(bounds_path)
    cache = lattice.Cache(model_dir, limits, most=most)
    _worker["judge"] = Judge(found, limit, cache, mismatch_module.load(mismatch_path, limits))
    _worker["start"] = time.process_time() - begin


def _judge_chunk(sizes):
    """Scores of a chunk, and the CPU seconds of each stage that it took (the worker's start on its first)."""
    judge = _worker["judge"]
    judge.stages = {}
    scores = judge(sizes)
    stages = dict(judge.stages)
    start = _worker.pop("start", None)
    if start is not None:
        stages[START_STAGE] = start
    return scores, stages


class Pool:
    """Judges spread over worker processes, with every score kept by its sizing so none is judged twice."""

    def __init__(self, found, limit, model_dir, mismatch_path, bounds_path, workers, most):
        import multiprocessing
        from concurrent.futures import ProcessPoolExecutor
        if workers < 1:
            raise SearchError(f"workers = {workers}; at least one is needed")
        self.workers = workers
        self.known = {}
        self.stages = {}
        self.executor = ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork"),
                                            initializer=_start_worker,
                                            initargs=(found, limit, model_dir, mismatch_path, bounds_path, most))

    def scores(self, sizes):
        sizes = np.round(np.atleast_2d(np.asarray(sizes, dtype=float)), 3)
        keys = [tuple(row) for row in sizes]
        new = list(dict.fromkeys(key for key in keys if key not in self.known))
        if new:
            chunks = [chunk for chunk in np.array_split(np.array(new), self.workers) if len(chunk)]
            for chunk_scores, stages in self.executor.map(_judge_chunk, chunks):
                for score in chunk_scores:
                    self.known[score.sizes] = score
                for stage, seconds in stages.items():
                    self.stages[stage] = self.stages.get(stage, 0.0) + seconds
        return [self.known[key] for key in keys]

    def close(self):
        self.executor.shutdown(cancel_futures=True)


# ------------------------------------------------------------------------------
# NSGA-II
# ------------------------------------------------------------------------------

POPULATION  = 64
GENERATIONS = 80
SEED        = 1
CACHE_MOST  = 2048
ETA         = 15


def _problem(grid, pool, found, limit, leakage_row, history, parent_clock):
    from pymoo.core.problem import Problem

    class CellProblem(Problem):
        def __init__(self):
            super().__init__(n_var=len(grid.steps), n_obj=3, n_ieq_constr=len(found) + 1,
                             xl=np.zeros(len(grid.steps)), xu=grid.steps.astype(float), vtype=int)

        def _evaluate(self, x, out, *args, **kwargs):
            begin = time.perf_counter()
            pool.stages = {PARENT_STAGE: time.process_time() - parent_clock[0]}
            before = len(pool.known)
            scores = pool.scores(grid.sizes(x))
            out["F"] = np.array([score.objectives(leakage_row) for score in scores])
            out["G"] = np.array([score.constraints(found, limit) for score in scores])
            history.append(Generation(len(history) + 1, len(scores), len(pool.known) - before,
                                      time.perf_counter() - begin, dict(pool.stages)))
            parent_clock[0] = time.process_time()

    return CellProblem()


@dataclass
class Generation:
    """One batch of the search: its sizings, those judged anew, the wall seconds of their judgement
    and the CPU seconds of each stage. The parent's stage is its CPU time between two batches, which
    is pymoo's own work on the generation. `hypervolume` is that of the feasible points of every
    sizing judged up to and with this generation, which never falls (HYPERVOLUME_UNIT, see
    reference_point)."""
    number:      int
    sizings:     int
    judged:      int
    wall:        float
    stages:      dict
    hypervolume: float | None = None


@dataclass
class Result:
    """The final population's scores, its feasible non-dominated points, the count judged, each
    generation's record and the hypervolume's reference point."""
    population:  list
    front:       list
    judged:      int
    generations: list
    reference:   tuple


def run(grid, pool, found, limit, leakage_row, population=POPULATION, generations=GENERATIONS, seed=SEED):
    """NSGA-II over the grid indices, SBX crossover and polynomial mutation, both rounded to the grid."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.callback import Callback
    from pymoo.operators.crossover.sbx import SBX
    from pymoo.operators.mutation.pm import PM
    from pymoo.operators.repair.rounding import RoundingRepair
    from pymoo.operators.sampling.rnd import IntegerRandomSampling
    from pymoo.optimize import minimize

    reference = reference_point(found, limit, leakage_row)
    history, parent_clock = [], [time.process_time()]

    class Volume(Callback):
        def notify(self, algorithm):
            begin = time.process_time()
            feasible = [score.objectives(leakage_row) for score in pool.known.values() if score.feasible(limit)]
            history[-1].hypervolume = hypervolume(np.array(feasible).reshape(-1, 3), reference)
            parent_clock[0] += time.process_time() - begin

    algorithm = NSGA2(pop_size=population, sampling=IntegerRandomSampling(),
                      crossover=SBX(prob=1.0, eta=ETA, vtype=float, repair=RoundingRepair()),
                      mutation=PM(prob=1.0, eta=ETA, vtype=float, repair=RoundingRepair()),
                      eliminate_duplicates=True)
    problem = _problem(grid, pool, found, limit, leakage_row, history, parent_clock)
    result = minimize(problem, algorithm, ("n_gen", generations), seed=seed, verbose=False, callback=Volume())
    final = pool.scores(grid.sizes(result.pop.get("X")))
    front = [] if result.opt is None else pool.scores(grid.sizes(result.opt.get("X")))
    front = [score for score in front if score.feasible(limit)]
    return Result(final, front, len(pool.known), history, tuple(reference))


# ------------------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------------------

HYPERVOLUME_UNIT = "um2 pA"
SETTLED_SHARE    = 0.005
SETTLED_SPAN     = 10


def reference_point(found, limit, leakage_row):
    """Area limit, the leakage row's limit and no margin: the worst objectives that a sizing may have."""
    for target in found:
        if target.name == leakage_row:
            return np.array([limit, target.limit, 0.0])
    raise SearchError(f"no row '{leakage_row}' among the rows, so the hypervolume has no reference point")


def hypervolume(points, reference):
    """Volume that the minimised points (count, 3) dominate up to the reference point.

    A point not below the reference in every objective adds nothing, and no
    point gives 0. A point that is not a number is refused."""
    reference = np.asarray(reference, dtype=float)
    points = np.asarray(points, dtype=float)
    if points.size == 0:
        return 0.0
    if points.ndim != 2 or points.shape[1] != len(reference):
        raise SearchError(f"hypervolume of points of shape {points.shape} against a reference of {len(reference)}")
    if not np.all(np.isfinite(points)) or not np.all(np.isfinite(reference)):
        raise SearchError("a point or the reference of the hypervolume is not a finite number")
    inside = points[np.all(points < reference, axis=1)]
    if not len(inside):
        return 0.0
    from pymoo.indicators.hv import HV
    return float(HV(ref_point=reference)(inside))


def settled_after(volumes, share=SETTLED_SHARE, span=SETTLED_SPAN):
    """First generation (from 1) after which the hypervolume never gains `share` or more of itself
    over `span` generations, or None where that is not shown within the run.

    It needs `span` generations beyond the one named; a run shorter than that, or a
    hypervolume of 0, shows nothing. A missing figure is refused."""
    volumes = [None if value is None else float(value) for value in volumes]
    if any(value is None or not np.isfinite(value) or value < 0 for value in volumes):
        raise SearchError("a generation has no hypervolume, so its convergence can't be judged")
    found = None
    for start in range(len(volumes) - span - 1, -1, -1):
        first, last = volumes[start], volumes[start + span]
        if first <= 0 or last - first >= share * first:
            break
        found = start + 1
    return found


def hypervolume_lines(generations, reference, per_line=8):
    """Hypervolume of every generation, `per_line` to a line, with the reference point and where it settled."""
    if not generations:
        raise SearchError("the search recorded no generation, so it has no hypervolume")
    volumes = [generation.hypervolume for generation in generations]
    area, leakage, margin = reference
    lines = [f"  reference point: area {area:g} um2, hold leakage {leakage:g} pA, least margin {0.0 - margin:g}; "
             f"hypervolume in {HYPERVOLUME_UNIT}"]
    for start in range(0, len(generations), per_line):
        chosen = generations[start:start + per_line]
        lines.append(f"  {chosen[0].number:>4}-{chosen[-1].number:<4}" +
                     "".join(f"{'none' if g.hypervolume is None else f'{g.hypervolume:.4f}':>10}" for g in chosen))
    after = settled_after(volumes)
    lines.append(f"  settled (gains under {100 * SETTLED_SHARE:g} % over {SETTLED_SPAN} generations) after "
                 f"generation {after}" if after is not None else
                 f"  not settled: the hypervolume still gains {100 * SETTLED_SHARE:g} % or more over "
                 f"{SETTLED_SPAN} generations near the end, or the run is shorter than {SETTLED_SPAN + 1}")
    return lines


def stage_totals(generations):
    """CPU seconds of each stage over the generations given, every stage of STAGES named."""
    totals = dict.fromkeys(STAGES, 0.0)
    for generation in generations:
        for stage, seconds in generation.stages.items():
            if stage not in totals:
                raise SearchError(f"generation {generation.number} has a stage '{stage}' outside {STAGES}")
            totals[stage] += seconds
    return totals


def profile_lines(generations):
    """The stage table of the first generation, the last and the whole search: CPU seconds and shares."""
    if not generations:
        raise SearchError("the search recorded no generation, so there is nothing to profile")
    columns = [("generation 1", [generations[0]]),
               (f"generation {generations[-1].number}", [generations[-1]]),
               ("all", generations)]
    totals = [stage_totals(chosen) for _, chosen in columns]
    lines = [f"  {'stage':<26}" + "".join(f"{title:>26}" for title, _ in columns)]
    for stage in STAGES:
        cells = []
        for found in totals:
            whole = sum(found.values())
            share = 100.0 * found[stage] / whole if whole > 0 else 0.0
            cells.append(f"{found[stage]:>12.2f} s {share:>9.1f} %")
        lines.append(f"  {stage:<26}" + "".join(f"{cell:>26}" for cell in cells))
    lines.append(f"  {'CPU in all':<26}" + "".join(f"{sum(found.values()):>12.2f} s {'':>11}" for found in totals))
    walls = [sum(generation.wall for generation in chosen) for _, chosen in columns]
    lines.append(f"  {'wall of the judgements':<26}" + "".join(f"{wall:>12.2f} s {'':>11}" for wall in walls))
    judged = [sum(generation.judged for generation in chosen) for _, chosen in columns]
    lines.append(f"  {'sizings judged':<26}" + "".join(f"{count:>14d} {'':>11}" for count in judged))
    return lines


# ------------------------------------------------------------------------------
# Pick
# ------------------------------------------------------------------------------

AREA_SHARE = 0.02


def pick(areas, least_margins, share=AREA_SHARE):
    """Index of the pick: among points within `share` of the smallest area, the largest least margin.

    A tie in margin goes to the smaller area, then to the first."""
    areas = np.asarray(areas, dtype=float)
    least_margins = np.asarray(least_margins, dtype=float)
    if not areas.size:
        raise SearchError("no point is feasible, so there is nothing to pick")
    smallest = np.min(areas)
    close = np.flatnonzero(areas <= smallest * (1.0 + share))
    return int(min(close, key=lambda index: (-least_margins[index], areas[index], index)))
