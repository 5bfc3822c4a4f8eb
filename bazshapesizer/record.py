import json
from pathlib import Path

from . import placement

SWITCHES = ("s1", "s2", "s3_n", "s3_p", "s4")
NODES = ("top", "plate_a", "plate_b", "g")
COMPARATOR = ("clock_p", "clock_n", "tail", "input", "capacitor", "latch_p", "latch_n", "reset", "buffer_p",
              "buffer_n", "ready_p", "ready_n")
SAMPLER = ("main", "input", "assist", "ground", "charge", "pass", "down", "track", "up", "off", "inverter_p",
           "inverter_n")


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


def _device(device, name):
    _number(_section(device, "w_um", name), f"{name}.w_um")
    _number(_section(device, "l_um", name), f"{name}.l_um")
    _number(_section(device, "fingers", name), f"{name}.fingers", integer=True)
    if not isinstance(_section(device, "device", name), str):
        raise RecordError(f"{name}.device is not a name")


def read(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"no sizing record at {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path} is not JSON: {error}") from None


def load(path):
    """Read a sizing record and check every field that the generators and benches use."""
    return check(read(path))


def load_for_sampler(path):
    """Read a sizing record and check the fields that the sampler's sizing reads, which size writes."""
    data = read(path)
    _core(data)
    _loop(data)
    return data


def _core(data):
    if not isinstance(data, dict):
        raise RecordError("the record is not a mapping")
    if not isinstance(_section(data, "name"), str):
        raise RecordError("name is not a name")
    _number(_section(data, "bits"), "bits", integer=True)
    unit = _section(data, "unit")
    _number(_section(unit, "c_ff", "unit"), "unit.c_ff")
    parasitics = _section(data, "parasitics_ff")
    for part in ("devices", "wiring"):
        lumps = _section(parasitics, part, "parasitics_ff")
        for node in NODES:
            _number(_section(lumps, node, f"parasitics_ff.{part}"), f"parasitics_ff.{part}.{node}", positive=False)
    timing = _section(data, "timing_ns")
    for key in ("period", "sample", "redistribute"):
        _number(_section(timing, key, "timing_ns"), f"timing_ns.{key}")


def _loop(data):
    loop = _section(data, "loop")
    for key in ("sndr_db", "supply_v", "noise_uv"):
        _number(_section(loop, key, "loop"), f"loop.{key}")


def check(data):
    _core(data)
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
        _device(_section(switches, name, "switches"), name)
    comparator = _section(data, "comparator")
    devices = _section(comparator, "devices", "comparator")
    for name in COMPARATOR:
        _device(_section(devices, name, "comparator.devices"), f"comparator.{name}")
    _number(_section(comparator, "reset_ns", "comparator"), "comparator.reset_ns")
    kickback = _section(comparator, "kickback", "comparator")
    for key in ("load_on_g_ff", "step_uv", "charge_ac"):
        _number(_section(kickback, key, "comparator.kickback"), f"comparator.kickback.{key}")
    predicted = _section(comparator, "predicted", "comparator")
    if not isinstance(predicted, dict) or not predicted:
        raise RecordError("comparator.predicted holds no corner")
    for corner, figures in predicted.items():
        _number(_section(figures, "noise_uv", f"comparator.predicted.{corner}"),
                f"comparator.predicted.{corner}.noise_uv")
    parasitics = _section(data, "parasitics_ff")
    for part in ("devices", "wiring"):
        lumps = _section(parasitics, part, "parasitics_ff")
        for node in NODES:
            _number(_section(lumps, node, f"parasitics_ff.{part}"), f"parasitics_ff.{part}.{node}", positive=False)
    _number(_section(parasitics, "plate_a_to_plate_b", "parasitics_ff"), "parasitics_ff.plate_a_to_plate_b",
            positive=False)
    sampler = _section(data, "sampler")
    devices = _section(sampler, "devices", "sampler")
    for name in SAMPLER:
        _device(_section(devices, name, "sampler.devices"), f"sampler.{name}")
    capacitor = _section(sampler, "capacitor", "sampler")
    for key in ("w_um", "l_um"):
        _number(_section(capacitor, key, "sampler.capacitor"), f"sampler.capacitor.{key}")
    if not isinstance(_section(capacitor, "device", "sampler.capacitor"), str):
        raise RecordError("sampler.capacitor.device is not a name")
    _loop(data)
    timing = _section(data, "timing_ns")
    for key in ("period", "sample", "redistribute"):
        _number(_section(timing, key, "timing_ns"), f"timing_ns.{key}")
    return data


def parasitics_ff(record):
    """Estimated capacitance on each node of the network, devices and wiring together."""
    lumps = record["parasitics_ff"]
    return {node: lumps["devices"][node] + lumps["wiring"][node] for node in NODES}


def load_on_g_ff(record):
    """Capacitance on each g during the conversion, in fF.

    g holds cC0, the S4 and wiring parasitics, and bC0 in series with the DAC top plate,
    whose bottom plates sit at a supply rail.
    """
    unit = record["unit"]["c_ff"]
    lumps = parasitics_ff(record)
    top = 2 ** record["bits"] * unit + lumps["top"] + lumps["plate_a"]
    series = 1.0 / (1.0 / (record["b"] * unit) + 1.0 / top)
    return record["c"] * unit + lumps["g"] + series + lumps["plate_b"]


def tcl(record):
    """The record as Tcl variables, for the Magic layout scripts."""
    lines = [f"set bits {record['bits']}", f"set b {record['b']}", f"set c {record['c']}"]
    unit = record["unit"]
    lines += [f"set unit_device {unit['device']}", f"set unit_w {unit['w_um']}", f"set unit_l {unit['l_um']}"]
    for name in SWITCHES:
        switch = record["switches"][name]
        lines += [f"set {name}_device {switch['device']}", f"set {name}_w {switch['w_um']}",
                  f"set {name}_l {switch['l_um']}", f"set {name}_fingers {switch['fingers']}"]
    for name in COMPARATOR:
        device = record["comparator"]["devices"][name]
        lines += [f"set comparator_{name}_device {device['device']}", f"set comparator_{name}_w {device['w_um']}",
                  f"set comparator_{name}_l {device['l_um']}",
                  f"set comparator_{name}_fingers {device['fingers']}"]
    for name in SAMPLER:
        device = record["sampler"]["devices"][name]
        lines += [f"set sampler_{name}_device {device['device']}", f"set sampler_{name}_w {device['w_um']}",
                  f"set sampler_{name}_l {device['l_um']}", f"set sampler_{name}_fingers {device['fingers']}"]
    capacitor = record["sampler"]["capacitor"]
    lines += [f"set sampler_capacitor_w {capacitor['w_um']}", f"set sampler_capacitor_l {capacitor['l_um']}"]
    return "\n".join(lines) + "\n" + placement.tcl(record["bits"])
