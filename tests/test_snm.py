# ==============================================================================
# test_snm.py
# Tests of the SNM geometry and curve files
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from redportsizer import snm

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST  = ROOT / "benches" / "butterfly_post.py"
SWEEP = np.linspace(0.0, 1.0, 201)


def knee(start, stop):
    """Inverter curve on a 1 V supply: high up to `start`, falling straight to 0 at `stop`."""
    return np.interp(SWEEP, [0.0, start, stop, 1.0], [1.0, 1.0, 0.0, 0.0])


def brute_force(first, second, step=0.005):
    """Largest squares between QB = first(Q) and Q = second(QB), by search over corners and sides."""
    grid = np.arange(0.0, 1.0 + step / 2, step)
    x0, y0 = np.meshgrid(grid, grid, indexing="ij")
    low_corner = x0 >= np.interp(y0, SWEEP, second) - 1e-12
    high_corner = y0 >= np.interp(x0, SWEEP, first) - 1e-12
    low = high = 0.0
    for side in grid:
        if (low_corner & (y0 + side <= np.interp(x0 + side, SWEEP, first) + 1e-12)).any():
            low = side
        if (high_corner & (x0 + side <= np.interp(y0 + side, SWEEP, second) + 1e-12)).any():
            high = side
    return low, high


def rotation_alone(forced_q, qb, forced_qb, q):
    """The largest gap of each sign along the rotated axis, with no search for saddles."""
    u1, v1 = (forced_q - qb) / np.sqrt(2), (forced_q + qb) / np.sqrt(2)
    u2, v2 = (q - forced_qb) / np.sqrt(2), (q + forced_qb) / np.sqrt(2)
    order = np.argsort(u2)
    u = np.union1d(u1, u2)
    u = u[(u >= max(u1.min(), u2.min())) & (u <= min(u1.max(), u2.max()))]
    gap = np.interp(u, u1, v1) - np.interp(u, u2[order], v2[order])
    return min(gap.max(), -gap.min()) / np.sqrt(2)


def write_curve(path, forced_name, forced, response_name, response):
    """A curve file as ngspice's wrdata writes it with vector names."""
    columns = {forced_name: forced, response_name: response}
    names = ["v(xdut.q)", "v(xdut.qb)"]
    lines = [" v-sweep  " + "  ".join(names)]
    for index, value in enumerate(forced):
        lines.append(f" {value:.10e}  " + "  ".join(f"{columns[name][index]:.10e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, first, second):
    for mode in ("read", "hold"):
        write_curve(folder / f"{mode}_q.dat", "v(xdut.q)", SWEEP, "v(xdut.qb)", first)
        write_curve(folder / f"{mode}_qb.dat", "v(xdut.qb)", SWEEP, "v(xdut.q)", second)


def post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def test_square_by_hand():
    # Both curves fall from 0.6 V to 0.4 V; the largest square of each lobe
    # runs from the knee (0, 0.6) to the knee (0.4, 1.0), so its side is 0.4 V.
    curve = knee(0.4, 0.6)
    lobes = snm.lobes(SWEEP, curve, SWEEP, curve)
    assert lobes.q_low == pytest.approx(0.4, abs=1e-9)
    assert lobes.q_high == pytest.approx(0.4, abs=1e-9)
    assert snm.snm(SWEEP, curve, SWEEP, curve) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("first, second, q_low, q_high", [
    (knee(0.4, 0.5), knee(0.5, 0.6), 0.4, 0.5),
    (knee(0.5, 0.6), knee(0.4, 0.5), 0.5, 0.4),
])
def test_unequal_lobes_give_smaller(first, second, q_low, q_high):
    # by hand: the Q-low lobe is 1 V less the foot of the Q(QB) curve, the Q-high lobe the same of QB(Q)
    lobes = snm.lobes(SWEEP, first, SWEEP, second)
    assert (lobes.q_low, lobes.q_high) == (pytest.approx(q_low, abs=1e-9), pytest.approx(q_high, abs=1e-9))
    assert snm.snm(SWEEP, first, SWEEP, second) == pytest.approx(0.4, abs=1e-9)


TRISTABLE = np.interp(SWEEP, [0.0, 0.3, 0.4, 0.6, 0.7, 1.0], [1.0, 1.0, 0.55, 0.45, 0.0, 0.0])


@pytest.mark.parametrize("first, second", [
    (knee(0.4, 0.6), knee(0.4, 0.6)),
    (knee(0.4, 0.5), knee(0.5, 0.6)),
    (knee(0.3, 0.7), knee(0.45, 0.55)),
    (TRISTABLE, TRISTABLE),
])
def test_lobes_match_brute_force(first, second):
    lobes = snm.lobes(SWEEP, first, SWEEP, second)
    low, high = brute_force(first, second)
    assert lobes.q_low == pytest.approx(low, abs=0.006)
    assert lobes.q_high == pytest.approx(high, abs=0.006)


def test_middle_stable_point_keeps_outer_lobes():
    # a gain under one at mid-rail adds a third stable point; each state's lobe ends at its own saddle
    lobes = snm.lobes(SWEEP, TRISTABLE, SWEEP, TRISTABLE)
    assert lobes.q_low == pytest.approx(lobes.q_high, abs=1e-9)
    assert lobes.q_low > 0.25


def test_one_crossing_built_by_hand_gives_zero():
    shallow = np.interp(SWEEP, [0.0, 1.0], [0.75, 0.25])
    assert snm.snm(SWEEP, shallow, SWEEP, shallow) <= 0


def test_one_crossing_from_ngspice_gives_zero():
    path = CASES / "snm_fs_125c_0v30.csv"
    assert path.read_text().startswith("# generated by tests/cases/snm_hold_curves.py")
    forced_q, qb, forced_qb, q = np.loadtxt(path, delimiter=",", skiprows=2, unpack=True)
    assert snm.snm(forced_q, qb, forced_qb, q) <= 0

    # the same curves fool the rotation alone into a small positive margin
    assert rotation_alone(forced_q, qb, forced_qb, q) > 0.003


def test_noise_at_the_rails_adds_no_lobe():
    curve = knee(0.4, 0.6)
    noise = 1e-7 * np.random.default_rng(1).standard_normal(len(SWEEP))
    lobes = snm.lobes(SWEEP, curve + noise, SWEEP, curve - noise)
    assert lobes.smaller == pytest.approx(0.4, abs=1e-6)


def test_folded_curve_fails():
    folded = knee(0.4, 0.6).copy()
    folded[120] = 0.9
    with pytest.raises(snm.CurveError, match=r"folds back"):
        snm.lobes(SWEEP, folded, SWEEP, knee(0.4, 0.6))


def test_short_curve_fails():
    with pytest.raises(snm.CurveError, match=r"at least 10 finite points"):
        snm.lobes(SWEEP[:5], knee(0.4, 0.6)[:5], SWEEP, knee(0.4, 0.6))


# ------------------------------------------------------------------------------
# Curve files
# ------------------------------------------------------------------------------

def test_curve_file_reads(tmp_path):
    write_curve(tmp_path / "read_q.dat", "v(xdut.q)", SWEEP, "v(xdut.qb)", knee(0.4, 0.6))
    forced, response = snm.read_curve(tmp_path / "read_q.dat", "v(xdut.q)", "v(xdut.qb)")
    assert np.allclose(forced, SWEEP)
    assert np.allclose(response, knee(0.4, 0.6))


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(snm.CurveError, match=r"read_q.dat: can't be read"):
        snm.read_curve(tmp_path / "read_q.dat", "v(xdut.q)", "v(xdut.qb)")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], r"is empty"),
    (lambda lines: [" v-sweep  v(xdut.q)"] + lines[1:], r":1: no column 'v\(xdut.qb\)'"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x")] + lines[6:], r":6: not a number"),
    (lambda lines: lines[:7] + [lines[7].rsplit(None, 1)[0]] + lines[8:], r":8: 2 fields where the header names 3"),
    (lambda lines: lines[:9] + [lines[9].replace(lines[9].split()[2], "nan")] + lines[10:], r":10: non-finite"),
    (lambda lines: lines[:6], r"5 points, a butterfly needs at least 10"),
    (lambda lines: lines[:4] + [lines[2]] + lines[5:], r":5: forced v\(xdut.q\) does not rise"),
])
def test_garbled_curve_file_fails(tmp_path, edit, message):
    path = tmp_path / "read_q.dat"
    write_curve(path, "v(xdut.q)", SWEEP, "v(xdut.qb)", knee(0.4, 0.6))
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(snm.CurveError, match=message):
        snm.read_curve(path, "v(xdut.q)", "v(xdut.qb)")


# ------------------------------------------------------------------------------
# Post script of the butterfly bench
# ------------------------------------------------------------------------------

def test_post_prints_both_margins(tmp_path):
    write_butterfly(tmp_path, knee(0.4, 0.5), knee(0.5, 0.6))
    finished = post(tmp_path)
    assert finished.returncode == 0, finished.stderr
    assert finished.stdout.splitlines() == ["read_snm_mv = 400.00", "hold_snm_mv = 400.00"]


@pytest.mark.parametrize("damage", ["missing", "garbled", "unforced"])
def test_post_without_good_curves_prints_no_figure(tmp_path, damage):
    write_butterfly(tmp_path, knee(0.4, 0.6), knee(0.4, 0.6))
    if damage == "missing":
        (tmp_path / "hold_qb.dat").unlink()
    elif damage == "garbled":
        (tmp_path / "read_q.dat").write_text(" v-sweep  v(xdut.q)  v(xdut.qb)\n 0.0 0.0\n")
    else:
        # a source that missed Q leaves Q high however QB is forced
        write_curve(tmp_path / "read_qb.dat", "v(xdut.qb)", SWEEP, "v(xdut.q)", np.ones_like(SWEEP))
    finished = post(tmp_path)
    assert finished.returncode != 0
    assert "snm_mv" not in finished.stdout


def test_post_without_run_folder_fails():
    finished = post(None)
    assert finished.returncode != 0
    assert "SIGNOFF_DIR is not set" in finished.stderr


@pytest.mark.parametrize("low_end, passes", [(0.49, True), (0.51, False)])
def test_post_needs_response_across_half_supply(tmp_path, low_end, passes):
    # half of the 1 V sweep is 0.5 V; the response of read_qb.dat ends just either side
    write_butterfly(tmp_path, knee(0.4, 0.6), knee(0.4, 0.6))
    weak = np.interp(SWEEP, [0.0, 0.4, 0.6, 1.0], [1.0, 1.0, low_end, low_end])
    write_curve(tmp_path / "read_qb.dat", "v(xdut.qb)", SWEEP, "v(xdut.q)", weak)
    finished = post(tmp_path)
    assert (finished.returncode == 0) == passes, finished.stderr
    assert ("read_snm_mv" in finished.stdout) == passes
