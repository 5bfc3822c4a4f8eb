import math
import numbers

import numpy

from bazshapesizer import spectrum

SHORTEST = 8
# cycles must lie this close to a whole number
CYCLES_TOLERANCE = 1e-9
# a record whose samples all lie within this span of one another holds no tone
FLAT_SPAN = 1e-12


class HarmonicsError(ValueError):
    pass


def _record(samples):
    if isinstance(samples, (str, bytes)):
        raise HarmonicsError(f"the samples are not numbers: {samples!r}")
    try:
        array = numpy.asarray(samples)
    except ValueError:
        raise HarmonicsError("the samples do not form one record") from None
    if array.dtype.kind not in "iuf":
        raise HarmonicsError(f"the samples are not real numbers: dtype {array.dtype}")
    if array.ndim != 1:
        raise HarmonicsError(f"the samples are not one record: shape {array.shape}")
    if array.size < SHORTEST:
        raise HarmonicsError(f"the record holds {array.size} samples, fewer than {SHORTEST}")
    array = array.astype(float)
    bad = numpy.count_nonzero(~numpy.isfinite(array))
    if bad:
        raise HarmonicsError(f"the record holds {bad} values that are not finite")
    return array


def _cycles(cycles, points):
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Real) or not math.isfinite(cycles):
        raise HarmonicsError(f"the cycles count is not a finite number: {cycles!r}")
    whole = int(round(cycles))
    if abs(cycles - whole) > CYCLES_TOLERANCE:
        raise HarmonicsError(f"the cycles count {cycles!r} is not a whole number")
    if whole < 1 or 2 * whole >= points:
        raise HarmonicsError(f"the cycles count {whole} is not between 1 and half the {points} samples")
    if math.gcd(whole, points) != 1:
        raise HarmonicsError(f"the cycles count {whole} shares the factor {math.gcd(whole, points)} "
                             f"with the {points} samples, so the record repeats itself")
    return whole


def _orders(orders):
    if isinstance(orders, bool) or not isinstance(orders, numbers.Integral):
        raise HarmonicsError(f"the highest order is not an integer: {orders!r}")
    if orders < 2:
        raise HarmonicsError(f"the highest order {orders} is below 2")
    return int(orders)


def _folded(order, cycles, points):
    raw = order * cycles % points
    return min(raw, points - raw), raw > points / 2


def _bins(cycles, points, orders):
    """The bin of each order from 2 up, and whether it folds, refusing orders that cannot be told apart."""
    bins = {order: _folded(order, cycles, points) for order in range(2, orders + 1)}
    for order, (index, _) in bins.items():
        if index == cycles:
            raise HarmonicsError(f"order {order} lands on the fundamental's bin {index}")
    for order, (index, _) in bins.items():
        if 2 * index == points:
            raise HarmonicsError(f"order {order} lands on the Nyquist bin {index}, where its level and phase "
                                 f"cannot be told apart")
    seen = {}
    for order, (index, _) in bins.items():
        if index in seen:
            raise HarmonicsError(f"orders {seen[index]} and {order} land on one bin, {index}")
        seen[index] = order
    return bins


def _wrap(angle):
    """The angle moved into (-pi, pi]."""
    return math.pi - (math.pi - angle) % (2 * math.pi)


def read(samples, cycles, orders=7):
    """The fundamental, each harmonic's level and phase against it, and the SFDR of a coherent record.

    The record is x[n] = dc + A sin(t + phi) + sum over h of a_h A sin(h (t + phi) + psi_h) with
    t = 2 pi cycles n / M. A harmonic that folds about half the rate reads at its folded bin
    with its phase mirrored, so its phase is taken back to the unfolded tone's before phi is
    removed. A harmonic whose bin is empty reads -inf dBc and phase 0.
    """
    array = _record(samples)
    points = array.size
    cycles = _cycles(cycles, points)
    orders = _orders(orders)
    bins = _bins(cycles, points, orders)
    if numpy.ptp(array) <= FLAT_SPAN:
        raise HarmonicsError(f"the record holds no fundamental, every sample lying within {FLAT_SPAN} of the others")

    # fundamental
    transform = numpy.fft.rfft(array)
    amplitude = 2 * abs(transform[cycles]) / points
    if amplitude == 0:
        raise HarmonicsError(f"the record holds no fundamental, bin {cycles} being empty")
    phase = _wrap(float(numpy.angle(transform[cycles])) + math.pi / 2)

    # harmonics
    harmonics = {}
    for order, (index, folds) in bins.items():
        value = transform[index]
        level = 2 * abs(value) / points / amplitude
        if level == 0:
            harmonics[order] = {"level_dbc": -math.inf, "phase": 0.0, "bin": index}
            continue
        measured = float(numpy.angle(value)) + math.pi / 2
        if folds:
            measured = math.pi - measured
        harmonics[order] = {"level_dbc": 20 * math.log10(level), "phase": _wrap(measured - order * phase),
                            "bin": index}

    # largest spur
    power = spectrum.power(array)
    others = power.copy()
    others[[0, cycles]] = 0
    spur = int(numpy.argmax(others))
    if others[spur] == 0:
        raise HarmonicsError("every bin but DC and the fundamental's is empty, so the SFDR is undecided")
    return {"dc": float(transform[0].real / points), "amplitude": float(amplitude), "phase": phase,
            "harmonics": harmonics, "sfdr_db": float(10 * math.log10(power[cycles] / others[spur])),
            "spur_bin": spur}
