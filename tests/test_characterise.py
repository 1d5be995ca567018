# ==============================================================================
# test_characterise.py
# Tests of the device sweeps
# ==============================================================================

import re

import numpy as np
import pytest

from redportsizer import bounds, characterise, ngspice, sizing, views
from redportsizer.surrogate import devices

SYMBOLS = sizing.kit_root(sizing.KIT) / "libs.tech" / "xschem" / "sky130_fd_pr"

OP_DECK = """* operating point of one {model}
.lib {library} tt
.temp 27
vd d 0 {vd}
vg g 0 {vg}
vs s 0 0
vb b 0 {vb}
X0 d g s b {model} L={l} W={w} {parameters}
.control
op
print @m.x0.m{model}[id] @m.x0.m{model}[vth] @m.x0.m{model}[gm] @m.x0.m{model}[gmbs] @m.x0.m{model}[gds] @m.x0.m{model}[igidl]
.endc
.end
"""


# ------------------------------------------------------------------------------
# Lattice and jobs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device, w_high", [("nfet", 2.0), ("pfet", 1.0)])
def test_lattice_spans_bounds_on_grid(device, w_high):
    found = [size for size in characterise.sizes(device, bounds.load()) if size.kind == "lattice"]
    widths = sorted({size.w for size in found})
    lengths = sorted({size.l for size in found})
    assert len(widths) == characterise.LATTICE_WIDTHS and len(lengths) == characterise.LATTICE_LENGTHS
    assert (widths[0], widths[-1], lengths[0], lengths[-1]) == (0.42, w_high, 0.15, 0.5)
    assert all(abs(v / 0.005 - round(v / 0.005)) < 1e-6 for v in widths + lengths)


def test_check_sizes_are_off_lattice():
    for device in characterise.DEVICES:
        found = characterise.sizes(device, bounds.load())
        lattice = {(s.w, s.l) for s in found if s.kind == "lattice"}
        assert not lattice & {(s.w, s.l) for s in found if s.kind == "check"}


def test_job_list_has_thirty_decks():
    names = [job.name for job in characterise.jobs()]
    assert len(names) == len(set(names)) == 30
    assert "pfet_sf_-40" in names


def test_unknown_corner_fails():
    with pytest.raises(characterise.CharacteriseError, match=r"corner 'xx' is not one of"):
        characterise.jobs(corners=("tt", "xx"))


def test_unknown_device_fails():
    with pytest.raises(characterise.CharacteriseError, match=r"device 'nfet_lvt' is not one of"):
        characterise.jobs(devices=("nfet_lvt",))


def test_kit_not_on_machine_fails():
    job = characterise.Job("nfet", "tt", 27)
    with pytest.raises(characterise.CharacteriseError, match=r"nfet_tt_27: kit 'nokit' is not supported"):
        characterise.deck(job, [characterise.Size(0.6, 0.2, "check")], kit="nokit")


def test_no_workers_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match=r"workers = 0"):
        characterise.characterise(bounds.load(), tmp_path, workers=0)


@pytest.mark.parametrize("symbol", ["nfet_01v8.sym", "pfet_01v8.sym"])
def test_instance_parameters_match_kit_symbol(symbol):
    text = (SYMBOLS / symbol).read_text()
    template = text[text.index('template="'):].replace('\\\\"', "")
    for key in ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"):
        found = re.search(rf"(?:^|\s){key}=('[^']+'|\S+)", template)
        assert found, key
        assert f" {key}={found.group(1)}" in f" {views.INSTANCE_PARAMETERS}", key


# ------------------------------------------------------------------------------
# Output tables
# ------------------------------------------------------------------------------

def table(tmp_path, text):
    path = tmp_path / "nfet_tt_27_0_low.txt"
    path.write_text(text)
    return path


def test_table_reads(tmp_path):
    path = table(tmp_path, " v-sweep v(g) v(d)\n 0 0 0.01\n 0.05 0.05 0.01\n")
    assert characterise.read_table(path, ["v(g)", "v(d)"], "nfet_tt_27").tolist() == [[0, 0.01], [0.05, 0.01]]


BAD_TABLES = [
    ("unparsed_point", " v-sweep v(g) v(d)\n 0 0 0.01\n 0.05 0.05 garbage\n",
     r"nfet_tt_27: .*_low.txt:3: unparsed point"),
    ("nan_point",      " v-sweep v(g) v(d)\n 0 0 nan\n",      r":2: unparsed point"),
    ("short_row",      " v-sweep v(g) v(d)\n 0 0\n",          r":2: unparsed point"),
    ("other_columns",  " v-sweep v(d) v(g)\n 0 0 0\n",        r":1: columns are not the deck's vectors"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in BAD_TABLES],
                         ids=[case[0] for case in BAD_TABLES])
def test_bad_table_fails(tmp_path, text, message):
    path = table(tmp_path, text)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_table(path, ["v(g)", "v(d)"], "nfet_tt_27")


def test_table_missing_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match=r"nfet_tt_27: .* can't be read"):
        characterise.read_table(tmp_path / "absent.txt", ["v(g)"], "nfet_tt_27")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_failing_run_names_its_deck(tmp_path):
    job = characterise.Job("nfet", "ss", 125)
    with pytest.raises(characterise.CharacteriseError, match=r"^nfet_ss_125: "):
        characterise.run_job(job, [characterise.Size(0.30, 0.15, "check")], tmp_path / "worker0", tmp_path)


@pytest.mark.parametrize("device, sign", [("nfet", 1), ("pfet", -1)])
def test_sweep_point_matches_operating_point(tmp_path, device, sign):
    """One point of the sweep against a separate .op run at the same bias."""
    job = characterise.Job(device, "tt", 27)
    size = characterise.Size(0.60, 0.20, "check")
    path = characterise.run_job(job, [size], tmp_path / "worker0", tmp_path)
    sweep = devices.load_sweep(path)
    index = np.flatnonzero(np.isclose(sweep.vgs, 0.9) & np.isclose(sweep.vds, 0.3) & np.isclose(sweep.vsb, 0.3))
    assert index.size == 1

    model = characterise.DEVICES[device]
    library = sizing.kit_root(sizing.KIT) / sizing.LIBRARY
    folder = tmp_path / "op"
    folder.mkdir()
    output = ngspice.simulate(OP_DECK.format(model=model, library=library, vd=sign * 0.3, vg=sign * 0.9,
                                             vb=-sign * 0.3, w=size.w, l=size.l,
                                             parameters=views.INSTANCE_PARAMETERS), folder)
    for quantity in characterise.QUANTITIES:
        found = re.search(rf"\[{quantity}\] = (\S+)", output)
        assert found, quantity
        assert sweep.data[quantity][0, index[0]] == pytest.approx(float(found.group(1)), rel=1e-6), quantity
