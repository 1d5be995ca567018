# ==============================================================================
# test_curves.py
# Surrogate transfer curves against the butterfly bench
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from redportsizer import sizing, snm
from redportsizer.surrogate import cell, curves, lattice

ROOT   = Path(__file__).resolve().parent.parent
MODELS = ROOT / "build" / "size_models"


def test_read_snm_matches_the_bench_at_its_worst_corner(tmp_path):
    """Landed cell at sf, 125 C: the surrogate's curves and SNM against ngspice's."""
    landed = sizing.load()
    bench, bench_snm = curves.bench_curves(landed, "sf", 125, 1.8, tmp_path / "bench")
    ours, our_snm = curves.surrogate_curves(lattice.Cache(MODELS), landed, "sf", 125, 1.8)
    assert our_snm == pytest.approx(bench_snm, abs=5.0)

    # the same SNM function on the bench's own curves gives the bench's figure
    assert 1e3 * snm.snm(*bench) == pytest.approx(bench_snm, abs=0.01)

    # QB of forced Q, on the surrogate's points, within 30 mV of ngspice's curve
    forced_q, qb = ours[0], ours[1]
    assert np.max(np.abs(qb - np.interp(forced_q, bench[0], bench[1]))) < 0.03


def test_bad_sizing_file_fails_with_its_name(tmp_path, capsys):
    bad = tmp_path / "sizing.toml"
    bad.write_text('kit = "nokit"\n')
    assert curves.main(["--sizing", str(bad), "--work", str(tmp_path / "work"),
                        "--out", str(tmp_path / "plot.png")]) == 1
    assert "sizing.toml:1: kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


def test_retention_voltage_against_the_bench_hold_curves(tmp_path):
    """fs, 125 C: ngspice's hold curves cross three times 30 mV above the
    surrogate's retention voltage and once 30 mV below it."""
    landed = sizing.load()
    model = cell.Cell.build(lattice.Cache(MODELS), cell.population([landed]), "fs", 125)
    retention = cell.retention_voltage(model, 0.6)[0] / 1e3
    assert 0.2 < retention < 0.6
    netlist = tmp_path / "dp8t_cell.spice"
    netlist.write_text(curves.ngspice.cell_netlist(landed))
    # Below the retention voltage a curve need not swing across half the
    # supply, which the post script requires, so the hold curves are read here.
    held = {}
    for name, supply in (("above", retention + 0.03), ("below", retention - 0.03)):
        folder = tmp_path / name
        curves.ngspice.run(curves.BENCH, netlist, folder, "fs", 125, round(supply, 3))
        forced_q, qb = snm.read_curve(folder / "hold_q.dat", curves.FORCED_Q, curves.FORCED_QB)
        forced_qb, q = snm.read_curve(folder / "hold_qb.dat", curves.FORCED_QB, curves.FORCED_Q)
        held[name] = snm.snm(forced_q, qb, forced_qb, q)
    assert held["above"] > 0.0 and held["below"] == 0.0
