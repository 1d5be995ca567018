# ==============================================================================
# test_retention.py
# Tests of the retention bench and its post script
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from redportsizer import ngspice, sizing, snm
from redportsizer.surrogate import cell, lattice

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "benches" / "retention.sp"
POST   = [sys.executable, str(ROOT / "benches" / "retention_post.py")]
MODELS = ROOT / "build" / "size_models"
TOP    = 0.60


def post_module():
    spec = importlib.util.spec_from_file_location("retention_post", ROOT / "benches" / "retention_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_step(folder, index, supply, gain):
    """Hold curves of a symmetric inverter pair of the given gain at one supply."""
    forced = np.linspace(0.0, supply, 41)
    response = supply * 0.5 * (1.0 - np.tanh(gain * (forced - supply / 2) / supply))
    for name, first, second in (("hold_q", "v(xdut.q)", "v(xdut.qb)"), ("hold_qb", "v(xdut.qb)", "v(xdut.q)")):
        rows = [f" v-sweep {first} {second}"]
        rows += [f" {x:.9e} {x:.9e} {y:.9e}" for x, y in zip(forced, response)]
        (folder / f"{name}_{index}.dat").write_text("\n".join(rows) + "\n")


def scan(folder, holding_down_to, steps=30):
    """Steps 10 mV apart from TOP: gain 4 (three crossings) down to `holding_down_to`, 0.5 below."""
    for index in range(steps):
        supply = round(TOP - 0.01 * index, 3)
        write_step(folder, index, supply, 4.0 if supply >= holding_down_to - 1e-9 else 0.5)


# ------------------------------------------------------------------------------
# Post script on hand-made curves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [0.45, 0.52])
def test_retention_is_the_last_step_that_holds(tmp_path, edge):
    scan(tmp_path, edge)
    supply, floor = post_module().retention(tmp_path)
    assert supply == pytest.approx(edge) and not floor


def test_curves_that_cross_once_at_the_top_give_no_figure(tmp_path):
    scan(tmp_path, 0.9)
    with pytest.raises(snm.CurveError, match=r"hold_q_0.dat: the hold curves cross once at 0.600 V"):
        post_module().retention(tmp_path)


def test_scan_that_holds_to_its_last_step_says_so(tmp_path):
    scan(tmp_path, 0.1, steps=5)
    supply, floor = post_module().retention(tmp_path)
    assert supply == pytest.approx(0.56) and floor


def test_missing_step_fails(tmp_path):
    scan(tmp_path, 0.45)
    (tmp_path / "hold_q_7.dat").unlink()
    with pytest.raises(snm.CurveError, match=r"hold_q_7.dat is missing"):
        post_module().retention(tmp_path)


def test_empty_scan_fails(tmp_path):
    with pytest.raises(snm.CurveError, match=r"holds no hold_q_N.dat"):
        post_module().retention(tmp_path)


def test_garbled_step_fails(tmp_path):
    scan(tmp_path, 0.45)
    (tmp_path / "hold_qb_3.dat").write_text(" v-sweep v(xdut.qb) v(xdut.q)\n 0.1 0.1 abc\n")
    with pytest.raises(snm.CurveError, match=r"hold_qb_3.dat:2: not a number"):
        post_module().retention(tmp_path)


# ------------------------------------------------------------------------------
# Bench in ngspice against the surrogate's scan
# ------------------------------------------------------------------------------

def test_bench_agrees_with_the_surrogate_at_fs_125c(tmp_path):
    landed = sizing.load()
    netlist = tmp_path / "dp8t_cell.spice"
    netlist.write_text(ngspice.cell_netlist(landed))
    found = ngspice.run(BENCH, netlist, tmp_path / "run", "fs", 125, TOP, expect=("drv_mv",), post=POST)
    model = cell.Cell.build(lattice.Cache(MODELS), cell.population([landed]), "fs", 125)
    assert found["retention_steps"] == 56
    assert found["drv_mv"] == pytest.approx(cell.retention_voltage(model, TOP)[0], abs=20.0)
    assert 200 < found["drv_mv"] < 600
