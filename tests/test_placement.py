from collections import defaultdict

import pytest

from bazshapesizer import placement


def grouped(bits):
    found = defaultdict(list)
    for cell, owner in placement.placement(bits).items():
        found[owner].append(cell)
    return found


@pytest.mark.parametrize("bits", [2, 3, 4, 5, 6, 7, 8])
def test_every_group_holds_its_units(bits):
    found = grouped(bits)
    columns, rows = placement.shape(bits)
    assert columns * rows == 2 ** (bits + 1)
    for side in "pn":
        for net, units in placement.groups(bits):
            assert len(found[(side, net)]) == units
    assert sum(len(cells) for cells in found.values()) == columns * rows


@pytest.mark.parametrize("bits", [2, 3, 4, 5, 6, 7, 8])
def test_groups_of_two_or_more_share_the_centre(bits):
    columns, rows = placement.shape(bits)
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for (side, net), cells in grouped(bits).items():
        if len(cells) >= 2:
            assert placement.centroid(cells) == pytest.approx(centre), (side, net)


@pytest.mark.parametrize("bits", [2, 4, 6, 7])
def test_single_units_are_point_symmetric_with_p_and_n_mirrored(bits):
    columns, rows = placement.shape(bits)
    found = grouped(bits)
    (lsb_p,), (spare_p,) = found[("p", "bit0")], found[("p", placement.SPARE)]
    (lsb_n,), (spare_n,) = found[("n", "bit0")], found[("n", placement.SPARE)]

    def point(cell):
        return (columns - 1 - cell[0], rows - 1 - cell[1])

    def mirror(cell):
        return (columns - 1 - cell[0], cell[1])

    assert point(lsb_p) == spare_p and point(lsb_n) == spare_n
    assert mirror(lsb_p) == lsb_n and mirror(spare_p) == spare_n


def test_a_shifted_group_misses_the_centre():
    # the test above must be able to fail: one MSB unit moved a column off
    cells = list(grouped(6)[("p", "bit5")])
    cells[0] = (cells[0][0] + 1, cells[0][1])
    assert placement.centroid(cells) != pytest.approx((7.5, 3.5))


def test_the_reference_array_is_sixteen_by_eight_with_a_ring():
    assert placement.shape(6) == (16, 8)
    assert len(placement.dummies(6)) == 18 * 10 - 128


@pytest.mark.parametrize("bits", [1, 0, -3, 2.0, "6", None])
def test_too_few_or_garbled_bits_are_refused(bits):
    with pytest.raises(placement.PlacementError):
        placement.placement(bits)


def test_the_tcl_lists_every_unit():
    text = placement.tcl(6)
    assert "set dac_columns 16" in text and "set dac_rows 8" in text
    assert text.count("{") - 1 == 128
