import math

import numpy

ITERATIONS = 100
TOLERANCE = 1e-10


class ProbitError(ValueError):
    pass


_erf = numpy.vectorize(math.erf, otypes=[float])


def normal(z):
    """The standard normal distribution function."""
    return 0.5 * (1.0 + _erf(numpy.asarray(z, dtype=float) / math.sqrt(2.0)))


def _density(z):
    return numpy.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)


def _column(values, name):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ProbitError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1 or array.size == 0:
        raise ProbitError(f"{name} is not a list of numbers")
    if not numpy.all(numpy.isfinite(array)):
        raise ProbitError(f"{name} holds a value that is not finite")
    return array


def tally(inputs, decisions):
    """Each distinct input with its count of decisions and of ones among them."""
    inputs = _column(inputs, "inputs")
    decisions = _column(decisions, "decisions")
    if inputs.size != decisions.size:
        raise ProbitError(f"{inputs.size} inputs against {decisions.size} decisions")
    if not numpy.all((decisions == 0) | (decisions == 1)):
        raise ProbitError("a decision is neither 0 nor 1")
    levels = numpy.unique(inputs)
    totals = numpy.array([numpy.sum(inputs == level) for level in levels], dtype=float)
    ones = numpy.array([numpy.sum(decisions[inputs == level]) for level in levels], dtype=float)
    return levels, ones, totals


def fit(levels, ones, totals):
    """Offset and sigma of a normal distribution function fitted to decision counts, by maximum likelihood.

    The probability of a one at input x is taken as Phi((x - offset) / sigma). The fit runs
    as a probit regression with Fisher scoring, and gives the standard error of sigma from
    the information matrix. A set that does not span the transition has no finite sigma
    and is refused, as is one whose ones fall as the input rises.
    """
    levels = _column(levels, "levels")
    ones = _column(ones, "ones")
    totals = _column(totals, "totals")
    if not levels.size == ones.size == totals.size:
        raise ProbitError("levels, ones and totals differ in length")
    if numpy.any(totals <= 0) or numpy.any(totals != numpy.round(totals)):
        raise ProbitError("a level has no decisions or a count that is not whole")
    if numpy.any(ones < 0) or numpy.any(ones > totals) or numpy.any(ones != numpy.round(ones)):
        raise ProbitError("a level has more ones than decisions or a count that is not whole")
    if numpy.unique(levels).size < 3:
        raise ProbitError("at least three distinct input levels are needed")

    order = numpy.argsort(levels)
    levels, ones, totals = levels[order], ones[order], totals[order]
    fraction = ones / totals
    if not (fraction[0] < 0.5 < fraction[-1]):
        raise ProbitError(f"the levels do not span the transition: the fraction of ones runs from "
                          f"{fraction[0]:.3f} to {fraction[-1]:.3f}")
    mixed = (ones > 0) & (ones < totals)
    below = levels[ones > 0].min()
    above = levels[ones < totals].max()
    if not mixed.any() and below > above:
        raise ProbitError("every level gives one decision only, so the transition has no width")

    # scale the inputs so that the iteration works in numbers near one
    scale = float(numpy.ptp(levels))
    x = (levels - levels.mean()) / scale
    intercept, slope = 0.0, 1.0
    for _ in range(ITERATIONS):
        z = intercept + slope * x
        p = numpy.clip(normal(z), 1e-15, 1 - 1e-15)
        d = _density(z)
        weight = totals * d * d / (p * (1 - p))
        score = d * (ones - totals * p) / (p * (1 - p))
        gradient = numpy.array([score.sum(), (score * x).sum()])
        information = numpy.array([[weight.sum(), (weight * x).sum()],
                                   [(weight * x).sum(), (weight * x * x).sum()]])
        try:
            step = numpy.linalg.solve(information, gradient)
        except numpy.linalg.LinAlgError:
            raise ProbitError("the fit's information matrix is singular") from None
        intercept += step[0]
        slope += step[1]
        if abs(slope) > 1e6:
            raise ProbitError("the fit does not converge: the transition has no width")
        if numpy.max(numpy.abs(step)) < TOLERANCE:
            break
    else:
        raise ProbitError(f"the fit did not converge in {ITERATIONS} iterations")
    if not slope > 0:
        raise ProbitError("the fraction of ones falls as the input rises")

    covariance = numpy.linalg.inv(information)
    sigma = scale / slope
    offset = levels.mean() - intercept * scale / slope
    # sigma = scale / slope, so its standard error follows from that of the slope
    sigma_error = scale * math.sqrt(covariance[1, 1]) / slope ** 2
    return {"offset": float(offset), "sigma": float(sigma), "sigma_error": float(sigma_error),
            "decisions": int(totals.sum()), "levels": int(levels.size)}
