# ==============================================================================
# batch.py
# Many cells in one ngspice deck
# ==============================================================================

import math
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
    title = f"{section}, {vdd:g} V, {temp_c:g} C" + ("" if seed is None else f", seed {int(seed)}")

    chunks = [range(start, min(start + CHUNK, len(cells))) for start in range(0, len(cells), CHUNK)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    template = environment.get_template(f"batch_{kind}.sp.j2")
    return template.render(cells=list(cells), chunks=chunks, header="\n".join(header), title=title)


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
