import math

import numpy
import pytest

from bazshapesizer import probit

SIGMA = 150e-6
OFFSET = 40e-6


def hand_case(sigma=SIGMA, offset=OFFSET, count=100000):
    """Counts whose fractions are the normal distribution at known points, to the count's rounding."""
    steps = numpy.arange(-2.0, 2.01, 0.5)
    levels = offset + sigma * steps
    fractions = [0.5 * (1 + math.erf(step / math.sqrt(2))) for step in steps]
    ones = numpy.round(numpy.array(fractions) * count)
    return levels, ones, numpy.full(levels.size, count)


def test_hand_case_gives_its_sigma_and_offset():
    result = probit.fit(*hand_case())
    assert result["sigma"] == pytest.approx(SIGMA, rel=1e-3)
    assert result["offset"] == pytest.approx(OFFSET, abs=1e-3 * SIGMA)
    assert result["decisions"] == 900000


def test_twice_the_sigma_is_told_apart():
    assert probit.fit(*hand_case(sigma=2 * SIGMA))["sigma"] == pytest.approx(2 * SIGMA, rel=1e-3)


@pytest.mark.parametrize("order", ["reversed", "shuffled"])
def test_order_of_the_levels_does_not_matter(order):
    levels, ones, totals = hand_case()
    index = numpy.arange(levels.size)[::-1] if order == "reversed" else numpy.random.default_rng(3).permutation(levels.size)
    forward = probit.fit(levels, ones, totals)
    other = probit.fit(levels[index], ones[index], totals[index])
    assert other["sigma"] == pytest.approx(forward["sigma"], rel=1e-9)
    assert other["offset"] == pytest.approx(forward["offset"], rel=1e-9, abs=1e-12)


def test_drawn_decisions_fall_within_the_standard_error():
    rng = numpy.random.default_rng(11)
    inputs = numpy.repeat(numpy.arange(-300e-6, 301e-6, 100e-6), 60)
    decisions = (inputs + rng.normal(0.0, SIGMA, inputs.size) > 0).astype(float)
    result = probit.fit(*probit.tally(inputs, decisions))
    assert abs(result["sigma"] - SIGMA) < 3 * result["sigma_error"]
    assert 0.05 < result["sigma_error"] / result["sigma"] < 0.2


def test_tally_counts_each_level():
    levels, ones, totals = probit.tally([1.0, -1.0, 1.0, 0.0, -1.0], [1, 0, 0, 1, 0])
    assert list(levels) == [-1.0, 0.0, 1.0]
    assert list(ones) == [0, 1, 1]
    assert list(totals) == [2, 1, 2]


def test_set_that_does_not_span_the_transition_fails():
    levels, ones, totals = hand_case()
    with pytest.raises(probit.ProbitError, match="do not span"):
        probit.fit(levels[5:], ones[5:], totals[5:])
    with pytest.raises(probit.ProbitError, match="do not span"):
        probit.fit(levels[:4], ones[:4], totals[:4])


def test_lowest_level_at_one_half_is_refused_and_just_below_is_taken():
    levels = [0.0, 1.0, 2.0]
    with pytest.raises(probit.ProbitError, match="do not span"):
        probit.fit(levels, [50, 80, 95], [100, 100, 100])
    assert probit.fit(levels, [49, 80, 95], [100, 100, 100])["sigma"] > 0


def test_perfect_separation_fails():
    with pytest.raises(probit.ProbitError, match="no width"):
        probit.fit([-2.0, -1.0, 1.0, 2.0], [0, 0, 10, 10], [10, 10, 10, 10])


def test_falling_fraction_fails():
    levels, ones, totals = hand_case()
    with pytest.raises(probit.ProbitError, match="do not span"):
        probit.fit(levels, totals - ones, totals)


@pytest.mark.parametrize("levels, ones, totals, message", [
    ([0.0, 1.0, float("nan")], [1, 2, 3], [4, 4, 4], "not finite"),
    ([0.0, 1.0, "x"], [1, 2, 3], [4, 4, 4], "not a number"),
    ([0.0, 1.0], [1, 3], [4, 4], "three distinct"),
    ([0.0, 1.0, 2.0], [1, 2], [4, 4, 4], "differ in length"),
    ([0.0, 1.0, 2.0], [1, 5, 3], [4, 4, 4], "more ones"),
    ([0.0, 1.0, 2.0], [1, 2, 3], [4, 0, 4], "no decisions"),
    ([0.0, 1.0, 2.0], [1, 2.5, 3], [4, 4, 4], "not whole"),
    ([], [], [], "not a list"),
])
def test_garbled_counts_fail(levels, ones, totals, message):
    with pytest.raises(probit.ProbitError, match=message):
        probit.fit(levels, ones, totals)


@pytest.mark.parametrize("inputs, decisions, message", [
    ([0.0, 1.0], [1], "against"),
    ([0.0, 1.0], [1, 2], "neither 0 nor 1"),
])
def test_garbled_decisions_fail(inputs, decisions, message):
    with pytest.raises(probit.ProbitError, match=message):
        probit.tally(inputs, decisions)
