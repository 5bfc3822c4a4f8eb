import math

import numpy
import pytest

from bazshapesizer import spectrum

RATE = 4e6
BAND = 200e3
POINTS = 8192


def tone(index, amplitude, points=POINTS, phase=0.3):
    return amplitude * numpy.sin(2 * numpy.pi * index * numpy.arange(points) / points + phase)


def in_band_power(samples, index):
    """One-sided power below the band edge from a plain FFT, DC and the signal bin left out."""
    points = len(samples)
    transform = numpy.fft.fft(samples)
    return sum(2 * abs(transform[number]) ** 2 / points ** 2
               for number in range(1, points // 2) if number * RATE / points < BAND and number != index)


def noise(index, in_band, points=POINTS, seed=1):
    drawn = numpy.random.default_rng(seed).standard_normal(points)
    return drawn * math.sqrt(in_band / in_band_power(drawn, index))


# bins

@pytest.mark.parametrize("frequency, points, index, placed", [
    (191.47e3, 1024, 49, 191.406e3),
    (191.47e3, 8192, 393, 191.895e3),
    (20e3, 8192, 41, 20.0195e3),
])
def test_reference_bins(frequency, points, index, placed):
    found, frequency = spectrum.coherent(frequency, points, RATE)
    assert found == index
    assert frequency == pytest.approx(placed, abs=0.5)
    assert frequency == index * RATE / points


@pytest.mark.parametrize("offset, index", [(-1e-6, 41), (1e-6, 43), (0.0, 41)])
def test_midpoint_picks_the_nearer_bin_and_a_tie_the_lower(offset, index):
    frequency = (42 + offset) * RATE / POINTS
    assert spectrum.coherent(frequency, POINTS, RATE)[0] == index


@pytest.mark.parametrize("position, index", [(24.9, 23), (25.1, 27), (25.0, 23), (24.0, 23), (26.0, 27)])
def test_bin_sharing_a_factor_with_the_length_is_skipped(position, index):
    assert spectrum.coherent(position * RATE / 1000, 1000, RATE)[0] == index


@pytest.mark.parametrize("position, index", [(0.01, 1), (511.9, 511), (509.9, 509)])
def test_bins_at_either_end(position, index):
    assert spectrum.coherent(position * RATE / 1024, 1024, RATE)[0] == index


def test_shortest_record_and_highest_frequency_are_accepted():
    assert spectrum.coherent(7.9, 16, 16.0) == (7, 7.0)
    assert spectrum.coherent(numpy.nextafter(RATE / 2, 0), 1024, RATE)[0] == 511


@pytest.mark.parametrize("frequency, points, rate", [
    (math.nan, 1024, RATE),
    (math.inf, 1024, RATE),
    (0.0, 1024, RATE),
    (-20e3, 1024, RATE),
    (RATE / 2, 1024, RATE),
    ("20e3", 1024, RATE),
    (True, 1024, RATE),
    (20e3, 15, RATE),
    (20e3, 1024.5, RATE),
    (20e3, 1024.0, RATE),
    (20e3, "1024", RATE),
    (20e3, True, RATE),
    (20e3, 1024, 0.0),
    (20e3, 1024, -RATE),
    (20e3, 1024, math.nan),
])
def test_coherent_refuses(frequency, points, rate):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent(frequency, points, rate)


# power scaling

def test_sine_reads_half_its_amplitude_squared():
    bins = spectrum.power(tone(49, 0.7, 1024))
    assert bins.shape == (513,)
    assert bins[49] == pytest.approx(0.245, rel=1e-12)
    assert bins.sum() == pytest.approx(0.245, rel=1e-12)


def test_constant_reads_its_square_in_bin_zero():
    bins = spectrum.power(numpy.full(1024, -0.3))
    assert bins[0] == pytest.approx(0.09, rel=1e-12)
    assert bins[1:].sum() == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("points", [1024, 1000, 1001])
def test_parseval(points):
    samples = numpy.random.default_rng(7).normal(0.2, 0.5, points)
    assert spectrum.power(samples).sum() == pytest.approx(numpy.mean(samples ** 2), rel=1e-12)


def test_power_works_on_the_last_axis():
    records = numpy.random.default_rng(3).standard_normal((3, 1024))
    bins = spectrum.power(records)
    assert bins.shape == (3, 513)
    for row, record in zip(bins, records):
        assert row == pytest.approx(spectrum.power(record), rel=1e-12)


@pytest.mark.parametrize("samples", [1.0, [], numpy.zeros((2, 0)), "0.5", [0.5, "x"], [[1.0, 2.0], [3.0]],
                                     numpy.ones(64, dtype=complex), numpy.ones(64, dtype=bool),
                                     [0.0, math.nan, 1.0]])
def test_power_refuses(samples):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.power(samples)


# hand calculation

@pytest.mark.parametrize("points, band_bins", [(POINTS, 408), (1024, 50)])
def test_scaled_noise_gives_sixty_decibels(points, band_bins):
    index, frequency = spectrum.coherent(191.47e3, points, RATE)
    samples = tone(index, 1.6, points) + noise(index, 1.28e-6, points)
    result = spectrum.analyse(samples, RATE, frequency, BAND)
    assert result["index"] == index
    assert result["band_bins"] == band_bins
    assert result["signal_power"] == pytest.approx(1.28, rel=1e-3)
    assert result["noise_power"] == pytest.approx(1.28e-6, rel=1e-9)
    assert result["sndr_db"] == pytest.approx(60.0, abs=0.05)


def test_third_harmonic_in_the_band_is_counted():
    index, frequency = spectrum.coherent(20e3, POINTS, RATE)
    assert index == 41
    samples = tone(41, 1.6) + tone(123, 1.6 * 10 ** (-50 / 20), phase=1.1) + noise(41, 1.28e-9)
    assert spectrum.analyse(samples, RATE, frequency, BAND)["sndr_db"] == pytest.approx(50.0, abs=0.1)


def test_third_harmonic_above_the_band_is_not_counted():
    index, frequency = spectrum.coherent(191.47e3, POINTS, RATE)
    clean = tone(index, 1.6) + noise(index, 1.28e-6)
    distorted = clean + tone(3 * index, 1.6 * 10 ** (-50 / 20), phase=1.1)
    expected = spectrum.analyse(clean, RATE, frequency, BAND)["sndr_db"]
    found = spectrum.analyse(distorted, RATE, frequency, BAND)["sndr_db"]
    assert found == pytest.approx(expected, abs=1e-6)
    assert found == pytest.approx(60.0, abs=0.05)


def test_batch_matches_each_record():
    index, frequency = spectrum.coherent(20e3, POINTS, RATE)
    records = numpy.stack([tone(index, 1.6) + noise(index, 1.28e-6, seed=1),
                           tone(index, 0.4) + noise(index, 1e-5, seed=2),
                           tone(index, 1.0) + tone(3 * index, 0.01) + noise(index, 1e-8, seed=3)])
    batch = spectrum.analyse(records, RATE, frequency, BAND)
    assert batch["sndr_db"].shape == (3,)
    for number, record in enumerate(records):
        alone = spectrum.analyse(record, RATE, frequency, BAND)
        for key in ("signal_power", "noise_power", "sndr_db"):
            assert batch[key][number] == pytest.approx(alone[key], rel=1e-12)
        assert (batch["index"], batch["band_bins"]) == (alone["index"], alone["band_bins"])


def test_shortest_record_is_analysed():
    drawn = numpy.random.default_rng(5).standard_normal(16) * 1e-3
    result = spectrum.analyse(tone(1, 1.0, 16) + drawn, 16.0, 1.0, 7.5)
    assert result["index"] == 1
    assert result["band_bins"] == 6


# refusals

def _record(index=41, points=POINTS):
    return tone(index, 1.6, points) + noise(index, 1.28e-6, points)


def test_frequency_just_within_the_bin_tolerance_is_accepted():
    frequency = 41 * RATE / POINTS * (1 + 0.5e-9)
    assert spectrum.analyse(_record(), RATE, frequency, BAND)["index"] == 41


def test_band_just_above_the_signal_bin_is_accepted():
    frequency = 393 * RATE / POINTS
    result = spectrum.analyse(_record(393), RATE, frequency, numpy.nextafter(frequency, RATE))
    assert result["index"] == 393
    assert result["band_bins"] == 392


@pytest.mark.parametrize("frequency, match", [
    (41 * RATE / POINTS + 1.0, "not on a whole bin"),
    (41 * RATE / POINTS * (1 + 2e-9), "not on a whole bin"),
    (42 * RATE / POINTS, "even"),
    (0.3 * RATE / POINTS, "not on a whole bin"),
    (0.0, "frequency"),
    (-41 * RATE / POINTS, "frequency"),
    (math.nan, "frequency"),
    (RATE / 2, "frequency"),
    ("20e3", "frequency"),
    (411 * RATE / POINTS, "band edge"),
])
def test_analyse_refuses_the_frequency(frequency, match):
    with pytest.raises(spectrum.SpectrumError, match=match):
        spectrum.analyse(_record(), RATE, frequency, BAND)


@pytest.mark.parametrize("index, factor", [(25, 25), (15, 5)])
def test_analyse_refuses_a_bin_sharing_a_factor(index, factor):
    with pytest.raises(spectrum.SpectrumError, match=f"factor {factor} "):
        spectrum.analyse(_record(index, 1000), RATE, index * RATE / 1000, BAND)


def test_analyse_refuses_a_signal_on_the_band_edge():
    frequency = 41 * RATE / POINTS
    with pytest.raises(spectrum.SpectrumError, match="band edge"):
        spectrum.analyse(_record(), RATE, frequency, frequency)


@pytest.mark.parametrize("band", [0.0, -BAND, RATE / 2, math.nan, math.inf, "200e3"])
def test_analyse_refuses_the_band(band):
    with pytest.raises(spectrum.SpectrumError, match="band"):
        spectrum.analyse(_record(), RATE, 41 * RATE / POINTS, band)


def test_band_just_below_half_the_rate_is_accepted():
    result = spectrum.analyse(_record(), RATE, 41 * RATE / POINTS, numpy.nextafter(RATE / 2, 0))
    assert result["band_bins"] == POINTS // 2 - 2


@pytest.mark.parametrize("rate", [0.0, -RATE, math.nan])
def test_analyse_refuses_the_rate(rate):
    with pytest.raises(spectrum.SpectrumError, match="rate"):
        spectrum.analyse(_record(), rate, 20e3, BAND)


def test_analyse_refuses_a_short_record():
    with pytest.raises(spectrum.SpectrumError, match="below 16 points"):
        spectrum.analyse(tone(1, 1.0, 15) + 1e-3, 15.0, 1.0, 7.0)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_analyse_refuses_a_sample_that_is_not_finite(value):
    samples = _record()
    samples[100] = value
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.analyse(samples, RATE, 41 * RATE / POINTS, BAND)


def test_analyse_refuses_zero_noise():
    with pytest.raises(spectrum.SpectrumError, match="noise power is zero"):
        spectrum.analyse(numpy.zeros(POINTS), RATE, 41 * RATE / POINTS, BAND)


def test_analyse_names_the_silent_record_of_a_batch():
    records = numpy.stack([_record(), numpy.zeros(POINTS), _record()])
    with pytest.raises(spectrum.SpectrumError, match="zero in record 1, so"):
        spectrum.analyse(records, RATE, 41 * RATE / POINTS, BAND)


@pytest.mark.parametrize("samples", [numpy.zeros((2, 2, POINTS)), numpy.zeros((0, POINTS)), "record"])
def test_analyse_refuses_a_garbled_batch(samples):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(samples, RATE, 41 * RATE / POINTS, BAND)
