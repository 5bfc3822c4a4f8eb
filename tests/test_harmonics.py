import math

import numpy
import pytest

from bazshapesizer import harmonics

POINTS = 32
AMPLITUDE = 0.8


def record(cycles, phase, distortion, points=POINTS, amplitude=AMPLITUDE, dc=0.15):
    """dc + A sin(t + phase) + sum of a_h A sin(h (t + phase) + psi_h), distortion holding (dBc, psi_h) by order."""
    angle = 2 * numpy.pi * cycles * numpy.arange(points) / points + phase
    samples = dc + amplitude * numpy.sin(angle)
    for order, (level, offset) in distortion.items():
        samples = samples + 10 ** (level / 20) * amplitude * numpy.sin(order * angle + offset)
    return samples


def apart(first, second):
    return abs(math.remainder(first - second, 2 * math.pi))


# read back

@pytest.mark.parametrize("cycles", [1, 3, 13])
@pytest.mark.parametrize("phase, third, second", [(0.7, -2.1, 1.3), (-1.9, 2.4, -0.6)])
def test_levels_and_phases_read_back(cycles, phase, third, second):
    found = harmonics.read(record(cycles, phase, {3: (-70.0, third), 2: (-80.0, second)}), cycles)
    assert found["amplitude"] == pytest.approx(AMPLITUDE, rel=1e-9)
    assert found["dc"] == pytest.approx(0.15, rel=1e-9)
    assert apart(found["phase"], phase) < 1e-3
    assert found["harmonics"][3]["level_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert found["harmonics"][2]["level_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert apart(found["harmonics"][3]["phase"], third) < 1e-3
    assert apart(found["harmonics"][2]["phase"], second) < 1e-3
    assert sorted(found["harmonics"]) == [2, 3, 4, 5, 6, 7]
    for order in range(4, 8):
        assert found["harmonics"][order]["level_dbc"] < -200


@pytest.mark.parametrize("cycles, bins", [(1, [2, 3, 4, 5, 6, 7]), (3, [6, 9, 12, 15, 14, 11]),
                                          (13, [6, 7, 12, 1, 14, 5])])
def test_orders_fold_onto_their_bins(cycles, bins):
    found = harmonics.read(record(cycles, 0.4, {}), cycles)
    assert [found["harmonics"][order]["bin"] for order in range(2, 8)] == bins


@pytest.mark.parametrize("cycles", [3, 13])
@pytest.mark.parametrize("order, offset", [(7, 2.5), (7, -0.4), (4, -2.9)])
def test_phase_of_a_folded_order(cycles, order, offset):
    found = harmonics.read(record(cycles, -1.1, {order: (-60.0, offset)}), cycles)
    assert found["harmonics"][order]["level_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert apart(found["harmonics"][order]["phase"], offset) < 1e-6


@pytest.mark.parametrize("cycles", [1, 3, 13])
def test_read_values_rebuild_the_record(cycles):
    samples = record(cycles, 2.2, {2: (-40.0, -3.0), 3: (-30.0, 1.0), 5: (-50.0, 0.2), 7: (-45.0, -1.7)})
    found = harmonics.read(samples, cycles)
    distortion = {order: (value["level_dbc"], value["phase"]) for order, value in found["harmonics"].items()
                  if value["level_dbc"] > -200}
    rebuilt = record(cycles, found["phase"], distortion, amplitude=found["amplitude"], dc=found["dc"])
    assert rebuilt == pytest.approx(samples, abs=1e-12)


def test_phases_are_wrapped_into_the_half_open_range():
    found = harmonics.read(record(3, math.pi, {3: (-50.0, math.pi), 2: (-50.0, -math.pi)}), 3)
    for angle in [found["phase"], found["harmonics"][3]["phase"], found["harmonics"][2]["phase"]]:
        assert -math.pi < angle <= math.pi
        assert apart(angle, math.pi) < 1e-9


def test_empty_bin_reads_minus_infinity():
    # a square wave of eight samples has no even harmonics at all
    found = harmonics.read([1.0, 1.0, 1.0, 1.0, -1.0, -1.0, -1.0, -1.0], 1, orders=3)
    assert found["harmonics"][2] == {"level_dbc": -math.inf, "phase": 0.0, "bin": 2}
    assert found["harmonics"][3]["level_dbc"] == pytest.approx(20 * math.log10(math.tan(math.pi / 8)), abs=1e-9)


# sfdr

@pytest.mark.parametrize("cycles", [1, 3])
@pytest.mark.parametrize("second, third, spur_order", [(-80.0, -70.0, 3), (-70.0, -80.0, 2)])
def test_sfdr_picks_the_larger_spur(cycles, second, third, spur_order):
    found = harmonics.read(record(cycles, 0.3, {2: (second, 0.5), 3: (third, -0.5)}), cycles)
    assert found["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert found["spur_bin"] == found["harmonics"][spur_order]["bin"]


def test_sfdr_counts_a_spur_that_is_no_harmonic():
    samples = record(3, 0.3, {3: (-70.0, 0.0)}) + 10 ** (-65 / 20) * AMPLITUDE * numpy.sin(
        2 * numpy.pi * 5 * numpy.arange(POINTS) / POINTS)
    found = harmonics.read(samples, 3)
    assert found["spur_bin"] == 5
    assert found["sfdr_db"] == pytest.approx(65.0, abs=0.01)


def test_sfdr_takes_the_nyquist_bin_undoubled():
    # a tone on the Nyquist bin is all in that one bin, cos(pi n) holding its full power
    spur = 1e-3 * numpy.cos(numpy.pi * numpy.arange(POINTS))
    found = harmonics.read(record(3, 0.3, {}) + spur, 3)
    assert found["spur_bin"] == POINTS // 2
    assert found["sfdr_db"] == pytest.approx(10 * math.log10(AMPLITUDE ** 2 / 2 / 1e-6), abs=1e-6)


def test_record_without_any_spur_is_refused():
    # at this phase the rounding of the transform happens to leave bins 2 to 4 exactly empty
    samples = numpy.sin(2 * numpy.pi * numpy.arange(8) / 8 + 1.8384)
    assert numpy.count_nonzero(numpy.abs(numpy.fft.rfft(samples))[2:]) == 0
    with pytest.raises(harmonics.HarmonicsError, match="SFDR is undecided"):
        harmonics.read(samples, 1, orders=3)


# refusals

def test_shortest_record_is_accepted():
    assert harmonics.read(record(1, 0.3, {}, points=8), 1, orders=3)["amplitude"] == pytest.approx(AMPLITUDE)


@pytest.mark.parametrize("samples, error", [
    (numpy.sin(numpy.arange(7)), "fewer than 8"),
    ([], "fewer than 8"),
    (numpy.where(numpy.arange(POINTS) == 5, math.nan, 0.5), "not finite"),
    (numpy.where(numpy.arange(POINTS) == 5, math.inf, 0.5), "not finite"),
    (numpy.where(numpy.arange(POINTS) == 5, -math.inf, 0.5), "not finite"),
    ("0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2", "not numbers"),
    (["0.5"] * POINTS, "not real numbers"),
    (numpy.ones(POINTS, dtype=complex), "not real numbers"),
    (numpy.ones((2, POINTS)), "not one record"),
    ([[0.5] * 8, [0.5] * 9], "do not form one record"),
])
def test_garbled_record_is_refused(samples, error):
    with pytest.raises(harmonics.HarmonicsError, match=error):
        harmonics.read(samples, 1)


@pytest.mark.parametrize("cycles, points, accepted", [
    (3 + 0.5e-9, POINTS, True),
    (3 + 2e-9, POINTS, False),
    (3 - 2e-9, POINTS, False),
    (2.5, POINTS, False),
    (1, POINTS, True),
    (0, POINTS, False),
    (-1, POINTS, False),
    (15, POINTS, True),
    (16, POINTS, False),
    (16, 33, True),
    (17, 33, False),
    (2, 33, True),
    (3, 33, False),
    (6, POINTS, False),
])
def test_cycles_limits(cycles, points, accepted):
    samples = record(round(cycles), 0.3, {}, points=points)
    if accepted:
        assert harmonics.read(samples, cycles)["amplitude"] == pytest.approx(AMPLITUDE)
    else:
        with pytest.raises(harmonics.HarmonicsError, match="cycles count"):
            harmonics.read(samples, cycles)


@pytest.mark.parametrize("cycles", [math.nan, math.inf, "3", True, None, 3j])
def test_cycles_that_are_no_number_are_refused(cycles):
    with pytest.raises(harmonics.HarmonicsError, match="cycles count"):
        harmonics.read(record(3, 0.3, {}), cycles)


@pytest.mark.parametrize("points, cycles, orders, error", [
    (33, 1, 16, None),
    (33, 1, 17, "orders 16 and 17 land on one bin, 16"),
    (9, 2, 4, None),
    (9, 2, 8, "order 8 lands on the fundamental's bin 2"),
    (POINTS, 1, 15, None),
    (POINTS, 1, 16, "order 16 lands on the Nyquist bin 16"),
    (POINTS, 3, 15, None),
    (POINTS, 3, 16, "order 16 lands on the Nyquist bin 16"),
    (POINTS, 1, 1, "below 2"),
    (POINTS, 1, 7.0, "not an integer"),
    (POINTS, 1, True, "not an integer"),
])
def test_orders_that_share_a_bin_are_refused(points, cycles, orders, error):
    samples = record(cycles, 0.3, {}, points=points)
    if error is None:
        assert len(harmonics.read(samples, cycles, orders)["harmonics"]) == orders - 1
    else:
        with pytest.raises(harmonics.HarmonicsError, match=error):
            harmonics.read(samples, cycles, orders)


@pytest.mark.parametrize("amplitude, accepted", [(0.0, False), (0.4e-12, False), (1e-12, True)])
def test_record_without_a_fundamental_is_refused(amplitude, accepted):
    # peak to peak is twice the amplitude, so the limit of 1e-12 falls between the last two
    samples = record(1, 0.0, {}, amplitude=amplitude, dc=0.5)
    if accepted:
        assert harmonics.read(samples, 1)["amplitude"] == pytest.approx(1e-12, rel=1e-3)
    else:
        with pytest.raises(harmonics.HarmonicsError, match="no fundamental"):
            harmonics.read(samples, 1)


def test_empty_fundamental_bin_is_refused():
    with pytest.raises(harmonics.HarmonicsError, match="bin 1 being empty"):
        harmonics.read([1.0, -1.0] * 16, 1)
