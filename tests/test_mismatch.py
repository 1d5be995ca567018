# ==============================================================================
# test_mismatch.py
# Tests of the sigma VT mismatch model
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from redportsizer import bounds, characterise, sizing
from redportsizer.surrogate import mismatch

CASES  = Path(__file__).resolve().parent / "cases"
KIT    = sizing.kit_root(sizing.KIT) / "libs.tech" / "combined" / "continuous"
BOUNDS = bounds.DEFAULT_PATH

# matching constants of the kit's models_global.spice, in V um
SW_MM  = {"nfet": 3.356e-03, "pfet": 5.856e-03}


def row(ratio, device="nfet", w=0.42, l=0.15):
    return mismatch.CheckRow(device, w, l, model=ratio * 0.050, measured=0.050, samples=1000)


def delvto(device):
    """The delvto expression of the kit's subcircuit of `device`, braces removed."""
    text = (KIT / "models_fet.spice").read_text()
    model = characterise.DEVICES[device]
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.MULTILINE)
    assert start, model
    found = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", text[start.end():], re.MULTILINE)
    assert found, model
    return found.group(1).replace(" ", "")


# ------------------------------------------------------------------------------
# Model form
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(0.42, 0.15), (2.0, 0.5)])
def test_nfet_factors_follow_kit(w, l):
    expression = delvto("nfet")
    assert expression.startswith("swx_vth*")
    product = eval(expression[len("swx_vth*"):], {"__builtins__": {}}, {"w": w, "l": l})
    assert float(mismatch.factor("nfet", w, l)) == pytest.approx(product, rel=1e-12)


def test_pfet_draw_is_unscaled_in_kit():
    # the mismatch term must be the last one added at the outer level of delvto
    expression = delvto("pfet")
    term = "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    assert expression.endswith(term)
    head = expression[:-len(term)]
    assert head.count("(") == head.count(")")
    assert float(mismatch.factor("pfet", 0.42, 0.15)) == 1.0


def test_form_matches_hand_value():
    # nfet 0.42/0.15: g = (0.064/0.15 + 0.992)(0.245/0.42 + 0.965)(0.056/0.063 + 0.999)
    #               = 1.418667 * 1.548333 * 1.887889 = 4.146878
    # sigma = 3.356 mV um * 4.146878 / sqrt(0.063) = 3.356e-3 * 4.146878 / 0.250998 = 55.446 mV
    # pfet 0.42/0.15: sigma = 5.856 mV um / 0.250998 = 23.331 mV
    limits = bounds.load()
    assert float(mismatch.sigma_vt("nfet", 0.42, 0.15, SW_MM["nfet"], limits)) == pytest.approx(0.055446, rel=1e-4)
    assert float(mismatch.sigma_vt("pfet", 0.42, 0.15, SW_MM["pfet"], limits)) == pytest.approx(0.023331, rel=1e-4)


def test_model_is_vectorised():
    limits = bounds.load()
    found = mismatch.sigma_vt("nfet", [0.42, 2.0], [0.15, 0.5], SW_MM["nfet"], limits)
    assert found.shape == (2,)
    assert found[0] == pytest.approx(0.055446, rel=1e-4)


def test_fit_matches_hand_value():
    # forms 1, 2 against sigmas 1, 2.2: ratios 1 and 1/1.1
    # C = (1 + 1/1.1) / (1 + 1/1.21) = 1.909091 / 1.826446 = 1.045249
    assert mismatch.fit_coefficient([1.0, 2.0], [1.0, 2.2]) == pytest.approx(1.045249, rel=1e-6)


@pytest.mark.parametrize("sigmas", [[1.0, np.nan], [1.0, 0.0]], ids=["nan", "zero"])
def test_fit_refuses_bad_sigma(sigmas):
    with pytest.raises(mismatch.MismatchError, match=r"not finite and positive"):
        mismatch.fit_coefficient([1.0, 2.0], sigmas)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_plan_covers_lattice_and_corners():
    limits = bounds.load()
    decks = mismatch.plan(limits)
    assert all(deck.instances <= mismatch.DECK_INSTANCES for deck in decks)
    fit_seeds = {deck.seed for deck in decks if deck.kind == "fit"}
    check_seeds = {deck.seed for deck in decks if deck.kind == "check"}
    assert len(fit_seeds) + len(check_seeds) == len(decks) and not fit_seeds & check_seeds
    for device, w_high in (("nfet", 2.0), ("pfet", 1.0)):
        fitted = [(g.w, g.l, len(g.indices)) for d in decks if d.device == device and d.kind == "fit"
                  for g in d.groups]
        assert fitted == [(w, l, 200) for w, l in mismatch.lattice(device, limits)] and len(fitted) == 30
        checked = [(g.w, g.l, len(g.indices)) for d in decks if d.device == device and d.kind == "check"
                   for g in d.groups]
        assert checked == [(0.42, 0.15, 1000), (0.42, 0.5, 1000), (w_high, 0.15, 1000), (w_high, 0.5, 1000)]


def test_kit_not_on_machine_fails():
    deck = mismatch.plan(bounds.load())[0]
    with pytest.raises(mismatch.MismatchError, match=r"^nfet_fit_0: kit 'nokit' is not supported"):
        mismatch.deck_text(deck, kit="nokit")


# ------------------------------------------------------------------------------
# Check limit and worst corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, met", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_limit_of_ten_percent(ratio, met):
    assert mismatch.within(row(ratio)) is met


def test_worst_corner_either_order():
    low, high = row(1.03, w=0.42), row(0.94, w=2.0)
    assert mismatch.worst([low, high]) is high
    assert mismatch.worst([high, low]) is high


def test_pending_verdict():
    assert "has no row" in mismatch.pending_verdict([row(1.2)], listed=False)
    assert "drop redportsizer:surrogate:mismatch_model" in mismatch.pending_verdict([], listed=True)
    assert mismatch.pending_verdict([row(1.2)], listed=True) is None
    assert mismatch.pending_verdict([], listed=False) is None


# ------------------------------------------------------------------------------
# Files and bounds
# ------------------------------------------------------------------------------

def test_coefficients_round_trip(tmp_path):
    path = tmp_path / "coefficients.toml"
    mismatch.save(path, {"nfet": 3.4e-3, "pfet": 5.9e-3}, {"nfet": 6.0e-3, "pfet": 5.9e-3})
    model = mismatch.load(path)
    assert model.coefficients == {"nfet": pytest.approx(3.4e-3), "pfet": pytest.approx(5.9e-3)}


def test_missing_file_fails(tmp_path):
    path = tmp_path / "coefficients.toml"
    with pytest.raises(mismatch.MismatchError, match=rf"{re.escape(str(path))}: can't be read"):
        mismatch.load(path)


def test_garbled_file_fails():
    with pytest.raises(mismatch.MismatchError, match=r"mismatch_garbled\.toml: not valid TOML"):
        mismatch.load(CASES / "mismatch_garbled.toml")


def test_negative_coefficient_fails():
    with pytest.raises(mismatch.MismatchError,
                       match=r"mismatch_negative\.toml:14: \[pfet\] coefficient_v_um .* not -0\.005863335"):
        mismatch.load(CASES / "mismatch_negative.toml")


@pytest.mark.parametrize("device, w, l, message", [
    ("nfet", 2.005, 0.15,  r"nfet W = 2\.005 um is outside 0\.42 to 2 um of "),
    ("pfet", 1.005, 0.15,  r"pfet W = 1\.005 um is outside 0\.42 to 1 um of "),
    ("nfet", 0.42,  0.145, r"nfet L = 0\.145 um is outside 0\.15 to 0\.5 um of "),
])
def test_size_outside_bounds_fails(device, w, l, message):
    with pytest.raises(mismatch.MismatchError, match=message + re.escape(str(BOUNDS))):
        mismatch.sigma_vt(device, w, l, SW_MM[device], bounds.load())


@pytest.mark.parametrize("device, w, l", [("nfet", 2.0, 0.5), ("pfet", 1.0, 0.5), ("nfet", 0.42, 0.15)])
def test_size_at_bounds_passes(device, w, l):
    assert float(mismatch.sigma_vt(device, w, l, SW_MM[device], bounds.load())) > 0.0


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

GROUP  = mismatch.groups("nfet", [(0.42, 0.15)], 3)[0]
HEADER = " " + " ".join([GROUP.vectors[0], *GROUP.vectors])

BAD_SAMPLES = [
    ("missing_column", HEADER.rsplit(" ", 1)[0] + "\n 0.8 0.8 0.81\n", r"has no vth of instance X2"),
    ("short_row",      HEADER + "\n 0.8 0.8 0.81\n",                   r"has no vth of instance X2"),
    ("unparsed_value", HEADER + "\n 0.8 0.8 0.81 garbage\n",           r":2: vth of instance X2 is 'garbage'"),
    ("nan_value",      HEADER + "\n 0.8 0.8 nan 0.79\n",               r":2: vth of instance X1 is nan"),
    ("no_point",       HEADER + "\n",                                  r"holds 1 lines, not a header and one point"),
]


def test_samples_read(tmp_path):
    path = tmp_path / "nfet_fit_0_0.txt"
    path.write_text(HEADER + "\n 0.8 0.8 0.81 0.79\n")
    assert mismatch.read_samples(path, GROUP, tmp_path / "nfet_fit_0.sp").tolist() == [0.8, 0.81, 0.79]


@pytest.mark.parametrize("text, message", [case[1:] for case in BAD_SAMPLES],
                         ids=[case[0] for case in BAD_SAMPLES])
def test_bad_samples_fail(tmp_path, text, message):
    path = tmp_path / "nfet_fit_0_0.txt"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match=r"nfet_fit_0\.sp: .*nfet_fit_0_0\.txt.*" + message):
        mismatch.read_samples(path, GROUP, tmp_path / "nfet_fit_0.sp")


def test_missing_samples_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match=r"nfet_fit_0\.sp: .*absent\.txt can't be read"):
        mismatch.read_samples(tmp_path / "absent.txt", GROUP, tmp_path / "nfet_fit_0.sp")


def test_sample_sigma_matches_kit_formula(tmp_path):
    """200 draws at nfet 0.42/0.15 against the kit's sigma written out above (55.446 mV).

    The standard error of a sigma from 200 samples is 1 / sqrt(2 * 199) = 5.0 %, so
    the limit is 15 % (three standard errors): a factor of 2, or a missing g (4.15 at
    this size), fails by far."""
    deck = mismatch.Deck("nfet_sigma", "nfet", "fit", mismatch.FIT_SEED,
                         mismatch.groups("nfet", [(0.42, 0.15)], mismatch.FIT_SAMPLES))
    samples = mismatch.run_deck(deck, tmp_path / "worker0")[0]
    assert len(samples) == 200 and len(np.unique(samples)) == 200
    assert np.std(samples, ddof=1) == pytest.approx(0.055446, rel=0.15)
