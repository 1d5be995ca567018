# ==============================================================================
# test_spread.py
# Tests of mean and sigma from VT sensitivities
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from redportsizer import bounds, near, reference, sizing_table, snm
from redportsizer.surrogate import cell, lattice, mismatch, spread

ROOT      = Path(__file__).resolve().parent.parent
MODELS    = ROOT / "build" / "size_models"
MISMATCH  = ROOT / spread.MISMATCH
LANDED    = ROOT / "tests" / "cases" / "landed_sizing.csv"
LAYOUT_MC = ROOT / "tests" / "cases" / "layout_mismatch.csv"


@pytest.fixture(scope="module")
def landed():
    limits = bounds.load()
    entry = sizing_table.load(LANDED, limits)[0]
    return (lattice.Cache(MODELS, limits), mismatch.load(MISMATCH, limits),
            cell.population([entry.sizing], limits))


# ------------------------------------------------------------------------------
# Worst case of the ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_ratio_takes_the_worst_case_in_both_orders(order):
    means = {"a": np.array([100.0, 200.0]), "b": np.array([200.0, 100.0])}
    sigmas = {"a": np.array([10.0, 10.0]), "b": np.array([10.0, 30.0])}
    found = spread.Spread({name: means[name] for name in order}, {name: sigmas[name] for name in order}).ratio()
    assert found == pytest.approx([0.1, 0.3])


def test_ratio_of_a_case_with_no_mean_is_nan():
    found = spread.Spread({"a": np.array([0.0, np.nan, 50.0])}, {"a": np.array([1.0, 1.0, 5.0])}).ratio()
    assert np.isnan(found[0]) and np.isnan(found[1]) and found[2] == pytest.approx(0.1)


def test_unknown_figure_is_refused(landed):
    cache, model, sizes = landed
    with pytest.raises(spread.SpreadError, match="'hold_snm'"):
        spread.spread(cache, model, sizes, "hold_snm", 1.4)


# ------------------------------------------------------------------------------
# Against a hand calculation and the ngspice samples
# ------------------------------------------------------------------------------

def test_sigma_vt_by_hand(landed):
    """sigma VT of the 0.42/0.15 um access device from the committed form C g(W, L) / sqrt(W L)."""
    _, model, sizes = landed
    coefficient = model.coefficients["nfet"]
    factors = mismatch.FACTORS["nfet"]
    w, l = 0.42, 0.15
    form = ((factors[0][0] / l + factors[0][1]) * (factors[1][0] / w + factors[1][1])
            * (factors[2][0] / (w * l) + factors[2][1])) / math.sqrt(w * l)
    assert spread.sigmas_vt(model, sizes)["axa_q"][0] == pytest.approx(coefficient * form, rel=1e-9)


def test_one_device_share_by_hand(landed):
    """The write trip's sigma is the root sum of the chords, one device's chord worked apart."""
    cache, model, sizes = landed
    found = spread.spread(cache, model, sizes, "write_trip", 1.4)
    steps = spread.sigmas_vt(model, sizes)
    shares = {}
    for device in cell.DEVICES:
        up = spread.write_cases(cell.Cell.build(cache, sizes, "tt", 27, {device: steps[device]}), 1.4)["a_q"]
        down = spread.write_cases(cell.Cell.build(cache, sizes, "tt", 27, {device: -steps[device]}), 1.4)["a_q"]
        shares[device] = (up[0] - down[0]) / 2
    assert found.sigma["a_q"][0] == pytest.approx(math.sqrt(sum(share ** 2 for share in shares.values())))

    # the access device on the written side weakens the write as its VT rises
    assert shares["axa_q"] < 0 and abs(shares["axa_q"]) > 1.0


def test_read_sigma_by_hand(landed):
    """The read SNM's sigma of the lobe of a low Q, from cells built one shift at a time: each Q-half
    device moves the Q curve against the nominal QB curve, and by the cell's symmetry its QB-half twin
    moves this lobe as it moves the other."""
    cache, model, sizes = landed
    found = spread.spread(cache, model, sizes, "read_snm", 1.4)
    steps = spread.sigmas_vt(model, sizes)
    base = cell.Cell.build(cache, sizes, "tt", 27)
    nominal = cell.half_curves(base, 1.4, 1.4, "q")
    squares = 0.0
    for device in spread.Q_HALF:
        moved = [cell.half_curves(cell.Cell.build(cache, sizes, "tt", 27, {device: sign * steps[device]}),
                                  1.4, 1.4, "q") for sign in (1.0, -1.0)]
        up, down = (snm.lobes(*cell.pair_curves(nominal, curves)[0]) for curves in moved)
        squares += sum((1e3 * (getattr(up, lobe) - getattr(down, lobe)) / 2.0) ** 2 for lobe in ("q_low", "q_high"))
    assert found.sigma["q_low"][0] == pytest.approx(math.sqrt(squares), rel=1e-9)


def test_against_the_ngspice_samples(landed):
    """sigma/mean of the write trip at 1.2 V against 40 ngspice samples of the schematic (seed 1)."""
    cache, model, sizes = landed
    index = near._index(reference.load(LAYOUT_MC, near.KNOWN))
    mean = index[("landed", "write_trip_mc_mean_mv", "tt", 27, 1.2)]
    sigma = index[("landed", "write_trip_mc_sigma_mv", "tt", 27, 1.2)]
    found = spread.spread(cache, model, sizes, "write_trip", 1.2).ratio()[0]
    assert 0.7 < found / (sigma / mean) < 1.4


# ------------------------------------------------------------------------------
# Sensitivities against draws on the surrogate
# ------------------------------------------------------------------------------

def _drawn_cell(cache, model, sizes, count):
    from scipy.stats import norm, qmc
    steps = spread.sigmas_vt(model, sizes)
    draws = norm.ppf(qmc.Sobol(len(cell.DEVICES), scramble=True, seed=1).random(count))
    shifts = {device: draws[:, place] * steps[device][0] for place, device in enumerate(cell.DEVICES)}
    return cell.Cell.build(cache, np.repeat(sizes, count, axis=0), "tt", 27, shifts)


def test_sensitivities_against_sobol_draws_per_case(landed):
    """Mean and sigma of write case a_q and of read lobe q_low at 1.4 V against 256 Sobol draws of the
    eight VT shifts on the same equations: within 1 % of mean and 5 % of sigma."""
    cache, model, sizes = landed
    drawn = _drawn_cell(cache, model, sizes, 256)
    write = spread.spread(cache, model, sizes, "write_trip", 1.4)
    cases = spread.write_cases(drawn, 1.4)["a_q"]
    assert np.mean(cases) == pytest.approx(write.mean["a_q"][0], rel=0.01)
    assert np.std(cases, ddof=1) == pytest.approx(write.sigma["a_q"][0], rel=0.05)
    read = spread.spread(cache, model, sizes, "read_snm", 1.4)
    lobes = spread.read_lobes(drawn, 1.4)["q_low"]
    assert np.mean(lobes) == pytest.approx(read.mean["q_low"][0], rel=0.01)
    assert np.std(lobes, ddof=1) == pytest.approx(read.sigma["q_low"][0], rel=0.05)


def test_symmetry_gives_every_case_the_sigma_of_a_q(landed):
    """The shortcut by the cell's symmetry against all four write cases under every shift."""
    cache, model, sizes = landed
    found = spread.spread(cache, model, sizes, "write_trip", 1.4)
    steps = spread.sigmas_vt(model, sizes)
    base = cell.Cell.build(cache, sizes, "tt", 27)
    squares = {}
    for device in cell.DEVICES:
        up = spread.write_cases(base.shifted({device: steps[device]}), 1.4)
        down = spread.write_cases(base.shifted({device: -steps[device]}), 1.4)
        for case in up:
            squares[case] = squares.get(case, 0.0) + ((up[case][0] - down[case][0]) / 2.0) ** 2
    for case, value in squares.items():
        assert found.sigma[case][0] == pytest.approx(math.sqrt(value), rel=1e-9)


def test_sampled_spread_of_the_whole_cell(landed):
    """The cell's figure is the least case, so its draws spread less than one case and sit lower."""
    cache, model, sizes = landed
    found = spread.sampled(cache, model, sizes, "write_trip", 1.4, count=128)
    case = spread.spread(cache, model, sizes, "write_trip", 1.4)
    assert found.count == 128 and found.failed == 0
    assert found.mean < case.mean["a_q"][0] and found.sigma < case.sigma["a_q"][0]
    assert found.ratio == pytest.approx(found.sigma / found.mean)


def test_sampled_spread_of_two_sizings_is_refused(landed):
    cache, model, sizes = landed
    with pytest.raises(spread.SpreadError, match="of one sizing, not 2"):
        spread.sampled(cache, model, np.repeat(sizes, 2, axis=0), "read_snm", 1.4)
