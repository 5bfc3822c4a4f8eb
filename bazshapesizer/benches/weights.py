import sys
from pathlib import Path

from .. import fit, linearity, loop, network
from .. import record as records
from .network import bit_names, conversion
from .ngspice import BenchError, environment, fill, fixed, number, read, simulate, values

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "weights.spice"

SIDES = ("p", "n")
NODES = ("top", "g")
EDGE_NS = 0.5
PROBE_NS = 0.5
CYCLES = 6

# Hold each code for 30 ns. On the schematic at ss_cold the weights after 20 ns and after
# 60 ns agree within 5e-4 units.
SETTLE_NS = 30
REDISTRIBUTE_NS = 30

# The top plate sits at BASE_TOP of the supply before the holds, so that the MSB step stays
# above ground. The other cycles put it within a few percent of the same level, so that the
# charge that S3 injects is alike in every cycle and the fit sees the network alone.
BASE_TOP = 0.75
TOP_OFFSETS = (0.0, 0.02, -0.025, 0.01, -0.005, 0.028)

# the g that each conversion aims at, in V, so that the stored residues spread
TARGETS = (0.12, 0.03, 0.19, 0.07, 0.15, 0.05)


def weight_holds(bits):
    """The holds of the weights bench and where each measurement sits among the levels.

    Each side in turn grounds every group alone from the all-high state, then steps through
    its major carries, 0111..1 to 1000..0 and back, with the other side held at code 0. Level
    0 is the base before the first hold and level i the end of hold i - 1. A step or a carry
    is read from three levels, the middle one between two alike.
    """
    holds = []
    steps = {}
    carries = {}
    for side in SIDES:
        for position in reversed(range(bits)):
            first = len(holds)
            holds += [(side, 1 << position), (side, 0)]
            steps[side, position] = (first, first + 1, first + 2)
        for position in range(1, bits):
            first = len(holds)
            below = (1 << position) - 1
            holds += [(side, below), (side, 1 << position), (side, below)]
            carries[side, position] = (first + 1, first + 2, first + 3)
        holds.append((side, 0))
    return holds, steps, carries


def schedule(holds, cycles):
    """Switching instants of every cycle in ns. The holds sit in the conversion phase of the first cycle.

    Each hold lasts SETTLE_NS, and a step or a carry is read as the mean of the levels on
    either side of it less the level between them, so that a linear droop of the floating
    nodes drops out.
    """
    if cycles < 1:
        raise BenchError(f"{cycles} cycles, at least one is needed")
    times = []
    start = 0.0
    for index in range(cycles):
        cycle = {"start": start, "sample_off": start + 10, "reset_off": start + 11, "x": start + 11.5,
                 "residue": start + 12.5, "close": start + 13}
        cycle["after"] = cycle["close"] + REDISTRIBUTE_NS
        cycle["holds"] = cycle["after"] + 2
        cycle["convert"] = cycle["holds"] + (len(holds) * SETTLE_NS if index == 0 else 0)
        cycle["s4_off"] = cycle["convert"] + SETTLE_NS
        cycle["s3_off"] = cycle["s4_off"] + 2
        cycle["sample_on"] = cycle["s4_off"] + 4
        cycle["release"] = cycle["s4_off"] + 6
        start = cycle["release"] + 9
        times.append(cycle)
    return times


def probes(times, holds):
    """The base just before the first hold, and the end of every hold."""
    return [times[0]["holds"] + index * SETTLE_NS - PROBE_NS for index in range(len(holds) + 1)]


def stimulus(record, vdd, cycles):
    """Input and conversion code of each cycle and side, chosen with the charge equations.

    Each input puts the top plate near BASE_TOP of the supply after the redistribution, the
    first one exactly there. Each conversion grounds enough units to bring g near a target.
    """
    gains = network.coefficients(record["bits"], record["b"], record["c"], **network.in_units(record))
    full = 2 ** record["bits"] - 1
    residue = {side: 0.0 for side in SIDES}
    plan = []
    for index in range(cycles):
        cycle = {}
        for side in SIDES:
            offset = TOP_OFFSETS[index % len(TOP_OFFSETS)] * (1 if side == "p" else -1)
            top = (BASE_TOP + offset) * vdd
            x = (top - gains["top_residue_gain"] * residue[side]) / gains["top_input_gain"]
            if not 0 < x <= vdd:
                raise BenchError(f"cycle {index} needs an input of {x:.4g} V on side {side}")
            target = TARGETS[(index + (side == "n") * 3) % len(TARGETS)]
            code, residue[side] = conversion(gains, x, residue[side], target, vdd, full)
            cycle[side] = {"x": x, "code": code}
        plan.append(cycle)
    return plan


def _pwl(name, node, start, changes):
    """A source that starts at a level and moves to each new level with a finite edge."""
    level = start
    points = [(0.0, level)]
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    for (first, _), (second, _) in zip(points, points[1:]):
        if second < first:
            raise BenchError(f"{name} has overlapping edges near {second:.2f} ns")
    text = " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def sources(record, vdd, plan):
    times, cycles, holds = plan["times"], plan["cycles"], plan["holds"]
    changes = {name: [] for name in ("sample", "s1", "s2", "s3", "s3_b", "s4")}
    for cycle in times:
        changes["sample"] += [(cycle["sample_off"], 0.0), (cycle["sample_on"], 1.0)]
        for name in ("s1", "s2"):
            changes[name] += [(cycle["reset_off"], 0.0), (cycle["sample_on"], vdd)]
        changes["s3"] += [(cycle["close"], vdd), (cycle["s3_off"], 0.0)]
        changes["s3_b"] += [(cycle["close"], 0.0), (cycle["s3_off"], vdd)]
        changes["s4"] += [(cycle["close"], vdd), (cycle["s4_off"], 0.0)]
    starts = {"sample": 1.0, "s1": vdd, "s2": vdd, "s3": 0.0, "s3_b": vdd, "s4": 0.0}
    lines = [_pwl(f"v{name}", name, starts[name], events) for name, events in changes.items()]

    first = times[0]["holds"]
    for side in SIDES:
        for position in range(record["bits"]):
            events = []
            for index, (hold_side, code) in enumerate(holds):
                grounded = hold_side == side and bool(code >> position & 1)
                events.append((first + index * SETTLE_NS, 0.0 if grounded else vdd))
            for cycle, stimulus_cycle in zip(times, cycles):
                if stimulus_cycle[side]["code"] >> position & 1:
                    events += [(cycle["convert"], 0.0), (cycle["release"], vdd)]
            lines.append(_pwl(f"vbit{position}_{side}", f"bit{position}_{side}", vdd, events))

        inputs = [(times[index - 1]["sample_on"] + EDGE_NS, cycles[index][side]["x"])
                  for index in range(1, len(cycles))]
        lines.append(_pwl(f"vin_{side}", f"in_{side}", cycles[0][side]["x"], inputs))
    return "\n".join(lines)


def measures(plan):
    lines = []
    for index, cycle in enumerate(plan["times"]):
        for side in SIDES:
            lines.append(f"meas tran x_{side}_{index} find v(top_{side}) at={cycle['x']:.4f}n")
            lines.append(f"meas tran residue_{side}_{index} find v(g_{side}) at={cycle['residue']:.4f}n")
            lines.append(f"meas tran after_{side}_{index} find v(g_{side}) at={cycle['after']:.4f}n")
    for index, time in enumerate(probes(plan["times"], plan["holds"])):
        for node in NODES:
            for side in SIDES:
                lines.append(f"meas tran {node}_{side}_at_{index} find v({node}_{side}) at={time:.4f}n")
    return "\n".join(lines)


def make_plan(record, vdd, holds, cycles):
    full = 2 ** record["bits"]
    for side, code in holds:
        if side not in SIDES or isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < full:
            raise BenchError(f"no hold grounds code {code!r} on side {side!r}")
    if not holds or holds[-1][1] != 0:
        raise BenchError("the holds must end with every bottom plate back at Vref")
    return {"holds": list(holds), "cycles": stimulus(record, vdd, cycles), "times": schedule(holds, cycles)}


def deck(template, record, header, netlist, vdd, plan):
    fields = {
        "HEADER": header,
        "NETLIST": netlist,
        "VDD": f"{vdd:.6g}",
        "BITS_P": bit_names(record["bits"], "_p"),
        "BITS_N": bit_names(record["bits"], "_n"),
        "SOURCES": sources(record, vdd, plan),
        "STOP": f"{plan['times'][-1]['release'] + 5:.4f}",
        "MEASURES": measures(plan),
    }
    return fill(template, fields)



def measure(text, plan):
    """The level of every node at the base and after each hold, and the fit columns, in V."""
    found = values(text)
    levels = {node: {side: [read(found, f"{node}_{side}_at_{index}") for index in range(len(plan["holds"]) + 1)]
                     for side in SIDES} for node in NODES}
    columns = {side: {column: [read(found, f"{column}_{side}_{index}") for index in range(len(plan["times"]))]
                      for column in ("x", "residue", "after")} for side in SIDES}
    return {"levels": levels, "columns": columns}


def drop(levels, where):
    """The mean of the outer levels less the middle one, positive where the middle one sits lower."""
    first, middle, last = where
    return (levels[first] + levels[last]) / 2 - levels[middle]


def run(record, header, netlist, vdd, folder, holds=None, cycles=CYCLES, name="weights"):
    """Write and simulate one deck, and return what it measured with its plan."""
    for what, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise BenchError(f"no {what} at {path}")
    try:
        template = TEMPLATE.read_text()
    except OSError:
        raise BenchError(f"no deck template at {TEMPLATE}") from None
    holds = weight_holds(record["bits"])[0] if holds is None else holds
    plan = make_plan(record, vdd, holds, cycles)

    # ngspice runs inside the folder, so a relative include would be read from there
    text = deck(template, record, str(Path(header).resolve()), str(Path(netlist).resolve()), vdd, plan)
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return measure(simulate(path), plan), plan


def weights(measured, plan, bits):
    """Weights of each side in units of the mean switched unit of both sides, MSB first.

    The LSB group's weight is its step alone. Each higher group k adds its major carry, the
    drop of 1000..0 less that of 0111..1, to the groups below it. A carry moves the top plate
    by about one unit, so the junction capacitance on the top plate, which bends a step of
    half the supply, does not enter. The sum of every group of both sides is then spread over
    their 2 (2^N - 1) switched units, so the weights of the two sides add up to 2 (2^N - 1),
    the differential full scale spans 2^N - 1 LSB of two units exactly, and the nominal LSB
    is the end-point LSB.
    """
    holds, step_at, carry_at = weight_holds(bits)
    if plan["holds"] != holds:
        raise BenchError("the deck did not hold the steps and carries of the weights bench")
    levels = measured["levels"]
    steps = {node: {side: [] for side in SIDES} for node in NODES}
    amounts = {node: {side: [] for side in SIDES} for node in NODES}
    crosstalk = 0.0
    for side in SIDES:
        other = "n" if side == "p" else "p"
        for node in NODES:
            for position in reversed(range(bits)):
                step = drop(levels[node][side], step_at[side, position])
                if not step > 0:
                    raise BenchError(f"grounding bit{position}_{side} moves {node} by {-step:.4g} V, not down")
                steps[node][side].append(step)
            below = [steps[node][side][-1]]
            for position in range(1, bits):
                below.append(drop(levels[node][side], carry_at[side, position]) + sum(below))
            amounts[node][side] = below[::-1]
        for position in reversed(range(bits)):
            moved = abs(drop(levels["g"][other], step_at[side, position]))
            crosstalk = max(crosstalk, moved / steps["g"][side][bits - 1 - position])
    unit = sum(sum(amounts["g"][side]) for side in SIDES) / (2 * (2 ** bits - 1))
    if not unit > 0:
        raise BenchError(f"the groups add up to {unit:.4g} V a unit on g")
    result = {"unit_g": unit, "steps": steps, "crosstalk": crosstalk, "weights": {}, "errors_pct": {},
              "unit_top": {}, "step_against_carry_pct": 0.0}
    for side in SIDES:
        side_weights = [amount / unit for amount in amounts["g"][side]]
        if not all(weight > 0 for weight in side_weights):
            raise BenchError(f"the carries of side {side} give a weight at or below zero: {side_weights}")
        result["weights"][side] = side_weights
        result["errors_pct"][side] = [100 * (weight / nominal - 1) for weight, nominal in
                                      zip(side_weights, loop.ideal_weights(bits))]
        result["unit_top"][side] = sum(amounts["top"][side]) / sum(side_weights)
        for step, amount in zip(steps["g"][side], amounts["g"][side]):
            result["step_against_carry_pct"] = max(result["step_against_carry_pct"], 100 * abs(step / amount - 1))
    result["linearity"] = linearity.analyse(result["weights"]["p"], result["weights"]["n"], bits)
    return result


def network_fits(measured):
    return {side: fit.network(columns["x"], columns["residue"], columns["after"])
            for side, columns in measured["columns"].items()}



def figures(result, fits, measured, bits, vdd):
    lines = [f"supply_v = {fixed(vdd, 4)}"]
    for side in SIDES:
        lines.append(f"base_top_v_{side} = {fixed(measured['levels']['top'][side][0], 5)}")
    worst = 0.0
    for side in SIDES:
        for index, position in enumerate(reversed(range(bits))):
            name = f"bit{position}_{side}"
            error = result["errors_pct"][side][index]
            worst = max(worst, abs(error))
            lines.append(f"weight_{name} = {fixed(result['weights'][side][index], 5)}")
            lines.append(f"weight_error_pct_{name} = {fixed(error, 4)}")
            lines.append(f"step_g_mv_{name} = {fixed(1e3 * result['steps']['g'][side][index], 4)}")
            lines.append(f"step_top_mv_{name} = {fixed(1e3 * result['steps']['top'][side][index], 4)}")
    lines.append(f"weight_error_pct = {fixed(worst, 4)}")
    lines.append(f"unit_step_g_mv = {fixed(1e3 * result['unit_g'], 5)}")
    for side in SIDES:
        lines.append(f"unit_step_top_mv_{side} = {fixed(1e3 * result['unit_top'][side], 5)}")
    lines.append(f"crosstalk_pct = {fixed(100 * result['crosstalk'], 4)}")
    lines.append(f"step_against_carry_pct = {fixed(result['step_against_carry_pct'], 4)}")
    for side in SIDES:
        lines.append(f"zero_{side} = {fixed(fits[side]['zero'], 6)}")
        lines.append(f"attenuation_{side} = {fixed(fits[side]['attenuation'], 6)}")
        lines.append(f"residual_uv_{side} = {fixed(1e6 * fits[side]['residual'], 3)}")
    shape = result["linearity"]
    lines += [f"dnl_lsb = {fixed(abs(shape['dnl_worst']), 5)}", f"dnl_worst_lsb = {fixed(shape['dnl_worst'], 5)}",
              f"dnl_code = {shape['dnl_code']}", f"inl_lsb = {fixed(abs(shape['inl_worst']), 5)}",
              f"inl_worst_lsb = {fixed(shape['inl_worst'], 5)}", f"inl_code = {shape['inl_code']}"]
    return lines


def main():
    try:
        record = records.load(ROOT / "design" / "sizing.json")
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = number("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
        if not vdd > 0:
            raise BenchError(f"SIGNOFF_VDD is {vdd}, not a supply")
        measured, plan = run(record, header, netlist, vdd, folder)
        result = weights(measured, plan, record["bits"])
        fits = network_fits(measured)
        lines = figures(result, fits, measured, record["bits"], vdd)
    except (BenchError, records.RecordError, network.NetworkError, fit.FitError, linearity.LinearityError,
            OSError) as error:
        print(f"weights bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
