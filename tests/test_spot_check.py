# ==============================================================================
# test_spot_check.py
# Tests of the random-bias operating points
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from redportsizer import characterise, ngspice, sizing, spot_check, views

CASES = Path(__file__).resolve().parent / "cases"
COUNT = 4

OP_DECK = """* operating point of one {model}
.lib {library} tt
.temp 27
vd d 0 {vd:.6f}
vg g 0 {vg:.6f}
vs s 0 0
vb b 0 {vb:.6f}
X0 d g s b {model} L={l:g} W={w:g} {parameters}
.control
op
print @m.x0.m{model}[id] @m.x0.m{model}[vth] @m.x0.m{model}[gm] @m.x0.m{model}[gmbs] @m.x0.m{model}[gds] @m.x0.m{model}[igidl]
.endc
.end
"""


@pytest.fixture(scope="module")
def spot_folder(tmp_path_factory):
    """Both devices at tt, 27 C, COUNT points per check size."""
    folder = tmp_path_factory.mktemp("spot")
    spot_check.spot_check(folder, workers=2, job_list=characterise.jobs(corners=("tt",), temps=(27,)),
                          count=COUNT)
    return folder


def write_points(path, **changes):
    arrays = {"device": "nfet", "model": characterise.DEVICES["nfet"], "corner": "tt", "temp_c": 27,
              "kit": sizing.KIT, **spot_check.biases("nfet", 2),
              **{quantity: np.full(8, 1e-6) for quantity in characterise.QUANTITIES}}
    arrays.update(changes)
    np.savez(path, **{key: value for key, value in arrays.items() if value is not None})
    return path


# ------------------------------------------------------------------------------
# Biases and deck
# ------------------------------------------------------------------------------

def test_seed_fixes_biases():
    first, second = spot_check.biases("pfet", 8), spot_check.biases("pfet", 8)
    assert all(np.array_equal(first[key], second[key]) for key in first)
    assert not np.array_equal(first["vgs"], spot_check.biases("pfet", 8, seed=2)["vgs"])
    assert first["vds"].min() >= 0.01 and first["vgs"].max() <= 1.8 and first["vsb"].max() <= 0.9


@pytest.mark.parametrize("device, sign", [("nfet", 1), ("pfet", -1)])
def test_deck_places_every_point_with_its_signs(device, sign):
    points = spot_check.biases(device, 2)
    text = spot_check.deck(characterise.Job(device, "tt", 27), points)
    model = characterise.DEVICES[device]
    instances = re.findall(rf"^X(\d+)  d(\d+) g(\d+) 0 b(\d+)  {model}  L=(\S+) W=(\S+) ", text, re.MULTILINE)
    sources = dict(re.findall(r"^(v[dgb]\d+)  \S+  0  (\S+)$", text, re.MULTILINE))
    assert len(instances) == len(points["vgs"]) == 8
    assert sorted({(w, l) for w, l in zip(points["w_um"], points["l_um"])}) == \
        sorted(characterise.CHECK_SIZES[device])
    for i, (index, drain, gate, bulk, length, width) in enumerate(instances):
        assert int(index) == int(drain) == int(gate) == int(bulk) == i
        assert (float(width), float(length)) == (points["w_um"][i], points["l_um"][i])
        assert float(sources[f"vg{i}"]) == pytest.approx(sign * points["vgs"][i], abs=1e-12)
        assert float(sources[f"vd{i}"]) == pytest.approx(sign * points["vds"][i], abs=1e-12)
        assert float(sources[f"vb{i}"]) == pytest.approx(-sign * points["vsb"][i], abs=1e-12)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plain_operating_point(points, index, folder):
    """ngspice's output for one instance at point `index` of `points`."""
    model, sign = points.model, characterise.SIGN[points.device]
    library = sizing.kit_root(sizing.KIT) / sizing.LIBRARY
    folder.mkdir()
    return ngspice.simulate(OP_DECK.format(model=model, library=library, vd=sign * points.vds[index],
                                           vg=sign * points.vgs[index], vb=-sign * points.vsb[index],
                                           w=points.w_um[index], l=points.l_um[index],
                                           parameters=views.INSTANCE_PARAMETERS), folder)


def test_random_points_match_plain_operating_points(spot_folder, tmp_path):
    """One point of each device's deck against a separate one-instance .op at the same bias."""
    found = {}
    for device in characterise.DEVICES:
        points = spot_check.load(spot_folder / f"{device}_tt_27.npz")
        assert points.vgs.shape == (len(characterise.CHECK_SIZES[device]) * COUNT,)
        index = int(np.random.default_rng(3).integers(len(points.vgs)))
        found[device] = (points, index)

    # both plain runs at once
    with ThreadPoolExecutor(max_workers=len(found)) as pool:
        outputs = {device: pool.submit(plain_operating_point, points, index, tmp_path / device)
                   for device, (points, index) in found.items()}

    for device, (points, index) in found.items():
        output = outputs[device].result()
        for quantity in characterise.QUANTITIES:
            printed = re.search(rf"\[{quantity}\] = (\S+)", output)
            assert printed, (device, quantity)
            assert points.data[quantity][index] == pytest.approx(float(printed.group(1)), rel=1e-6), \
                (device, quantity)
        assert points.data["id"][index] > 0 and points.data["gm"][index] > 0


BAD_OUTPUTS = [
    ("unparsed_value", 1, r"^(\s*\S+\s+)\S+", r"\1garbage", r"nfet_tt_27.txt:2: unparsed value 'garbage' of @m\.x0\."),
    ("missing_vector", 0, r"(@m\.x3\.\S+)\[gm\]", r"\1[cd]", r"nfet_tt_27.txt:1: columns are not the deck's"),
]


@pytest.mark.parametrize("line, old, new, message", [case[1:] for case in BAD_OUTPUTS],
                         ids=[case[0] for case in BAD_OUTPUTS])
def test_bad_output_names_its_deck(spot_folder, tmp_path, line, old, new, message):
    written = next(spot_folder.glob("runs/*/nfet_tt_27.txt"))
    lines = written.read_text().splitlines()
    lines[line] = re.sub(old, new, lines[line], count=1)
    (tmp_path / written.name).write_text("\n".join(lines) + "\n")
    with pytest.raises(spot_check.SpotCheckError, match=rf"^nfet_tt_27: .*{message}"):
        spot_check.collect(tmp_path, characterise.Job("nfet", "tt", 27), spot_check.biases("nfet", COUNT))


# ------------------------------------------------------------------------------
# Points files
# ------------------------------------------------------------------------------

def test_points_file_reads(tmp_path):
    points = spot_check.load(write_points(tmp_path / "nfet_tt_27.npz"))
    assert (points.device, points.corner, points.temp_c, points.data["gm"].shape) == ("nfet", "tt", 27, (8,))


BAD_FILES = [
    ("missing_array", {"gm": None},                    r"nfet_tt_27.npz: no array gm"),
    ("short_array",   {"id": np.full(7, 1e-6)},        r"nfet_tt_27.npz: id has shape \(7,\), not \(8,\)"),
    ("nan_value",     {"gds": np.r_[np.full(5, 1e-6), np.nan, 1e-6, 1e-6]},
     r"nfet_tt_27.npz: gds is not finite at point 5 \(W 1.2 um, L 0.2 um"),
    ("wrong_model",   {"model": characterise.DEVICES["pfet"]}, r"nfet_tt_27.npz: model '.*pfet_01v8' is not"),
]


@pytest.mark.parametrize("changes, message", [case[1:] for case in BAD_FILES], ids=[case[0] for case in BAD_FILES])
def test_bad_points_file_fails(tmp_path, changes, message):
    path = write_points(tmp_path / "nfet_tt_27.npz", **changes)
    with pytest.raises(spot_check.SpotCheckError, match=message):
        spot_check.load(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(spot_check.SpotCheckError, match=r"nfet_tt_27.npz: no such file"):
        spot_check.load(tmp_path / "nfet_tt_27.npz")


def test_garbled_points_file_fails():
    with pytest.raises(spot_check.SpotCheckError, match=r"spot_garbled.npz: not a readable npz file"):
        spot_check.load(CASES / "spot_garbled.npz")
