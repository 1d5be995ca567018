# ==============================================================================
# test_write_trip.py
# Edge cases of the write trip bench's checks
# ==============================================================================

import re
from pathlib import Path

import pytest

from redportsizer import ngspice

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "benches" / "write_trip.sp"
LATCH  = ROOT / "tests" / "cases" / "bench_latch_write.spice"
FIGURE = "write_trip_mv"

# ramp figures and the bitline each one ramps
RAMPS = {
    "write_trip_a_q_mv":  "trip_bla",
    "write_trip_a_qb_mv": "trip_blba",
    "write_trip_b_q_mv":  "trip_blb",
    "write_trip_b_qb_mv": "trip_blbb",
}
DEFAULT_TRIPS = {"trip_bla": 0.3, "trip_blba": 0.4, "trip_blb": 0.5, "trip_blbb": 0.6}
LOW_TRIPS     = {"trip_bla": 0.02, "trip_blba": 0.03, "trip_blb": 0.04, "trip_blbb": 0.05}

# a 10 ns lag puts port A side QB past the end of its ramp, the others still on it
ZERO_TRIP = {"lag": "10n", "trip_blba": 0.009}

# weakenings of the bench, each a plain text replace
WEAKER = {
    "start": ("(vecmin(starts) gt 0.5)", "(vecmin(starts) gt 0)"),
    "flip":  ("(vecmax(flips) lt -0.5)", "(vecmax(flips) lt 0)"),
    "trip":  (" and (vecmin(trips) gt 0)", ""),
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def latch(folder, **values):
    """The writable latch with some of its parameters set, written to `folder`."""
    text = LATCH.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, f"{LATCH}: parameter {name} found {count} times"
    path = folder / "latch.spice"
    path.write_text(text)
    return path


def weakened(folder, *names):
    """A copy of the bench with the named checks weakened."""
    text = BENCH.read_text()
    for name in names:
        old, new = WEAKER[name]
        assert text.count(old) == 1, f"{BENCH}: '{old}' found {text.count(old)} times"
        text = text.replace(old, new)
    path = folder / "write_trip.sp"
    path.write_text(text)
    return path


def run(bench, cell, folder):
    return ngspice.run(bench, cell, folder, expect=(FIGURE, *RAMPS))


def refused(bench, cell, folder):
    """The log of a run that printed no figure."""
    with pytest.raises(ngspice.SimulationError, match=rf"no figure {FIGURE}"):
        run(bench, cell, folder)
    text = (folder / "run.log").read_text()
    assert "write_trip_" not in text.replace("write_trip.sp", "")
    return text


def checks(text):
    """Rows of the starts and flips table that a refused run prints."""
    rows = re.findall(r"^([0-3])\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    assert [int(index) for index, _, _ in rows] == [0, 1, 2, 3], text[-2000:]
    return [float(start) for _, start, _ in rows], [float(flip) for _, _, flip in rows]


def assert_trips(found, trips):
    for figure, bitline in RAMPS.items():
        assert found[figure] == pytest.approx(trips[bitline] * 1e3, abs=3)
    assert found[FIGURE] == min(found[figure] for figure in RAMPS)


# ------------------------------------------------------------------------------
# Start and end state either side of half the supply
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margin, confirmed", [(0.2555, True), (0.2445, False)])
@pytest.mark.parametrize("state", ["start", "end"])
def test_state_checks_sit_at_half_supply(tmp_path, state, margin, confirmed):
    # (Q - QB) / vdd is 2 * margin: 0.511 must be confirmed, 0.489 must not,
    # at the start of each ramp and again after its flip
    cell = latch(tmp_path, **{f"{state}_margin": margin})
    if confirmed:
        assert_trips(run(BENCH, cell, tmp_path / "run"), DEFAULT_TRIPS)
    else:
        starts, flips = checks(refused(BENCH, cell, tmp_path / "run"))
        expected = (0.489, -0.6) if state == "start" else (0.6, -0.489)
        assert starts == pytest.approx([expected[0]] * 4, abs=1e-4)
        assert flips == pytest.approx([expected[1]] * 4, abs=1e-4)


# ------------------------------------------------------------------------------
# Trip either side of 0 V
# ------------------------------------------------------------------------------

def test_trip_just_above_zero_is_printed(tmp_path):
    found = run(BENCH, latch(tmp_path, **LOW_TRIPS), tmp_path / "run")
    assert_trips(found, LOW_TRIPS)
    assert found[FIGURE] == pytest.approx(20, abs=3)


def test_trip_at_zero_prints_no_figure(tmp_path):
    starts, flips = checks(refused(BENCH, latch(tmp_path, **ZERO_TRIP), tmp_path / "run"))
    assert min(starts) > 0.5 and max(flips) < -0.5


# ------------------------------------------------------------------------------
# Weakened bench copies let an edge case through
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("check, parameter", [("start", "start_margin"), ("flip", "end_margin")])
def test_weakened_state_check_passes_edge_case(tmp_path, check, parameter):
    bench = weakened(tmp_path, check)
    found = run(bench, latch(tmp_path, **{parameter: 0.2445}), tmp_path / "run")
    assert_trips(found, DEFAULT_TRIPS)


def test_weakened_trip_bound_passes_zero_trip(tmp_path):
    bench = weakened(tmp_path, "trip")
    found = run(bench, latch(tmp_path, **ZERO_TRIP), tmp_path / "run")
    assert found["write_trip_a_qb_mv"] == pytest.approx(0, abs=1e-6)
    assert found[FIGURE] == found["write_trip_a_qb_mv"]
