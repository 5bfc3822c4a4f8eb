SPARE = "spare"


class PlacementError(ValueError):
    pass


def shape(bits):
    """Columns and rows of the active DAC array, both sides together."""
    if not isinstance(bits, int) or bits < 2:
        raise PlacementError(f"a common-centroid DAC needs at least 2 bits, not {bits!r}")
    rows = 2 ** ((bits + 1) // 2)
    columns = 2 ** (bits + 1) // rows
    return columns, rows


def _interleaved_rank(x, y, width, height):
    """Rank of a cell in a Bayer order, so that every run of ranks 2^k to 2^(k+1) spreads evenly."""
    x_bits = width.bit_length() - 1
    y_bits = height.bit_length() - 1
    rank = 0
    shift = 0
    level = 0
    while level < max(x_bits, y_bits):
        if level < x_bits and level < y_bits:
            code = ((x >> level & 1) ^ (y >> level & 1)) << 1 | (y >> level & 1)
            code = (0, 2, 3, 1)[code]
            rank = rank << 2 | code
        elif level < x_bits:
            rank = rank << 1 | (x >> level & 1)
        else:
            rank = rank << 1 | (y >> level & 1)
        level += 1
    return rank


def groups(bits):
    """Units of each net of one side: the bit groups MSB first, then the spare unit."""
    named = [(f"bit{position}", 2 ** position) for position in reversed(range(bits))]
    return named + [(SPARE, 1)]


def placement(bits):
    """Side and net of every active unit, keyed by (column, row) of the active array.

    The array splits into quadrants about its centre. The p side holds the upper right
    and lower left quadrants, the n side the upper left and lower right. A cell (i, j) of
    the upper right quadrant names an orbit of four cells that are point-symmetric and
    mirrored about the vertical axis. Each orbit gives two point-symmetric units to one
    net of each side, so every group of two or more units has its centroid at the centre.
    The orbit next to the centre holds the four single units: each side's LSB and spare
    unit, point-symmetric, with p and n mirrored.
    """
    columns, rows = shape(bits)
    half_x, half_y = columns // 2, rows // 2
    ranked = sorted(((i, j) for i in range(half_x) for j in range(half_y)),
                    key=lambda cell: _interleaved_rank(*cell, half_x, half_y))
    if ranked[0] != (0, 0):
        raise PlacementError("the first rank is not the cell next to the centre")

    # rank 0 holds the singles, then each group takes the next 2^(k-1) ranks, LSB first
    orbits = {ranked[0]: "single"}
    start = 1
    for position in range(1, bits):
        for cell in ranked[start:start + 2 ** (position - 1)]:
            orbits[cell] = f"bit{position}"
        start += 2 ** (position - 1)
    if start != len(ranked):
        raise PlacementError(f"{len(ranked)} orbits, {start} given to groups")

    units = {}
    for (i, j), net in orbits.items():
        upper_right = (half_x + i, half_y + j)
        lower_left = (half_x - 1 - i, half_y - 1 - j)
        upper_left = (half_x - 1 - i, half_y + j)
        lower_right = (half_x + i, half_y - 1 - j)
        if net == "single":
            units[upper_right] = ("p", "bit0")
            units[lower_left] = ("p", SPARE)
            units[upper_left] = ("n", "bit0")
            units[lower_right] = ("n", SPARE)
        else:
            units[upper_right] = units[lower_left] = ("p", net)
            units[upper_left] = units[lower_right] = ("n", net)
    return units


def dummies(bits):
    """Cells of the dummy ring, in the coordinates of the active array (from -1 to the size)."""
    columns, rows = shape(bits)
    ring = []
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            if column in (-1, columns) or row in (-1, rows):
                ring.append((column, row))
    return ring


def centroid(cells):
    return (sum(x for x, _ in cells) / len(cells), sum(y for _, y in cells) / len(cells))


def tcl(bits):
    """The placement as Tcl variables for the DAC layout script."""
    columns, rows = shape(bits)
    units = placement(bits)
    listed = " ".join(f"{{{column} {row} {side} {net}}}"
                      for (column, row), (side, net) in sorted(units.items(), key=lambda item: (item[0][1], item[0][0])))
    return f"set dac_columns {columns}\nset dac_rows {rows}\nset dac_units {{{listed}}}\n"
