# ==============================================================================
# test_benches.py
# Tests of the bench decks and the ngspice runner
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

from redportsizer import ngspice, sizing, snm

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
POST    = [sys.executable, str(BENCHES / "butterfly_post.py")]

READ_CURRENTS = tuple(f"read_current_{port}_{side}_ua" for side in ("q", "qb") for port in ("a", "b"))


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """The project's cell at its sizing, as a subcircuit."""
    path = tmp_path_factory.mktemp("cell") / "dp8t_cell.spice"
    path.write_text(ngspice.cell_netlist(sizing.load()))
    return path


def unequal(case):
    return CASES / f"bench_unequal_{case}.spice"


def held_states(folder):
    """Q and QB of each operating point that read_current.sp printed, in order."""
    log = (folder / "run.log").read_text()
    return [float(value) for value in re.findall(r"^v\(xdut\.qb?\) = (\S+)$", log, re.MULTILINE)]


def states_at(q_low, q_high, vdd=1.8):
    """Q and QB of the Q low state, then of the Q high state, of an edge cell."""
    return [vdd * (0.5 - q_low), vdd * (0.5 + q_low), vdd * (0.5 + q_high), vdd * (0.5 - q_high)]


# ------------------------------------------------------------------------------
# Runner without ngspice
# ------------------------------------------------------------------------------

def test_wrong_kit_fails(cell):
    with pytest.raises(ngspice.SimulationError, match=r"kit 'nokit' is not supported"):
        ngspice.deck(BENCHES / "read_current.sp", cell, kit="nokit")


def test_unknown_corner_fails(cell):
    with pytest.raises(ngspice.SimulationError, match=r"corner 'tf' is not one of"):
        ngspice.deck(BENCHES / "read_current.sp", cell, corner="tf")


def test_deck_holds_models_cell_and_bench(cell):
    text = ngspice.deck(BENCHES / "leakage.sp", cell, corner="ss", temp=-40, vdd=1.4)
    lines = text.splitlines()
    assert lines[1].endswith("libs.tech/combined/sky130.lib.spice ss")
    assert lines[2:5] == [".temp -40", ".param vdd=1.4", f".include {cell.resolve()}"]
    assert "xdut bla blba blb blbb wla wlb vdd vss dp8t_cell" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_cell_without_subcircuit_fails(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text("XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(ngspice.SimulationError, match=r"flat.spice: holds no '.subckt dp8t_cell'"):
        ngspice.deck(BENCHES / "leakage.sp", netlist)


def test_bench_without_title_fails(tmp_path, cell):
    bench = tmp_path / "bare.sp"
    bench.write_text("vdd vdd 0 {vdd}\n.end\n")
    with pytest.raises(ngspice.SimulationError, match=r"bare.sp:1: a bench starts with a title line"):
        ngspice.deck(bench, cell)


def test_figures_read_name_value_lines():
    text = "v(xdut.q) = 1.0\nread_current_ua = 1.2e+02\nnote = none\n  trip_0      =  6.2e-01\n"
    assert ngspice.figures(text, "run.log") == {"read_current_ua": 120.0, "trip_0": 0.62}


def test_figure_printed_twice_fails():
    with pytest.raises(ngspice.SimulationError, match=r"run.log:2: figure 'state' printed twice"):
        ngspice.figures("state = 1\nstate = 0\n", "run.log")


# ------------------------------------------------------------------------------
# Runner with ngspice
# ------------------------------------------------------------------------------

def test_ngspice_error_fails(tmp_path, cell):
    bench = tmp_path / "broken.sp"
    bench.write_text("* broken bench\nvdd vdd 0 {vdd}\nxdut vdd dp8t_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError, match=r"run.log:\d+: .*error"):
        ngspice.run(bench, cell, tmp_path / "run")


def test_missing_figure_fails(tmp_path, cell):
    with pytest.raises(ngspice.SimulationError, match=r"no figure read_current_c_ua"):
        ngspice.run(BENCHES / "read_current.sp", cell, tmp_path / "run", expect=("read_current_c_ua",))


def test_run_uses_one_thread(tmp_path, cell):
    found = ngspice.run(CASES / "bench_threads.sp", cell, tmp_path / "run", expect=("run_threads",))
    assert found["run_threads"] == 1


def test_used_run_folder_fails(tmp_path, cell):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "hold_q.dat").write_text("old\n")
    with pytest.raises(ngspice.SimulationError, match=r"run folder is not empty"):
        ngspice.run(BENCHES / "leakage.sp", cell, tmp_path / "run")


# ------------------------------------------------------------------------------
# Worst of each bench, unequal cells in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, weaker, stronger", [
    ("a",       ("a_q", "a_qb"), ("b_q", "b_qb")),
    ("b",       ("b_q", "b_qb"), ("a_q", "a_qb")),
    ("side_q",  ("a_q", "b_q"),  ("a_qb", "b_qb")),
    ("side_qb", ("a_qb", "b_qb"), ("a_q", "b_q")),
])
def test_read_current_gives_weaker_port_or_side(tmp_path, case, weaker, stronger):
    # the weaker pair of access devices, by port or by side, in both orders
    found = ngspice.run(BENCHES / "read_current.sp", unequal(case), tmp_path / "run",
                        expect=("read_current_ua", *READ_CURRENTS))
    for weak, strong in zip(weaker, stronger):
        assert found[f"read_current_{weak}_ua"] < 0.9 * found[f"read_current_{strong}_ua"]
    assert found["read_current_ua"] == min(found[f"read_current_{weak}_ua"] for weak in weaker)


@pytest.mark.parametrize("case, weakest", [("a", "a_q"), ("b", "b_qb")])
def test_write_trip_gives_weakest_ramp(tmp_path, case, weakest):
    names = [f"write_trip_{ramp}_mv" for ramp in ("a_q", "a_qb", "b_q", "b_qb")]
    found = ngspice.run(BENCHES / "write_trip.sp", unequal(case), tmp_path / "run",
                        expect=("write_trip_mv", *names))
    others = [found[name] for name in names if name != f"write_trip_{weakest}_mv"]
    assert found[f"write_trip_{weakest}_mv"] < min(others) - 20
    assert found["write_trip_mv"] == found[f"write_trip_{weakest}_mv"]


@pytest.mark.parametrize("case, leakier, tighter", [("a", "q_low", "q_high"), ("b", "q_high", "q_low")])
def test_leakage_gives_leakier_state(tmp_path, case, leakier, tighter):
    found = ngspice.run(BENCHES / "leakage.sp", unequal(case), tmp_path / "run",
                        expect=("hold_leakage_pa", "hold_leakage_q_low_pa", "hold_leakage_q_high_pa"))
    assert found[f"hold_leakage_{leakier}_pa"] > 2 * found[f"hold_leakage_{tighter}_pa"]
    assert found["hold_leakage_pa"] == found[f"hold_leakage_{leakier}_pa"]


@pytest.mark.parametrize("case, smaller, larger", [("a", "q_low", "q_high"), ("b", "q_high", "q_low")])
def test_butterfly_gives_smaller_lobe(tmp_path, case, smaller, larger):
    folder = tmp_path / "run"
    found = ngspice.run(BENCHES / "butterfly.sp", unequal(case), folder, post=POST,
                        expect=("read_snm_mv", "hold_snm_mv"))
    lobes = snm.lobes(*snm.read_curve(folder / "read_q.dat", "v(xdut.q)", "v(xdut.qb)"),
                      *snm.read_curve(folder / "read_qb.dat", "v(xdut.qb)", "v(xdut.q)"))
    assert getattr(lobes, smaller) < getattr(lobes, larger) - 0.005
    assert found["read_snm_mv"] == pytest.approx(getattr(lobes, smaller) * 1e3, abs=0.006)


# ------------------------------------------------------------------------------
# A cell that can't hold its state prints no figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, figure", [
    ("read_current", "read_current_ua"),
    ("write_trip", "write_trip_mv"),
    ("leakage", "hold_leakage_pa"),
])
def test_unconfirmed_state_prints_no_figure(tmp_path, bench, figure):
    with pytest.raises(ngspice.SimulationError, match=rf"no figure {figure}"):
        ngspice.run(BENCHES / f"{bench}.sp", CASES / "bench_stuck_q.spice", tmp_path / "run", expect=(figure,))
    assert figure not in (tmp_path / "run" / "run.log").read_text()


def test_butterfly_of_stuck_cell_prints_no_figure(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"post script exited with 1: .*read_qb.dat"):
        ngspice.run(BENCHES / "butterfly.sp", CASES / "bench_stuck_q.spice", tmp_path / "run", post=POST)
    assert "snm_mv" not in (tmp_path / "run" / "post.log").read_text()


# ------------------------------------------------------------------------------
# Findings of the design review
# ------------------------------------------------------------------------------

def test_bare_operating_point_lands_mid_rail(tmp_path, cell):
    found = ngspice.run(CASES / "bench_bare_op.sp", cell, tmp_path / "run", expect=("bare_q_v", "bare_qb_v"))
    assert abs(found["bare_q_v"] - found["bare_qb_v"]) < 0.1
    for name in ("bare_q_v", "bare_qb_v"):
        assert found[name] == pytest.approx(0.78, abs=0.1)


def test_leakage_matches_sum_of_device_currents(tmp_path, cell):
    bench = ngspice.run(BENCHES / "leakage.sp", cell, tmp_path / "bench", expect=("hold_leakage_q_low_pa",))

    sized = sizing.load()
    devices = tmp_path / "devices.spice"
    devices.write_text(ngspice.cell_netlist(sized) + "".join(
        f".param {role}_w={sized.device(role).w} {role}_l={sized.device(role).l}\n" for role in sizing.DEVICES))
    hand = ngspice.run(CASES / "bench_leakage_devices.sp", devices, tmp_path / "devices", expect=("sum_off_pa",))

    assert hand["pu_off_pa"] > hand["pd_off_pa"] > 0
    assert hand["sum_off_pa"] == pytest.approx(bench["hold_leakage_q_low_pa"], rel=0.03)


def edited(folder, case, old, new):
    """A copy of `case` in `folder` with the one line `old` changed to `new`."""
    text = case.read_text()
    assert text.count(old) == 1, f"{case}: '{old.strip()}' found {text.count(old)} times"
    path = folder / "edge.spice"
    path.write_text(text.replace(old, new))
    return path


def check_state_edge(tmp_path, bench, figure, edge, confirmed, states):
    """Runs `bench` on the edge cell: a figure if `confirmed`, else none; Q low first, then Q high."""
    if confirmed:
        found = ngspice.run(BENCHES / f"{bench}.sp", edge, tmp_path / "run", expect=(figure,))
        assert found[figure] > 0
    else:
        with pytest.raises(ngspice.SimulationError, match=rf"no figure {figure}"):
            ngspice.run(BENCHES / f"{bench}.sp", edge, tmp_path / "run", expect=(figure,))
    if bench == "read_current":
        assert held_states(tmp_path / "run") == pytest.approx(states, abs=1e-3)


@pytest.mark.parametrize("bench, figure", [("read_current", "read_current_ua"), ("leakage", "hold_leakage_pa")])
@pytest.mark.parametrize("margin, confirmed", [(0.2555, True), (0.2445, False)])
def test_state_check_sits_at_half_supply(tmp_path, bench, figure, margin, confirmed):
    # (Q - QB) / vdd is 2 * margin: 0.511 must be confirmed, 0.489 must not
    edge = edited(tmp_path, CASES / "bench_state_edge.spice", "margin=0.25\n", f"margin={margin}\n")
    check_state_edge(tmp_path, bench, figure, edge, confirmed, states_at(margin, margin))


@pytest.mark.parametrize("bench, figure", [("read_current", "read_current_ua"), ("leakage", "hold_leakage_pa")])
@pytest.mark.parametrize("q_low, q_high, confirmed", [
    (0.2555, 0.3000, True),
    (0.2445, 0.3000, False),
    (0.3000, 0.2555, True),
    (0.3000, 0.2445, False),
])
def test_state_check_sits_at_half_supply_in_each_state(tmp_path, bench, figure, q_low, q_high, confirmed):
    # one state at the edge, the other well clear of it
    edge = edited(tmp_path, CASES / "bench_unequal_side_edge.spice", "q_low=0.25 q_high=0.25\n",
                  f"q_low={q_low} q_high={q_high}\n")
    check_state_edge(tmp_path, bench, figure, edge, confirmed, states_at(q_low, q_high))
