import math
from pathlib import Path

import numpy

SCALE = "time"
GROUND = "0"
KINDS = ("nfet", "pfet")
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = {"gate-source": ("gate", "source"), "gate-drain": ("gate", "drain"), "drain-source": ("drain", "source")}
# each junction as its anode and cathode, forward when the anode is the higher
JUNCTIONS = {
    "nfet": {"bulk-drain": ("bulk", "drain"), "bulk-source": ("bulk", "source")},
    "pfet": {"drain-bulk": ("drain", "bulk"), "source-bulk": ("source", "bulk"),
             "substrate-well": ("substrate", "bulk")},
}


class StressError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise StressError(f"{path} line {line} holds {text!r}, not a number") from None
    if not math.isfinite(value):
        raise StressError(f"{path} line {line} holds {text!r}, which is not finite")
    return value


def load(path):
    """The scale and vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {"time": array, "vectors": {name: array}} with each name as the header spells it.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StressError(f"{path} is not text") from None
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise StressError(f"{path} is empty")

    # header
    _, names = lines[0]
    if all(_is_number(name) for name in names):
        raise StressError(f"{path} has no header of vector names, which ngspice writes after set wr_vecnames")
    if names[0] != SCALE:
        raise StressError(f"{path} begins with the scale {names[0]!r}, not {SCALE}")
    if len(names) < 2:
        raise StressError(f"{path} names no vector besides {SCALE}")
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise StressError(f"{path} names {', '.join(repeated)} more than once")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise StressError(f"{path} line {number} holds {len(fields)} values, not {len(names)}, "
                              f"as ngspice writes them after set wr_singlescale")
        rows.append([_number(field, path, number) for field in fields])
    if len(rows) < 2:
        raise StressError(f"{path} holds {len(rows)} rows of data, fewer than two")
    data = numpy.array(rows)
    steps = numpy.diff(data[:, 0])
    if not numpy.all(steps > 0):
        number = lines[1 + int(numpy.argmax(steps <= 0)) + 1][0]
        raise StressError(f"the time does not increase at {path} line {number}")
    return {"time": data[:, 0], "vectors": {name: data[:, column] for column, name in enumerate(names[1:], 1)}}


def _devices(devices):
    if isinstance(devices, (str, bytes, dict)) or not hasattr(devices, "__iter__"):
        raise StressError(f"the devices are not a list: {devices!r}")
    devices = list(devices)
    if not devices:
        raise StressError("the list of devices is empty")
    names = set()
    for device in devices:
        if not isinstance(device, dict):
            raise StressError(f"a device is not a mapping: {device!r}")
        name = device.get("name")
        if not isinstance(name, str) or not name:
            raise StressError(f"a device has no name: {device!r}")
        if name in names:
            raise StressError(f"two devices are named {name}")
        names.add(name)
        kind = device.get("kind")
        if kind not in KINDS:
            raise StressError(f"{name} is of kind {kind!r}, not nfet or pfet")
        allowed = {"name", "kind", *TERMINALS} | ({"substrate"} if kind == "pfet" else set())
        unknown = sorted(set(device) - allowed)
        if unknown:
            raise StressError(f"the {kind} {name} has no terminal {', '.join(unknown)}")
        missing = [terminal for terminal in TERMINALS if terminal not in device]
        if missing:
            raise StressError(f"{name} has no {', '.join(missing)} node")
        for terminal in sorted(set(device) - {"name", "kind"}):
            if not isinstance(device[terminal], str) or not device[terminal]:
                raise StressError(f"{name} has {device[terminal]!r} for its {terminal} node, not a vector name")
    return devices


def _node(waveforms, device, terminal):
    node = device[terminal]
    if node == GROUND:
        return numpy.zeros_like(waveforms["time"])
    if node not in waveforms["vectors"]:
        raise StressError(f"the record holds no {node}, the {terminal} of {device['name']}")
    return waveforms["vectors"][node]


def _largest(values, time):
    index = int(numpy.argmax(values))
    return {"volts": float(values[index]), "time": float(time[index])}


def stress(waveforms, devices):
    """Per device, the largest |V| of each terminal pair and the largest forward bias of each junction, with times.

    A forward bias that stays negative over the whole record is the least reverse bias that the
    junction saw.
    """
    time = waveforms["time"]
    rows = []
    for device in _devices(devices):
        nodes = {terminal: _node(waveforms, device, terminal) for terminal in TERMINALS + ("substrate",)
                 if terminal in device}
        pairs = {pair: _largest(numpy.abs(nodes[high] - nodes[low]), time) for pair, (high, low) in PAIRS.items()}
        junctions = {junction: _largest(nodes[anode] - nodes[cathode], time)
                     for junction, (anode, cathode) in JUNCTIONS[device["kind"]].items() if anode in nodes}
        rows.append({"device": device["name"], "kind": device["kind"], "pairs": pairs, "junctions": junctions})
    return rows


def worst(rows):
    """The largest pair voltage and the largest forward bias over all devices, the first found on a tie."""
    rows = list(rows)
    if not rows:
        raise StressError("there are no devices to pick the worst of")
    pairs = [(row["device"], pair, found) for row in rows for pair, found in row["pairs"].items()]
    junctions = [(row["device"], junction, found) for row in rows for junction, found in row["junctions"].items()]
    device, pair, found = max(pairs, key=lambda item: item[2]["volts"])
    worst_pair = {"device": device, "pair": pair, "volts": found["volts"], "time": found["time"]}
    device, junction, found = max(junctions, key=lambda item: item[2]["volts"])
    worst_junction = {"device": device, "junction": junction, "volts": found["volts"], "time": found["time"]}
    return {"pair": worst_pair, "junction": worst_junction}
