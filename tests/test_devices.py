# ==============================================================================
# test_devices.py
# Tests of the sweep files and device models
# ==============================================================================

import numpy as np
import pytest

from redportsizer import characterise
from redportsizer.surrogate import acm, devices

SIZES = [characterise.Size(0.42, 0.15, "lattice"), characterise.Size(2.0, 0.15, "lattice"),
         characterise.Size(0.42, 0.5, "lattice"), characterise.Size(2.0, 0.5, "lattice"),
         characterise.Size(0.6, 0.2, "check")]
N_FACTOR = 1.3


def arrays(sizes=SIZES, temp_c=27):
    """A small sweep whose device has IS = 0.1 uA W/L, VT = 0.6 V + 0.1 VSB and n = 1.3."""
    grid = np.array([(s, d, g) for s in (0.0, 0.9) for d in (0.01, 0.9, 1.8) for g in (0.0, 0.6, 1.2, 1.8)])
    vsb, vds, vgs = grid.T
    vt = 0.6 + 0.1 * vsb
    specific = np.array([[1e-7 * size.w / size.l] for size in sizes])
    current = acm.drain_current(specific, vgs, vds, vt, N_FACTOR, temp_c)
    ones = np.ones((len(sizes), len(vgs)))
    return {"vgs": vgs, "vds": vds, "vsb": vsb, "id": current, "vth": vt * ones,
            "gm": 1e-5 * ones, "gmbs": (N_FACTOR - 1.0) * 1e-5 * ones, "gds": 1e-6 * ones, "igidl": 1e-15 * ones}


def write(folder, device="nfet", corner="tt", temp_c=27, sizes=SIZES, change=None):
    sweep = arrays(sizes, temp_c)
    if change:
        change(sweep)
    path = devices.model_path(folder, device, corner, temp_c)
    characterise.save(path, characterise.Job(device, corner, temp_c), sizes, sweep)
    return path


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_targets_match_the_device_they_were_made_from(tmp_path):
    sweep = devices.load_sweep(write(tmp_path))
    found = devices.targets(sweep)
    assert np.allclose(found["n"], N_FACTOR)
    assert np.allclose(found["vt"][0], 0.6 + 0.1 * sweep.vsb)
    assert np.allclose(np.exp(found["log_is"][1]), 1e-7 * 2.0 / 0.15, rtol=1e-9)


def test_non_finite_value_fails(tmp_path):
    path = write(tmp_path, change=lambda s: s["gds"].__setitem__((2, 5), np.nan))
    with pytest.raises(devices.ModelError, match=r"nfet_tt_27.npz: gds is not finite at W 0.42 um, "
                                                 r"L 0.5 um, VGS 0.6 V, VDS 0.9 V, VSB 0 V"):
        devices.load_sweep(path)


def test_vds_zero_point_fails(tmp_path):
    path = write(tmp_path, change=lambda s: s["vds"].__setitem__(slice(0, 4), 0.0))
    with pytest.raises(devices.ModelError, match=r"VDS = 0 point at W 0.42 um, L 0.15 um, VGS 0 V, VDS 0 V"):
        devices.load_sweep(path)


def test_non_finite_target_fails(tmp_path):
    path = write(tmp_path, change=lambda s: s["id"].__setitem__((1, 3), 0.0))
    with pytest.raises(devices.ModelError, match=r"target log_is is not finite at W 2 um, L 0.15 um, VGS 1.8 V"):
        devices.targets(devices.load_sweep(path))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(devices.ModelError, match=r"nfet_ss_125.npz: no such file"):
        devices.load_sweep(tmp_path / "nfet_ss_125.npz")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "nfet_tt_27.npz"
    path.write_bytes(b"PK\x03\x04 not an archive")
    with pytest.raises(devices.ModelError, match=r"nfet_tt_27.npz: not a readable npz file"):
        devices.load_sweep(path)


def test_sweep_without_an_array_fails(tmp_path):
    path = write(tmp_path)
    with np.load(path) as archive:
        kept = {key: archive[key] for key in archive.files if key != "gm"}
    np.savez(path, **kept)
    with pytest.raises(devices.ModelError, match=r"nfet_tt_27.npz: no array gm"):
        devices.load_sweep(path)


def test_sweep_with_short_array_fails(tmp_path):
    path = write(tmp_path, change=lambda s: s.__setitem__("gm", s["gm"][:, :-1]))
    with pytest.raises(devices.ModelError, match=r"gm has shape \(5, 23\), not \(5, 24\)"):
        devices.load_sweep(path)


# ------------------------------------------------------------------------------
# Fit and model files
# ------------------------------------------------------------------------------

def test_fit_writes_models_that_predict_the_device(tmp_path):
    for corner in ("tt", "ss"):
        write(tmp_path, corner=corner)
    written = devices.fit_device(tmp_path, tmp_path / "models", "nfet", count=60,
                                 conditions=[("tt", 27), ("ss", 27)], log=lambda _: None)
    assert [path.name for path in written] == ["nfet_tt_27.npz", "nfet_ss_27.npz"]
    model = devices.load_model(written[1])
    found = model.predict(0.6, 0.2, np.array([0.9, 0.9]), np.array([0.5, 0.5]), np.array([0.0, 0.9]))
    assert np.allclose(found["vt"], [0.6, 0.69], atol=2e-3)
    assert np.allclose(found["n"], N_FACTOR, atol=2e-3)


def test_fit_refuses_a_different_lattice(tmp_path):
    write(tmp_path)
    write(tmp_path, corner="ss", sizes=SIZES[:-1] + [characterise.Size(0.6, 0.25, "check")])
    with pytest.raises(devices.ModelError, match=r"nfet_ss_27.npz: sizes or biases differ"):
        devices.fit_device(tmp_path, tmp_path / "models", "nfet", count=40,
                           conditions=[("tt", 27), ("ss", 27)], log=lambda _: None)


def test_garbled_model_fails(tmp_path):
    path = tmp_path / "nfet_tt_27.npz"
    path.write_text("not a model")
    with pytest.raises(devices.ModelError, match=r"nfet_tt_27.npz: not a readable npz file"):
        devices.load_model(path)


def test_model_with_non_finite_weight_fails(tmp_path):
    write(tmp_path)
    (path,) = devices.fit_device(tmp_path, tmp_path / "models", "nfet", count=40,
                                 conditions=[("tt", 27)], log=lambda _: None)
    with np.load(path) as archive:
        kept = {key: archive[key] for key in archive.files}
    kept["n_alpha"][3] = np.inf
    np.savez(path, **kept)
    with pytest.raises(devices.ModelError, match=r"nfet_tt_27.npz: n holds a value that is not finite"):
        devices.load_model(path)
