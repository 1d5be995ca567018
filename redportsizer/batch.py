# ==============================================================================
# batch.py
# Many cells in one ngspice deck
# ==============================================================================

import math
import numbers
import re
import shutil
import statistics
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from redportsizer import ngspice, sizing, snm

ROOT      = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
KINDS     = ("butterfly", "write_trip", "read_current", "leakage")

# cells whose vectors share one wrdata line, to keep control lines short
CHUNK = 16

# ngspice keeps a copy of the model bins per device instance and slows past
# some 1,500 instances, so a deck holds at most 128 cells of eight devices
MOST_CELLS = 128

# write trip ramp timing of the single-cell bench
TSTART  = 20e-9
TRAMP   = 1e-6
T_STATE = 15e-9
T_END   = 1.04e-6

# an operating point that needed gmin or source stepping lost its nodesets
OP_KINDS = ("read_current", "leakage")
STEPPING = re.compile(r"starting (dynamic |true )?gmin stepping|starting source stepping", re.IGNORECASE)
UNDECIDED = "ngspice fell back to gmin or source stepping, which drops the nodesets, so the state is not decided"

# a session echoes its marker and a point's name ahead of the point's
# analyses, and ngspice prints the temperature of each analysis
MARKER          = "session"
ANALYSIS        = re.compile(r"^Doing analysis at TEMP = (\S+)")
ABSOLUTE_ZERO_C = -273.15
SAME_TEMP_C     = 1e-6
SAME_VDD        = 1e-6

# cells times points of one session, some 40 s of ngspice, so that a slower
# machine stays inside ngspice.TIMEOUT_S
SESSION_CELL_POINTS = {"butterfly": 192, "write_trip": 128, "read_current": 1024, "leakage": 1024}

CELL    = ngspice.CELL
SIDES   = tuple(f"{port}_{side}" for port in ("a", "b") for side in ("q", "qb"))

FIGURES = {
    "butterfly":    ("read_snm_mv", "hold_snm_mv"),
    "write_trip":   ("write_trip_mv",) + tuple(f"write_trip_{side}_mv" for side in SIDES),
    "read_current": ("read_current_ua",) + tuple(f"read_current_{side}_ua" for side in SIDES),
    "leakage":      ("hold_leakage_pa", "hold_leakage_q_low_pa", "hold_leakage_q_high_pa"),
}


class BatchError(RuntimeError):
    """A batch deck or its output that can't be used, named in the message."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    """Figures of one cell of a batch, or none of them with the reason."""
    figures: dict
    reason:  str = ""


def subckt_name(name):
    return f"{ngspice.CELL}_{name}"


def deck(kind, cells, netlists, corner, temp_c, vdd, seed=None, kit=sizing.KIT):
    """Deck text of `kind` for the subcircuit names `cells` (one per cell, repeats allowed).

    `netlists` are the files or texts holding those subcircuits. A seed selects the
    kit's mismatch section of the corner, where every device instance draws its own."""
    section = corner if seed is None else f"{corner}_mm"
    title = f"{section}, {vdd:g} V, {temp_c:g} C" + ("" if seed is None else f", seed {int(seed)}")
    return _render(kind, cells, netlists, corner, temp_c, vdd, seed, kit, title, points=())


def session_deck(kind, cells, netlists, corner, points, seed=None, kit=sizing.KIT):
    """Deck text of `kind` that loads the kit once and steps the (temperature, supply) `points`.

    Each point writes the files of the single-point deck into its own folder, named by
    point_name, under the run folder."""
    points = _points(points)
    section = corner if seed is None else f"{corner}_mm"
    title = f"{section}, {len(points)} points" + ("" if seed is None else f", seed {int(seed)}")
    steps = [{"name": point_name(temp_c, vdd), "marker": f"{MARKER} {point_name(temp_c, vdd)}",
              "temp": f"{temp_c:g}", "vdd": f"{vdd:g}"} for temp_c, vdd in points]
    first_temp_c, first_vdd = points[0]
    return _render(kind, cells, netlists, corner, first_temp_c, first_vdd, seed, kit, title, steps)


def point_name(temp_c, vdd):
    """Folder of one point of a session, as in point_-40c_1.8v; ngspice lowercases the
    names in its control lines, so they must be lowercase already."""
    return f"point_{temp_c:g}c_{vdd:g}v"


def _points(points):
    """The (temperature, supply) pairs of a session as floats; any that can't be run is an error."""
    try:
        pairs = list(points)
    except TypeError:
        raise BatchError(f"points {points!r} are not a list of (temperature, supply) pairs") from None
    if not pairs:
        raise BatchError(f"points {points!r}: a session steps at least one (temperature, supply) point")
    checked, names = [], {}
    for point in pairs:
        try:
            temp_c, vdd = point
        except (TypeError, ValueError):
            raise BatchError(f"point {point!r} is not a (temperature, supply) pair") from None
        if not _is_number(temp_c) or not temp_c > ABSOLUTE_ZERO_C:
            raise BatchError(f"point {point!r}: temperature {temp_c!r} is not a number of degrees C above "
                             f"{ABSOLUTE_ZERO_C:g}")
        if not _is_number(vdd) or not vdd > 0:
            raise BatchError(f"point {point!r}: supply {vdd!r} is not a number of volts above 0")
        name = point_name(temp_c, vdd)
        if name in names:
            raise BatchError(f"point {point!r} repeats point {names[name]!r} (both are {name})")
        names[name] = point
        checked.append((float(temp_c), float(vdd)))
    return checked


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _render(kind, cells, netlists, corner, temp_c, vdd, seed, kit, title, points):
    """Deck text of a template; no `points` renders the single-point deck."""
    if kind not in KINDS:
        raise BatchError(f"bench kind '{kind}' is not one of {', '.join(KINDS)}")
    if corner not in ngspice.CORNERS:
        raise BatchError(f"corner '{corner}' is not one of {', '.join(ngspice.CORNERS)}")
    if not cells or len(cells) > MOST_CELLS:
        raise BatchError(f"a batch holds 1 to {MOST_CELLS} cells, not {len(cells)}")
    try:
        root = sizing.kit_root(kit)
    except sizing.SizingError as error:
        raise BatchError(str(error)) from None

    # kit section, then cells
    section = corner if seed is None else f"{corner}_mm"
    header = [] if seed is None else [f".option seed={int(seed)}"]
    header += [f".lib {root / sizing.LIBRARY} {section}", f".temp {temp_c:g}", f".param vdd={vdd:g}"]
    header += [f".include {Path(path).resolve()}" for path in netlists]

    chunks = [range(start, min(start + CHUNK, len(cells))) for start in range(0, len(cells), CHUNK)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = environment.get_template(f"batch_{kind}.sp.j2")
    return template.render(cells=list(cells), chunks=chunks, header="\n".join(header), title=title,
                           points=points)


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------

def _table(path):
    """Column name -> array of a wrdata file with vector names."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BatchError(f"{path}: can't be read ({error.strerror})") from None
    if len(lines) < 2:
        raise BatchError(f"{path}: holds {len(lines)} lines, a header and at least one row are needed")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BatchError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BatchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BatchError(f"{path}:{number}: a value is not finite in {line.strip()!r}")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def _column(table, name, path):
    if name not in table:
        raise BatchError(f"{path}:1: no column '{name}'")
    return table[name]


def _chunk_files(folder, stem, count):
    return [(Path(folder) / f"{stem}_{chunk}.dat", range(start, min(start + CHUNK, count)))
            for chunk, start in enumerate(range(0, count, CHUNK))]


# ------------------------------------------------------------------------------
# Figures of each kind
# ------------------------------------------------------------------------------

def _butterfly(folder, count):
    curves = {}
    for mode in ("read", "hold"):
        for forced, other in (("q", "qb"), ("qb", "q")):
            for path, indices in _chunk_files(folder, f"{mode}_{forced}", count):
                for index in indices:
                    try:
                        curves[(mode, forced, index)] = snm.read_curve(path, f"v(x{index}.{forced})",
                                                                       f"v(x{index}.{other})")
                    except snm.CurveError as error:
                        raise BatchError(str(error)) from None

    outcomes = []
    for index in range(count):
        found, reason = {}, ""
        for mode in ("read", "hold"):
            forced_q, qb = curves[(mode, "q", index)]
            forced_qb, q = curves[(mode, "qb", index)]

            # a response that stays on one side of half the supply means a missed node
            for name, forced, response in (("Q", forced_q, qb), ("QB", forced_qb, q)):
                half = forced[-1] / 2
                if not (response[0] > half > response[-1]):
                    reason = (f"cell {index}: {mode} curve forcing {name} runs from {response[0]:.3f} V "
                              f"to {response[-1]:.3f} V, not across half the supply")
            try:
                lobes = snm.lobes(forced_q, qb, forced_qb, q)
            except snm.CurveError as error:
                reason = f"cell {index}: {error}"
                break
            found[f"{mode}_snm_mv"] = 1e3 * lobes.smaller
            found[f"{mode}_lobes_mv"] = (1e3 * lobes.q_low, 1e3 * lobes.q_high)
        outcomes.append(Outcome({}, reason) if reason else Outcome(found))
    return outcomes


def trip_of(time, ramped, q, qb, side_q):
    """Ramped bitline (V) at the first crossing of Q and QB, or a reason where the case fails.

    The case must hold its state before the ramp and end flipped, as in the single-cell bench."""
    supply = ramped[0]
    expected = 1.0 if side_q else -1.0
    before = expected * (np.interp(T_STATE, time, q) - np.interp(T_STATE, time, qb)) / supply
    after = expected * (np.interp(T_END, time, q) - np.interp(T_END, time, qb)) / supply
    if before <= 0.5 or after >= -0.5:
        return None, f"state {before:.2f} before the ramp and {after:.2f} after it"
    gap = q - qb
    crossed = np.flatnonzero(np.sign(gap[1:]) != np.sign(gap[:-1]))
    if not crossed.size:
        return None, "Q and QB never cross"
    left = crossed[0]
    share = gap[left] / (gap[left] - gap[left + 1])
    trip = ramped[left] + share * (ramped[left + 1] - ramped[left])
    if trip <= 0:
        return None, f"Q and QB cross with the bitline at {trip:.3f} V"
    return float(trip), ""


def _write_trip(folder, count):
    trips = np.full((count, 4), np.nan)
    reasons = [""] * count
    for case in range(4):
        side_q = case in (0, 2)
        for path, indices in _chunk_files(folder, f"trip_{case}", count):
            table = _table(path)
            time = _column(table, "time", path)
            ramped = _column(table, "ramped", path)
            for index in indices:
                trip, reason = trip_of(time, ramped, _column(table, f"v(x{index}.q)", path),
                                       _column(table, f"v(x{index}.qb)", path), side_q)
                if trip is None and not reasons[index]:
                    reasons[index] = f"cell {index}, case {case}: {reason}"
                trips[index, case] = np.nan if trip is None else trip

    outcomes = []
    for index in range(count):
        if reasons[index]:
            outcomes.append(Outcome({}, reasons[index]))
            continue
        found = {f"write_trip_{side}_mv": 1e3 * trips[index, case] for case, side in enumerate(SIDES)}
        found["write_trip_mv"] = 1e3 * float(trips[index].min())
        outcomes.append(Outcome(found))
    return outcomes


def _op_rows(folder, stem, count, columns):
    """Per stored value and cell, the named op columns of the cell."""
    found = {}
    for stored in (0, 1):
        for path, indices in _chunk_files(folder, f"{stem}_{stored}", count):
            table = _table(path)
            supply = float(_column(table, "supply", path)[0])
            for index in indices:
                found[(stored, index)] = (supply, {name: float(_column(table, name.format(index=index), path)[0])
                                                   for name in columns})
    return found


def _read_current(folder, count):
    columns = ("v(x{index}.q)", "v(x{index}.qb)", "i(vbla{index})", "i(vblba{index})", "i(vblb{index})",
               "i(vblbb{index})")
    rows = _op_rows(folder, "read", count, columns)
    outcomes = []
    for index in range(count):
        cases, reason = {}, ""
        for stored in (0, 1):
            supply, value = rows[(stored, index)]
            state = (1 - 2 * stored) * (value["v(x{index}.qb)"] - value["v(x{index}.q)"]) / supply
            if state <= 0.5:
                reason = f"cell {index} does not hold {stored} with both wordlines on (state {state:.2f})"
            side = "q" if stored == 0 else "qb"
            low_a, low_b = ("i(vbla{index})", "i(vblb{index})") if stored == 0 else ("i(vblba{index})",
                                                                                        "i(vblbb{index})")
            cases[f"read_current_a_{side}_ua"] = -1e6 * value[low_a]
            cases[f"read_current_b_{side}_ua"] = -1e6 * value[low_b]
        if reason:
            outcomes.append(Outcome({}, reason))
            continue
        cases["read_current_ua"] = min(cases.values())
        outcomes.append(Outcome(cases))
    return outcomes


def _leakage(folder, count):
    columns = ("v(x{index}.q)", "v(x{index}.qb)", "i(vdd{index})", "i(vbla{index})", "i(vblba{index})",
               "i(vblb{index})", "i(vblbb{index})")
    rows = _op_rows(folder, "leak", count, columns)
    outcomes = []
    for index in range(count):
        leaks, reason = [], ""
        for stored in (0, 1):
            supply, value = rows[(stored, index)]
            state = (2 * stored - 1) * (value["v(x{index}.q)"] - value["v(x{index}.qb)"]) / supply
            leak = -sum(value[name] for name in columns[2:])
            if state <= 0.5 or leak <= 0:
                reason = f"cell {index} does not hold {stored} (state {state:.2f}, leakage {leak:.3g} A)"
            leaks.append(leak)
        if reason:
            outcomes.append(Outcome({}, reason))
            continue
        outcomes.append(Outcome({"hold_leakage_q_low_pa": 1e12 * leaks[0], "hold_leakage_q_high_pa": 1e12 * leaks[1],
                                 "hold_leakage_pa": 1e12 * max(leaks)}))
    return outcomes


# the first data file of each kind, its column and row that hold the supply
SUPPLY_COLUMNS = {
    "butterfly":    ("read_q", "v-sweep", -1),
    "write_trip":   ("trip_0", "ramped",  0),
    "read_current": ("read_0", "supply",  0),
    "leakage":      ("leak_0", "supply",  0),
}

READERS = {"butterfly": _butterfly, "write_trip": _write_trip, "read_current": _read_current, "leakage": _leakage}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(kind, cells, netlists, folder, corner, temp_c, vdd, seed=None, kit=sizing.KIT, reuse=False):
    """Outcome per cell of one batch deck, run in the empty or new `folder`.

    With `reuse`, a folder that holds a finished run of the same deck text is read
    again instead, and any other folder is emptied and run."""
    text = deck(kind, cells, netlists, corner, temp_c, vdd, seed, kit)
    folder = Path(folder)
    if reuse and folder.exists() and not _finished(folder, text):
        shutil.rmtree(folder)
    if not (reuse and folder.exists()):
        folder.mkdir(parents=True, exist_ok=True)
        if any(folder.iterdir()):
            raise BatchError(f"{folder}: run folder is not empty")
        try:
            ngspice.simulate(text, folder)
        except ngspice.SimulationError as error:
            raise BatchError(str(error)) from None
    outcomes = READERS[kind](folder, len(cells))
    if kind in OP_KINDS and STEPPING.search((folder / "run.log").read_text()):
        outcomes = _run_lost_again(kind, cells, netlists, folder, corner, temp_c, vdd, seed, kit, reuse, outcomes)
    return outcomes


def run_points(kind, cells, netlists, folder, corner, points, seed=None, kit=sizing.KIT):
    """Outcome per cell at each (temperature, supply) point, {(temp_c, vdd): [Outcome, ...]}, from
    sessions that each load the kit once, run in the empty or new `folder`.

    Each point is read as its single-point deck is read. In an op kind, the lost cells of a
    point whose operating point fell back to stepping run again in single-point decks."""
    points = _points(points)
    groups = session_groups(kind, len(cells), points)
    texts = [session_deck(kind, cells, netlists, corner, group, seed, kit) for group in groups]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise BatchError(f"{folder}: run folder is not empty")
    for temp_c, vdd in points:
        (folder / point_name(temp_c, vdd)).mkdir()

    found = {}
    for number, (group, text) in enumerate(zip(groups, texts)):
        name = f"session_{number}"
        try:
            output = ngspice.simulate(text, folder, name)
        except ngspice.SimulationError as error:
            raise BatchError(str(error)) from None
        log = folder / f"{name}.log"
        temperatures = _temperatures(output, log)
        for temp_c, vdd in group:
            found[(temp_c, vdd)] = _point_outcomes(kind, cells, netlists, folder, corner, temp_c, vdd, seed, kit,
                                                   temperatures, log)
    return found


def session_groups(kind, count, points):
    """The points cut into sessions of at most SESSION_CELL_POINTS[kind] cells times points, one point
    at least."""
    size = max(1, SESSION_CELL_POINTS[kind] // count)
    return [points[start:start + size] for start in range(0, len(points), size)]


def _point_outcomes(kind, cells, netlists, folder, corner, temp_c, vdd, seed, kit, temperatures, log):
    """Outcome per cell of one point of a session, read from the point's folder."""
    name = point_name(temp_c, vdd)
    point_folder = folder / name
    try:
        _check_temperatures(temperatures.get(name, []), temp_c, log)
        _check_supply(kind, point_folder, vdd)
        stepped = kind in OP_KINDS and _stepped(point_folder)
        outcomes = READERS[kind](point_folder, len(cells))
    except BatchError as error:
        raise BatchError(f"point {name}: {error}") from None
    if stepped:
        outcomes = _run_lost_again(kind, cells, netlists, point_folder, corner, temp_c, vdd, seed, kit, False,
                                   outcomes)
    return outcomes


def _temperatures(output, log):
    """Point name -> temperatures of the analyses that ngspice ran after the point's marker."""
    found, point = {}, None
    for number, line in enumerate(output.splitlines(), start=1):
        if line.startswith(MARKER + " "):
            point = line[len(MARKER) + 1:].strip()
            found.setdefault(point, [])
            continue
        match = ANALYSIS.match(line)
        if not match:
            continue
        if point is None:
            raise BatchError(f"{log}:{number}: an analysis ran before the first point")
        try:
            found[point].append(float(match.group(1)))
        except ValueError:
            raise BatchError(f"{log}:{number}: temperature not a number in {line.strip()!r}") from None
    return found


def _check_temperatures(temperatures, temp_c, log):
    """The point ran analyses, all at the temperature its deck gives."""
    if not temperatures:
        raise BatchError(f"{log}: no analysis ran")
    wanted = float(f"{temp_c:g}")
    wrong = [value for value in temperatures if abs(value - wanted) > SAME_TEMP_C]
    if wrong:
        raise BatchError(f"{log}: an analysis ran at {wrong[0]:g} C, not {wanted:g} C")


def _check_supply(kind, folder, vdd):
    """The first data file of the point holds the supply its deck gives."""
    stem, column, row = SUPPLY_COLUMNS[kind]
    path = folder / f"{stem}_0.dat"
    supply = float(_column(_table(path), column, path)[row])
    wanted = float(f"{vdd:g}")
    if abs(supply - wanted) > SAME_VDD:
        raise BatchError(f"{path}: supply {supply:g} V, not {wanted:g} V")


def _stepped(folder):
    """Whether an operating point of the session point in `folder` fell back to stepping."""
    stepped = False
    for stored in (0, 1):
        log = folder / f"op_{stored}.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise BatchError(f"{log}: can't be read ({error.strerror})") from None
        for number, line in enumerate(text.splitlines(), start=1):
            if ngspice.ERROR.search(line):
                raise BatchError(f"{log}:{number}: {line.strip()}")
        stepped = stepped or bool(STEPPING.search(text))
    return stepped


def _run_lost_again(kind, cells, netlists, folder, corner, temp_c, vdd, seed, kit, reuse, outcomes):
    """Cells that lost their state in an operating point that needed stepping, run again in two
    smaller decks each, down to one cell, whose loss is then not decided."""
    lost = [index for index, outcome in enumerate(outcomes) if outcome.reason]
    if not lost:
        return outcomes
    if len(cells) == 1:
        return [Outcome({}, f"{outcomes[0].reason}; {UNDECIDED}")]
    outcomes = list(outcomes)
    for part_number, part in enumerate((lost[:len(lost) // 2], lost[len(lost) // 2:])):
        if not part:
            continue
        found = run(kind, [cells[index] for index in part], netlists, folder / f"part_{part_number}", corner,
                    temp_c, vdd, seed, kit, reuse)
        for index, outcome in zip(part, found):
            outcomes[index] = outcome
    return outcomes


def _finished(folder, text):
    """Whether `folder` holds a clean run of exactly this deck, its netlists unchanged since."""
    deck_file, log = folder / "run.sp", folder / "run.log"
    if not (deck_file.exists() and log.exists()) or deck_file.read_text() != text:
        return False
    newest = max(Path(line.split(None, 1)[1]).stat().st_mtime for line in text.splitlines()
                 if line.startswith(".include "))
    if log.stat().st_mtime < newest:
        return False
    return not ngspice.ERROR.search(log.read_text())


def sized_netlist(path, named_sizings):
    """One file of subcircuits, one per (name, sizing), each named by subckt_name.

    A file that already holds the same text is left as it is, so finished decks that
    include it can be read again."""
    path = Path(path)
    text = "".join(ngspice.cell_netlist(cell, subckt_name(name)) for name, cell in named_sizings)
    if path.exists() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Mismatch statistics
# ------------------------------------------------------------------------------

def spread(values):
    """Mean, sample sigma and mean/sigma of the samples; none where any sample has no figure."""
    if len(values) < 2:
        raise BatchError(f"{len(values)} samples; a sigma needs at least two")
    if any(value is None for value in values):
        return None
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, (mean / sigma if sigma > 0 else math.inf)
