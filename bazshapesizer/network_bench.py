import os
import re
import subprocess
import sys
from pathlib import Path

from . import extracted, fit, network
from . import record as records

CYCLES = 8
EDGE_NS = 0.5
KIT_UNIT = "x{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"

# fixed stimulus, in fractions of the supply and volts
FULL_SCALE = (0.93, 0.08, 0.62, 0.27, 0.81, 0.04, 0.47, 0.70)
MID_SUPPLY = (0.02, -0.025, 0.01, -0.005, 0.028, -0.018, 0.0, -0.03)
TARGETS = (0.12, 0.03, 0.19, 0.07, 0.15, 0.05, 0.10, 0.17)
LOWEST_TOP_V = 0.05

TEMPLATE = Path(__file__).resolve().parent / "decks" / "network.spice"

_VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.I)
_ERROR = re.compile(r"(^\s*error\b|^\s*fatal\b|timestep too small|simulation\(s\) aborted|"
                    r"undefined parameter|unable to open|could not find|unknown subckt|no such)", re.I)


class BenchError(RuntimeError):
    pass


def groups(bits):
    """Units of each switched DAC group, MSB first, so that bit k holds 2^k units."""
    return tuple(2 ** position for position in reversed(range(bits)))


def bit_names(bits, side=""):
    return " ".join(f"bit{position}{side}" for position in reversed(range(bits)))


def timing(record):
    """Switching instants within a cycle, in ns."""
    period = record["timing_ns"]["period"]
    sample = record["timing_ns"]["sample"]
    redistribute = record["timing_ns"]["redistribute"]
    times = {
        "sample_off": sample,
        "reset_off": sample + 1,
        "x": sample + 1.5,
        "residue": sample + 2.5,
        "close": sample + 3,
        "after": sample + 3 + redistribute,
        "convert": sample + 5 + redistribute,
        "s4_off": period - 50,
        "s3_off": period - 48,
        "sample_on": period - 46,
        "release": period - 44,
    }
    if not times["convert"] + 5 < times["s4_off"]:
        raise BenchError(f"a {period} ns cycle leaves no time to convert after {sample + redistribute} ns")
    return times


def stimulus(record, vdd, case):
    """Inputs and conversion codes of each cycle, chosen with the charge equations.

    Each conversion grounds enough DAC units to bring g near a target, so that the stored
    residue takes a spread of values and the fit separates the zero from the offset.
    """
    gains = network.coefficients(record["bits"], record["b"], record["c"], **network.in_units(record))
    full = 2 ** record["bits"] - 1
    cycles = []
    residue = {"p": 0.0, "n": 0.0}
    for index in range(CYCLES):
        cycle = {}
        for side in ("p", "n"):
            if case == "full_scale":
                fraction = FULL_SCALE[index] if side == "p" else 1 - FULL_SCALE[index]
                x = fraction * vdd
            elif case == "mid_supply":
                offset = MID_SUPPLY[index] if side == "p" else -MID_SUPPLY[index]
                x = ((0.5 + offset) * vdd - gains["top_residue_gain"] * residue[side]) / gains["top_input_gain"]
            else:
                raise BenchError(f"no case {case}")
            g = gains["input_gain"] * x + gains["residue_gain"] * residue[side]
            top = gains["top_input_gain"] * x + gains["top_residue_gain"] * residue[side]
            target = TARGETS[(index + (side == "n") * 3) % len(TARGETS)]
            code = min(full, max(0, round((target - g) / (gains["g_step"] * vdd))))
            while code and top + code * gains["top_step"] * vdd < LOWEST_TOP_V:
                code -= 1
            residue[side] = g + code * gains["g_step"] * vdd
            cycle[side] = {"x": x, "code": code}
        cycles.append(cycle)
    return cycles


def _pwl(name, node, points):
    text = " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def _levels(events, low, high, start_high):
    """Turn (time, state) pairs into PWL points with finite edges."""
    level = high if start_high else low
    points = [(0.0, level)]
    for time, state in events:
        new = high if state else low
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    return points


def sources(record, vdd, cycles):
    times = timing(record)
    period = record["timing_ns"]["period"]
    clocks = {name: [] for name in ("sample", "s1", "s2", "s3", "s3_b", "s4")}
    bits = {f"bit{position}_{side}": [] for position in range(record["bits"]) for side in "pn"}
    inputs = {"in_p": [], "in_n": []}
    for index, cycle in enumerate(cycles):
        start = index * period
        for name in ("sample", "s1", "s2"):
            opens = times["sample_off"] if name == "sample" else times["reset_off"]
            clocks[name] += [(start + opens, False), (start + times["sample_on"], True)]
        clocks["s3"] += [(start + times["close"], True), (start + times["s3_off"], False)]
        clocks["s3_b"] += [(start + times["close"], False), (start + times["s3_off"], True)]
        clocks["s4"] += [(start + times["close"], True), (start + times["s4_off"], False)]
        for side in "pn":
            code = cycle[side]["code"]
            for position in range(record["bits"]):
                grounded = bool(code >> position & 1)
                bits[f"bit{position}_{side}"] += [(start + times["convert"], not grounded),
                                                  (start + times["release"], True)]
            x = cycle[side]["x"]
            if index == 0:
                inputs[f"in_{side}"].append((0.0, x))
            else:
                previous = cycles[index - 1][side]["x"]
                inputs[f"in_{side}"] += [(start - period + times["sample_on"], previous),
                                         (start - period + times["sample_on"] + EDGE_NS, x)]
    lines = []
    for name, events in clocks.items():
        start_high = name in ("sample", "s1", "s2", "s3_b")
        lines.append(_pwl(f"v{name}", name, _levels(events, 0.0, vdd if name != "sample" else 1.0, start_high)))
    for name, events in bits.items():
        lines.append(_pwl(f"v{name}", name, _levels(events, 0.0, vdd, True)))
    for name, points in inputs.items():
        lines.append(_pwl(f"v{name}", name, points))
    return "\n".join(lines)


def measures(record, cycles):
    times = timing(record)
    period = record["timing_ns"]["period"]
    lines = []
    for index in range(len(cycles)):
        start = index * period
        for side in "pn":
            lines.append(f"meas tran x_{side}_{index} find v(top_{side}) at={start + times['x']}n")
            lines.append(f"meas tran residue_{side}_{index} find v(g_{side}) at={start + times['residue']}n")
            lines.append(f"meas tran after_{side}_{index} find v(g_{side}) at={start + times['after']}n")
    return "\n".join(lines)


def kit_unit(record):
    """The DAC unit card of the kit, at the record's size."""
    return KIT_UNIT.format(name="{name}", top="{top}", bottom="{bottom}", w=record["unit"]["w_um"],
                           l=record["unit"]["l_um"])


def dac(bits, unit):
    """Every unit of one DAC, MSB group first, and the last unit on the spare bottom plate."""
    lines = []
    count = 0
    for position, weight in zip(reversed(range(bits)), groups(bits)):
        for _ in range(weight):
            count += 1
            lines.append(unit.format(name=f"u{count}", top="top", bottom=f"bit{position}"))
    lines.append(unit.format(name=f"u{count + 1}", top="top", bottom="spare"))
    if count + 1 != 2 ** bits:
        raise BenchError(f"the DAC has {count + 1} units, not {2 ** bits}")
    return "\n".join(lines)


def deck(template, record, header, netlist, vdd, case, unit=None):
    cycles = stimulus(record, vdd, case)
    fields = {
        "CASE": case,
        "HEADER": header,
        "NETLIST": netlist,
        "BITS": bit_names(record["bits"]),
        "BITS_P": bit_names(record["bits"], "_p"),
        "BITS_N": bit_names(record["bits"], "_n"),
        "DAC": dac(record["bits"], unit or kit_unit(record)),
        "SOURCES": sources(record, vdd, cycles),
        "STOP": f"{len(cycles) * record['timing_ns']['period']}",
        "MEASURES": measures(record, cycles),
    }
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.split(".control")[0]:
        raise BenchError("the template has a field that nothing fills")
    return text, cycles


def simulate(path, minutes=20):
    log = path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                                timeout=minutes * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {path.name}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {path.name}: {shown}")
    return text


def values(text):
    """Every "name = value" line of a log, the value still as text."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def _float(name, text):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} reads {text!r}, not a number") from None


def measure(text, cycles):
    """Fit each side of one case from the measured voltages."""
    found = values(text)
    results = {}
    for side in "pn":
        columns = {}
        for column in ("x", "residue", "after"):
            names = [f"{column}_{side}_{index}" for index in range(len(cycles))]
            missing = [name for name in names if name not in found]
            if missing:
                raise BenchError(f"no value for {', '.join(missing[:4])}")
            columns[column] = [_float(name, found[name]) for name in names]
        results[side] = fit.network(columns["x"], columns["residue"], columns["after"])
    return results


def run(record, header, netlist, vdd, folder, cases=("full_scale", "mid_supply"), unit=None):
    """Every case of the bench, with each side fitted on its own."""
    template = TEMPLATE.read_text()
    folder = Path(folder)
    # ngspice runs inside the folder, so a relative include would be read from there
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    measured = {}
    for case in cases:
        text, cycles = deck(template, record, header, netlist, vdd, case, unit)
        path = folder / f"network_{case}.spice"
        path.write_text(text)
        measured[case] = measure(simulate(path), cycles)
    return measured


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    try:
        record = records.load(root / "design" / "sizing.json")
        folder = Path(_environment("SIGNOFF_DIR"))
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        vdd = float(_environment("SIGNOFF_VDD"))
        predicted = network.predict_from_record(record)
        text = Path(netlist).read_text()
        from_lumps = {side: extracted.prediction(text, record, side) for side in "pn"}
        measured = run(record, header, netlist, vdd, folder)
    except (BenchError, extracted.ExtractionError, records.RecordError, network.NetworkError, fit.FitError, OSError, ValueError) as error:
        print(f"network bench failed: {error}", file=sys.stderr)
        return 1

    cases = []
    for case, sides in measured.items():
        for side, result in sides.items():
            errors = fit.errors(result, predicted)
            cases.append(errors)
            print(f"zero_{case}_{side} = {result['zero']:.6f}")
            print(f"attenuation_{case}_{side} = {result['attenuation']:.6f}")
            print(f"residual_uv_{case}_{side} = {result['residual'] * 1e6:.3f}")
    print(f"zero_predicted = {predicted['zero']:.6f}")
    print(f"attenuation_predicted = {predicted['attenuation']:.6f}")
    for side, result in from_lumps.items():
        print(f"zero_lumps_{side} = {result['zero']:.6f}")
        print(f"attenuation_lumps_{side} = {result['attenuation']:.6f}")
        for node, value in result["lumps_ff"].items():
            print(f"wiring_ff_{node}_{side} = {value:.3f}")
    worst = fit.worst(cases)
    print(f"zero_error = {worst['zero_error']:.6f}")
    print(f"attenuation_error_pct = {worst['attenuation_error_pct']:.4f}")
    return 0
