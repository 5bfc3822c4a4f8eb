import math

import numpy as np

# A decision moves one side by its weight, and the differential full scale spans both sides,
# so one code of the differential converter is two units.
LSB_UNITS = 2.0


class LinearityError(ValueError):
    pass


def _weights(weights, name, bits):
    if weights is None or isinstance(weights, (str, bytes)):
        raise LinearityError(f"{name} is not a list of weights: {weights!r}")
    try:
        values = list(weights)
    except TypeError:
        raise LinearityError(f"{name} is not a list of weights: {weights!r}") from None
    if not values:
        raise LinearityError(f"{name} is empty")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise LinearityError(f"{name} holds {value!r}, not a number")
        if not math.isfinite(value) or not value > 0:
            raise LinearityError(f"{name} holds {value!r}, not a positive finite weight")
    if bits is not None and len(values) != bits:
        raise LinearityError(f"{name} holds {len(values)} weights, not {bits}")
    return np.array(values, dtype=float)


def levels(weights_p, weights_n, bits=None):
    """The differential DAC level of every code, in units, codes 0 to 2^N - 1.

    Bit k of the code, MSB first, says that p was found higher at decision k. That decision
    grounds group k of the p side and lowers the p top by w_p[k], and otherwise lowers the n
    top by w_n[k]. The level of a code is what the conversion takes off the differential
    input, sum over k of d_k w_p[k] - (1 - d_k) w_n[k], which with ideal weights is
    2 code - (2^N - 1). It depends on the sides through w_p[k] + w_n[k] and a constant, so an
    error of a group shows alike in DNL and INL on whichever side it lies.
    """
    p = _weights(weights_p, "weights_p", bits)
    n = _weights(weights_n, "weights_n", bits)
    if len(p) != len(n):
        raise LinearityError(f"weights_p holds {len(p)} weights and weights_n {len(n)}")
    count = len(p)
    codes = np.arange(2 ** count)
    decisions = (codes[:, None] >> np.arange(count - 1, -1, -1)[None, :]) & 1
    return decisions @ p - (1 - decisions) @ n


def analyse(weights_p, weights_n, bits=None):
    """Transfer, DNL and INL of the differential DAC over every code, in LSB of two units.

    DNL of code k is the step from code k - 1 less one LSB. INL of code k is the distance of
    its level from the straight line through the levels of the first and the last code, so
    offset and gain error are left out. The worst of each is the one of largest magnitude,
    with its sign and the lowest code where it is found.

    The transfer is point-symmetric about its middle whatever the weights, so the DNL of code
    2^N - k equals that of code k and the INL of code 2^N - 1 - k is minus that of code k.
    The worst is therefore looked for in the lower half of the codes, so that rounding cannot
    move it to the mirrored code.
    """
    level = levels(weights_p, weights_n, bits)
    dnl = np.diff(level) / LSB_UNITS - 1.0
    codes = np.arange(len(level))
    line = level[0] + (level[-1] - level[0]) * codes / codes[-1]
    inl = (level - line) / LSB_UNITS
    half = len(level) // 2
    dnl_code = int(np.argmax(np.abs(dnl[:half]))) + 1
    inl_code = int(np.argmax(np.abs(inl[:half])))
    return {
        "levels": level,
        "dnl": dnl,
        "inl": inl,
        "dnl_worst": float(dnl[dnl_code - 1]),
        "dnl_code": dnl_code,
        "inl_worst": float(inl[inl_code]),
        "inl_code": inl_code,
        "gain_error_lsb": float((level[-1] - level[0]) / LSB_UNITS - codes[-1]),
    }
