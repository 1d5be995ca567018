# ==============================================================================
# test_size_gp.py
# Tests of the size models and the lattice cache
# ==============================================================================

import numpy as np
import pytest

from redportsizer import bounds, characterise
from redportsizer.surrogate import acm, devices, lattice, size_gp

WIDTHS    = (0.42, 0.9, 2.0)
LENGTHS   = (0.15, 0.27, 0.5)
N_FACTOR  = 1.3
SPECIFIC  = 1e-7


def sweep_arrays(sizes, temp_c=27):
    """A device on the sweep grid with VT = 0.6 V + 0.1 VSB + 0.01 um / L, n = 1.3, IS = 0.1 uA W/L."""
    grid = np.array([(s, d, g) for s in characterise.VSB_VALUES for d in characterise.VDS for g in characterise.VGS])
    vsb, vds, vgs = grid.T
    vt = np.array([0.6 + 0.1 * vsb + 0.01 / size.l for size in sizes])
    specific = np.array([[SPECIFIC * size.w / size.l] for size in sizes])
    current = acm.drain_current(specific, vgs, vds, vt, N_FACTOR, temp_c)
    ones = np.ones((len(sizes), len(vgs)))
    return {"vgs": vgs, "vds": vds, "vsb": vsb, "id": current, "vth": vt,
            "gm": 1e-5 * ones, "gmbs": (N_FACTOR - 1.0) * 1e-5 * ones, "gds": 1e-6 * ones, "igidl": 1e-15 * ones}


def write_sweep(folder, device="nfet", corner="tt", temp_c=27, change=None):
    sizes = [characterise.Size(w, l, "lattice") for w in WIDTHS for l in LENGTHS]
    sizes.append(characterise.Size(0.6, 0.2, "check"))
    arrays = sweep_arrays(sizes, temp_c)
    if change:
        change(arrays)
    path = devices.model_path(folder, device, corner, temp_c)
    characterise.save(path, characterise.Job(device, corner, temp_c), sizes, arrays)
    return path


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    """Size models of both devices at tt, 27 C, fitted to the made-up sweeps."""
    folder = tmp_path_factory.mktemp("size")
    (folder / "char").mkdir()
    for device in characterise.DEVICES:
        write_sweep(folder / "char", device)
    size_gp.fit_all(folder / "char", folder / "models", conditions=[("tt", 27)])
    return folder / "models"


# ------------------------------------------------------------------------------
# Size models
# ------------------------------------------------------------------------------

def test_model_reproduces_a_lattice_size(models):
    model = size_gp.load(size_gp.model_path(models, "nfet", "tt", 27))
    found = model.outputs(0.9, 0.27)
    vsb = characterise.VSB_VALUES[2]
    assert np.allclose(found["vt"][:, :, 2], 0.6 + 0.1 * vsb + 0.01 / 0.27, atol=2e-4)
    assert np.allclose(found["n"], N_FACTOR, atol=1e-4)


def test_model_between_sizes_rebuilds_the_current(models):
    # IS = 0.1 uA * 0.6 / 0.2 = 0.3 uA; at VGS 1.2 V, VDS 0.9 V, VSB 0 and VT 0.65 V
    # the ACM relation gives the current the sweep would hold.
    model = size_gp.load(size_gp.model_path(models, "nfet", "tt", 27))
    grid = model.grid(0.6, 0.2, *size_gp.AXES)
    gate = int(np.flatnonzero(np.isclose(characterise.VGS, 1.2))[0])
    drain = int(np.flatnonzero(np.isclose(characterise.VDS, 0.9))[0])
    current = acm.drain_current(np.exp(grid["log_is"][gate, drain, 0]), 1.2, 0.9, grid["vt"][gate, drain, 0],
                                grid["n"][gate, drain, 0], 27)
    expected = acm.drain_current(3e-7, 1.2, 0.9, 0.65, N_FACTOR, 27)
    assert current == pytest.approx(expected, rel=0.03)


def test_model_refuses_other_bias_points(models):
    model = size_gp.load(size_gp.model_path(models, "nfet", "tt", 27))
    with pytest.raises(size_gp.SizeModelError, match="the VDS points are not the sweep grid"):
        model.grid(0.6, 0.2, characterise.VGS, characterise.VDS[1:], characterise.VSB_VALUES)


def test_sweep_off_the_grid_fails(tmp_path):
    def shift(arrays):
        arrays["vgs"] = arrays["vgs"] + 0.01
    sweep = devices.load_sweep(write_sweep(tmp_path, change=shift))
    with pytest.raises(size_gp.SizeModelError, match=r"nfet_tt_27.npz: a VGS point is off the sweep grid"):
        size_gp.fit(sweep)


def test_missing_model_fails(tmp_path):
    with pytest.raises(size_gp.SizeModelError, match=r"nfet_tt_27.npz: no such file"):
        size_gp.load(tmp_path / "nfet_tt_27.npz")


def test_garbled_model_fails(tmp_path):
    path = tmp_path / "nfet_tt_27.npz"
    path.write_bytes(b"PK\x03\x04 garbled")
    with pytest.raises(size_gp.SizeModelError, match=r"nfet_tt_27.npz: not a readable npz file"):
        size_gp.load(path)


def test_model_with_non_finite_weight_fails(models, tmp_path):
    with np.load(size_gp.model_path(models, "nfet", "tt", 27)) as archive:
        kept = {key: archive[key] for key in archive.files}
    kept["n_alpha"][3, 5] = np.nan
    np.savez(tmp_path / "nfet_tt_27.npz", **kept)
    with pytest.raises(size_gp.SizeModelError, match=r"nfet_tt_27.npz: n holds a value that is not finite"):
        size_gp.load(tmp_path / "nfet_tt_27.npz")


def test_model_of_another_grid_fails(models, tmp_path):
    with np.load(size_gp.model_path(models, "nfet", "tt", 27)) as archive:
        kept = {key: archive[key] for key in archive.files}
    kept["vt_mean"] = kept["vt_mean"][:-1]
    np.savez(tmp_path / "nfet_tt_27.npz", **kept)
    with pytest.raises(size_gp.SizeModelError, match=r"nfet_tt_27.npz: vt arrays have shapes"):
        size_gp.load(tmp_path / "nfet_tt_27.npz")


# ------------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------------

def test_cache_builds_once_and_reuses(models):
    cache = lattice.Cache(models, bounds.load())
    first = cache.lattice("nfet", 0.6, 0.2, "tt", 27)
    again = cache.lattice("nfet", 0.6000000001, 0.2, "tt", 27)
    assert again is first and (cache.built, cache.reused) == (1, 1)


@pytest.mark.parametrize("device, w_um, l_um, text", [
    ("nfet", 2.005, 0.2, "nfet W 2.005 um is outside 0.42 to 2 um"),
    ("nfet", 0.415, 0.2, "nfet W 0.415 um is outside 0.42 to 2 um"),
    ("pfet", 1.005, 0.2, "pfet W 1.005 um is outside 0.42 to 1 um"),
    ("nfet", 0.6, 0.505, "nfet L 0.505 um is outside 0.15 to 0.5 um"),
])
def test_cache_refuses_a_size_outside_the_bounds(models, device, w_um, l_um, text):
    cache = lattice.Cache(models, bounds.load())
    with pytest.raises(lattice.LatticeError, match=text + r" of .*dp8t_bounds.toml"):
        cache.lattice(device, w_um, l_um, "tt", 27)


def test_cache_takes_sizes_on_the_bounds(models):
    cache = lattice.Cache(models, bounds.load())
    cache.lattice("pfet", 1.0, 0.5, "tt", 27)
    cache.lattice("nfet", 0.42, 0.15, "tt", 27)


def test_cache_refuses_a_missing_model(models):
    cache = lattice.Cache(models, bounds.load())
    with pytest.raises(size_gp.SizeModelError, match=r"nfet_ss_27.npz: no such file"):
        cache.lattice("nfet", 0.6, 0.2, "ss", 27)


def test_cache_refuses_a_model_of_another_condition(models, tmp_path):
    source = size_gp.model_path(models, "nfet", "tt", 27)
    size_gp.model_path(tmp_path, "nfet", "ff", 27).write_bytes(source.read_bytes())
    cache = lattice.Cache(tmp_path, bounds.load())
    with pytest.raises(lattice.LatticeError, match=r"nfet_ff_27.npz: holds nfet tt 27 C, not nfet ff 27 C"):
        cache.lattice("nfet", 0.6, 0.2, "ff", 27)
