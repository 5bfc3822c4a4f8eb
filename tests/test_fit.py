import math

import numpy
import pytest

from bazshapesizer import fit

SAMPLED = [1.67, 0.14, 1.12, 0.49, 1.46, 0.07, 0.85, 1.26]
RESIDUE = [0.0, 0.12, 0.03, 0.19, 0.07, 0.15, 0.05, 0.10]


def cycles(gain, zero, offset, bend=0.0):
    after = [gain * x + zero * v + offset + bend * (x - 0.9) ** 2 for x, v in zip(SAMPLED, RESIDUE)]
    return SAMPLED, RESIDUE, after


def test_exact_network_is_recovered():
    result = fit.network(*cycles(1 / 8.5, 0.88235, -0.0031))
    assert result["attenuation"] == pytest.approx(8.5, rel=1e-9)
    assert result["zero"] == pytest.approx(0.88235, abs=1e-9)
    assert result["offset"] == pytest.approx(-0.0031, abs=1e-9)
    assert result["residual"] < 1e-9


def test_half_gain_reads_twice_the_attenuation():
    assert fit.network(*cycles(1 / 17, 0.88235, 0.0))["attenuation"] == pytest.approx(17, rel=1e-9)


def test_input_and_residue_are_not_swapped():
    result = fit.network(*cycles(0.3, 0.6, 0.0))
    assert result["zero"] == pytest.approx(0.6)
    assert result["attenuation"] == pytest.approx(1 / 0.3)


# a bend of 8.4 mV/V^2 leaves an rms residual of 2 mV over these cycles
def test_curvature_just_within_the_limit_is_accepted():
    result = fit.network(*cycles(1 / 8.5, 0.88, 0.0, bend=0.0080))
    assert 0.9 * fit.MAX_RESIDUAL_V < result["residual"] < fit.MAX_RESIDUAL_V


def test_curvature_just_past_the_limit_fails():
    with pytest.raises(fit.FitError, match="residual"):
        fit.network(*cycles(1 / 8.5, 0.88, 0.0, bend=0.0088))


def test_negative_gain_fails():
    with pytest.raises(fit.FitError, match="gain"):
        fit.network(*cycles(-0.1, 0.88, 0.0))


def test_too_few_cycles_fail():
    x, v, g = cycles(0.1, 0.9, 0.0)
    fit.network(x[:fit.MIN_CYCLES], v[:fit.MIN_CYCLES], g[:fit.MIN_CYCLES])
    with pytest.raises(fit.FitError, match="cycles"):
        fit.network(x[:fit.MIN_CYCLES - 1], v[:fit.MIN_CYCLES - 1], g[:fit.MIN_CYCLES - 1])


def test_unequal_lengths_fail():
    x, v, g = cycles(0.1, 0.9, 0.0)
    with pytest.raises(fit.FitError, match="unequal"):
        fit.network(x, v[:-1], g)


def test_constant_residue_cannot_be_separated_from_the_offset():
    with pytest.raises(fit.FitError, match="separate"):
        fit.network(SAMPLED, [0.1] * len(SAMPLED), [0.1 * x + 0.09 for x in SAMPLED])


@pytest.mark.parametrize("bad", [float("nan"), math.inf, "0.1V", None])
def test_garbled_values_fail(bad):
    x, v, g = cycles(0.1, 0.9, 0.0)
    g = list(g)
    g[3] = bad
    with pytest.raises(fit.FitError):
        fit.network(x, v, g)


def test_nested_input_fails():
    x, v, g = cycles(0.1, 0.9, 0.0)
    with pytest.raises(fit.FitError):
        fit.network(numpy.array([x, x]), v, g)


def test_errors_against_a_prediction():
    errors = fit.errors({"zero": 0.87, "attenuation": 8.755}, {"zero": 0.88, "attenuation": 8.5})
    assert errors["zero_error"] == pytest.approx(0.01)
    assert errors["attenuation_error_pct"] == pytest.approx(3.0)


def test_errors_need_finite_values():
    with pytest.raises(fit.FitError):
        fit.errors({"zero": float("nan"), "attenuation": 8.5}, {"zero": 0.88, "attenuation": 8.5})
    with pytest.raises(fit.FitError):
        fit.errors({"zero": 0.88}, {"zero": 0.88, "attenuation": 8.5})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_of_each_in_either_order(order):
    cases = [{"zero_error": 0.001, "attenuation_error_pct": 2.5}, {"zero_error": 0.004, "attenuation_error_pct": 0.3}]
    assert fit.worst(cases[::order]) == {"zero_error": 0.004, "attenuation_error_pct": 2.5}


def test_worst_of_nothing_fails():
    with pytest.raises(fit.FitError):
        fit.worst([])
