import math

import numpy

# a fit whose residual exceeds this is not a linear network and is refused
MAX_RESIDUAL_V = 2e-3
MIN_CYCLES = 5


class FitError(ValueError):
    pass


def _column(values, name):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1:
        raise FitError(f"{name} is not a list of numbers")
    if not numpy.all(numpy.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def network(sampled, residue, after):
    """Fit g after redistribution as gain * sampled + zero * residue + offset, cycle by cycle.

    The offset takes up charge injection and any constant charge, so that only the two
    slopes are compared with the charge equations.
    """
    sampled = _column(sampled, "sampled")
    residue = _column(residue, "residue")
    after = _column(after, "after")
    if not len(sampled) == len(residue) == len(after):
        raise FitError(f"unequal lengths: {len(sampled)}, {len(residue)} and {len(after)} cycles")
    if len(sampled) < MIN_CYCLES:
        raise FitError(f"{len(sampled)} cycles, at least {MIN_CYCLES} are needed")
    matrix = numpy.column_stack([sampled, residue, numpy.ones_like(sampled)])
    scaled = matrix / numpy.linalg.norm(matrix, axis=0).clip(min=1e-30)
    if numpy.linalg.matrix_rank(scaled, tol=1e-6) < 3:
        raise FitError("the cycles do not separate the input, the residue and the offset")
    (gain, zero, offset), *_ = numpy.linalg.lstsq(matrix, after, rcond=None)
    residual = float(numpy.sqrt(numpy.mean((matrix @ [gain, zero, offset] - after) ** 2)))
    if not gain > 0:
        raise FitError(f"the input gain is {gain:.4g}, not positive")
    if residual > MAX_RESIDUAL_V:
        raise FitError(f"rms residual {residual:.3g} V exceeds {MAX_RESIDUAL_V:g} V")
    return {"zero": float(zero), "attenuation": float(1.0 / gain), "offset": float(offset), "residual": residual}


def errors(measured, predicted):
    """Absolute zero error and attenuation error in percent of the prediction."""
    for key in ("zero", "attenuation"):
        for source in (measured, predicted):
            if key not in source or not math.isfinite(source[key]):
                raise FitError(f"no finite {key}")
    return {
        "zero_error": abs(measured["zero"] - predicted["zero"]),
        "attenuation_error_pct": 100.0 * abs(measured["attenuation"] - predicted["attenuation"]) / predicted["attenuation"],
    }


def worst(results):
    """The largest zero and attenuation errors over a list of per-case errors."""
    if not results:
        raise FitError("no case to judge")
    return {
        "zero_error": max(result["zero_error"] for result in results),
        "attenuation_error_pct": max(result["attenuation_error_pct"] for result in results),
    }
