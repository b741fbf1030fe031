# ==============================================================================
# test_figures.py : reliability, uniqueness, S-curve fit and offset calibration
# ==============================================================================
import itertools
import math

import numpy as np
import pytest

from ovoid_seed.study.figures import (
    Calibration, FigureError, censored_normal, fit_s_curve, flip_fraction, instances, least_majority, log_phi,
    majority_probability, mills, one_probability, phi, uniqueness, uniqueness_sigma, worst_and_mean)


# ------------------------------------------------------------------ majority of N
@pytest.mark.parametrize("p", [0.0, 0.1, 0.3, 0.5, 0.8, 1.0])
def test_majority_of_three_by_hand(p):
    assert majority_probability(p, 3) == pytest.approx(3 * p * p * (1 - p) + p ** 3)
    assert majority_probability(p, 1) == pytest.approx(p)


def test_majority_of_a_fair_bit_stays_fair_and_a_biased_one_sharpens():
    assert all(majority_probability(0.5, n) == pytest.approx(0.5) for n in (1, 5, 15))
    assert majority_probability(0.7, 15) > majority_probability(0.7, 3) > 0.7


@pytest.mark.parametrize("p, count", [(0.5, 2), (0.5, 0), (1.2, 3), (-0.1, 3)])
def test_bad_majority_input_fails(p, count):
    with pytest.raises(FigureError):
        majority_probability(p, count)


def test_flip_fraction_by_hand():
    # bits 1, 1, 0 with P(one) 0.9, 0.6, 0.2: flips 0.1, 0.4, 0.2 for one evaluation
    assert flip_fraction([0.9, 0.6, 0.2], [1, 1, 0], 1) == pytest.approx((0.1 + 0.4 + 0.2) / 3)
    three = [1 - majority_probability(0.9, 3), 1 - majority_probability(0.6, 3), majority_probability(0.2, 3)]
    assert flip_fraction([0.9, 0.6, 0.2], [1, 1, 0], 3) == pytest.approx(sum(three) / 3)


def test_flip_fraction_against_the_wrong_sense_is_large():
    # a swapped reference turns a 10 % flip rate into 90 %
    assert flip_fraction([0.9], [0], 1) == pytest.approx(0.9)


@pytest.mark.parametrize("probabilities, reference", [([0.5], [1, 0]), ([], []), ([0.5], [2])])
def test_garbled_flip_input_fails(probabilities, reference):
    with pytest.raises(FigureError):
        flip_fraction(probabilities, reference, 1)


def test_worst_is_found_in_both_orders():
    assert worst_and_mean({"a": 0.01, "b": 0.07}) == ("b", 0.07, pytest.approx(0.04))
    assert worst_and_mean({"b": 0.07, "a": 0.01}) == ("b", 0.07, pytest.approx(0.04))
    with pytest.raises(FigureError):
        worst_and_mean({})


def test_least_majority_just_past_each_limit():
    worst = {1: 0.08, 3: 0.0501, 5: 0.05, 7: 0.03}
    mean = {1: 0.03, 3: 0.019, 5: 0.0201, 7: 0.02}
    assert least_majority(worst, mean, 0.05, 0.02) == 7
    assert least_majority({1: 0.05}, {1: 0.02}, 0.05, 0.02) == 1
    assert least_majority({1: 0.051}, {1: 0.01}, 0.05, 0.02) is None
    with pytest.raises(FigureError):
        least_majority({1: 0.1}, {3: 0.1}, 0.05, 0.02)


def test_probability_of_a_one_from_an_offset():
    assert one_probability(0.0, 2.0) == pytest.approx(0.5)
    assert one_probability(2.0, 2.0) == pytest.approx(0.841345, abs=1e-6)
    assert one_probability(-2.0, 2.0) == pytest.approx(1 - 0.841345, abs=1e-6)
    with pytest.raises(FigureError):
        one_probability(1.0, 0.0)


def test_tails_of_the_normal_are_continuous():
    assert mills(-5.0 + 1e-9) == pytest.approx(mills(-5.0 - 1e-9), rel=1e-3)
    assert log_phi(-30.0 + 1e-9) == pytest.approx(log_phi(-30.0 - 1e-9), rel=1e-3)
    assert mills(0.0) == pytest.approx(2 / math.sqrt(2 * math.pi))


# ------------------------------------------------------------------ uniqueness
def test_uniqueness_of_hand_built_words():
    words = [[0, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 1]]
    # distances 2, 4 and 2 of 4 bits: 0.5, 1.0, 0.5
    assert uniqueness(words) == pytest.approx((0.5 + 1.0 + 0.5) / 3)
    assert uniqueness(words[::-1]) == uniqueness(words)
    assert uniqueness([[1, 0, 1], [1, 0, 1]]) == 0.0


def test_instances_of_consecutive_bits():
    assert instances([1, 0, 1, 1, 0, 0, 1], 3) == [[1, 0, 1], [1, 0, 0]]
    with pytest.raises(FigureError, match="two or more"):
        instances([1, 0, 1, 1], 3)


def test_uniqueness_sigma_against_enumeration():
    """The formula against every column of m fair bits, counted out."""
    for m in (2, 3, 5):
        pairs = m * (m - 1) / 2
        shares = [sum(a != b for a, b in itertools.combinations(column, 2)) / pairs
                  for column in itertools.product((0, 1), repeat=m)]
        variance = np.var(shares)
        assert uniqueness_sigma(m, 64) == pytest.approx(math.sqrt(variance / 64), rel=1e-9)


def test_bad_uniqueness_input_fails():
    with pytest.raises(FigureError):
        uniqueness([[1, 0]])
    with pytest.raises(FigureError):
        uniqueness([[1, 0], [1]])
    with pytest.raises(FigureError):
        uniqueness_sigma(1, 64)


# ------------------------------------------------------------------ S-curve fit
def synthetic(centre, sigma, offsets, repeats, seed):
    draw = np.random.default_rng(seed)
    return [(x, int(draw.random() < phi((x - centre) / sigma))) for x in offsets for _ in range(repeats)]


def test_fit_recovers_a_known_curve():
    points = synthetic(0.4, 2.5, np.linspace(-6, 6, 13), 200, seed=7)
    curve = fit_s_curve(points)
    assert curve.sigma_mv == pytest.approx(2.5, abs=3 * curve.sigma_error)
    assert curve.centre_mv == pytest.approx(0.4, abs=0.15)
    assert curve.runs == 2600 and 0 < curve.sigma_error < 0.2


def test_fit_order_does_not_matter():
    points = synthetic(-1.0, 4.0, np.linspace(-10, 10, 9), 20, seed=3)
    assert fit_s_curve(points).sigma_mv == pytest.approx(fit_s_curve(points[::-1]).sigma_mv, rel=1e-8)


def test_a_wider_curve_fits_wider():
    narrow = fit_s_curve(synthetic(0.0, 1.0, np.linspace(-4, 4, 9), 80, seed=5))
    wide = fit_s_curve(synthetic(0.0, 2.0, np.linspace(-8, 8, 9), 80, seed=5))
    assert wide.sigma_mv == pytest.approx(2 * narrow.sigma_mv, rel=0.25)


@pytest.mark.parametrize("points, message", [
    ([(-1.0, 0), (0.0, 0), (1.0, 1), (2.0, 1)], "no overlap"),
    ([(-1.0, 0), (0.0, 0), (0.0, 1), (2.0, 1)], "no overlap"),
    ([(-1.0, 1), (0.0, 1), (1.0, 1), (2.0, 1)], "same decision"),
    ([(-1.0, 1), (0.0, 1), (1.0, 0), (2.0, 0)], "falls"),
    ([(-1.0, 0), (1.0, 1)], "four or more"),
    ([(-1.0, 0), (0.0, 2), (1.0, 1), (2.0, 1)], "decision of 0 or 1"),
    ([(-1.0, 0), (float("nan"), 1), (1.0, 1), (2.0, 1)], "finite"),
])
def test_bad_s_curve_fails(points, message):
    with pytest.raises(FigureError, match=message):
        fit_s_curve(points)


# ------------------------------------------------------------------ calibration
@pytest.mark.parametrize("deltas, times, message", [
    ((0.1, 1.0, 10.0), (2.0, 2.5, 1.0), "do not fall"),
    ((0.1, 1.0), (2.0, 1.5), "three or more"),
    ((1.0, 0.1, 10.0), (2.0, 1.5, 1.0), "rise"),
    ((0.1, 1.0, 10.0), (2.0, float("nan"), 1.0), "not finite"),
])
def test_bad_calibration_fails(deltas, times, message):
    with pytest.raises(FigureError, match=message):
        Calibration(deltas, times)


# ------------------------------------------------------------------ censored spread
def censor(values, bound):
    inside = [v for v in values if abs(v) <= bound]
    return inside, sum(1 for v in values if v < -bound), sum(1 for v in values if v > bound)


def test_censored_fit_without_censoring_is_the_sample_spread():
    values = [-3.0, 1.0, 2.5, 7.0]
    assert censored_normal(values, 0, 0, 10.0) == pytest.approx((np.mean(values), np.std(values, ddof=1)))


def test_censored_fit_recovers_a_known_normal():
    values = np.random.default_rng(11).normal(2.0, 23.0, 4000)
    mean, sigma = censored_normal(*censor(values, 25.0), 25.0)
    assert mean == pytest.approx(2.0, abs=1.5) and sigma == pytest.approx(23.0, rel=0.05)


def test_censored_fit_takes_each_side_in_its_own_sense():
    values = np.random.default_rng(4).normal(0.0, 20.0, 2000)
    inside, below, above = censor(values, 15.0)
    plain = censored_normal(inside, below, above, 15.0)
    shifted = censored_normal(inside, below + 300, above, 15.0)
    mirrored = censored_normal(inside, below, above + 300, 15.0)
    assert shifted[0] < plain[0] < mirrored[0]
    assert shifted[1] > plain[1] and mirrored[1] > plain[1]


@pytest.mark.parametrize("values, below, above, bound, message", [
    ([1.0, 30.0], 0, 1, 25.0, "outside"),
    ([1.0], 3, 3, 25.0, "two or more"),
    ([1.0, 2.0], -1, 0, 25.0, "zero or more"),
    ([1.0, float("nan")], 0, 0, 25.0, "outside"),
])
def test_bad_censored_input_fails(values, below, above, bound, message):
    with pytest.raises(FigureError, match=message):
        censored_normal(values, below, above, bound)


def test_censored_fit_reaches_a_sigma_far_beyond_a_narrow_bound():
    # a quiet cell: its search bound holds about one sample in fifteen
    values = np.random.default_rng(7).normal(1.0, 40.0, 3000)
    mean, sigma = censored_normal(*censor(values, 3.0), 3.0)
    assert sigma == pytest.approx(40.0, rel=0.1)


def test_censored_fit_beyond_every_window_fails():
    with pytest.raises(FigureError, match="edge of its search"):
        censored_normal([0.0, 0.001], 10 ** 12, 10 ** 12, 0.01)


def test_censored_fit_with_an_empty_side_ignores_its_underflow():
    # no sample above the bound: that side's probability underflows at the far means of the grid
    values = list(np.random.default_rng(3).normal(-40.0, 8.0, 4000))
    inside, below, above = censor(values, 30.0)
    assert above == 0
    mean, sigma = censored_normal(inside, below, above, 30.0)
    assert mean == pytest.approx(-40.0, abs=2.0) and sigma == pytest.approx(8.0, rel=0.1)
