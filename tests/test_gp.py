# ==============================================================================
# test_gp.py
# Tests of the Gaussian-process regression
# ==============================================================================

import numpy as np
import pytest
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel

from redportsizer.surrogate import gp

HYPER = gp.Hyper(lengths=np.array([0.3, 0.5, 0.8, 1.2, 2.0]), signal=1.7, noise=1e-4)


def data(count=40, seed=3):
    rng = np.random.default_rng(seed)
    x = rng.uniform(size=(count, 5))
    y = np.sin(3.0 * x[:, 0]) + x[:, 1] ** 2 + 0.5 * x[:, 2] + 2.0
    return x, y


# ------------------------------------------------------------------------------
# Likelihood
# ------------------------------------------------------------------------------

def test_gradient_matches_finite_differences():
    x, y = data()
    theta = HYPER.vector()
    _, found = gp.log_marginal_likelihood(theta, x, y)
    step = 1e-5
    for k in range(len(theta)):
        up, down = theta.copy(), theta.copy()
        up[k] += step
        down[k] -= step
        numeric = (gp.log_marginal_likelihood(up, x, y, gradient=False)
                   - gp.log_marginal_likelihood(down, x, y, gradient=False)) / (2 * step)
        assert found[k] == pytest.approx(numeric, rel=1e-5, abs=1e-6), k


def test_outputs_sharing_a_kernel_add_their_likelihoods():
    x, y = data()
    other = np.cos(2.0 * x[:, 3]) - x[:, 4]
    theta = HYPER.vector()
    both, gradient = gp.log_marginal_likelihood(theta, x, np.column_stack([y, other]))
    first, first_gradient = gp.log_marginal_likelihood(theta, x, y)
    second, second_gradient = gp.log_marginal_likelihood(theta, x, other)
    assert both == pytest.approx(first + second, rel=1e-12)
    assert np.allclose(gradient, first_gradient + second_gradient, rtol=1e-10, atol=1e-10)


def test_outputs_sharing_a_kernel_predict_as_each_alone():
    x, y = data()
    other = np.cos(2.0 * x[:, 3]) - x[:, 4]
    query = np.random.default_rng(8).uniform(size=(5, 5))
    both = gp.condition(x, np.column_stack([y, other]), HYPER).predict(query)
    # alone, each output is standardised by itself, so compare in raw units
    first = gp.condition(x, y, HYPER).predict(query)
    assert both.shape == (5, 2) and np.allclose(both[:, 0], first, rtol=1e-8, atol=1e-8)


def test_mean_and_likelihood_match_scikit_learn():
    x, y = data()
    posterior = gp.condition(x, y, HYPER)
    target = (y - posterior.offset) / posterior.scale - posterior.mean
    kernel = (ConstantKernel(HYPER.signal, "fixed") * RBF(HYPER.lengths, "fixed")
              + WhiteKernel(HYPER.noise, "fixed"))
    reference = GaussianProcessRegressor(kernel, alpha=0.0, optimizer=None).fit(x, target)

    query = np.random.default_rng(5).uniform(size=(25, 5))
    expected = posterior.offset + posterior.scale * (posterior.mean + reference.predict(query))
    assert np.max(np.abs(posterior.predict(query) / expected - 1.0)) < 1e-6
    assert abs(posterior.lml / reference.log_marginal_likelihood_value_ - 1.0) < 1e-6


# ------------------------------------------------------------------------------
# Fit and prediction
# ------------------------------------------------------------------------------

def test_fit_finds_the_inputs_that_matter():
    rng = np.random.default_rng(4)
    x = rng.uniform(size=(60, 5))
    y = np.sin(4.0 * x[:, 0])
    hyper = gp.fit_hyper(x, y)
    assert hyper.lengths[0] < 0.5 * min(hyper.lengths[1:])


def test_prediction_is_close_on_the_active_set():
    x, y = data()
    posterior = gp.condition(x, y, gp.Hyper(HYPER.lengths, HYPER.signal, 1e-8))
    assert np.max(np.abs(posterior.predict(x) - y)) < 1e-4


def test_non_finite_target_fails():
    x, y = data()
    y[7] = np.nan
    with pytest.raises(gp.GaussianProcessError, match=r"training point 7 is not finite"):
        gp.condition(x, y, HYPER)


def test_unpaired_inputs_fail():
    x, y = data()
    with pytest.raises(gp.GaussianProcessError, match=r"don't pair up"):
        gp.fit_hyper(x, y[:-1])


# ------------------------------------------------------------------------------
# Active set
# ------------------------------------------------------------------------------

def test_maxmin_takes_far_corners_first():
    grid = np.array([(a, b) for a in np.linspace(0, 1, 5) for b in np.linspace(0, 1, 5)])
    chosen = gp.maxmin_subset(grid, 4, seed=1)
    distance = ((grid - grid[chosen[0]]) ** 2).sum(1)
    assert distance[chosen[1]] == distance.max()
    nearest = np.minimum(distance, ((grid - grid[chosen[1]]) ** 2).sum(1))
    assert nearest[chosen[2]] == nearest.max()
    assert len(set(chosen.tolist())) == 4
    assert np.array_equal(chosen, gp.maxmin_subset(grid, 4, seed=1))


@pytest.mark.parametrize("count", [0, 26])
def test_maxmin_count_out_of_range_fails(count):
    grid = np.zeros((25, 2))
    with pytest.raises(gp.GaussianProcessError, match=rf"an active set of {count} from 25 points"):
        gp.maxmin_subset(grid, count)
