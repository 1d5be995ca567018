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


def hand_choice():
    from redportsizer import sizing_table
    return sizing_table.load(ROOT / "tests" / "cases" / "landed_sizing.csv")[0].sizing


def test_read_snm_matches_the_bench_at_its_worst_corner(tmp_path):
    """Hand choice at sf, 125 C: the surrogate's curves and SNM against ngspice's."""
    landed = hand_choice()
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


def test_read_snm_of_the_sized_cell_matches_the_bench_at_its_worst_corner(tmp_path):
    """The committed sizing at sf, 125 C: the surrogate's SNM within 5 mV of ngspice's, as for the hand choice."""
    sized = sizing.load()
    _, bench_snm = curves.bench_curves(sized, "sf", 125, 1.8, tmp_path / "bench")
    _, our_snm = curves.surrogate_curves(lattice.Cache(MODELS), sized, "sf", 125, 1.8)
    assert our_snm == pytest.approx(bench_snm, abs=5.0)
