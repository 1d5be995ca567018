# ==============================================================================
# pattern_check.py
# Errors and timing margins of a pattern bench run
# ==============================================================================

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from redportsizer import pattern, tile

PORTS = ("A", "B")

# each rule's figure, its unit and its limit (the least margin that passes)
RULES = (
    ("t1_margin_ns",       "ns", 0.0),
    ("t1a_open_ns",        "ns", 0.0),
    ("t1a_precharge_ns",   "ns", 0.0),
    ("t2_margin_ns",       "ns", 0.0),
    ("t3_margin_mv",       "mV", 0.0),
    ("t4_margin_ns",       "ns", 0.0),
    ("t5_margin_mv",       "mV", 0.0),
    ("t6_margin_ns",       "ns", 0.0),
)


class PatternCheckError(ValueError):
    """A run whose waveforms or expected reads can't be read, or that lacks an edge a rule needs."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Waves:
    time:    np.ndarray     # ns
    vectors: dict           # column name of pattern.probes() -> volts

    def at(self, name, when):
        return float(np.interp(when, self.time, self.vectors[name]))


def read_waves(path, names=pattern.SCHEMATIC):
    """The bench's waveforms, checked against the vectors that the deck writes."""
    path = Path(path)
    wanted = pattern.probes(names)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise PatternCheckError(f"{path}: can't be read ({error.strerror})") from None
    except ValueError as error:
        raise PatternCheckError(f"{path}: a line is not numbers ({error})") from None
    expressions = ["time", *(expression for _, expression in wanted)]
    if [flat(name) for name in header] != [flat(name) for name in expressions]:
        missing = next((name for name, got in zip(expressions, header + [""] * len(expressions))
                        if flat(name) != flat(got)), "")
        raise PatternCheckError(f"{path}: header does not list the deck's vectors (first difference at {missing})")
    if table.shape[0] < 2 or table.shape[1] != len(expressions):
        raise PatternCheckError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                                f"not the {len(expressions)} of the deck")
    time = table[:, 0] * 1e9
    if not np.all(np.diff(time) >= 0):
        raise PatternCheckError(f"{path}: time does not increase")
    if not np.all(np.isfinite(table)):
        raise PatternCheckError(f"{path}: holds a value that is not finite")
    return Waves(time, {name: table[:, index + 1] for index, (name, _) in enumerate(wanted)})


def flat(expression):
    """A probe as the flat extracted netlist names it: sign-off writes xdut.x1.n of the schematic as
    xdut.x1_n."""
    head, dot, rest = expression.partition("xdut.")
    return head + dot + rest.replace(".", "_") if dot else expression


def read_expected(path):
    """The expected reads and edges that the stimulus script wrote, as pattern.Access records."""
    path = Path(path)
    try:
        numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
                    if line and not line.startswith("#")]
    except OSError as error:
        raise PatternCheckError(f"{path}: can't be read ({error.strerror})") from None
    reader = csv.DictReader(line for _, line in numbered)
    if reader.fieldnames is None or list(reader.fieldnames) != list(pattern.COLUMNS):
        raise PatternCheckError(f"{path}: header is not {','.join(pattern.COLUMNS)}")
    found = []
    for (number, _), row in zip(numbered[1:], reader):
        try:
            op = pattern.Op(row["op"], int(row["word"]), int(row["data"], 16) if row["data"] else 0,
                            row["checked"] == "1", row["worst"] == "1")
            if op.kind not in ("read", "write") or row["port"] not in PORTS or row["checked"] not in ("0", "1"):
                raise ValueError
            found.append(pattern.Access(int(row["cycle"]), row["port"], float(row["rise_ns"]),
                                        float(row["fall_ns"]), float(row["next_ns"]), op,
                                        int(row["expect_q"], 16) if row["expect_q"] else None,
                                        op.checked, int(row["before_q"], 16) if row["before_q"] else None,
                                        row["note"]))
        except (ValueError, TypeError, KeyError):
            raise PatternCheckError(f"{path}: line {number} can't be read") from None
    if not found:
        raise PatternCheckError(f"{path}: holds no access")
    return found


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossing(waves, name, level, rising, start, stop):
    """The first time in [start, stop] ns at which a vector passes `level` in the given sense,
    by linear interpolation, or None."""
    time, values = waves.time, waves.vectors[name]
    first = max(int(np.searchsorted(time, start, side="left")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="right")), len(time) - 1)
    for index in range(first, last):
        low, high = values[index], values[index + 1]
        passed = (low < level <= high) if rising else (low > level >= high)
        if passed:
            when = time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
            if start <= when <= stop:
                return float(when)
    return None


def _needed(value, what):
    if value is None:
        raise PatternCheckError(f"no edge found: {what}")
    return value


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def errors(waves, found, vdd):
    """Bits of every checked access whose Q differs from the expected one, sampled just before
    the port's next rising edge; and the count of bits checked."""
    wrong = checked = 0
    for access in found:
        if not access.checked:
            continue
        when = access.next - pattern.SAMPLE
        for bit in range(tile.BITS):
            read = waves.at(f"q_{access.port}{bit}", when) > vdd / 2
            wrong += read != bool(access.expect_q >> bit & 1)
            checked += 1
    return wrong, checked


# ------------------------------------------------------------------------------
# Timing rules
# ------------------------------------------------------------------------------

def trip_point(waves, vdd):
    """The sense gate's trip point: the replica's input where its output passes half the supply."""
    when = _needed(crossing(waves, "trip_out", vdd / 2, False, waves.time[0], waves.time[-1]),
                   "the sense replica's output never falls")
    return waves.at("trip_in", when)


def access_margins(waves, found, access, vdd, trip):
    """Every margin that one port's access of one cycle gives, as (rule, value) pairs."""
    port, rise, fall, following = access.port, access.rise, access.fall, access.next
    line = f"wl_{port}{access.op.word}"
    what = f"cycle {access.cycle} port {port}"
    found_margins = []

    # T1: precharge off before the wordline passes half the supply
    pch_off = _needed(crossing(waves, f"pchb_{port}", 0.9 * vdd, True, rise - 0.5, fall),
                      f"{what}: precharge control never rises")
    word_on = _needed(crossing(waves, line, 0.5 * vdd, True, rise, fall), f"{what}: {line} never rises")
    found_margins.append(("t1_margin_ns", word_on - pch_off))

    # T6: the input latches closed before the inputs change at the hold time
    closed = max(_needed(crossing(waves, f"ckn_{port}", 0.1 * vdd, False, rise, fall),
                         f"{what}: latch clock CKN never falls"),
                 _needed(crossing(waves, f"ckp_{port}", 0.9 * vdd, True, rise, fall),
                         f"{what}: latch clock CKP never rises"))
    found_margins.append(("t6_margin_ns", rise + pattern.HOLD - closed))

    # T2: the wordline under 10 % before precharge turns on
    word_off = _needed(crossing(waves, line, 0.1 * vdd, False, fall, following), f"{what}: {line} never falls")
    pch_on = _needed(crossing(waves, f"pchb_{port}", 0.9 * vdd, False, fall, following),
                     f"{what}: precharge control never falls")
    found_margins.append(("t2_margin_ns", pch_on - word_off))

    if access.op.kind == "read":
        # T1a, first part: sense enable off before any input latch opens
        latch_open = min(_needed(crossing(waves, f"ckn_{port}", 0.1 * vdd, True, fall, following),
                                 f"{what}: latch clock CKN never rises"),
                         _needed(crossing(waves, f"ckp_{port}", 0.9 * vdd, False, fall, following),
                                 f"{what}: latch clock CKP never falls"))
        sense_off = _needed(crossing(waves, f"seb_{port}", 0.9 * vdd, True, fall - 0.5, following),
                            f"{what}: sense enable never turns off")
        found_margins.append(("t1a_open_ns", latch_open - sense_off))

        # T4: the output latch switched before the wordline falls or sensing ends; a latch
        # that never switches counts from the next rising edge
        if access.checked:
            deadline = min(_needed(crossing(waves, line, 0.5 * vdd, False, fall, following),
                                   f"{what}: {line} never falls"),
                           _needed(crossing(waves, f"seb_{port}", 0.5 * vdd, True, fall - 0.5, following),
                                   f"{what}: sense enable never turns off"))
            for bit in range(tile.BITS):
                one = bool(access.expect_q >> bit & 1)
                switched = crossing(waves, f"qi_{port}{bit}", 0.5 * vdd, one, rise, following)
                found_margins.append(("t4_margin_ns", deadline - (following if switched is None else switched)))

        # T5: the floating bitline above the trip point at the end of the longest high width
        if access.op.worst:
            for bit in range(tile.BITS):
                one = bool(access.expect_q >> bit & 1)
                name = f"{'bl' if one else 'bln'}_{port}{bit}"
                found_margins.append(("t5_margin_mv", 1e3 * (waves.at(name, fall) - trip)))

    # T1a, second part: both bitlines above the trip point before sensing starts again
    after = [item for item in found if item.port == port and item.cycle > access.cycle]
    if after and after[0].op.kind == "read":
        sense_on = _needed(crossing(waves, f"seb_{port}", 0.9 * vdd, False, fall, after[0].fall),
                           f"{what}: sense enable never turns on in the next cycle")
        recovered = fall
        for bit in range(tile.BITS):
            for side in ("bl", "bln"):
                name = f"{side}_{port}{bit}"
                if waves.at(name, fall) < trip:
                    back = crossing(waves, name, trip, True, fall, sense_on + 1.0)
                    recovered = max(recovered, sense_on + 1.0 if back is None else back)
        found_margins.append(("t1a_precharge_ns", sense_on - recovered))

    # T3: the written cells at 10 % and 90 % when the wordline falls, and still on the written
    # side of half the supply after both ports' wordlines have fallen; the bitlines' precharge
    # edge couples some tens of mV into the storage nodes late in the low phase
    if access.op.kind == "write":
        word_fall = _needed(crossing(waves, line, 0.5 * vdd, False, fall, following), f"{what}: {line} never falls")
        other = next(item for item in found if item.cycle == access.cycle and item.port != port)
        settled = max(access.next, other.next) - pattern.SAMPLE
        for bit in range(tile.BITS):
            one = bool(access.op.data >> bit & 1)
            low, high = (f"cellb{access.op.word}_{bit}", f"cell{access.op.word}_{bit}") if one else \
                        (f"cell{access.op.word}_{bit}", f"cellb{access.op.word}_{bit}")
            found_margins.append(("t3_margin_mv", 1e3 * min(0.1 * vdd - waves.at(low, word_fall),
                                                            waves.at(high, word_fall) - 0.9 * vdd)))
            found_margins.append(("t3_margin_mv", 1e3 * min(0.5 * vdd - waves.at(low, settled),
                                                            waves.at(high, settled) - 0.5 * vdd)))
    return found_margins


def least_margins(records):
    """The least value of each rule over (rule, value) records; a rule with none fails."""
    least = {}
    for rule, value in records:
        if rule not in least or value < least[rule]:
            least[rule] = value
    for name, _, _ in RULES:
        if name not in least:
            raise PatternCheckError(f"no cycle of the run gives rule {name}")
    return least


def margins(waves, found, vdd):
    """Least margin of each timing rule over every cycle of both ports, and the trip point."""
    trip = trip_point(waves, vdd)
    records = [record for access in found for record in access_margins(waves, found, access, vdd, trip)]
    return least_margins(records), trip


def wordline_delay(waves, found, vdd):
    """The greatest delay of a rising wordline of row 0 from the driver's end to the far cell,
    between their crossings of half the supply, in ns."""
    delays = []
    for access in found:
        if access.op.word != 0:
            continue
        near = crossing(waves, f"wlnear_{access.port}0", 0.5 * vdd, True, access.rise, access.fall)
        far = crossing(waves, f"wl_{access.port}0", 0.5 * vdd, True, access.rise, access.fall)
        if near is not None and far is not None:
            delays.append(far - near)
    if not delays:
        raise PatternCheckError("no cycle of the run raises the wordline of row 0")
    return max(delays)


def access_times(waves, found, vdd):
    """The longest CLK to Q delay of each port over its checked reads, between the clock pin's and the Q
    pin's crossings of half the supply, in ns. A Q pin that never moves counts until the next rising edge."""
    worst = {}
    for access in found:
        if not access.checked or access.op.kind != "read":
            continue
        clock = _needed(crossing(waves, f"clk_{access.port}", 0.5 * vdd, True, access.rise - 0.5, access.fall),
                        f"cycle {access.cycle} port {access.port}: the clock never rises")
        for bit in range(tile.BITS):
            one = bool(access.expect_q >> bit & 1)
            if access.before_q is not None and bool(access.before_q >> bit & 1) == one:
                continue
            moved = crossing(waves, f"q_{access.port}{bit}", 0.5 * vdd, one, clock, access.next)
            delay = (access.next if moved is None else moved) - clock
            worst[access.port] = max(worst.get(access.port, delay), delay)
    for port in PORTS:
        if port not in worst:
            raise PatternCheckError(f"no checked read of port {port} moves its Q")
    return worst


def failed_rules(least):
    """Names of the rules whose least margin is under their limit."""
    return [name for name, _, limit in RULES if least[name] < limit]


def report(waves_path, expected_path, vdd, names=pattern.SCHEMATIC):
    """The lines that the post script prints."""
    found = read_expected(expected_path)
    waves = read_waves(waves_path, names)
    last = max(access.next for access in found)
    if waves.time[-1] < last:
        raise PatternCheckError(f"{waves_path}: ends at {waves.time[-1]:.1f} ns, before the last cycle at "
                                f"{last:.1f} ns")
    wrong, checked = errors(waves, found, vdd)
    least, trip = margins(waves, found, vdd)
    lines = [f"errors = {wrong}", f"checked_bits = {checked}", f"trip_v = {trip:.4f}"]
    # the deck names a wordline's far end only where the netlist gives it a name of its own
    if names.far:
        lines.append(f"wordline_delay_ns = {wordline_delay(waves, found, vdd):.4f}")
    lines += [f"{name} = {least[name]:.4f}" for name, _, _ in RULES]
    lines += [f"access_{port.lower()}_ns = {delay:.4f}" for port, delay in sorted(access_times(waves, found, vdd).items())]
    lines.append(f"rule_fails = {len(failed_rules(least))}")
    return lines
