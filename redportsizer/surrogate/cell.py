# ==============================================================================
# cell.py
# Figures of dp8t_cell from the ACM device models
# ==============================================================================

from dataclasses import dataclass, field, replace

import numpy as np

from redportsizer import sizing, snm
from redportsizer.surrogate import gidl as gidl_module
from redportsizer.surrogate import lattice as lattice_module
from redportsizer.surrogate import transistor

# ------------------------------------------------------------------------------
# Devices and solver settings
# ------------------------------------------------------------------------------

ROLE_DEVICE = {"pd": "nfet", "pu": "pfet", "ax": "nfet"}
SIGN        = {"nfet": 1.0, "pfet": -1.0}
HALVES      = ("q", "qb")
PORTS       = ("a", "b")
DEVICES     = tuple(f"{role}_{half}" for half in HALVES for role in ("pd", "pu", "axa", "axb"))
COLUMNS     = tuple(f"{role}_{key}" for role in sizing.DEVICES for key in ("w", "l"))

NEWTON_STEPS  = 12
TOLERANCE_V   = 1e-6
CURVE_POINTS  = 41      # forced inputs of each transfer curve, and as many forced outputs
WRITE_POINTS  = 41      # high-node points of the write walk, supply excluded
RETENTION_V   = 0.01    # step of the retention scan
RETENTION_LOW = 0.05    # lowest supply of the scan
S_BOUND       = 40.0    # bracket of the solver's variable, 4e-18 of the span


class CellError(ValueError):
    """A population or model that the equations can't use, named in the message."""


# ------------------------------------------------------------------------------
# Population of sizings
# ------------------------------------------------------------------------------

def population(sizings, limits=None):
    """An array (count, 6) of W and L in um, columns as COLUMNS, checked for grid and bounds.

    `sizings` holds sizing.Sizing objects or rows of six numbers."""
    rows = []
    for index, entry in enumerate(sizings):
        if isinstance(entry, sizing.Sizing):
            values = [getattr(entry.device(role), key) for role in sizing.DEVICES for key in ("w", "l")]
        else:
            values = list(np.ravel(np.asarray(entry, dtype=float)))
        if len(values) != len(COLUMNS):
            raise CellError(f"sizing {index}: {len(values)} values where the cell has {len(COLUMNS)}")
        for column, value in zip(COLUMNS, values):
            if not np.isfinite(value) or not sizing.on_grid(value):
                raise CellError(f"sizing {index}: {column} {value:g} um is off the {sizing.GRID_UM} um grid")
            reason = limits.outside(column, value) if limits is not None else None
            if reason:
                raise CellError(f"sizing {index}: {reason}")
        rows.append(np.round(values, 3))
    if not rows:
        raise CellError("the population holds no sizing")
    return np.array(rows)


# ------------------------------------------------------------------------------
# Safeguarded Newton solve of one node
# ------------------------------------------------------------------------------

@dataclass
class Solution:
    voltage:   np.ndarray
    converged: np.ndarray
    steps:     int


def solve(balance, low, high, guess=None):
    """Root of balance(v, points) in [low, high] by Newton steps kept inside the bracket.

    `balance` returns (f, slope) at the voltages v of the points named by index,
    with f decreasing in v, positive below the root and negative above it. The
    steps are taken in s, with v = low + (high - low) / (1 + exp(-s)), because a
    node next to a rail (an off pull-down under an on pull-up) sits microvolts
    from it, which steps in v reach only by halving. A Newton step that leaves
    the bracket in s is replaced by its midpoint. The steps start from `guess`
    (V) where one is given, else from the middle of the bracket. A point not
    settled to TOLERANCE_V within NEWTON_STEPS steps is returned as NaN."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    span = high - low
    count = len(low)
    s = np.zeros(count)
    if guess is not None:
        share = np.clip((np.asarray(guess, dtype=float) - low) / np.where(span > 0, span, 1.0), 1e-12, 1 - 1e-12)
        s = np.where(np.isfinite(share), np.log(share / (1.0 - share)), 0.0)
    s_low, s_high = np.full(count, -S_BOUND), np.full(count, S_BOUND)
    voltage = np.full(count, np.nan)
    converged = np.zeros(count, dtype=bool)
    active = np.arange(count)
    steps = 0
    for steps in range(1, NEWTON_STEPS + 1):
        share = 1.0 / (1.0 + np.exp(-s[active]))
        v = low[active] + span[active] * share
        f, slope = balance(v, active)
        with np.errstate(invalid="ignore"):
            slope = slope * span[active] * share * (1.0 - share)
        s_low[active] = np.where(f > 0, s[active], s_low[active])
        s_high[active] = np.where(f < 0, s[active], s_high[active])
        with np.errstate(divide="ignore", invalid="ignore"):
            newton = s[active] - f / slope
        inside = np.isfinite(newton) & (newton > s_low[active]) & (newton < s_high[active])
        moved = np.where(inside, newton, 0.5 * (s_low[active] + s_high[active]))
        v_moved = low[active] + span[active] / (1.0 + np.exp(-moved))

        # A halving step deep in a rail's tail moves v by microvolts while the
        # root is far off, so only a Newton step, or a bracket closed in v,
        # counts as settled. A long Newton step out of a tail (from 1e-16 V to
        # 7e-7 V, where the surrogate's slope was 1.45 times too steep) is
        # also short in v, so a step settles only where one more step of the
        # same length in s, as far again as a slope twice too steep leaves the
        # root, would still be short in v.
        width = span[active] * (1.0 / (1.0 + np.exp(-s_high[active])) - 1.0 / (1.0 + np.exp(-s_low[active])))
        again = low[active] + span[active] / (1.0 + np.exp(-(2.0 * moved - s[active])))
        short = (np.abs(v_moved - v) < TOLERANCE_V) & (np.abs(again - v_moved) < TOLERANCE_V)
        settled = (inside & short) | (width < TOLERANCE_V) | (f == 0)
        voltage[active] = np.where(f == 0, v, v_moved)
        s[active] = moved
        converged[active[settled]] = True
        active = active[~settled]
        if not active.size:
            break
    voltage[~converged] = np.nan
    return Solution(voltage, converged, steps)


def log_balance(into, out_of, d_into, d_out_of):
    """log(into) - log(out_of) and its slope; +inf or -inf where one side carries nothing."""
    with np.errstate(divide="ignore", invalid="ignore"):
        f = np.where((into > 0) & (out_of > 0), np.log(np.maximum(into, 1e-300)) - np.log(np.maximum(out_of, 1e-300)),
                     np.where(into > 0, np.inf, -np.inf))
        slope = d_into / into - d_out_of / out_of
    return f, slope


# ------------------------------------------------------------------------------
# Cell at one corner and temperature
# ------------------------------------------------------------------------------

def _per_point(members, node, vdd, wordlines, bitlines):
    """A node voltage, the supply and each port's wordline and bitline, one value per point."""
    def spread(value):
        return np.broadcast_to(np.asarray(value, dtype=float), members.shape)

    return (spread(node), spread(vdd), {port: spread(wordlines[port]) for port in PORTS},
            {port: spread(bitlines[port]) for port in PORTS})


@dataclass
class Cell:
    """Device lattices of a population at one corner and temperature, or at several (over_conditions,
    with `corner`, `temp_c` and `gidl` None).

    `shifts` holds a VT shift (V, positive weakens) for any of DEVICES, one per
    point of the cell (its sizings, or its rows where it is a subset); a shift
    moves the gate voltage that the device's lattice sees."""
    sizes:  np.ndarray
    corner: str
    temp_c: int
    stacks: dict
    gidl:   object
    shifts: dict = field(default_factory=dict)
    rows:   np.ndarray | None = None

    @staticmethod
    def _stacks(cache, sizes, conditions):
        stacks = {}
        for index, role in enumerate(sizing.DEVICES):
            widths, lengths = sizes[:, 2 * index], sizes[:, 2 * index + 1]
            try:
                lattices = [cache.lattice(ROLE_DEVICE[role], w, l, corner, temp_c)
                            for corner, temp_c in conditions for w, l in zip(widths, lengths)]
            except lattice_module.LatticeError as error:
                raise CellError(f"{role}: {error}") from None
            stacks[role] = lattice_module.Lattice.stack(lattices)
        return stacks

    @classmethod
    def over_conditions(cls, cache, sizes, conditions):
        """The cell of every sizing at every (corner, temperature) of `conditions`, one condition after
        another: point c * len(sizes) + k is sizing k at condition c, so one solve serves them all.

        It has no single corner, temperature or GIDL model, which hold leakage needs."""
        sizes = np.atleast_2d(np.asarray(sizes, dtype=float))
        conditions = [(corner, int(temp_c)) for corner, temp_c in conditions]
        if not conditions:
            raise CellError("a cell over conditions needs at least one")
        if len(conditions) == 1:
            return cls.build(cache, sizes, *conditions[0])
        return cls(np.tile(sizes, (len(conditions), 1)), None, None, cls._stacks(cache, sizes, conditions), None)

    @classmethod
    def build(cls, cache, sizes, corner, temp_c, shifts=None):
        sizes = np.atleast_2d(np.asarray(sizes, dtype=float))
        stacks = cls._stacks(cache, sizes, [(corner, temp_c)])
        try:
            pull_up_gidl = cache.gidl(ROLE_DEVICE["pu"], corner, temp_c)
        except (lattice_module.LatticeError, gidl_module.GidlError) as error:
            raise CellError(f"pu: {error}") from None
        return cls(sizes, corner, int(temp_c), stacks, pull_up_gidl).shifted(shifts)

    def shifted(self, shifts):
        """The same cell with VT shifts in place of its own, sharing the lattice stacks."""
        shifts = dict(shifts or {})
        for name, values in shifts.items():
            if name not in DEVICES:
                raise CellError(f"shift of '{name}', which is not one of {', '.join(DEVICES)}")
            shifts[name] = np.broadcast_to(np.asarray(values, dtype=float), (self.count,))
        return replace(self, shifts=shifts)

    @property
    def count(self):
        return len(self.sizes) if self.rows is None else len(self.rows)

    def subset(self, rows):
        """The cell for some of its points, each as often as `rows` names it, sharing the lattice stacks."""
        rows = np.asarray(rows, dtype=int)
        return replace(self, rows=rows if self.rows is None else self.rows[rows],
                       shifts={name: values[rows] for name, values in self.shifts.items()})

    def copies(self, times):
        """The cell's points `times` over, copy by copy, for one solve over several sets of shifts."""
        return self.subset(np.tile(np.arange(self.count), times))

    @property
    def symmetric(self):
        """No device is shifted, so both halves and both ports give the same figures."""
        return all(not np.any(values) for values in self.shifts.values())

    def current(self, device, members, vd, vg, vs, vb):
        """Current into the drain of one of DEVICES for the sizings `members`."""
        role = device.split("_")[0][:2]
        members = np.asarray(members)
        gate = np.asarray(vg, dtype=float)
        if device in self.shifts:
            gate = gate - SIGN[ROLE_DEVICE[role]] * self.shifts[device][members]
        if self.rows is not None:
            members = self.rows[members]
        return transistor.drain_current(self.stacks[role], vd, gate, vs, vb, members)

    def twin_access(self, half, members, word, bit):
        """Whether both access devices of `half` see the same wordline, bitline and VT shift at every
        point; they are of one size, so they then carry one current."""
        shifts = [self.shifts[device][members] if device in self.shifts else np.zeros(len(members))
                  for device in (f"ax{port}_{half}" for port in PORTS)]
        return (np.array_equal(shifts[0], shifts[1]) and np.array_equal(word["a"], word["b"])
                and np.array_equal(bit["a"], bit["b"]))

    # --------------------------------------------------------------------------
    # Transfer curve of one half
    # --------------------------------------------------------------------------

    def transfer(self, half, members, vin, vdd, wordlines, bitlines):
        """Output of `half` against its input, with its access devices to the bitlines.

        `wordlines` and `bitlines` map each port to a voltage (or an array that
        pairs with the points). Every bitline must be at or above the output."""
        members = np.asarray(members)
        vin, supply, word, bit = _per_point(members, vin, vdd, wordlines, bitlines)
        twins = self.twin_access(half, members, word, bit)

        def balance(v, index):
            who = members[index]
            down = self.current(f"pd_{half}", who, v, vin[index], 0.0, 0.0)
            up = [self.current(f"pu_{half}", who, v, vin[index], supply[index], supply[index])]
            if twins:
                # both access devices carry the one current, added as the sum below would add it
                up += 2 * [self.current(f"axa_{half}", who, v, word["a"][index], bit["a"][index], 0.0)]
            else:
                up += [self.current(f"ax{port}_{half}", who, v, word[port][index], bit[port][index], 0.0)
                       for port in PORTS]
            into = -sum(current.id for current in up)
            d_into = -sum(current.d_vd for current in up)
            return log_balance(into, down.id, d_into, down.d_vd)

        top = np.maximum(supply, np.maximum(bit["a"], bit["b"]))
        return solve(balance, np.zeros(members.shape), top)

    def transfer_input(self, half, members, vout, vdd, wordlines, bitlines, guess=None):
        """Input of `half` that gives each output, where an input between 0 V and vdd does.

        Returns the solution and a mask of the outputs that can be reached; the
        steep part of a transfer curve is sampled evenly this way."""
        members = np.asarray(members)
        vout, supply, word, bit = _per_point(members, vout, vdd, wordlines, bitlines)

        # the access devices see the output and the bitlines alone, so their current is fixed
        access = -sum(self.current(f"ax{port}_{half}", members, vout, word[port], bit[port], 0.0).id
                      for port in PORTS)

        def balance(v, index):
            who, out = members[index], vout[index]
            down = self.current(f"pd_{half}", who, out, v, 0.0, 0.0)
            pull_up = self.current(f"pu_{half}", who, out, v, supply[index], supply[index])
            into = -pull_up.id + access[index]
            return log_balance(into, down.id, -pull_up.d_vg, down.d_vg)

        points = np.arange(len(members))
        at_ground, _ = balance(np.zeros(len(members)), points)
        at_supply, _ = balance(np.array(supply, dtype=float), points)
        reachable = (at_ground > 0) & (at_supply < 0)
        found = solve(balance, np.zeros(members.shape), np.array(supply, dtype=float), guess)
        return found, reachable


# ------------------------------------------------------------------------------
# Picks over ports, sides and stored values
# ------------------------------------------------------------------------------

def least(cases):
    """Least figure of each sizing over named cases, and the case that gives it.

    `cases` maps a case name to an array over the sizings; NaN (a point that
    did not converge) makes the sizing's figure NaN."""
    names = list(cases)
    table = np.vstack([np.asarray(cases[name], dtype=float) for name in names])
    pick = np.argmin(np.where(np.isnan(table), np.inf, table), axis=0)
    value = table[pick, np.arange(table.shape[1])]
    value = np.where(np.any(np.isnan(table), axis=0), np.nan, value)
    return value, [names[index] for index in pick]


def greatest(cases):
    """Greatest figure of each sizing over named cases, and the case that gives it."""
    value, names = least({name: -np.asarray(values, dtype=float) for name, values in cases.items()})
    return -value, names


# ------------------------------------------------------------------------------
# Read SNM
# ------------------------------------------------------------------------------

def half_curves(cell, vdd, wordline, half, count=CURVE_POINTS):
    """Transfer curve of one half of every sizing as (forced input, output), None where unsettled.

    Each curve joins `count` outputs at evenly forced inputs with the inputs at
    `count` even outputs, so its flat and steep parts are both sampled."""
    forced = np.linspace(0.0, vdd, count)
    targets = np.linspace(0.0, vdd, count + 2)[1:-1]
    members = np.repeat(np.arange(cell.count), count)
    word = {port: wordline for port in PORTS}
    bits = {port: vdd for port in PORTS}
    ahead = cell.transfer(half, members, np.tile(forced, cell.count), vdd, word, bits).voltage

    # each forced output starts from the input that the forced inputs' curve suggests
    guess = np.full((cell.count, count), 0.5 * vdd)
    for row, curve in enumerate(ahead.reshape(cell.count, count)):
        if np.all(np.isfinite(curve)):
            guess[row] = np.interp(targets, curve[::-1], forced[::-1])
    back, reachable = cell.transfer_input(half, members, np.tile(targets, cell.count), vdd, word, bits,
                                          guess.ravel())
    found = []
    for row in range(cell.count):
        span = slice(row * count, (row + 1) * count)
        kept = reachable[span]
        inputs = np.concatenate([forced, back.voltage[span][kept]])
        outputs = np.concatenate([ahead[span], targets[kept]])
        if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)):
            found.append(None)
            continue
        inputs, unique = np.unique(inputs, return_index=True)
        found.append((inputs, outputs[unique]))
    return found


def pair_curves(qb_curves, q_curves):
    """Butterflies (forced Q, QB, forced QB, Q) from the curves of each half."""
    # the QB half draws QB against forced Q, the Q half Q against forced QB
    return [None if qb is None or q is None else (qb[0], qb[1], q[0], q[1])
            for qb, q in zip(qb_curves, q_curves)]


def butterfly(cell, vdd, wordline, count=CURVE_POINTS):
    """Both transfer curves of every sizing as (forced Q, QB, forced QB, Q), None where unsettled."""
    q_curves = half_curves(cell, vdd, wordline, "q", count)
    qb_curves = q_curves if cell.symmetric else half_curves(cell, vdd, wordline, "qb", count)
    return pair_curves(qb_curves, q_curves)


def snm_of(curves):
    """SNM in volts per sizing, smaller lobe, NaN where a curve has an unsettled point."""
    return np.array([np.nan if pair is None else snm.snm(*pair) for pair in curves])


def read_snm(cell, vdd, count=CURVE_POINTS):
    """Read SNM (mV) with both wordlines on and the four bitlines at the supply."""
    return 1e3 * snm_of(butterfly(cell, vdd, vdd, count))


def hold_snm(cell, vdd, count=CURVE_POINTS):
    """Hold SNM (mV) with both wordlines off and the four bitlines at the supply."""
    return 1e3 * snm_of(butterfly(cell, vdd, 0.0, count))


# ------------------------------------------------------------------------------
# Write trip
# ------------------------------------------------------------------------------

@dataclass
class WriteTrip:
    """Least write trip (mV) per sizing over ports and sides, its case, and each case's figure.

    A case whose held state survives the bitline at 0 V does not write; its
    figure is 0 mV and `wrote` is False for it."""
    trip_mv: np.ndarray
    case:    list
    cases:   dict
    wrote:   dict


def write_walk(cell, vdd, port, side, count=WRITE_POINTS, low=None):
    """Written bitline against the high node, and the other node, on a descending grid.

    Returns (high, bitline, low, flags): flags is +1 where the bitline would have
    to be below 0 V, -1 where above the supply, 0 where it was solved. The other
    node depends on the other half's devices alone, so a walk of a cell that
    differs only in the written half may pass it in `low` (count of the cell by
    `count`) in place of solving it again."""
    other_side = HALVES[1 - HALVES.index(side)]
    other_port = PORTS[1 - PORTS.index(port)]
    high = np.linspace(vdd, 0.0, count + 1)[1:]
    members = np.repeat(np.arange(cell.count), count)
    node = np.tile(high, cell.count)

    # the other half follows the high node, its port-on access to a bitline at vdd
    if low is None:
        word = {port: vdd, other_port: 0.0}
        bits = {port: vdd, other_port: vdd}
        low = cell.transfer(other_side, members, node, vdd, word, bits).voltage
    else:
        low = np.ravel(low)
        if low.shape != node.shape:
            raise CellError(f"the other node has {low.size} points where the walk has {node.size}")

    # what the latch drives into the high node, and the written access device
    held = [cell.current(f"pu_{side}", members, node, low, vdd, vdd),
            cell.current(f"pd_{side}", members, node, low, 0.0, 0.0),
            cell.current(f"ax{other_port}_{side}", members, node, 0.0, vdd, 0.0)]
    net = -sum(current.id for current in held)
    written = f"ax{port}_{side}"

    # The written bitline lies below the node where the latch drives current
    # in, above it where the latch draws current out; each side is its own
    # bracket, because the access current changes sign at the node.
    outward = net > 0
    sense = np.where(outward, 1.0, -1.0)

    def balance(v, index):
        access = cell.current(written, members[index], node[index], vdd, v, 0.0)
        flowing = sense[index] * access.id
        wanted = sense[index] * net[index]
        f, slope = log_balance(flowing, wanted, sense[index] * access.d_vs, np.zeros(len(index)))
        return sense[index] * f, sense[index] * slope

    points = np.arange(len(node))
    low_end = np.where(outward, 0.0, node)
    high_end = np.where(outward, node, vdd)
    at_low, _ = balance(low_end, points)
    at_high, _ = balance(high_end, points)
    flags = np.where(outward & (at_low < 0), 1, np.where(~outward & (at_high > 0), -1, 0))
    solved = solve(balance, low_end, high_end).voltage
    solved = np.where(net == 0, node, solved)
    bitline = np.where(flags == 1, -np.inf, np.where(flags == -1, np.inf, solved))
    shape = (cell.count, count)
    return high, bitline.reshape(shape), low.reshape(shape), flags.reshape(shape)


def trip_of(high, bitline, low):
    """Bitline at which the held state ends, per sizing, and whether it ends above 0 V.

    The state follows the walk down from the supply until the bitline turns up
    (a fold, refined by a parabola through three points) or the two nodes cross
    (interpolated where Q equals QB), whichever comes first; a bitline below
    0 V first means no write.
    Points next to the supply whose bitline would lie above it are passed over.
    A walk with an unsettled point before its end is NaN."""
    trips = np.full(len(bitline), np.nan)
    wrote = np.zeros(len(bitline), dtype=bool)
    for row, (walk, other) in enumerate(zip(bitline, low)):
        start = None
        for k in range(len(walk)):
            if np.isnan(walk[k]) or np.isnan(other[k]):
                break
            if walk[k] == -np.inf:
                trips[row] = 0.0
                break
            if start is None:
                if walk[k] == np.inf:
                    continue
                start = k
            if k > start and walk[k] > walk[k - 1]:
                first, middle, last = walk[k - 2] if k - 2 >= start else np.nan, walk[k - 1], walk[k]
                bend = first - 2.0 * middle + last
                refined = np.isfinite(bend) and bend > 0
                trips[row] = middle - (last - first) ** 2 / (8.0 * bend) if refined else middle
                wrote[row] = True
                break
            if high[k] <= other[k]:
                if k == start:
                    break
                before, after = high[k - 1] - other[k - 1], high[k] - other[k]
                share = before / (before - after) if before > after else 1.0
                trips[row] = walk[k - 1] + share * (walk[k] - walk[k - 1])
                wrote[row] = True
                break
    return trips, wrote


def write_trip(cell, vdd, count=WRITE_POINTS):
    """Write trip with the other port's wordline off, least over both ports and sides."""
    cases, wrote = {}, {}
    for port in PORTS:
        for side in HALVES:
            if cell.symmetric and cases:
                cases[f"{port}_{side}"], wrote[f"{port}_{side}"] = cases["a_q"], wrote["a_q"]
                continue
            high, bitline, low, _ = write_walk(cell, vdd, port, side, count)
            trips, done = trip_of(high, bitline, low)
            cases[f"{port}_{side}"] = 1e3 * trips
            wrote[f"{port}_{side}"] = done
    value, names = least(cases)
    return WriteTrip(value, names, cases, wrote)


# ------------------------------------------------------------------------------
# Read current
# ------------------------------------------------------------------------------

@dataclass
class ReadCurrent:
    """Least read current (uA) per sizing over ports and stored values, and each case."""
    current_ua: np.ndarray
    case:       list
    cases:      dict
    nodes:      dict


def read_current(cell, vdd):
    """Current from each bitline into the low node, both wordlines on, bitlines at vdd.

    The low node is solved from the pull-down against both access devices and
    the pull-up, with the high node at vdd; the high node is then solved from
    the other half and the low node once more."""
    members = np.arange(cell.count)
    on = {port: vdd for port in PORTS}
    cases, nodes = {}, {}
    for stored, side in (("q", "q"), ("qb", "qb")):
        other = HALVES[1 - HALVES.index(side)]
        high = np.full(cell.count, vdd)
        low = cell.transfer(side, members, high, vdd, on, on).voltage
        high = cell.transfer(other, members, low, vdd, on, on).voltage
        low = cell.transfer(side, members, high, vdd, on, on).voltage
        nodes[stored] = (low, high)
        for port in PORTS:
            access = cell.current(f"ax{port}_{side}", members, low, vdd, vdd, 0.0)
            cases[f"{port}_{stored}"] = -1e6 * access.id
    value, names = least(cases)
    return ReadCurrent(value, names, cases, nodes)


# ------------------------------------------------------------------------------
# Hold leakage
# ------------------------------------------------------------------------------

def hold_leakage(cell, vdd):
    """Current (pA) drawn from the supply and the bitlines with both wordlines off.

    Taken at the rails: the off pull-up, with its gate-induced drain leakage,
    and both off access devices of the low node, and the off pull-down of the
    high node. The larger stored value is reported, with the cases by the low
    node."""
    if cell.gidl is None:
        raise CellError("hold leakage needs a cell of one corner and temperature, for its GIDL model")
    members = np.arange(cell.count)
    rows = members if cell.rows is None else cell.rows
    pull_up_gidl = cell.gidl.current(cell.sizes[rows, 2], cell.sizes[rows, 3], vdd)
    cases = {}
    for low_side in HALVES:
        high_side = HALVES[1 - HALVES.index(low_side)]
        pull_up = cell.current(f"pu_{low_side}", members, 0.0, vdd, vdd, vdd)
        pull_down = cell.current(f"pd_{high_side}", members, vdd, 0.0, 0.0, 0.0)
        access = [cell.current(f"ax{port}_{low_side}", members, vdd, 0.0, 0.0, 0.0) for port in PORTS]
        total = -pull_up.id + pull_up_gidl + pull_down.id + sum(current.id for current in access)
        cases[f"{low_side}_low"] = 1e12 * total
    value, names = greatest(cases)
    return value, names, cases


# ------------------------------------------------------------------------------
# Retention voltage
# ------------------------------------------------------------------------------

def holds(cell, vdd, count=CURVE_POINTS):
    """Whether the hold curves cross three times at supply vdd, per sizing (NaN unsettled)."""
    found = hold_snm(cell, vdd, count)
    return np.where(np.isnan(found), np.nan, (found > 0).astype(float))


def _first_failure(cell, rows, supplies, count):
    """Per row, the index into `supplies` of the first step whose hold curves cross once
    (len(supplies) where none does), and whether a step on the way did not settle."""
    first = np.full(len(rows), len(supplies))
    unsettled = np.zeros(len(rows), dtype=bool)
    open_rows = np.arange(len(rows))
    for index, supply in enumerate(supplies):
        three = holds(cell.subset(rows[open_rows]), supply, count)
        ended = np.isnan(three) | (three == 0)
        unsettled[open_rows[np.isnan(three)]] = True
        first[open_rows[ended]] = index
        open_rows = open_rows[~ended]
        if not open_rows.size:
            break
    return first, unsettled


def retention_voltage(cell, vdd, count=CURVE_POINTS, stride=1):
    """Lowest supply (mV), in RETENTION_V steps down from vdd, at which the hold curves
    still cross three times, unbroken from vdd. NaN where a step did not settle or
    vdd itself fails.

    With a stride above one the scan first takes every stride-th step, then the
    steps below the last of those that held. That gives the same figure wherever
    the curves do not cross once between two coarse steps that both hold."""
    steps = int(round((vdd - RETENTION_LOW) / RETENTION_V))
    supplies = [round(vdd - step * RETENTION_V, 6) for step in range(steps + 1)]
    coarse = sorted(set(range(0, steps + 1, stride)) | {steps})
    rows = np.arange(cell.count)
    first, unsettled = _first_failure(cell, rows, [supplies[index] for index in coarse], count)

    found = np.full(cell.count, np.nan)
    held_all = first == len(coarse)
    found[held_all] = supplies[steps]
    for position in np.unique(first[~held_all & ~unsettled & (first > 0)]):
        group = rows[(first == position) & ~unsettled]
        fine = list(range(coarse[position - 1] + 1, coarse[position]))
        failure, group_unsettled = _first_failure(cell, group, [supplies[index] for index in fine], count)
        for row, index, bad in zip(group, failure, group_unsettled):
            found[row] = np.nan if bad else supplies[(fine[index] if index < len(fine) else coarse[position]) - 1]
    return 1e3 * found
