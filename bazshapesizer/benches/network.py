import sys
from pathlib import Path

from .. import extracted, fit, network
from .. import record as records
from .ngspice import BenchError, environment, fill, number, simulate, values

CYCLES = 8
EDGE_NS = 0.5

# fixed stimulus, in fractions of the supply and volts
FULL_SCALE = (0.93, 0.08, 0.62, 0.27, 0.81, 0.04, 0.47, 0.70)
MID_SUPPLY = (0.02, -0.025, 0.01, -0.005, 0.028, -0.018, 0.0, -0.03)
TARGETS = (0.12, 0.03, 0.19, 0.07, 0.15, 0.05, 0.10, 0.17)
LOWEST_TOP_V = 0.05

# The template is read from the project's benches/, which no wheel ships, so the bench and
# the ntf deck need the source tree or an editable install.
ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "network.spice"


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
            target = TARGETS[(index + (side == "n") * 3) % len(TARGETS)]
            code, residue[side] = conversion(gains, x, residue[side], target, vdd, full)
            cycle[side] = {"x": x, "code": code}
        cycles.append(cycle)
    return cycles


def conversion(gains, x, residue, target, vdd, full):
    """The code that brings g nearest a target without taking the top plate below LOWEST_TOP_V,
    and the residue that it leaves on g."""
    g = gains["input_gain"] * x + gains["residue_gain"] * residue
    top = gains["top_input_gain"] * x + gains["top_residue_gain"] * residue
    code = min(full, max(0, round((target - g) / (gains["g_step"] * vdd))))
    while code and top + code * gains["top_step"] * vdd < LOWEST_TOP_V:
        code -= 1
    return code, g + code * gains["g_step"] * vdd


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


def deck(template, record, header, netlist, vdd, case):
    cycles = stimulus(record, vdd, case)
    fields = {
        "CASE": case,
        "HEADER": header,
        "NETLIST": netlist,
        "BITS_P": bit_names(record["bits"], "_p"),
        "BITS_N": bit_names(record["bits"], "_n"),
        "SOURCES": sources(record, vdd, cycles),
        "STOP": f"{len(cycles) * record['timing_ns']['period']}",
        "MEASURES": measures(record, cycles),
    }
    return fill(template, fields), cycles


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
            columns[column] = [number(name, found[name]) for name in names]
        results[side] = fit.network(columns["x"], columns["residue"], columns["after"])
    return results


def run(record, header, netlist, vdd, folder, cases=("full_scale", "mid_supply")):
    """Every case of the bench, with each side fitted on its own."""
    try:
        template = TEMPLATE.read_text()
    except OSError:
        raise BenchError(f"no deck template at {TEMPLATE}") from None
    folder = Path(folder)
    # ngspice runs inside the folder, so a relative include would be read from there
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    measured = {}
    for case in cases:
        text, cycles = deck(template, record, header, netlist, vdd, case)
        path = folder / f"network_{case}.spice"
        path.write_text(text)
        measured[case] = measure(simulate(path), cycles)
    return measured


def main(argv=None):
    try:
        record = records.load(ROOT / "design" / "sizing.json")
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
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
