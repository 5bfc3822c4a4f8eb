import math

import numpy

TERMS = 4096
TAIL = 64
# the largest of the last TAIL terms must fall below this fraction of the largest term
TOLERANCE = 1e-12
UNIT_CIRCLE_MARGIN = 1e-9


class StabilityError(ValueError):
    pass


def polynomial(values, name):
    """Coefficients of a polynomial in z^-1, lowest power first, as finite floats."""
    if isinstance(values, (str, bytes)):
        raise StabilityError(f"the {name} is not a list of numbers: {values!r}")
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StabilityError(f"the {name} holds a value that is not a number: {values!r}") from None
    if array.ndim != 1 or array.size == 0:
        raise StabilityError(f"the {name} is not a list of numbers: {values!r}")
    if not numpy.all(numpy.isfinite(array)):
        raise StabilityError(f"the {name} holds a value that is not finite: {values!r}")
    return array


def _denominator(values):
    denominator = polynomial(values, "denominator")
    if denominator[0] == 0:
        raise StabilityError("the denominator's constant term is zero, so the NTF is not causal")
    return denominator


def poles(denominator):
    """Poles in z of a denominator given in powers of z^-1."""
    return numpy.roots(_denominator(denominator))


def impulse(numerator, denominator, terms=TERMS):
    """The first terms of the impulse response ntf(n), from the difference equation."""
    numerator = polynomial(numerator, "numerator")
    denominator = _denominator(denominator)
    response = numpy.zeros(terms)
    for index in range(terms):
        total = numerator[index] if index < len(numerator) else 0.0
        for lag in range(1, min(index, len(denominator) - 1) + 1):
            total -= denominator[lag] * response[index - lag]
        response[index] = total / denominator[0]
    return response


def check(numerator, denominator, bits, input_dbfs):
    """Stability of an NTF by the sum of its impulse response, with spans in fractions of the full scale.

    The quantizer input stays within the full scale FSR while
    Vin,pp,max + Delta (sum |ntf(n)| - 1) <= FSR, with Delta = FSR / 2^bits.
    """
    numerator = polynomial(numerator, "numerator")
    denominator = _denominator(denominator)
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise StabilityError(f"bits must be a positive integer: {bits!r}")
    if isinstance(input_dbfs, bool) or not isinstance(input_dbfs, (int, float)) or not math.isfinite(input_dbfs):
        raise StabilityError(f"the input level is not a number: {input_dbfs!r}")
    first = numerator[0] / denominator[0]
    if abs(first - 1) > 1e-9:
        raise StabilityError(f"ntf(0) is {first:.6g}, and the NTF of a loop with a delay starts at 1")

    result = {"terms": TERMS, "input_dbfs": float(input_dbfs), "sum": None, "input_span": None,
              "input_span_dbfs": None, "fits": False, "stable": False}
    found = poles(denominator)
    radius = float(max(numpy.abs(found), default=0.0))
    result["largest_pole"] = radius
    if radius >= 1 - UNIT_CIRCLE_MARGIN:
        result["reason"] = f"a pole at radius {radius:.9g} lies on or outside the unit circle"
        return result

    response = impulse(numerator, denominator)
    peak = float(numpy.max(numpy.abs(response)))
    tail = float(numpy.max(numpy.abs(response[-TAIL:])))
    if tail > TOLERANCE * peak:
        result["reason"] = (f"the impulse response has not decayed below {TOLERANCE:g} of its peak "
                            f"after {TERMS} terms ({tail / peak:.3g})")
        return result

    total = float(numpy.sum(numpy.abs(response)))
    span = 1.0 - (total - 1.0) / 2 ** bits
    result["sum"] = total
    result["input_span"] = span
    if span <= 0:
        result["reason"] = f"the sum {total:.6g} leaves no input span at {bits} bits"
        return result
    result["input_span_dbfs"] = 20 * math.log10(span)
    result["stable"] = True
    result["fits"] = 10 ** (input_dbfs / 20) <= span
    if result["fits"]:
        result["reason"] = f"an input of {input_dbfs:g} dBFS fits"
    else:
        result["reason"] = f"an input of {input_dbfs:g} dBFS exceeds the largest input of {result['input_span_dbfs']:.3f} dBFS"
    return result
