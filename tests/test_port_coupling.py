# ==============================================================================
# test_port_coupling.py
# Tests of the port coupling bench
# ==============================================================================

from pathlib import Path

import pytest

from redportsizer import ngspice, sizing

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "benches" / "port_coupling.sp"
CASES   = ROOT / "tests" / "cases"
VDD     = 1.8
CASE_MV = ("coupled_bla_mv", "coupled_blba_mv", "coupled_blb_mv", "coupled_blbb_mv")
FIGURES = ("coupled_mv", *CASE_MV)


def coupled(case):
    return CASES / f"bench_coupled_{case}.spice"


# ------------------------------------------------------------------------------
# Worst aggressor, coupled cells in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, worst", [("a", "coupled_bla_mv"), ("b", "coupled_blbb_mv")])
def test_worst_aggressor_sets_coupled_mv(tmp_path, case, worst):
    found = ngspice.run(BENCH, coupled(case), tmp_path / "run", expect=FIGURES)
    others = [found[name] for name in CASE_MV if name != worst]
    assert found[worst] > 1.5 * max(others)
    assert found["coupled_mv"] == found[worst]


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_dip_matches_capacitive_divider(tmp_path):
    # 4 fF to the aggressor against 60 fF to VSS, the devices' own capacitance neglected
    coupling_f, load_f = 4e-15, 60e-15
    hand_mv = VDD * coupling_f / (coupling_f + load_f) * 1e3
    found = ngspice.run(BENCH, coupled("divider"), tmp_path / "run", vdd=VDD, expect=FIGURES)
    assert found["coupled_blba_mv"] == pytest.approx(hand_mv, rel=0.15)


# ------------------------------------------------------------------------------
# Starting state and the project's cell
# ------------------------------------------------------------------------------

def test_victim_below_vdd_prints_no_figure(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"no figure coupled_mv"):
        ngspice.run(BENCH, coupled("leaky"), tmp_path / "run", expect=("coupled_mv",))
    log = (tmp_path / "run" / "run.log").read_text()
    assert "did not start within 10 mV of vdd" in log
    for name in FIGURES:
        assert name not in log


def test_schematic_cell_prints_every_figure(tmp_path):
    cell = tmp_path / "dp8t_cell.spice"
    cell.write_text(ngspice.cell_netlist(sizing.load()))
    found = ngspice.run(BENCH, cell, tmp_path / "run", expect=FIGURES)
    assert all(found[name] >= 0 for name in CASE_MV)
    assert found["coupled_mv"] == max(found[name] for name in CASE_MV)
