import json
from pathlib import Path

from . import placement

SWITCHES = ("s1", "s2", "s3_n", "s3_p", "s4")
NODES = ("top", "plate_a", "plate_b", "g")


class RecordError(ValueError):
    pass


def _number(value, where, integer=False, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where} is not a number: {value!r}")
    if integer and value != int(value):
        raise RecordError(f"{where} is not an integer: {value!r}")
    if positive and not value > 0:
        raise RecordError(f"{where} must be positive: {value!r}")
    if not positive and value < 0:
        raise RecordError(f"{where} must not be negative: {value!r}")
    return int(value) if integer else float(value)


def _section(data, key, where="record"):
    if not isinstance(data, dict) or key not in data:
        raise RecordError(f"{where} has no {key}")
    return data[key]


def load(path):
    """Read a sizing record and check every field that the generators and benches use."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"no sizing record at {path}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    return check(data)


def check(data):
    _number(_section(data, "bits"), "bits", integer=True)
    _number(_section(data, "b"), "b", integer=True)
    _number(_section(data, "c"), "c", integer=True)
    unit = _section(data, "unit")
    for key in ("w_um", "l_um", "c_ff"):
        _number(_section(unit, key, "unit"), f"unit.{key}")
    if not isinstance(_section(unit, "device", "unit"), str):
        raise RecordError("unit.device is not a name")
    switches = _section(data, "switches")
    for name in SWITCHES:
        switch = _section(switches, name, "switches")
        _number(_section(switch, "w_um", name), f"{name}.w_um")
        _number(_section(switch, "l_um", name), f"{name}.l_um")
        _number(_section(switch, "fingers", name), f"{name}.fingers", integer=True)
        if not isinstance(_section(switch, "device", name), str):
            raise RecordError(f"{name}.device is not a name")
    parasitics = _section(data, "parasitics_ff")
    for part in ("devices", "wiring"):
        lumps = _section(parasitics, part, "parasitics_ff")
        for node in NODES:
            _number(_section(lumps, node, f"parasitics_ff.{part}"), f"parasitics_ff.{part}.{node}", positive=False)
    _number(_section(parasitics, "plate_a_to_plate_b", "parasitics_ff"), "parasitics_ff.plate_a_to_plate_b",
            positive=False)
    timing = _section(data, "timing_ns")
    for key in ("period", "sample", "redistribute"):
        _number(_section(timing, key, "timing_ns"), f"timing_ns.{key}")
    return data


def parasitics_ff(record):
    """Estimated capacitance on each node of the network, devices and wiring together."""
    lumps = record["parasitics_ff"]
    return {node: lumps["devices"][node] + lumps["wiring"][node] for node in NODES}


def tcl(record):
    """The record as Tcl variables, for the Magic layout scripts."""
    lines = [f"set bits {record['bits']}", f"set b {record['b']}", f"set c {record['c']}"]
    unit = record["unit"]
    lines += [f"set unit_device {unit['device']}", f"set unit_w {unit['w_um']}", f"set unit_l {unit['l_um']}"]
    for name in SWITCHES:
        switch = record["switches"][name]
        lines += [f"set {name}_device {switch['device']}", f"set {name}_w {switch['w_um']}",
                  f"set {name}_l {switch['l_um']}", f"set {name}_fingers {switch['fingers']}"]
    return "\n".join(lines) + "\n" + placement.tcl(record["bits"])
