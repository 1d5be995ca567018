# ==============================================================================
# test_gidl.py
# Tests of the gate-induced drain leakage model
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from redportsizer import ngspice, sizing
from redportsizer.surrogate import gidl

ROOT   = Path(__file__).resolve().parent.parent
MODELS = ROOT / "build" / "size_models"
CASES  = ROOT / "tests" / "cases"


def model(table):
    return gidl.GidlModel("pfet", "tt", 27, np.log([0.5, 2.0]), np.log([0.2, 0.4]), np.array([1.0, 2.0]),
                          np.log(np.asarray(table, dtype=float)))


def test_lattice_points_are_returned_exactly():
    table = np.arange(1, 9, dtype=float).reshape(2, 2, 2) * 1e-12
    found = model(table).current([0.5, 2.0, 2.0], [0.2, 0.4, 0.2], [1.0, 2.0, 1.0])
    assert found == pytest.approx([1e-12, 8e-12, 5e-12])


def test_interpolation_is_in_log_current():
    # halfway in VDS between 1 pA and 4 pA in log is 2 pA, not 2.5 pA
    table = np.ones((2, 2, 2)) * 1e-12
    table[:, :, 1] = 4e-12
    assert model(table).current(0.5, 0.2, 1.5) == pytest.approx(2e-12)


def test_sizes_past_the_lattice_are_held():
    table = np.arange(1, 9, dtype=float).reshape(2, 2, 2) * 1e-12
    assert model(table).current(4.0, 0.4, 2.0) == pytest.approx(8e-12)


def test_missing_or_garbled_model_fails(tmp_path):
    with pytest.raises(gidl.GidlError, match=r"gidl_pfet_tt_27.npz: no such file"):
        gidl.load(gidl.model_path(tmp_path, "pfet", "tt", 27))
    path = tmp_path / "gidl_pfet_tt_27.npz"
    np.savez(path, device="pfet", corner="tt", temp_c=27, log_w=np.zeros(2), log_l=np.zeros(2),
             vds=np.zeros(3), log_gidl=np.zeros((2, 2, 2)))
    with pytest.raises(gidl.GidlError, match=r"log_gidl has shape \(2, 2, 2\), not \(2, 2, 3\)"):
        gidl.load(path)


def test_pull_up_gidl_against_an_operating_point(tmp_path):
    """A size off the lattice (0.6/0.2 um) at tt, 27 C with the drain 1.8 V below the
    gate, source and body, against ngspice's igidl of the same device."""
    folder = tmp_path / "run"
    folder.mkdir()
    root = sizing.kit_root(sizing.KIT)
    deck = (f"* off pull-up\n.lib {root / sizing.LIBRARY} tt\n.temp 27\n"
            "vd d 0 0\nvs s 0 1.8\n"
            "x0 d s s s sky130_fd_pr__pfet_01v8 L=0.2 W=0.6 nf=1\n"
            ".control\nop\nprint @m.x0.msky130_fd_pr__pfet_01v8[igidl]\n.endc\n.end\n")
    output = ngspice.simulate(deck, folder, "op")
    found = [line for line in output.splitlines() if "[igidl]" in line and "=" in line]
    bench = float(found[0].split("=")[1])
    modelled = gidl.load(gidl.model_path(MODELS, "pfet", "tt", 27)).current(0.6, 0.2, 1.8)
    assert bench > 1e-13
    assert modelled == pytest.approx(bench, rel=0.05)
