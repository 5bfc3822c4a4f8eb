import json
import math
from bisect import bisect_right
from pathlib import Path

PATH = Path(__file__).resolve().parent / "tables" / "device_tables.json"
AXES = ("vgs_v", "vsb_v", "w_um", "gate_v", "reverse_v", "vds_v")
SHAPES = {
    "ron_ohm": ("vgs_v", "vsb_v", "w_um"),
    "gate_ff": ("gate_v", "w_um"),
    "junction_ff": ("reverse_v", "w_um"),
    "off_na": ("vds_v", "w_um"),
}

# a query this close to the end of an axis is taken as the end, so that sums of steps reach it
TOLERANCE = 1e-9


class TableError(ValueError):
    pass


def _key(data, key, where):
    if not isinstance(data, dict):
        raise TableError(f"{where} is not a mapping")
    if key not in data:
        raise TableError(f"{where} has no {key}")
    return data[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TableError(f"{where} is not finite: {value!r}")
    return float(value)


def _axis(values, name):
    if not isinstance(values, list) or len(values) < 2:
        raise TableError(f"axes.{name} is not a list of at least two points")
    points = tuple(_number(value, f"axes.{name}") for value in values)
    if any(second <= first for first, second in zip(points, points[1:])):
        raise TableError(f"axes.{name} does not rise from point to point")
    if points[0] < 0 or (name == "w_um" and points[0] == 0):
        raise TableError(f"axes.{name} starts at {points[0]:g}, below its least magnitude")
    return points


def _array(values, lengths, where):
    """A nested list of the given lengths, each value finite and positive."""
    if not lengths:
        value = _number(values, where)
        if not value > 0:
            raise TableError(f"{where} is not positive: {value!r}")
        return value
    if not isinstance(values, list) or len(values) != lengths[0]:
        size = len(values) if isinstance(values, list) else "no"
        raise TableError(f"{where} holds {size} rows where its axis has {lengths[0]}")
    return [_array(value, lengths[1:], f"{where}[{index}]") for index, value in enumerate(values)]


def _place(axis, value, name, logarithmic=False):
    """The lower index on an axis and the fraction of the step to the value, which must lie on the axis."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{name} is not a number: {value!r}")
    if value < axis[0] - TOLERANCE or value > axis[-1] + TOLERANCE:
        raise TableError(f"{name} = {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    value = min(max(value, axis[0]), axis[-1])
    index = min(bisect_right(axis, value) - 1, len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    if logarithmic:
        return index, math.log(value / low) / math.log(high / low)
    return index, (value - low) / (high - low)


def _between(low, high, fraction, logarithmic=False):
    if logarithmic:
        return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
    return low + fraction * (high - low)


class Tables:
    """Device tables of the switch devices, by device name and corner, with voltages as magnitudes."""

    def __init__(self, data, where="the table"):
        if not isinstance(data, dict):
            raise TableError(f"{where} does not hold a mapping at the top")
        if not isinstance(_key(data, "generated_by", where), str):
            raise TableError(f"{where} does not say which generator wrote it")
        axes = _key(data, "axes", where)
        self.axes = {name: _axis(_key(axes, name, "axes"), name) for name in AXES}
        shapes = _key(data, "shapes", where)
        for name, expected in SHAPES.items():
            if _key(shapes, name, "shapes") != list(expected):
                raise TableError(f"shapes.{name} is not {', '.join(expected)}")
        corners = _key(data, "corners", where)
        if not isinstance(corners, dict) or not corners:
            raise TableError(f"{where} names no corners")
        self.corners = tuple(corners)
        devices = _key(data, "devices", where)
        if not isinstance(devices, dict) or not devices:
            raise TableError(f"{where} holds no devices")
        self.devices = tuple(devices)
        self._tables = {}
        for device in self.devices:
            held = _key(devices[device], "corners", f"devices.{device}")
            if not isinstance(held, dict) or set(held) != set(self.corners):
                raise TableError(f"devices.{device} does not hold exactly the corners {', '.join(self.corners)}")
            for corner in self.corners:
                for name, axes in SHAPES.items():
                    path = f"devices.{device}.corners.{corner}.{name}"
                    values = _key(held[corner], name, f"devices.{device}.corners.{corner}")
                    lengths = [len(self.axes[axis]) for axis in axes]
                    self._tables[device, corner, name] = _array(values, lengths, path)

    def _table(self, device, corner, name):
        if device not in self.devices:
            raise TableError(f"the table holds no device {device!r}, only {', '.join(self.devices)}")
        if corner not in self.corners:
            raise TableError(f"the table holds no corner {corner!r}, only {', '.join(self.corners)}")
        return self._tables[device, corner, name]

    def _across_width(self, rows, w_um, row_value):
        """Log-log in width between the two widths around w_um, each row first taken at its voltage."""
        index, fraction = _place(self.axes["w_um"], w_um, "w_um", logarithmic=True)
        return _between(row_value(rows, index), row_value(rows, index + 1), fraction, logarithmic=True)

    def ron_ohm(self, device, corner, vgs, vsb, w_um):
        """On-resistance near zero drain-source voltage, linear in log(ron) over vgs, vsb and log(width)."""
        table = self._table(device, corner, "ron_ohm")
        places = (_place(self.axes["vgs_v"], vgs, "vgs"), _place(self.axes["vsb_v"], vsb, "vsb"),
                  _place(self.axes["w_um"], w_um, "w_um", logarithmic=True))
        total = 0.0
        for gate_step in (0, 1):
            for source_step in (0, 1):
                for width_step in (0, 1):
                    weight = 1.0
                    for (_, fraction), step in zip(places, (gate_step, source_step, width_step)):
                        weight *= fraction if step else 1.0 - fraction
                    value = table[places[0][0] + gate_step][places[1][0] + source_step][places[2][0] + width_step]
                    total += weight * math.log(value)
        return math.exp(total)

    def gate_ff(self, device, corner, w_um, on):
        """Cgg with the drain, source and bulk together, with the gate at 0 V or, when on, at the top of gate_v."""
        if not isinstance(on, bool):
            raise TableError(f"on is not True or False: {on!r}")
        row = self._table(device, corner, "gate_ff")[-1 if on else 0]
        return self._across_width(row, w_um, lambda values, index: values[index])

    def junction_ff(self, device, corner, w_um, reverse_v):
        """Drain junction capacitance to the bulk, linear in the reverse voltage."""
        table = self._table(device, corner, "junction_ff")
        index, fraction = _place(self.axes["reverse_v"], reverse_v, "reverse_v")
        return self._across_width(table, w_um, lambda rows, width: _between(rows[index][width],
                                                                            rows[index + 1][width], fraction))

    def off_na(self, device, corner, w_um, vds):
        """Drain current with the gate at the source, linear in the drain-source voltage."""
        table = self._table(device, corner, "off_na")
        index, fraction = _place(self.axes["vds_v"], vds, "vds")
        return self._across_width(table, w_um, lambda rows, width: _between(rows[index][width],
                                                                            rows[index + 1][width], fraction))


def load(path=None):
    """Read the device tables, the committed ones by default, and check every value that a query can reach."""
    path = PATH if path is None else Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"no device table at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path} cannot be read: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error}") from None
    return Tables(data, str(path))
