# ==============================================================================
# gp.py
# Gaussian-process regression with an ARD squared-exponential kernel
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

SEEDS = (1, 2, 3)

# bounds of the log hyperparameters, inputs on [0, 1] and targets standardised
LOG_LENGTH = (np.log(0.01), np.log(100.0))
LOG_SIGNAL = (np.log(1e-3), np.log(1e3))
LOG_NOISE  = (np.log(1e-8), np.log(1e-1))


class GaussianProcessError(ValueError):
    """Training data or hyperparameters that can't be used."""


@dataclass
class Hyper:
    """ARD lengths, signal variance and noise variance, in standardised units."""
    lengths: np.ndarray
    signal:  float
    noise:   float

    def vector(self):
        return np.concatenate([np.log(self.lengths), [np.log(self.signal), np.log(self.noise)]])

    @classmethod
    def from_vector(cls, theta):
        theta = np.asarray(theta, dtype=float)
        return cls(lengths=np.exp(theta[:-2]), signal=float(np.exp(theta[-2])),
                   noise=float(np.exp(theta[-1])))


@dataclass
class Posterior:
    """A conditioned process: active inputs, weights, mean and target scaling.

    With several outputs sharing the kernel, alpha has one column and mean one
    value per output."""
    x:      np.ndarray
    alpha:  np.ndarray
    mean:   float
    offset: float
    scale:  float
    hyper:  Hyper
    lml:    float

    def predict(self, xq):
        k = covariance(np.atleast_2d(xq), self.x, self.hyper)
        return self.offset + self.scale * (self.mean + k @ self.alpha)


# arrays of a posterior in a model file, each named OUTPUT_PART
PARTS = ("x", "alpha", "mean", "offset", "scale", "lml", "theta")


def posterior_arrays(name, posterior):
    return {f"{name}_x": posterior.x, f"{name}_alpha": posterior.alpha, f"{name}_mean": posterior.mean,
            f"{name}_offset": posterior.offset, f"{name}_scale": posterior.scale,
            f"{name}_lml": posterior.lml, f"{name}_theta": posterior.hyper.vector()}


def posterior_from_arrays(raw, name):
    """The posterior of output `name`, refused when a value is not finite; the caller checks shapes."""
    if not all(np.all(np.isfinite(raw[f"{name}_{part}"])) for part in PARTS):
        raise GaussianProcessError(f"{name} holds a value that is not finite")
    mean = raw[f"{name}_mean"]
    return Posterior(x=raw[f"{name}_x"], alpha=raw[f"{name}_alpha"],
                     mean=float(mean) if mean.ndim == 0 else mean,
                     offset=float(raw[f"{name}_offset"]), scale=float(raw[f"{name}_scale"]),
                     hyper=Hyper.from_vector(raw[f"{name}_theta"]), lml=float(raw[f"{name}_lml"]))


# ------------------------------------------------------------------------------
# Kernel
# ------------------------------------------------------------------------------

def squared_distances(xa, xb, lengths):
    """Matrix of sum_d ((xa_d - xb_d) / length_d)^2."""
    a = xa / lengths
    b = xb / lengths
    found = (a * a).sum(1)[:, None] + (b * b).sum(1)[None, :] - 2.0 * a @ b.T
    return np.maximum(found, 0.0)


def covariance(xa, xb, hyper):
    return hyper.signal * np.exp(-0.5 * squared_distances(xa, xb, hyper.lengths))


# ------------------------------------------------------------------------------
# Log marginal likelihood
# ------------------------------------------------------------------------------

def _factor(x, hyper):
    kernel = covariance(x, x, hyper)
    matrix = kernel + hyper.noise * np.eye(len(x))
    try:
        factor = linalg.cho_factor(matrix, lower=True, check_finite=False)
    except linalg.LinAlgError:
        return kernel, None
    return kernel, factor


def _generalised_mean(factor, y):
    """Constant mean of each output that maximises the likelihood for a fixed kernel."""
    ones = np.ones(len(y))
    solved = linalg.cho_solve(factor, np.column_stack([y, ones]), check_finite=False)
    found = ones @ solved[:, :-1] / (ones @ solved[:, -1])
    return float(found[0]) if y.ndim == 1 else found


def _weights_and_value(factor, residual):
    """K^-1 r and the log marginal likelihood of the residual r, summed over its outputs."""
    alpha = linalg.cho_solve(factor, residual, check_finite=False)
    outputs = 1 if residual.ndim == 1 else residual.shape[1]
    log_det = 2.0 * np.log(np.diag(factor[0])).sum()
    value = (-0.5 * np.sum(residual * alpha) - 0.5 * outputs * log_det
             - 0.5 * residual.size * np.log(2.0 * np.pi))
    return alpha, float(value)


def log_marginal_likelihood(theta, x, y, gradient=True):
    """Log marginal likelihood and its gradient in log hyperparameters.

    The constant mean takes its generalised least-squares value, at which the
    likelihood is stationary in the mean, so the gradient needs no mean term."""
    hyper = Hyper.from_vector(theta)
    kernel, factor = _factor(x, hyper)
    if factor is None:
        return (-np.inf, np.zeros_like(theta)) if gradient else -np.inf
    alpha, value = _weights_and_value(factor, y - _generalised_mean(factor, y))
    if not gradient:
        return value

    inverse = linalg.cho_solve(factor, np.eye(len(y)), check_finite=False)
    outputs = 1 if y.ndim == 1 else y.shape[1]
    weights = alpha.reshape(len(y), -1)
    inner = weights @ weights.T - outputs * inverse
    weighted = inner * kernel
    found = np.empty_like(theta)
    for d, length in enumerate(hyper.lengths):
        delta = x[:, d][:, None] - x[:, d][None, :]
        found[d] = 0.5 * np.sum(weighted * (delta * delta) / (length * length))
    found[-2] = 0.5 * np.sum(weighted)
    found[-1] = 0.5 * hyper.noise * np.trace(inner)
    return value, found


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def standardise(y):
    offset = float(np.mean(y))
    scale = float(np.std(y))
    if not np.isfinite(scale) or scale <= 0.0:
        scale = 1.0
    return offset, scale


def _check(x, y):
    """Inputs and targets, one row per point; targets may hold one column per output."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 2 or y.ndim not in (1, 2) or len(x) != len(y) or len(y) < 2:
        raise GaussianProcessError(f"inputs {x.shape} and targets {y.shape} don't pair up")
    bad = np.flatnonzero(~np.all(np.isfinite(y.reshape(len(y), -1)), axis=1) | ~np.all(np.isfinite(x), axis=1))
    if bad.size:
        raise GaussianProcessError(f"training point {bad[0]} is not finite")
    return x, y


def fit_hyper(x, y, seeds=SEEDS, iterations=200):
    """Hyperparameters of the best of L-BFGS-B runs started from fixed seeds."""
    x, y = _check(x, y)
    offset, scale = standardise(y)
    target = (y - offset) / scale
    bounds = [LOG_LENGTH] * x.shape[1] + [LOG_SIGNAL, LOG_NOISE]

    def cost(theta):
        value, found = log_marginal_likelihood(theta, x, target)
        if not np.isfinite(value):
            return 1e30, np.zeros_like(theta)
        return -value, -found

    best = None
    for seed in seeds:
        rng = np.random.default_rng(seed)
        start = np.concatenate([rng.uniform(np.log(0.1), np.log(2.0), x.shape[1]),
                                [rng.uniform(np.log(0.5), np.log(2.0)),
                                 rng.uniform(np.log(1e-6), np.log(1e-4))]])
        result = optimize.minimize(cost, start, jac=True, method="L-BFGS-B", bounds=bounds,
                                   options={"maxiter": iterations})
        if best is None or result.fun < best.fun:
            best = result
    if best.fun >= 1e30:
        raise GaussianProcessError("no start gave a positive definite covariance")
    return Hyper.from_vector(best.x)


def condition(x, y, hyper):
    """The posterior on (x, y) for fixed hyperparameters: one Cholesky factorisation."""
    x, y = _check(x, y)
    offset, scale = standardise(y)
    target = (y - offset) / scale
    _, factor = _factor(x, hyper)
    if factor is None:
        raise GaussianProcessError("covariance is not positive definite at these hyperparameters")
    mean = _generalised_mean(factor, target)
    alpha, lml = _weights_and_value(factor, target - mean)
    return Posterior(x=x, alpha=alpha, mean=mean, offset=offset, scale=scale, hyper=hyper, lml=lml)


# ------------------------------------------------------------------------------
# Active set
# ------------------------------------------------------------------------------

def maxmin_subset(x, count, seed=1):
    """Indices of `count` points of `x` picked by greedy max-min distance from a seeded start."""
    x = np.asarray(x, dtype=float)
    if not 1 <= count <= len(x):
        raise GaussianProcessError(f"an active set of {count} from {len(x)} points")
    chosen = [int(np.random.default_rng(seed).integers(len(x)))]
    nearest = ((x - x[chosen[0]]) ** 2).sum(1)
    for _ in range(count - 1):
        pick = int(np.argmax(nearest))
        chosen.append(pick)
        nearest = np.minimum(nearest, ((x - x[pick]) ** 2).sum(1))
    return np.array(chosen)
