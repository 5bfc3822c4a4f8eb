#!/usr/bin/env python3
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import click

from bazshapesizer import comparator, kit, spec as specs

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "audio_band_4ms.yaml"
OUT = ROOT / "bazshapesizer" / "tables" / "device_tables.json"
GENERATED_BY = "make device-tables (design/device_tables.py). Do not edit by hand."
MOST_JOBS = 2

# type and drawn length in um of each device
DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("nfet", 0.15),
    "sky130_fd_pr__nfet_01v8_lvt": ("nfet", 0.15),
    "sky130_fd_pr__pfet_01v8": ("pfet", 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": ("pfet", 0.35),
}
SIGNS = {"nfet": 1, "pfet": -1}

# axes, as magnitudes in V and um
GATE_V = tuple(round(0.6 + 0.1 * step, 10) for step in range(15))
SOURCE_V = tuple(round(0.2 * step, 10) for step in range(11))
REVERSE_V = SOURCE_V
WIDTHS_UM = (0.42, 0.7, 1.0, 2.0, 4.0, 8.0)

# drain 5 mV to either side of the source for the on-resistance
PROBE_V = 0.005
FREQUENCY_HZ = 1e6
DIGITS = 5

# Junction diodes carry gmin in parallel, 1 pA per volt at the default, which is more than
# the off current of a cold device and than the channel current at the low end of the gate
# axis. The decks lower it to 1e-24 S, which no figure here can see.
GMIN_S = 1e-24

# Off currents of cold devices lie below the resolution of a source's current, so the table
# takes the device's own terminal current and holds it to the source's wherever that reads
# at least RESOLVED_NA.
RESOLVED_NA = 1e-5

# parts of the drain terminal current, each with its sign into the drain
OFF_PARTS = ("id", "isub", "igidl", "igd", "igcd", "ibd")
OFF_SIGNS = {"id": 1, "isub": 1, "igidl": 1, "igd": -1, "igcd": -1, "ibd": -1}

# Each capacitance is read by the other method too, on the device of CHECK_WIDTH_UM, and the
# two must agree at CHECK_CORNER. At the hot corners the AC current into the bulk also carries
# the channel's drain-to-bulk transcapacitance of a device near its threshold, so there the
# two are only recorded.
CHECK_WIDTH_UM = 1.0
CHECK_REVERSE_V = 1.0
CHECK_CORNER = "tt"
CHECK_LIMIT_PCT = 1.0
ERRORS = re.compile(r"^\s*error\b|^\s*fatal\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|could not find|unknown subckt|undefined parameter", re.I | re.M)


class TablesError(RuntimeError):
    pass


def corners(spec):
    """Process and temperature of each corner of the specification, by the specification's names."""
    return {name: (process, temperature) for name, (process, _, temperature) in comparator.corners(spec).items()}


def supplies(spec):
    supply = spec["supply_v"]
    return supply["min"], supply["nominal"], supply["max"]


def geometry(width):
    """The drain and source areas and perimeters of one finger as xschem writes them."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"nf=1 ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def internal(instance, device):
    return f"@m.{instance}.m{device}"


def sweep(source, sign, points):
    """A DC sweep of a source over evenly spaced magnitudes, signed for the device type."""
    start, stop, step = (sign * value + 0.0 for value in (points[0], points[-1], points[1] - points[0]))
    return f"{source} {start:g} {stop:g} {step:g}"


def deck(device, corner, process, temperature, library, on_v, drain_v):
    """One device at one corner: the on-resistance sweep, the junction and off-current sweeps and
    the gate capacitance in AC, with the other method of each capacitance on one width."""
    kind, length = DEVICES[device]
    sign = SIGNS[kind]
    lines = [f"* device tables of {device} at {corner}", f".lib {library} {process}", f".temp {temperature:g}",
             f".option gmin={GMIN_S:g}", ""]

    # on-resistance, bulk below an nfet's source and above a pfet's
    lines += ["vgate gate 0 0", "vbulk bulk 0 0"]
    for index, width in enumerate(WIDTHS_UM, 1):
        size = f"{device} l={length:g} w={width:g} {geometry(width)}"
        lines += [f"vplus{index} plus{index} 0 {PROBE_V:g}", f"vminus{index} minus{index} 0 {-PROBE_V:g}",
                  f"xplus{index} plus{index} gate 0 bulk {size}", f"xminus{index} minus{index} gate 0 bulk {size}"]

    # gate capacitance with drain, source and bulk grounded
    lines.append("")
    for index, width in enumerate(WIDTHS_UM, 1):
        lines += [f"vgate{index} gate{index} 0 dc 0 ac 1",
                  f"xgate{index} 0 gate{index} 0 0 {device} l={length:g} w={width:g} {geometry(width)}"]

    # junction and off current with the gate at the source
    lines += ["", "vdrain drain 0 0"]
    for index, width in enumerate(WIDTHS_UM, 1):
        lines += [f"vammeter{index} drain off{index} 0",
                  f"xoff{index} off{index} 0 0 0 {device} l={length:g} w={width:g} {geometry(width)}"]

    # junction of the check width in AC, through its own bulk source
    lines += ["", f"vcheckdrain checkdrain 0 dc {sign * CHECK_REVERSE_V:g} ac 1", "vcheckbulk checkbulk 0 0",
              f"xcheck checkdrain 0 0 checkbulk {device} l={length:g} w={CHECK_WIDTH_UM:g} "
              f"{geometry(CHECK_WIDTH_UM)}", ""]

    count = len(WIDTHS_UM)
    indices = range(1, count + 1)
    off = " ".join(f"{internal(f'xoff{index}', device)}[{part}]" for index in indices for part in OFF_PARTS)
    junction = " ".join(f"{internal(f'xoff{index}', device)}[capbd]" for index in indices)
    currents = " ".join(f"i(vplus{index}) i(vminus{index})" for index in indices)
    ammeters = " ".join(f"i(vammeter{index})" for index in indices)
    omega = f"(2 * pi * {FREQUENCY_HZ:g})"
    check = WIDTHS_UM.index(CHECK_WIDTH_UM) + 1
    gate = internal(f"xgate{check}", device)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save all {junction} {off}",
        f"dc {sweep('vgate', sign, GATE_V)} {sweep('vbulk', -sign, SOURCE_V)}",
        f"wrdata on.txt v(gate) v(bulk) {currents}",
        f"dc {sweep('vdrain', sign, REVERSE_V)}",
        f"wrdata junction.txt v(drain) {junction}",
        f"dc {sweep('vdrain', sign, drain_v)}",
        f"wrdata off.txt v(drain) {ammeters} {off}",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
    ]
    lines += [f"let gate_off_{index} = -imag(i(vgate{index})) / {omega} * 1e15" for index in indices]
    lines += [f"let check_junction_ac = imag(i(vcheckbulk)) / {omega} * 1e15",
              "print " + " ".join(f"gate_off_{index}" for index in indices) + " check_junction_ac"]
    lines += [f"alter vgate{index} dc={sign * on_v:g}" for index in indices]
    lines += ["op", f"let check_gate_op = ({gate}[cgg] + {gate}[cgso] + {gate}[cgdo] + {gate}[cgbo]) * 1e15",
              "print check_gate_op", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    lines += [f"let gate_on_{index} = -imag(i(vgate{index})) / {omega} * 1e15" for index in indices]
    lines += ["print " + " ".join(f"gate_on_{index}" for index in indices), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(path, names, rows):
    """The named columns of a wrdata file, which must hold exactly these names and rows of numbers."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TablesError(f"ngspice wrote no {Path(path).name}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    expected = ["v-sweep"] + [name.lower() for name in names]
    if not lines or [name.lower() for name in lines[0]] != expected:
        raise TablesError(f"{Path(path).name} does not hold the columns {' '.join(expected)}")
    if len(lines) - 1 != rows:
        raise TablesError(f"{Path(path).name} holds {len(lines) - 1} rows, the sweep has {rows}")
    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(expected):
            raise TablesError(f"line {number} of {Path(path).name} holds {len(line)} values, not {len(expected)}")
        for name, word in zip(names, line[1:]):
            try:
                value = float(word)
            except ValueError:
                raise TablesError(f"line {number} of {Path(path).name} holds {word!r}, not a number") from None
            if not math.isfinite(value):
                raise TablesError(f"line {number} of {Path(path).name} holds {word}")
            table[name].append(value)
    return table


def position(value, axis, what):
    """The index of a swept magnitude on its axis."""
    for index, point in enumerate(axis):
        if abs(abs(value) - point) < 1e-6:
            return index
    raise TablesError(f"the sweep reached {what} = {value:g} V, which is not on its axis")


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not match:
        raise TablesError(f"ngspice printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise TablesError(f"ngspice printed {match.group(1)!r} for {name}") from None
    if not math.isfinite(value):
        raise TablesError(f"ngspice printed {value} for {name}")
    return value


def significant(value):
    return float(f"{value:.{DIGITS}g}")


def positive(value, what):
    if not value > 0 or not math.isfinite(value):
        raise TablesError(f"{what} reads {value:g}, not a positive figure")
    return significant(value)


def difference_pct(table, other):
    """The table's figure against the other method's, in percent of the other."""
    if not other > 0:
        raise TablesError(f"the other method reads {other:g}")
    return 100.0 * (table / other - 1.0)


def agree(table, other, what, limit=CHECK_LIMIT_PCT):
    difference = difference_pct(table, other)
    if abs(difference) > limit:
        raise TablesError(f"{what} reads {table:.5g} in the table and {other:.5g} by the other method, "
                          f"{difference:+.2f} %, more than {limit:g} %")
    return difference


def capacitance_checks(figures, device, corner):
    """Each capacitance of the check width against the other method, held to the limit at CHECK_CORNER."""
    limit = CHECK_LIMIT_PCT if corner == CHECK_CORNER else math.inf
    checks = dict(figures)
    checks["gate_difference_pct"] = round(agree(figures["gate_on_ac_ff"], figures["gate_on_op_ff"],
                                                f"the gate of {device} at {corner}", limit), 3)
    checks["junction_difference_pct"] = round(agree(figures["junction_op_ff"], figures["junction_ac_ff"],
                                                    f"the junction of {device} at {corner}", limit), 3)
    return checks


def off_current_na(parts, ammeter_a, what):
    """Off current from the device's own terminal current, held to the source's where that resolves it."""
    current = 1e9 * sum(OFF_SIGNS[part] * parts[part] for part in OFF_PARTS)
    measured = 1e9 * abs(ammeter_a)
    if measured >= RESOLVED_NA:
        agree(current, measured, f"the off current of {what}")
    return positive(current, f"the off current of {what}")


def ron_table(folder, device, corner):
    count = len(WIDTHS_UM)
    names = ["v(gate)", "v(bulk)"] + [f"i(v{side}{index})" for index in range(1, count + 1)
                                      for side in ("plus", "minus")]
    sweep = columns(folder / "on.txt", names, len(GATE_V) * len(SOURCE_V))
    table = [[[None] * count for _ in SOURCE_V] for _ in GATE_V]
    for row in range(len(sweep["v(gate)"])):
        gate = position(sweep["v(gate)"][row], GATE_V, "|Vgs|")
        source = position(sweep["v(bulk)"][row], SOURCE_V, "|Vsb|")
        for index in range(count):
            if table[gate][source][index] is not None:
                raise TablesError(f"the sweep of {device} at {corner} reached |Vgs| = {GATE_V[gate]:g} V "
                                  f"and |Vsb| = {SOURCE_V[source]:g} V twice")
            difference = sweep[f"i(vminus{index + 1})"][row] - sweep[f"i(vplus{index + 1})"][row]
            what = (f"the on-resistance of {device} of {WIDTHS_UM[index]:g} um at {corner}, "
                    f"|Vgs| = {GATE_V[gate]:g} V and |Vsb| = {SOURCE_V[source]:g} V")
            if not difference > 0:
                raise TablesError(f"{what} has a drain current difference of {difference:g} A")
            table[gate][source][index] = positive(2 * PROBE_V / difference, what)
    return table


def junction_table(folder, device, corner):
    count = len(WIDTHS_UM)
    vectors = [f"{internal(f'xoff{index}', device)}[capbd]" for index in range(1, count + 1)]
    sweep = columns(folder / "junction.txt", ["v(drain)"] + vectors, len(REVERSE_V))
    table = [None] * len(REVERSE_V)
    for row, drain in enumerate(sweep["v(drain)"]):
        reverse = position(drain, REVERSE_V, "the reverse voltage")
        table[reverse] = [positive(1e15 * sweep[vector][row],
                                   f"the junction of {device} of {width:g} um at {corner} and {REVERSE_V[reverse]:g} V")
                          for vector, width in zip(vectors, WIDTHS_UM)]
    if None in table:
        raise TablesError(f"the junction sweep of {device} at {corner} missed a reverse voltage")
    return table


def off_table(folder, device, corner, drain_v):
    count = len(WIDTHS_UM)
    ammeters = [f"i(vammeter{index})" for index in range(1, count + 1)]
    parts = [[f"{internal(f'xoff{index}', device)}[{part}]" for part in OFF_PARTS] for index in range(1, count + 1)]
    sweep = columns(folder / "off.txt", ["v(drain)"] + ammeters + [name for group in parts for name in group],
                    len(drain_v))
    table = [None] * len(drain_v)
    for row, drain in enumerate(sweep["v(drain)"]):
        point = position(drain, drain_v, "|Vds|")
        table[point] = [off_current_na({part: sweep[name][row] for part, name in zip(OFF_PARTS, group)},
                                       sweep[ammeter][row], f"{device} of {width:g} um at {corner} and "
                                                            f"{drain_v[point]:g} V")
                        for ammeter, group, width in zip(ammeters, parts, WIDTHS_UM)]
    if None in table:
        raise TablesError(f"the off-current sweep of {device} at {corner} missed a drain voltage")
    return table


def measure(device, corner, process, temperature, library, on_v, drain_v, work):
    """Run one device at one corner and give its tables with the two capacitance checks."""
    folder = work / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("on.txt", "junction.txt", "off.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "tables.spice").write_text(deck(device, corner, process, temperature, library, on_v, drain_v))
    started = time.monotonic()
    log = kit.run(folder, "tables.spice", f"{device} {corner}", TablesError)
    errors = ERRORS.findall(log)
    if errors:
        raise TablesError(f"ngspice reported {errors[0].strip()!r} on {device} at {corner}, see {folder}")

    gate = [[positive(printed(log, f"gate_{state}_{index}"),
                      f"the gate of {device} of {width:g} um at {corner}, {state}")
             for index, width in enumerate(WIDTHS_UM, 1)] for state in ("off", "on")]
    junction = junction_table(folder, device, corner)
    check = WIDTHS_UM.index(CHECK_WIDTH_UM)
    figures = {
        "gate_on_ac_ff": gate[1][check],
        "gate_on_op_ff": significant(printed(log, "check_gate_op")),
        "junction_op_ff": junction[REVERSE_V.index(CHECK_REVERSE_V)][check],
        "junction_ac_ff": significant(printed(log, "check_junction_ac")),
    }
    return {"device": device, "corner": corner, "seconds": time.monotonic() - started,
            "checks": capacitance_checks(figures, device, corner),
            "tables": {"ron_ohm": ron_table(folder, device, corner), "gate_ff": gate, "junction_ff": junction,
                       "off_na": off_table(folder, device, corner, drain_v)}}


def document(results, corner_table, on_v, drain_v):
    devices = {}
    for device, (kind, length) in DEVICES.items():
        devices[device] = {"type": kind, "l_um": length, "corners": {}}
    checks = []
    for result in results:
        devices[result["device"]]["corners"][result["corner"]] = result["tables"]
        checks.append(dict(device=result["device"], corner=result["corner"], **result["checks"]))
    return {
        "generated_by": GENERATED_BY,
        "corners": {name: {"process": process, "temperature_c": temperature}
                    for name, (process, temperature) in corner_table.items()},
        "axes": {"vgs_v": list(GATE_V), "vsb_v": list(SOURCE_V), "w_um": list(WIDTHS_UM),
                 "gate_v": [0.0, on_v], "reverse_v": list(REVERSE_V), "vds_v": list(drain_v)},
        "shapes": {"ron_ohm": ["vgs_v", "vsb_v", "w_um"], "gate_ff": ["gate_v", "w_um"],
                   "junction_ff": ["reverse_v", "w_um"], "off_na": ["vds_v", "w_um"]},
        "method": {
            "ron_ohm": f"0.01 V over the drain currents at +{PROBE_V * 1e3:g} and -{PROBE_V * 1e3:g} mV, DC sweep",
            "gate_ff": f"Cgg from the gate's AC current at {FREQUENCY_HZ / 1e6:g} MHz, drain, source and bulk at 0 V",
            "junction_ff": "capbd of the operating point in a DC sweep, gate, source and bulk at 0 V",
            "off_na": "the device's own drain terminal current in a DC sweep, gate, source and bulk at 0 V",
            "geometry": "one finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29)",
            "gmin_s": GMIN_S,
        },
        "devices": devices,
        "checks": checks,
    }


def dump(data):
    """JSON with every list of numbers on one line."""
    text = json.dumps(data, indent=1, allow_nan=False)
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + re.sub(r"\s+", " ", match.group(1)) + "]",
                  text) + "\n"


@click.command()
@click.option("--spec", "spec_path", type=click.Path(dir_okay=False), default=str(SPEC), show_default=True,
              help="specification that names the corners and supplies")
@click.option("--work", type=click.Path(file_okay=False), default="build/device_tables", show_default=True,
              help="run folder, one a device and corner")
@click.option("--jobs", type=click.IntRange(1, MOST_JOBS), default=MOST_JOBS, show_default=True,
              help="ngspice runs at a time")
@click.option("--out", type=click.Path(dir_okay=False), default=str(OUT), show_default=True, help="table to write")
def main(spec_path, work, jobs, out):
    """Sweep the on-resistance, gate and junction capacitance and off current of the switch devices
    at the corners of the specification, and write them as one table."""
    try:
        spec = specs.load(spec_path)
        library = kit.library(specs.KITS[spec["kit"]], TablesError)
    except (specs.SpecError, TablesError) as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    corner_table = corners(spec)
    low, on_v, high = supplies(spec)
    drain_v = (low, on_v, high)
    work = Path(work).resolve()
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure, device, corner, process, temperature, library, on_v, drain_v, work)
                   for device in DEVICES for corner, (process, temperature) in corner_table.items()]
    results, errors = [], []
    for future in futures:
        try:
            results.append(future.result())
        except (TablesError, OSError) as error:
            errors.append(str(error))
    if errors:
        click.echo("error: " + "\n".join(errors), err=True)
        sys.exit(1)
    for result in results:
        checks = result["checks"]
        click.echo(f"{result['device']} {result['corner']}: {result['seconds']:.1f} s, gate AC against op "
                   f"{checks['gate_difference_pct']:+.3f} %, junction op against AC "
                   f"{checks['junction_difference_pct']:+.3f} %")
    try:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(dump(document(results, corner_table, on_v, drain_v)))
    except OSError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    click.echo(f"{len(results)} runs in {time.monotonic() - started:.0f} s, wrote {out}")


if __name__ == "__main__":
    main()
