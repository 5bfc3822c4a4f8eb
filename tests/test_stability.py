import math

import numpy
import pytest

from bazshapesizer import stability


@pytest.mark.parametrize("zero", [0.0, 0.5, 0.8824, 0.97])
def test_first_order_zero_sums_to_one_plus_the_zero(zero):
    result = stability.check([1, -zero], [1], 6, -1)
    assert result["sum"] == pytest.approx(1 + zero, abs=1e-12)
    assert result["input_span"] == pytest.approx(1 - zero / 64, abs=1e-12)
    assert result["stable"] and result["fits"]


def test_pole_zero_worked_by_hand():
    # (1 - z^-1) / (1 - 0.5 z^-1) gives 1, then -0.5^n
    response = stability.impulse([1, -1], [1, -0.5], terms=5)
    assert response == pytest.approx([1, -0.5, -0.25, -0.125, -0.0625])
    assert stability.check([1, -1], [1, -0.5], 6, -1)["sum"] == pytest.approx(2.0, abs=1e-12)


def test_alternating_pole_worked_by_hand():
    # (1 - 0.9 z^-1) / (1 + 0.5 z^-1) gives 1, then -1.4 (-0.5)^(n-1), whose magnitudes sum to 2.8
    response = stability.impulse([1, -0.9], [1, 0.5], terms=4)
    assert response == pytest.approx([1, -1.4, 0.7, -0.35])
    result = stability.check([1, -0.9], [1, 0.5], 6, -1)
    assert result["sum"] == pytest.approx(3.8, abs=1e-12)
    assert result["largest_pole"] == pytest.approx(0.5)


def test_scaled_polynomials_give_the_same_sum():
    assert stability.check([2, -1.8], [2, 1.0], 6, -1)["sum"] == pytest.approx(3.8, abs=1e-12)


@pytest.mark.parametrize("denominator", [[1, -1.1], [1, -1], [1, 0, 1], [1, 2.5, 1]])
def test_pole_on_or_outside_the_unit_circle_is_unstable(denominator):
    result = stability.check([1, -0.5], denominator, 6, -1)
    assert not result["stable"]
    assert not result["fits"]
    assert result["sum"] is None
    assert "unit circle" in result["reason"]


@pytest.mark.parametrize("roots", [(0.5, 1.2), (1.2, 0.5), (-1.2, 0.5), (0.5, -1.2)])
def test_one_pole_outside_is_found_in_either_order(roots):
    result = stability.check([1], numpy.poly(roots), 6, -1)
    assert not result["stable"]
    assert result["largest_pole"] == pytest.approx(1.2)


def _decay_limit():
    """Pole radius r at which the tail of (1 - z^-1) / (1 - r z^-1) meets the tolerance."""
    exponent = stability.TERMS - stability.TAIL - 1

    def excess(radius):
        return math.log(1 - radius) + exponent * math.log(radius) - math.log(stability.TOLERANCE)

    low, high = 0.5, 1 - 1e-9
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return low


def test_response_just_decayed_is_summed():
    radius = _decay_limit() * (1 - 1e-5)
    result = stability.check([1, -1], [1, -radius], 6, -1)
    assert result["stable"]
    assert result["sum"] == pytest.approx(2.0, abs=1e-9)


def test_response_just_short_of_decayed_is_unstable():
    radius = _decay_limit() * (1 + 1e-5)
    assert radius < 1 - stability.UNIT_CIRCLE_MARGIN
    result = stability.check([1, -1], [1, -radius], 6, -1)
    assert not result["stable"]
    assert result["sum"] is None
    assert "decayed" in result["reason"]


# with 3 bits a zero of 8 (1 - 10^(-1/20)) leaves exactly -1 dBFS
LIMIT_ZERO = 8 * (1 - 10 ** (-1 / 20))


def test_input_just_inside_the_span_fits():
    result = stability.check([1, -(LIMIT_ZERO - 1e-6)], [1], 3, -1)
    assert result["stable"] and result["fits"]
    assert result["input_span_dbfs"] > -1


def test_input_just_past_the_span_does_not_fit():
    result = stability.check([1, -(LIMIT_ZERO + 1e-6)], [1], 3, -1)
    assert result["stable"] and not result["fits"]
    assert result["input_span_dbfs"] < -1
    assert "exceeds" in result["reason"]


def test_sum_that_leaves_no_span_is_unstable():
    # two bits give 0.25 of the full scale a step, so a sum above 5 leaves nothing
    result = stability.check([1, -4.5], [1], 2, -1)
    assert not result["stable"]
    assert "no input span" in result["reason"]


def test_pole_just_inside_the_circle_margin_is_judged_by_its_decay():
    result = stability.check([1, -1], [1, -(1 - 2 * stability.UNIT_CIRCLE_MARGIN)], 6, -1)
    assert not result["stable"]
    assert "decayed" in result["reason"]


def test_pole_just_inside_the_circle_but_within_the_margin_is_on_it():
    result = stability.check([1, -1], [1, -(1 - stability.UNIT_CIRCLE_MARGIN / 2)], 6, -1)
    assert not result["stable"]
    assert "unit circle" in result["reason"]


def test_ntf_starting_at_one_within_rounding_is_accepted():
    assert stability.check([1 + 0.5e-9, -0.5], [1], 6, -1)["stable"]


def test_ntf_starting_just_past_one_is_refused():
    with pytest.raises(stability.StabilityError, match="ntf\\(0\\)"):
        stability.check([1 + 2e-9, -0.5], [1], 6, -1)


def test_ntf_that_does_not_start_at_one_is_refused():
    with pytest.raises(stability.StabilityError, match="ntf\\(0\\)"):
        stability.check([0.5, -0.4], [1], 6, -1)


@pytest.mark.parametrize("numerator, denominator, match", [
    ([], [1], "not a list"),
    ("1 -0.9", [1], "not a list"),
    ([1, float("nan")], [1], "not finite"),
    ([1, -0.9], [1, float("inf")], "not finite"),
    ([1, "x"], [1], "not a number"),
    ([[1, -0.9]], [1], "not a list"),
    ([1, -0.9], [0, 1], "not causal"),
    ([1, -0.9], None, "not a list"),
])
def test_garbled_polynomials_are_refused(numerator, denominator, match):
    with pytest.raises(stability.StabilityError, match=match):
        stability.check(numerator, denominator, 6, -1)


@pytest.mark.parametrize("bits, level", [(0, -1), (2.5, -1), (True, -1), (6, float("nan")), (6, "-1")])
def test_garbled_bits_or_level_are_refused(bits, level):
    with pytest.raises(stability.StabilityError):
        stability.check([1, -0.9], [1], bits, level)
