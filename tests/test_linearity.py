import math

import numpy as np
import pytest

from bazshapesizer import linearity

IDEAL = [32, 16, 8, 4, 2, 1]


def changed(position, weight):
    weights = list(IDEAL)
    weights[position] = weight
    return weights


def test_ideal_weights_give_no_error():
    result = linearity.analyse(IDEAL, IDEAL, bits=6)
    assert np.array_equal(result["levels"], 2 * np.arange(64) - 63)
    assert np.all(result["dnl"] == 0) and np.all(result["inl"] == 0)
    assert result["dnl_worst"] == 0 and result["inl_worst"] == 0 and result["gain_error_lsb"] == 0


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("msb, expected", [(33, 0.5), (31, -0.5)])
def test_msb_a_unit_off_gives_half_an_lsb_at_its_carry(side, msb, expected):
    weights = {"p": IDEAL, "n": IDEAL, side: changed(0, msb)}
    result = linearity.analyse(weights["p"], weights["n"], bits=6)
    assert result["dnl"][31] == pytest.approx(expected)
    assert result["dnl_worst"] == pytest.approx(expected)
    assert result["dnl_code"] == 32
    others = np.delete(result["dnl"], 31)
    assert np.all(others == 0)


def test_msb_a_unit_large_bends_the_transfer_about_its_carry():
    result = linearity.analyse(changed(0, 33), IDEAL)
    assert result["gain_error_lsb"] == pytest.approx(0.5)
    assert result["inl"][31] == pytest.approx((62 - 31 * 127 / 63) / 2)
    assert result["inl"][32] == pytest.approx((65 - 32 * 127 / 63) / 2)
    assert result["inl"][0] == 0 and result["inl"][63] == pytest.approx(0)
    assert result["inl_worst"] == pytest.approx((62 - 31 * 127 / 63) / 2) and result["inl_code"] == 31


def test_bit_three_a_unit_small_gives_minus_half_at_its_carries_and_plus_half_above():
    result = linearity.analyse(IDEAL, changed(2, 7))
    expected = np.zeros(63)
    expected[[7, 23, 39, 55]] = -0.5
    expected[[15, 31, 47]] = 0.5
    assert np.array_equal(result["dnl"], expected)
    assert result["dnl_worst"] == -0.5 and result["dnl_code"] == 8


@pytest.mark.parametrize("large", ["p", "n"])
def test_worst_dnl_of_unequal_side_errors_in_either_order(large):
    small = "n" if large == "p" else "p"
    weights = {large: changed(0, 32.6), small: changed(2, 7.6)}
    result = linearity.analyse(weights["p"], weights["n"], bits=6)
    assert result["dnl_worst"] == pytest.approx(0.5) and result["dnl_code"] == 32
    assert result["dnl"][7] == pytest.approx(-0.2)
    assert result["dnl"][15] == pytest.approx(0.2)


@pytest.mark.parametrize("large", ["p", "n"])
def test_worst_dnl_keeps_its_sign_when_the_larger_error_is_negative(large):
    small = "n" if large == "p" else "p"
    weights = {large: changed(1, 15.2), small: changed(4, 2.4)}
    result = linearity.analyse(weights["p"], weights["n"], bits=6)
    assert result["dnl_worst"] == pytest.approx(-0.6) and result["dnl_code"] == 16
    assert result["dnl"][1] == pytest.approx(0.2)
    assert result["dnl"][31] == pytest.approx(0.2)


@pytest.mark.parametrize("large", ["p", "n"])
def test_worst_inl_is_found_where_unequal_side_errors_add_in_either_order(large):
    small = "n" if large == "p" else "p"
    weights = {large: changed(1, 16.6), small: changed(3, 4.2)}
    result = linearity.analyse(weights["p"], weights["n"], bits=6)
    slope = (126 + 0.6 + 0.2) / 63
    assert result["inl_worst"] == pytest.approx((32.6 + 8.2 - 20 * slope) / 2) and result["inl_code"] == 20
    assert result["inl"][16] == pytest.approx((32.6 - 16 * slope) / 2)


def test_level_of_a_code_grounds_p_where_its_bit_is_set():
    p = [30.0, 17.0, 9.0]
    n = [35.0, 12.0, 5.0]
    assert linearity.levels(p, n)[0b101] == pytest.approx(30.0 - 12.0 + 9.0)
    assert linearity.levels(p, n)[0b010] == pytest.approx(-35.0 + 17.0 - 5.0)


@pytest.mark.parametrize("weights", [None, "32 16 8 4 2 1", [], [32, 16, 8, 4, 2], [32, 16, 8, 4, 2, 1, 1],
                                     [32, 16, 8, math.nan, 2, 1], [32, 16, 8, math.inf, 2, 1],
                                     [32, 16, 0, 4, 2, 1], [32, -16, 8, 4, 2, 1], [32, 16, 8, 4, True, 1],
                                     [32, 16, "8", 4, 2, 1], 32])
def test_missing_wrongly_sized_or_bad_weights_fail(weights):
    with pytest.raises(linearity.LinearityError):
        linearity.analyse(weights, IDEAL, bits=6)
    with pytest.raises(linearity.LinearityError):
        linearity.analyse(IDEAL, weights, bits=6)


def test_sides_of_unequal_length_fail_without_a_bit_count():
    with pytest.raises(linearity.LinearityError, match="weights_n 5"):
        linearity.analyse(IDEAL, IDEAL[:5])
