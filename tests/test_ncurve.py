# ==============================================================================
# test_ncurve.py
# Tests of the N-curve bench and its margins
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from redportsizer import ncurve, ngspice, sizing, snm

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
POST    = [sys.executable, str(BENCHES / "ncurve_post.py")]

# a cubic N-curve with crossings at 0.2, 0.9 and 1.6 V, 1 mA/V3
LOW, MIDDLE, HIGH, SCALE = 0.2, 0.9, 1.6, 1e-3


def cubic(low=LOW, middle=MIDDLE, high=HIGH):
    voltage = np.linspace(0.0, 1.8, 1801)
    return voltage, SCALE * (voltage - low) * (voltage - middle) * (voltage - high)


def write_curve(path, voltage, injected):
    """A wrdata file as the bench writes it; the source's current is minus the injected one."""
    rows = "\n".join(f" {v:.10e}  {v:.10e}  {-i:.10e}" for v, i in zip(voltage, injected))
    path.write_text(f" v-sweep  {ncurve.FORCED}  {ncurve.CURRENT}\n{rows}\n")
    return path


def test_margins_of_a_cubic_by_hand():
    """Crossings at 0.2, 0.9 and 1.6 V give SVNM = WTV = 0.7 V. The peak lies 0.7/sqrt(3) from the
    middle, at 0.29585 V from the first crossing: 1e-3 * 0.29585 * 0.40415 * 1.10415 = 132.02 uA."""
    found = ncurve.margins(*cubic())
    assert found.points == pytest.approx((LOW, MIDDLE, HIGH), abs=1e-9)
    assert found.svnm == pytest.approx(0.7, abs=1e-9) and found.wtv == pytest.approx(0.7, abs=1e-9)
    assert found.sinm == pytest.approx(132.02e-6, rel=1e-4) and found.wti == pytest.approx(132.02e-6, rel=1e-4)


@pytest.mark.parametrize("middle, wider", [(0.7, "wtv"), (1.1, "svnm")])
def test_unequal_sides_in_both_orders(middle, wider):
    """The metastable point off the middle: the wider side has the larger margin and peak."""
    found = ncurve.margins(*cubic(middle=middle))
    narrower = "svnm" if wider == "wtv" else "wtv"
    assert getattr(found, wider) > getattr(found, narrower)
    peaks = {"svnm": found.sinm, "wtv": found.wti}
    assert peaks[wider] > peaks[narrower]


def test_three_crossings_about_the_middle_take_the_outer_ones():
    """Crossings at 0.1 (up), 0.8 (down), 0.85 (up), 0.9 (down) and 1.5 V (up): SVNM runs from 0.1 to
    the first downward one, 0.7 V, with its peak of 200 uA; WTV from the last, 0.9, to 1.5 V, 0.6 V,
    with its trough of 50 uA."""
    knots = [0.0, 0.1, 0.4, 0.8, 0.825, 0.85, 0.875, 0.9, 1.2, 1.5, 1.8]
    values = [-1e-4, 0.0, 2e-4, 0.0, -1e-6, 0.0, 1e-6, 0.0, -5e-5, 0.0, 1e-4]
    voltage = np.linspace(0.0, 1.8, 1801)
    found = ncurve.margins(voltage, np.interp(voltage, knots, values))
    assert found.points == pytest.approx((0.1, 0.8, 0.85, 0.9, 1.5), abs=1e-6)
    assert found.svnm == pytest.approx(0.7, abs=1e-6) and found.sinm == pytest.approx(2e-4, rel=1e-9)
    assert found.wtv == pytest.approx(0.6, abs=1e-6) and found.wti == pytest.approx(5e-5, rel=1e-9)


def test_one_crossing_gives_no_margin_and_prints_nothing(tmp_path):
    voltage = np.linspace(0.0, 1.8, 181)
    current = 1e-4 * (voltage - 0.3)
    assert ncurve.margins(voltage, current) is None and ncurve.lines(None) == []
    write_curve(tmp_path / "ncurve.dat", voltage, current)
    done = subprocess.run(POST, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == ""


def test_curve_that_starts_downwards_gives_no_margin():
    voltage, current = cubic()
    assert ncurve.margins(voltage, -current) is None


@pytest.mark.parametrize("text, message", [("", "is empty"), (" v-sweep  v(xdut.q)\n 0 0\n", "no column"),
                                            (" v-sweep  v(xdut.q)  i(vforceq)\n 0 x 1\n", "not a number")])
def test_garbled_curve_fails(tmp_path, text, message):
    (tmp_path / "ncurve.dat").write_text(text)
    with pytest.raises(ncurve.NCurveError, match=message):
        ncurve.read_curve(tmp_path / "ncurve.dat")
    done = subprocess.run(POST, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""


def test_missing_curve_fails(tmp_path):
    with pytest.raises(ncurve.NCurveError, match="can't be read"):
        ncurve.read_curve(tmp_path / "ncurve.dat")
    done = subprocess.run(POST, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 1


def test_crossings_fall_on_the_butterfly_s_points(tmp_path):
    """The committed sizing at tt, 27 C, 1.8 V on the schematic netlist: every zero of the N-curve on
    a crossing of the two read curves of the butterfly bench, within 2 mV, the same count of each."""
    cell = tmp_path / "dp8t_cell.spice"
    cell.write_text(ngspice.cell_netlist(sizing.load()))
    found = ngspice.run(BENCHES / "ncurve.sp", cell, tmp_path / "ncurve", post=POST)
    ngspice.run(BENCHES / "butterfly.sp", cell, tmp_path / "butterfly")
    forced_q, qb = snm.read_curve(tmp_path / "butterfly" / "read_q.dat", "v(xdut.q)", "v(xdut.qb)")
    forced_qb, q = snm.read_curve(tmp_path / "butterfly" / "read_qb.dat", "v(xdut.qb)", "v(xdut.q)")
    points = ncurve.butterfly_points(forced_q, qb, forced_qb, q)
    margins = ncurve.margins(*ncurve.read_curve(tmp_path / "ncurve" / "ncurve.dat"))
    assert len(margins.points) == len(points) >= 3
    assert np.max(np.abs(np.array(margins.points) - np.array(points))) < 2e-3
    assert set(found) == {"svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"}
