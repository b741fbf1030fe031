# ==============================================================================
# figures.py : identity figures of the Monte Carlo study
# ==============================================================================
"""Reliability, uniqueness, the S-curve fit and the spread of offsets known within a bound.

Offsets are in mV at the input of inverter B, positive where they favour
Q = 1, and measured from the flip point of the cell at its condition.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class FigureError(ValueError):
    """A figure cannot be formed from what it was given."""


# ==============================================================================
# one bit under noise
# ==============================================================================
def phi(z: float) -> float:
    """Standard normal distribution function."""
    return 0.5 * math.erfc(-z / math.sqrt(2))


def log_phi(z: float) -> float:
    """Logarithm of the standard normal distribution function, also far in its lower tail."""
    if z > -30:
        return math.log(phi(z))
    return -z * z / 2 - math.log(-z) - 0.5 * math.log(2 * math.pi) + math.log(1 - 1 / z ** 2 + 3 / z ** 4)


def mills(z: float) -> float:
    """Density over distribution function of the standard normal, phi(z) / Phi(z)."""
    if z > -5:
        return math.exp(-z * z / 2) / math.sqrt(2 * math.pi) / phi(z)
    return -z / (1 - 1 / z ** 2 + 3 / z ** 4 - 15 / z ** 6)


def one_probability(offset_mv: float, sigma_mv: float) -> float:
    """Probability that one noisy evaluation gives Q = 1."""
    if not sigma_mv > 0 or not math.isfinite(offset_mv):
        raise FigureError(f"a probability needs a positive noise sigma and a finite offset, not {sigma_mv} and {offset_mv}")
    return phi(offset_mv / sigma_mv)


def majority_probability(p: float, count: int) -> float:
    """Probability that the majority of count independent evaluations is 1, each 1 with probability p."""
    if count < 1 or count % 2 == 0:
        raise FigureError(f"a majority is taken over an odd count, not {count}")
    if not 0.0 <= p <= 1.0:
        raise FigureError(f"{p} is not a probability")
    return sum(math.comb(count, k) * p ** k * (1 - p) ** (count - k) for k in range(count // 2 + 1, count + 1))


def flip_fraction(probabilities: list[float], reference: list[int], count: int) -> float:
    """Expected fraction of bits whose majority of count evaluations differs from the reference bit."""
    if len(probabilities) != len(reference) or not probabilities:
        raise FigureError(f"{len(probabilities)} probabilities against {len(reference)} reference bits")
    if any(bit not in (0, 1) for bit in reference):
        raise FigureError("a reference bit is 0 or 1")
    total = 0.0
    for p, bit in zip(probabilities, reference):
        one = majority_probability(p, count)
        total += (1 - one) if bit else one
    return total / len(probabilities)


def worst_and_mean(fractions: dict[str, float]) -> tuple[str, float, float]:
    """The condition with the greatest fraction, that fraction, and the mean over conditions."""
    if not fractions:
        raise FigureError("no condition to take a worst or a mean over")
    worst = max(fractions, key=lambda name: (fractions[name], name))
    return worst, fractions[worst], sum(fractions.values()) / len(fractions)


def least_majority(worst: dict[int, float], mean: dict[int, float], worst_limit: float,
                   mean_limit: float) -> int | None:
    """The least odd count whose worst and mean fractions both meet their limits, or None."""
    if set(worst) != set(mean) or not worst:
        raise FigureError("worst and mean fractions need the same counts")
    for count in sorted(worst):
        if worst[count] <= worst_limit and mean[count] <= mean_limit:
            return count
    return None


# ==============================================================================
# uniqueness
# ==============================================================================
def instances(bits: list[int], size: int) -> list[list[int]]:
    """Words of size consecutive bits; a last part word is left out."""
    if size < 1:
        raise FigureError(f"a word holds one or more bits, not {size}")
    words = [bits[k:k + size] for k in range(0, len(bits) - size + 1, size)]
    if len(words) < 2:
        raise FigureError(f"uniqueness needs two or more words of {size} bits, and {len(bits)} bits give {len(words)}")
    return words


def uniqueness(words: list[list[int]]) -> float:
    """Mean fractional Hamming distance over every pair of words."""
    if len(words) < 2 or len({len(word) for word in words}) != 1 or not words[0]:
        raise FigureError("uniqueness needs two or more words of one nonzero length")
    pairs = [(a, b) for k, a in enumerate(words) for b in words[k + 1:]]
    return sum(sum(x != y for x, y in zip(a, b)) / len(a) for a, b in pairs) / len(pairs)


def uniqueness_sigma(word_count: int, size: int) -> float:
    """Standard deviation of the uniqueness estimate for fair independent bits.

    At one bit position the share of differing pairs is k (m - k) / C(m, 2)
    with k ones among m words, k binomial (m, 1/2); the positions are
    independent, so the estimate's variance is that share's over size.
    """
    m = word_count
    if m < 2 or size < 1:
        raise FigureError("a uniqueness sigma needs two or more words of one or more bits")
    pairs = m * (m - 1) / 2
    second = sum(math.comb(m, k) / 2 ** m * (k * (m - k) / pairs) ** 2 for k in range(m + 1))
    return math.sqrt(max(second - 0.25, 0.0) / size)


# ==============================================================================
# S-curve of the probability of a one against an applied offset
# ==============================================================================
@dataclass(frozen=True)
class SCurve:
    centre_mv:   float     # offset at which a one is as likely as a zero
    sigma_mv:    float     # effective input-referred noise
    sigma_error: float     # standard error of sigma_mv
    runs:        int


def fit_s_curve(points: list[tuple[float, int]], iterations: int = 100) -> SCurve:
    """Maximum-likelihood probit fit of P(one) = Phi((x - centre) / sigma).

    points are (applied offset in mV, decision 0 or 1). The fit is Newton's
    method on (a, b) with P = Phi(a x + b), whose likelihood is concave.
    Points that a threshold separates, all zeros at or below it and all ones
    at or above, have no finite fit, and are refused.
    """
    if len(points) < 4:
        raise FigureError(f"an S-curve fit needs four or more runs, not {len(points)}")
    if any(decision not in (0, 1) or not math.isfinite(x) for x, decision in points):
        raise FigureError("an S-curve point is a finite offset and a decision of 0 or 1")
    ones = [x for x, decision in points if decision]
    zeros = [x for x, decision in points if not decision]
    if not ones or not zeros:
        raise FigureError("every run of the S-curve gave the same decision")
    if max(zeros) <= min(ones):
        raise FigureError(f"the S-curve has no overlap: every run below {min(ones):.4g} mV gave 0 and every "
                          "run above gave 1, so its width is below the offset step")
    if max(ones) < min(zeros):
        raise FigureError("the S-curve falls: a larger offset gave fewer ones")

    xs = [x for x, _ in points]
    spread = (max(xs) - min(xs)) or 1.0
    a, b = 2.0 / spread, -2.0 / spread * sum(xs) / len(xs)

    def likelihood(a: float, b: float) -> float:
        return sum(log_phi(a * x + b) if decision else log_phi(-(a * x + b)) for x, decision in points)

    current = likelihood(a, b)
    for _ in range(iterations):
        ga = gb = haa = hab = hbb = 0.0
        for x, decision in points:
            z = a * x + b
            ratio = mills(z) if decision else -mills(-z)
            curvature = -ratio * (ratio + z)
            ga, gb = ga + ratio * x, gb + ratio
            haa, hab, hbb = haa + curvature * x * x, hab + curvature * x, hbb + curvature
        determinant = haa * hbb - hab * hab
        if determinant <= 0:
            raise FigureError("the S-curve runs do not fix two parameters")
        step_a = (hbb * ga - hab * gb) / determinant
        step_b = (haa * gb - hab * ga) / determinant
        scale = 1.0
        for _ in range(60):
            trial = likelihood(a - scale * step_a, b - scale * step_b)
            if trial >= current - 1e-12:
                break
            scale /= 2
        a, b, current = a - scale * step_a, b - scale * step_b, trial
        if abs(scale * step_a) <= 1e-10 * abs(a) and abs(scale * step_b) <= 1e-10 * (abs(b) + abs(a)):
            break
    else:
        raise FigureError(f"the S-curve fit did not converge in {iterations} Newton steps")
    if a <= 0:
        raise FigureError("the S-curve fit falls: a larger offset gives fewer ones")
    variance_a = -hbb / determinant
    return SCurve(-b / a, 1 / a, math.sqrt(max(variance_a, 0.0)) / (a * a), len(points))


# ==============================================================================
# resolve times of the nominal cell
# ==============================================================================
@dataclass(frozen=True)
class Calibration:
    """Resolve times of the nominal cell at offsets beyond its flip point, on one side.

    times_ns[k] is the resolve time with the applied offset deltas_mv[k]
    beyond the flip point, deltas in rising order.
    """
    deltas_mv: tuple[float, ...]
    times_ns:  tuple[float, ...]

    def __post_init__(self) -> None:
        if len(self.deltas_mv) < 3 or len(self.deltas_mv) != len(self.times_ns):
            raise FigureError("a calibration needs three or more offsets, each with its resolve time")
        if any(not d > 0 for d in self.deltas_mv) or list(self.deltas_mv) != sorted(set(self.deltas_mv)):
            raise FigureError("calibration offsets are positive and rise")
        if any(not math.isfinite(t) for t in self.times_ns):
            raise FigureError("a calibration resolve time is not finite")
        if any(later >= earlier for earlier, later in zip(self.times_ns, self.times_ns[1:])):
            raise FigureError(f"resolve times {self.times_ns} ns do not fall as the offset grows")


# ==============================================================================
# spread of offsets known within a bound
# ==============================================================================
def censored_normal(values: list[float], below: int, above: int, bound: float) -> tuple[float, float]:
    """Maximum-likelihood mean and sigma of a normal seen exactly within +-bound.

    values lie within the bound; below and above count the samples that lie
    beyond it on either side, known only by their side. The likelihood is
    searched on a grid of mean and log sigma, narrowed eight times.
    """
    if bound <= 0 or below < 0 or above < 0:
        raise FigureError("a censored fit needs a positive bound and counts of zero or more")
    if any(not math.isfinite(v) or abs(v) > bound for v in values):
        raise FigureError(f"a value lies outside +-{bound}")
    if len(values) < 2:
        raise FigureError(f"a censored fit needs two or more values within the bound, not {len(values)}")
    exact = np.asarray(values, dtype=float)
    if not below and not above:
        return float(exact.mean()), float(exact.std(ddof=1))

    def likelihood(mean: np.ndarray, sigma: np.ndarray) -> np.ndarray:
        z = (exact[None, :] - mean[:, None]) / sigma[:, None]
        total = -0.5 * (z * z).sum(axis=1) - len(exact) * np.log(sigma)
        # a side with no sample adds nothing, even where its probability underflows to zero
        if above:
            total = total + above * np.array([log_phi(-(bound - m) / s) for m, s in zip(mean, sigma)])
        if below:
            total = total + below * np.array([log_phi((-bound - m) / s) for m, s in zip(mean, sigma)])
        return total

    def best_of(centre: float, width: float, log_sigma: float, log_width: float) -> tuple[float, float, int]:
        means = np.linspace(centre - width, centre + width, 41)
        sigmas = np.exp(np.linspace(log_sigma - log_width, log_sigma + log_width, 41))
        grid_mean, grid_sigma = np.meshgrid(means, sigmas, indexing="ij")
        values_grid = likelihood(grid_mean.ravel(), grid_sigma.ravel()).reshape(grid_mean.shape)
        best = np.unravel_index(int(np.argmax(values_grid)), values_grid.shape)
        edge = -1 if best[1] == 0 else 1 if best[1] == len(sigmas) - 1 else 0
        return float(means[best[0]]), float(np.log(sigmas[best[1]])), edge

    # The first window spans a factor of e^6 around the spread within the bound. A cell whose
    # bound is a small part of its sigma has few values inside, so the window moves by its own
    # span toward the edge where the best lies, at most twice, before it narrows.
    centre, width = float(exact.mean()), bound
    start, log_width = math.log(max(float(exact.std(ddof=1)), bound / 10)), 3.0
    for shift in range(3):
        centre, log_sigma, edge = best_of(float(exact.mean()), bound, start, log_width)
        if not edge:
            break
        start += 2 * log_width * edge
    else:
        raise FigureError("the censored fit's sigma lies at the edge of its search")
    width, log_width = width / 4, log_width / 4
    for _ in range(7):
        centre, log_sigma, _ = best_of(centre, width, log_sigma, log_width)
        width, log_width = width / 4, log_width / 4
    return centre, math.exp(log_sigma)
