import json
import math
import os
import re
import sys
from pathlib import Path

import numpy

from .. import harmonics, stress
from .. import record as records
from .ngspice import BenchError, environment, fixed, number

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "sampler.spice"
SCHEMATIC = ROOT / "build" / "xschem" / "nssar_boot.spice"
DATA = "sampler.data"
TONES = ("low", "middle", "band_edge")
SIDES = ("p", "n")
PORTS = {"in": "in_{side}", "top": "top_{side}", "sample": "sample", "vdd": "vdd", "vss": "vss"}

# Each record advances the tone by one period over its samples.
CYCLES = 1

# The held value is read this long after the sample control falls, once the gate is down. Later
# reads take in S3's off current at ff_hot, which drains the top plate by about 0.5 mV a
# nanosecond at the top of the input range while the converter would already redistribute.
READ_NS = 5.0

# The on-resistance is read this long before the switch opens, while it still tracks.
TRACK_NS = 5.0

_PARAMETER = re.compile(r"^\.param\s+(.*)$", re.I | re.M)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
_NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.I)


def _value(name, text):
    match = _NUMBER.match(text)
    if not match:
        raise BenchError(f"the deck's parameter {name} reads {text!r}, not a number")
    return float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)


def deck_parameters(text):
    """The plain numeric .param values of the bench's deck, in SI units."""
    found = {}
    for line in _PARAMETER.findall(text):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            if not value.startswith("{"):
                found[name.lower()] = _value(name, value)
    needed = ("period", "delay", "edge", "width", "count", "warm") + TONES
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"the deck sets no {', '.join(missing)}")
    for name in ("count", "warm"):
        if found[name] != int(found[name]) or found[name] < 0:
            raise BenchError(f"the deck's {name} is {found[name]}, not a count")
        found[name] = int(found[name])
    return found


def opening(parameters):
    """Time in a cycle at which the sample control falls through half the supply."""
    return parameters["delay"] + parameters["width"] + 1.5 * parameters["edge"]


def schematic_devices(text):
    """The MOS devices of the sampler's netlist as name, kind, drain, gate, source and bulk."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), "")
        if "cap_mim" in model:
            continue
        if "nfet" not in model and "pfet" not in model:
            raise BenchError(f"the sampler's netlist holds a device that the bench does not know: {line.strip()}")
        terminals = fields[1:5]
        if len(terminals) < 4 or any(terminal.startswith("sky130") for terminal in terminals):
            raise BenchError(f"a device of the sampler's netlist has fewer than four terminals: {line.strip()}")
        found.append({"name": fields[0], "kind": "pfet" if "pfet" in model else "nfet",
                      "drain": terminals[0], "gate": terminals[1], "source": terminals[2], "bulk": terminals[3]})
    if not found:
        raise BenchError("the sampler's netlist holds no transistor")
    return found


def probed(devices, side, header):
    """The devices of one side with each net named as the deck's waveform file names it."""
    def vector(net):
        if net in PORTS:
            return f"v({PORTS[net].format(side=side)})"
        return f"v(xboot_{side}.{net})"

    rows = []
    for device in devices:
        row = {"name": f"xboot_{side}.{device['name']}", "kind": device["kind"]}
        for terminal in ("drain", "gate", "source", "bulk"):
            row[terminal] = vector(device[terminal])
        if device["kind"] == "pfet":
            row["substrate"] = "v(vss)"
        rows.append(row)
    missing = sorted({row[key] for row in rows for key in ("drain", "gate", "source", "bulk")} - set(header))
    if missing:
        raise BenchError(f"the waveform file holds no {', '.join(missing)}")
    return rows


def held(waveforms, parameters, vector, record_index, delay_s):
    """The samples of one tone's record, read from a vector at a delay after each opening."""
    time = waveforms["time"]
    count, period = parameters["count"], parameters["period"]
    cycles = parameters["warm"] + record_index * count + numpy.arange(count)
    instants = cycles * period + opening(parameters) + delay_s
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise BenchError(f"the run ends at {time[-1] * 1e6:.3f} us, before the last read of tone {TONES[record_index]}")
    if vector not in waveforms["vectors"]:
        raise BenchError(f"the waveform file holds no {vector}")
    return numpy.interp(instants, time, waveforms["vectors"][vector])


def differential(waveforms, parameters, name, record_index, delay_s):
    return (held(waveforms, parameters, f"v({name}_p)", record_index, delay_s)
            - held(waveforms, parameters, f"v({name}_n)", record_index, delay_s))


def transfer(waveforms, parameters):
    """The harmonics of the held differential samples and of the ideal path, per tone."""
    found = {}
    for index, tone in enumerate(TONES):
        try:
            measured = harmonics.read(differential(waveforms, parameters, "top", index, READ_NS * 1e-9), CYCLES)
            ideal = harmonics.read(differential(waveforms, parameters, "reference", index, READ_NS * 1e-9), CYCLES)
        except harmonics.HarmonicsError as error:
            raise BenchError(f"tone {tone}: {error}") from None
        found[tone] = {"hz": parameters[tone], "measured": measured, "ideal": ideal}
    return found


def tracking(parameters, cycles):
    """The instants, TRACK_NS before each opening, at which the main switch is read while it tracks."""
    return cycles * parameters["period"] + opening(parameters) - TRACK_NS * 1e-9


def on_resistance(waveforms, parameters):
    """The main switch's on-resistance of the p side near mid-scale, from its current while it tracks."""
    time, vectors = waveforms["time"], waveforms["vectors"]
    for vector in ("v(in_p)", "v(top_p)", "i(vprobe_p)", "v(vdd)"):
        if vector not in vectors:
            raise BenchError(f"the waveform file holds no {vector}")
    record_index = TONES.index("band_edge")
    cycles = parameters["warm"] + record_index * parameters["count"] + numpy.arange(parameters["count"])
    instants = tracking(parameters, cycles)
    middle = numpy.interp(instants, time, vectors["v(vdd)"]) / 2
    source = numpy.interp(instants, time, vectors["v(in_p)"])
    # The record's samples stand in pairs about mid-scale, so take the nearer to 1 mV and then the
    # lower, or rounding in the run decides which of a pair is read.
    best = min(range(len(source)), key=lambda index: (round(abs(source[index] - middle[index]), 3), source[index]))
    at = instants[best]
    drop = numpy.interp(at, time, vectors["v(in_p)"]) - numpy.interp(at, time, vectors["v(top_p)"])
    current = numpy.interp(at, time, vectors["i(vprobe_p)"])
    if not current or not math.isfinite(drop / current):
        raise BenchError("the main switch carries no current at mid-scale")
    resistance = drop / current
    if not resistance > 0:
        raise BenchError(f"the main switch reads {resistance:g} ohm at mid-scale, so its current has the wrong sense")
    return resistance, float(numpy.interp(at, time, vectors["v(top_p)"]))


def gate_drive(waveforms, parameters):
    """The least gate drive of either main switch over every record, read with the on-resistance, as
    the gate less the input, with the input level where it falls and its droop from the supply."""
    time, vectors = waveforms["time"], waveforms["vectors"]
    instants = tracking(parameters, parameters["warm"] + numpy.arange(len(TONES) * parameters["count"]))
    if instants[-1] > time[-1]:
        raise BenchError(f"the run ends at {time[-1] * 1e6:.3f} us, before the last gate drive")
    least = None
    for side in SIDES:
        for vector in (f"v(xboot_{side}.gate)", f"v(in_{side})", "v(vdd)"):
            if vector not in vectors:
                raise BenchError(f"the waveform file holds no {vector}")
        source = numpy.interp(instants, time, vectors[f"v(in_{side})"])
        drive = numpy.interp(instants, time, vectors[f"v(xboot_{side}.gate)"]) - source
        supply = numpy.interp(instants, time, vectors["v(vdd)"])
        droop = 1 - drive / supply
        worst = int(numpy.argmax(droop))
        if not 0 < drive[worst] < 2 * supply[worst]:
            raise BenchError(f"the main switch of side {side} reads a gate drive of {drive[worst]:g} V")
        if least is None or droop[worst] > least[2]:
            least = (float(drive[worst]), float(source[worst]), float(droop[worst]))
    return least


def figures(waveforms, parameters, devices):
    tones = transfer(waveforms, parameters)
    lines = []
    for tone, found in tones.items():
        for order in (2, 3):
            level = found["measured"]["harmonics"][order]["level_dbc"]
            lines.append(f"hd{order}_db_{tone} = {fixed(max(level, -200.0), 2)}")
    lines.append(f"sfdr_db = {fixed(min(found['measured']['sfdr_db'] for found in tones.values()), 2)}")
    lines.append(f"floor_db = {fixed(min(found['ideal']['sfdr_db'] for found in tones.values()), 2)}")

    header = set(waveforms["vectors"])
    rows = []
    for side in SIDES:
        try:
            rows += stress.stress(waveforms, probed(devices, side, header))
        except stress.StressError as error:
            raise BenchError(str(error)) from None
    worst = stress.worst(rows)
    lines.append(f"stress_v = {fixed(worst['pair']['volts'], 4)}")
    lines.append(f"forward_v = {fixed(worst['junction']['volts'], 4)}")

    resistance, level = on_resistance(waveforms, parameters)
    lines.append(f"main_ron_ohm = {fixed(resistance, 1)}")
    lines.append(f"main_ron_level_v = {fixed(level, 4)}")

    drive, level, droop = gate_drive(waveforms, parameters)
    lines.append(f"drive_least_v = {fixed(drive, 4)}")
    lines.append(f"drive_level_v = {fixed(level, 4)}")
    lines.append(f"droop_pct = {fixed(100 * droop, 2)}")
    return lines, tones, rows, worst


def report(tones, rows, worst, corner, vdd):
    """The transfer of each tone for the sndr bench, and the stress of every device."""
    data = {"corner": corner, "vdd": vdd, "cycles": CYCLES, "tones": {}}
    for tone, found in tones.items():
        measured = found["measured"]
        data["tones"][tone] = {
            "hz": found["hz"],
            "amplitude_v": measured["amplitude"],
            "phase_rad": measured["phase"],
            "harmonics": {str(order): {"level_dbc": harmonic["level_dbc"], "phase_rad": harmonic["phase"]}
                          for order, harmonic in measured["harmonics"].items()},
            "sfdr_db": measured["sfdr_db"],
            "floor_db": found["ideal"]["sfdr_db"],
        }
    data["stress"] = {"worst": worst, "devices": rows}
    return data


def predicted(record, corner):
    """The third harmonics that the record's sampler section predicts at the corner."""
    found = record["sampler"].get("predicted", {}).get(corner)
    if not found:
        raise BenchError(f"the record's sampler section predicts nothing at {corner}")
    try:
        return [f"predicted_hd3_db_{tone} = {fixed(float(found['hd3_db'][tone]), 2)}" for tone in TONES]
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"the record's sampler section holds no third harmonic of each tone at {corner}") from None


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = number("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
        parameters = deck_parameters(DECK.read_text())
        devices = schematic_devices(SCHEMATIC.read_text())
        try:
            waveforms = stress.load(folder / DATA)
        except stress.StressError as error:
            raise BenchError(str(error)) from None
        lines, tones, rows, worst = figures(waveforms, parameters, devices)
        record = records.load(ROOT / "design" / "sizing.json")
        lines += predicted(record, corner)
        (folder / "sampler.json").write_text(json.dumps(report(tones, rows, worst, corner, vdd), indent=1,
                                                        default=float) + "\n")
        (folder / DATA).unlink()
    except (BenchError, records.RecordError, OSError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
