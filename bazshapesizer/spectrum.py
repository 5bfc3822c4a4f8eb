import math
import numbers

import numpy

SHORTEST = 16
# frequency * points / rate must be this close, relatively, to the signal bin
BIN_TOLERANCE = 1e-9


class SpectrumError(ValueError):
    pass


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SpectrumError(f"the {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SpectrumError(f"the {name} is not finite: {value!r}")
    return value


def _rate(rate):
    rate = _real(rate, "rate")
    if not rate > 0:
        raise SpectrumError(f"the rate must be positive: {rate!r}")
    return rate


def _frequency(frequency, rate):
    frequency = _real(frequency, "frequency")
    if not 0 < frequency < rate / 2:
        raise SpectrumError(f"the frequency {frequency!r} Hz is not between 0 and half the rate, {rate / 2!r} Hz")
    return frequency


def _points(points):
    if isinstance(points, bool) or not isinstance(points, numbers.Integral):
        raise SpectrumError(f"the record length is not an integer: {points!r}")
    if points < SHORTEST:
        raise SpectrumError(f"the record length {points} is below {SHORTEST} points")
    return int(points)


def coherent(frequency, points, rate):
    """The odd bin prime to the record length nearest to the frequency, and the frequency placed on it."""
    rate = _rate(rate)
    frequency = _frequency(frequency, rate)
    points = _points(points)
    target = frequency * points / rate
    candidates = [index for index in range(1, (points + 1) // 2, 2) if math.gcd(index, points) == 1]
    index = min(candidates, key=lambda candidate: (abs(candidate - target), candidate))
    return index, index * rate / points


def _samples(samples):
    if isinstance(samples, (str, bytes)):
        raise SpectrumError(f"the samples are not numbers: {samples!r}")
    try:
        array = numpy.asarray(samples)
    except ValueError:
        raise SpectrumError("the samples do not form an array of records") from None
    if array.dtype.kind not in "iuf":
        raise SpectrumError(f"the samples are not real numbers: dtype {array.dtype}")
    array = array.astype(float)
    if array.ndim == 0 or array.shape[-1] == 0:
        raise SpectrumError(f"the samples hold no record: shape {array.shape}")
    bad = numpy.count_nonzero(~numpy.isfinite(array))
    if bad:
        raise SpectrumError(f"the samples hold {bad} values that are not finite")
    return array


def _one_sided(array):
    points = array.shape[-1]
    bins = numpy.abs(numpy.fft.rfft(array, axis=-1)) ** 2 / points ** 2
    bins[..., 1:] *= 2
    # the Nyquist bin of an even record has no mirror image, so it is not doubled
    if points % 2 == 0:
        bins[..., -1] /= 2
    return bins


def power(samples):
    """One-sided power of bins 0 .. points/2 on the last axis, a sine of amplitude a reading a^2/2 on its bin."""
    return _one_sided(_samples(samples))


def _signal_bin(frequency, points, rate):
    position = frequency * points / rate
    index = round(position)
    if index < 1 or abs(position - index) > BIN_TOLERANCE * index:
        raise SpectrumError(f"the frequency {frequency!r} Hz falls on bin {position!r} of a {points}-point record, "
                            f"not on a whole bin; place it with coherent()")
    if index % 2 == 0:
        raise SpectrumError(f"the frequency {frequency!r} Hz falls on bin {index}, which is even")
    if math.gcd(index, points) != 1:
        raise SpectrumError(f"the frequency {frequency!r} Hz falls on bin {index}, which shares "
                            f"the factor {math.gcd(index, points)} with the {points}-point record")
    return index


def analyse(samples, rate, frequency, band):
    """Signal, noise and distortion, and SNDR of each record, the noise summed over the bins below the band edge."""
    array = _samples(samples)
    if array.ndim > 2:
        raise SpectrumError(f"the samples are neither a record nor a batch of records: shape {array.shape}")
    if array.shape[0] == 0:
        raise SpectrumError("the batch holds no record")
    points = array.shape[-1]
    if points < SHORTEST:
        raise SpectrumError(f"the record length {points} is below {SHORTEST} points")
    rate = _rate(rate)
    band = _real(band, "band")
    if not 0 < band < rate / 2:
        raise SpectrumError(f"the band {band!r} Hz is not between 0 and half the rate, {rate / 2!r} Hz")
    frequency = _frequency(frequency, rate)
    index = _signal_bin(frequency, points, rate)
    if index * rate / points >= band:
        raise SpectrumError(f"the signal bin {index} at {index * rate / points!r} Hz is not below "
                            f"the band edge {band!r} Hz")

    bins = _one_sided(array)
    indices = numpy.arange(bins.shape[-1])
    noise_bins = (indices >= 1) & (indices * rate / points < band) & (indices != index)
    signal = bins[..., index]
    noise = bins[..., noise_bins].sum(axis=-1)
    silent = numpy.flatnonzero(numpy.atleast_1d(noise) == 0)
    if silent.size:
        records = ", ".join(map(str, silent))
        raise SpectrumError(f"the noise power is zero in record {records}, so the SNDR is undecided")
    return {"signal_power": signal, "noise_power": noise, "sndr_db": 10 * numpy.log10(signal / noise),
            "index": index, "band_bins": int(numpy.count_nonzero(noise_bins))}
