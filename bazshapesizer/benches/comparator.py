import math
import re
import sys
from pathlib import Path

import numpy

from .. import probit
from .. import record as records
from .ngspice import BenchError, environment, fill, fixed, number, read, simulate, values

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = {name: ROOT / "benches" / f"comparator_{name}.spice" for name in ("noise", "static", "decisions",
                                                                               "kickback")}
CELL = "nssar_comp"
INTERNAL = ("x_p", "x_n", "o_p", "o_n")

# g sits near 0.1 V in the middle of a conversion
COMMON_MODE_V = 0.1

# The static bias holds x part way through its integration through a noiseless resistor,
# and a large capacitor sets the bandwidth that the static case integrates over.
HOLD_V = 0.25
HOLD_OHM = 1e3
STATIC_FARAD = 1e-12
FIRST_HZ = 1e3
LAST_HZ = 1e11
WHITE_HZ = (1e8, 1e9)
WHITE_SPREAD = 1.3
STATIC_NS = 2000.0
STATIC_SETTLE_NS = 20.0

# The static case must agree within this, or the noise sources are not trusted. A density
# converted without its factor of 2 misses it by 41 %.
STATIC_LIMIT_PCT = 15.0

# Each noise source is a trrandom source that holds a Gaussian draw for one step. trnoise
# draws a new sequence on every run here whatever the seed, while trrandom follows the
# seed of the sign-off's header, so a run can be repeated.
NOISE_STEP_NS = 0.2

# Edges sit off the grid of the noise steps, because a source edge that falls on a
# step of a random source makes the timestep collapse.
SKEW_NS = 0.037

LEVELS_UV = (0, 300, -300, 75, -75, 225, -225, 150, -150)
REPEATS = 60
PERIOD_NS = 14.0
EVALUATE_NS = 12.0
EDGE_NS = 0.1
PRINT_NS = 0.5
LOAD_OUT_F = 2e-15
UNDECIDED_MOST = 0.01

# The noiseless trip point is found in a sweep of 1 mV steps and then one of 20 steps
# inside the interval that holds it. The noise levels and the kickback inputs sit about it.
TRIP_COARSE_MV = 1.0
TRIP_STEPS = 16
TRIP_FINE = 20

STEP_UV = 1000.0
SETTLE_G_NS = 3.0
EVALUATE_G_NS = 8.0
AFTER_RESET_NS = (0.5, 1.0, 2.0, 4.0)
SIGNS = ("p", "n")


def source_amplitude(density, step):
    """The rms value of the draws that a source holds for one step each, for a one-sided density in V^2/Hz.

    Draws held for a step have a one-sided density of 2 A^2 step at low frequency.
    """
    if not density > 0 or not step > 0:
        raise BenchError(f"no noise source for a density of {density} V^2/Hz and a step of {step} s")
    return math.sqrt(density / (2.0 * step))


def header_seed(text):
    """The seed that the header sets for ngspice's random sources; a header without one is refused."""
    found = re.findall(r"^\s*\.options?\b.*\bseed\s*=\s*(\d+)", text, re.I | re.M)
    if not found:
        raise BenchError("the header sets no seed, so the noise could not be drawn again")
    # ngspice takes the first seed that it reads
    return int(found[0])


def open_netlist(text, cell=CELL, internal=INTERNAL):
    """A copy of the cell's subcircuit with some inner nets brought out as ports, named CELL_open."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{cell}\b", line, re.I)), None)
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)),
               None)
    if end is None:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    header = lines[start]
    body = lines[start + 1:end]
    while body and body[0].lstrip().startswith("+"):
        header += " " + body.pop(0).lstrip()[1:]
    nets = set()
    for line in body:
        if line.strip() and not line.lstrip().startswith(("*", "+")):
            nets.update(token.lower() for token in line.split()[1:])
        elif line.lstrip().startswith("+"):
            nets.update(token.lower() for token in line.lstrip()[1:].split())
    ports = header.split()[2:]
    for net in internal:
        if net in (port.lower() for port in ports):
            raise BenchError(f"{net} is already a port of {cell}")
        if net not in nets:
            raise BenchError(f"the subcircuit {cell} has no net {net}")
    opened = [f".subckt {cell}_open {' '.join(ports + list(internal))}"] + body + [f".ends {cell}_open"]
    return "\n".join(opened) + "\n"


def columns(path, count):
    """The value columns of an ngspice wrdata file, with its scale, as arrays."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except OSError:
        raise BenchError(f"ngspice wrote no data to {path}") from None
    except ValueError as error:
        raise BenchError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise BenchError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"not {2 * count} columns of data")
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def white_density(frequency, density, band=WHITE_HZ, spread=WHITE_SPREAD):
    """The mean input-referred density in V^2/Hz over a band where it must be flat."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise BenchError(f"the noise analysis has fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    power = density[inside] ** 2
    if not numpy.all(power > 0):
        raise BenchError("the input-referred noise is not positive in the white band")
    if power.max() / power.min() > spread:
        raise BenchError(f"the input-referred density varies by {power.max() / power.min():.2f} times between "
                         f"{band[0]:g} and {band[1]:g} Hz, more than the {spread:g} allowed for white noise")
    return float(power.mean())


def integral(frequency, power):
    """Trapezoidal integral over a frequency grid."""
    return float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(frequency)))


def expected_variance(frequency, inoise, onoise, density, step):
    """Output variance that held noise sources of a density give through the static gain that .noise found.

    Holding each draw for a step shapes the source's density by sinc^2, which matters where the
    gate-to-drain overlap carries the input straight to the output at high frequency.
    """
    gain = (onoise / inoise) ** 2
    shape = numpy.sinc(frequency * step) ** 2
    return integral(frequency, density * gain * shape)


def sampled_variance(time, value, step, settle):
    """Variance of a waveform read on a uniform grid after it has settled."""
    grid = numpy.arange(settle, time[-1], step)
    if grid.size < 100:
        raise BenchError(f"the static transient holds {grid.size} samples after {settle:g} s, too few")
    samples = numpy.interp(grid, time, value)
    return float(numpy.var(samples))


def input_levels(levels_uv=LEVELS_UV, repeats=REPEATS):
    """The differential input of every decision, in V, cycling through the levels."""
    return [level * 1e-6 for _ in range(repeats) for level in levels_uv]


def input_sources(levels, common, period, edge):
    """Two PWL sources that hold each level for one clock period and change during the reset."""
    lines = []
    for side, sign in (("p", 0.5), ("n", -0.5)):
        points = []
        for index, level in enumerate(levels):
            value = common + sign * level
            start = index * period + SKEW_NS
            points += [f"{start + (edge if index else 0.0):.5f}n {value:.9f}",
                       f"{start + period - edge:.5f}n {value:.9f}"]
        body = "\n".join(f"+ {' '.join(points[index:index + 8])}" for index in range(0, len(points), 8))
        lines.append(f"vinput_{side} input_{side} 0 pwl(\n{body} )")
    return "\n".join(lines)


def read_decisions(time, out_p, out_n, ready, count, period, evaluate, delay, vdd):
    """Each cycle's decision, 1 when out_p is high, read just before the clock falls.

    A cycle whose outputs are both low or both high, or whose ready signal is low, has not
    decided and is counted apart.
    """
    decisions = []
    undecided = 0
    half = vdd / 2
    for index in range(count):
        at = (delay + index * period + evaluate - 0.05) * 1e-9
        if at > time[-1]:
            raise BenchError(f"the transient ends at {time[-1] * 1e9:.1f} ns, before decision {index}")
        high_p = numpy.interp(at, time, out_p) > half
        high_n = numpy.interp(at, time, out_n) > half
        done = numpy.interp(at, time, ready) > half
        if high_p == high_n or not done:
            undecided += 1
            decisions.append(0.0)
        else:
            decisions.append(1.0 if high_p else 0.0)
    return numpy.array(decisions), undecided


def load_on_g(record):
    """Capacitance on each g during the conversion, from the record, in F."""
    return records.load_on_g_ff(record) * 1e-15


def kickback_plan(vdd, reset_ns):
    """The times of the kickback deck: a first decision to settle the cell, then one of each sign."""
    cycles = []
    start = 1.0
    for sign in ("first",) + SIGNS:
        cycle = {"sign": sign, "close": start, "open": start + SETTLE_G_NS, "before": start + SETTLE_G_NS + 0.5,
                 "rise": start + SETTLE_G_NS + 1.0}
        cycle["fall"] = cycle["rise"] + EVALUATE_G_NS
        cycle["s4"] = cycle["fall"] + reset_ns
        cycle["probes"] = [cycle["fall"] + delay for delay in AFTER_RESET_NS]
        cycle["next"] = cycle["fall"] + max(AFTER_RESET_NS + (reset_ns,)) + 1.0
        start = cycle["next"]
        cycles.append(cycle)
    return cycles


def kickback_sources(cycles, vdd, common, step, trip=0.0):
    clock, switch, level_p, level_n = [(0.0, 0.0)], [(0.0, vdd)], [(0.0, common)], [(0.0, common)]
    for cycle in cycles:
        difference = step if cycle["sign"] in ("first", "p") else -step
        switch += [(cycle["close"], vdd), (cycle["open"], 0.0)]
        level_p += [(cycle["close"] - 0.5, common + (trip + difference) / 2)]
        level_n += [(cycle["close"] - 0.5, common - (trip + difference) / 2)]
        clock += [(cycle["rise"], vdd), (cycle["fall"], 0.0)]

    def pwl(name, node, events):
        points = [events[0]]
        for time, value in events[1:]:
            if value != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE_NS, value)]
        text = " ".join(f"{time:.4f}n {value:.9g}" for time, value in points)
        return f"{name} {node} 0 pwl({text})"

    return "\n".join([pwl("vclk", "clk", clock), pwl("vset", "set", switch), pwl("vlevel_p", "level_p", level_p),
                      pwl("vlevel_n", "level_n", level_n)])


def kickback_measures(cycles, vdd):
    half = vdd / 2
    lines = ["let g_difference = v(g_p) - v(g_n)", "let out_difference = v(out_p) - v(out_n)"]
    for index, cycle in enumerate(cycles):
        name = cycle["sign"]
        lines.append(f"meas tran before_{name} find g_difference at={cycle['before']:.4f}n")
        lines.append(f"meas tran s4_{name} find g_difference at={cycle['s4']:.4f}n")
        for probe, delay in zip(cycle["probes"], AFTER_RESET_NS):
            lines.append(f"meas tran after_{name}_{int(delay * 1000)}ps find g_difference at={probe:.4f}n")
        lines.append(f"meas tran out_{name} find out_difference at={cycle['fall'] - 0.05:.4f}n")
        lines.append(f"meas tran decision_{name} trig v(clk) val={half:.4f} rise={index + 1} "
                     f"targ v(ready) val={half:.4f} rise={index + 1}")
        lines.append(f"meas tran charge_{name} integ i(vdd) from={cycle['rise']:.4f}n to={cycle['next']:.4f}n")
        lines.append(f"print decision_{name} charge_{name}")
    return "\n".join(lines)



def kickback(found, cycles, vdd):
    """The differential step left on g when S4 opens, the decision time and the energy, for each sign."""
    result = {}
    for cycle in cycles[1:]:
        name = cycle["sign"]
        output = read(found, f"out_{name}")
        if (output > 0) != (name == "p"):
            raise BenchError(f"the decision on an input of sign {name} reads {output:.3f} V on out_p - out_n")
        before = read(found, f"before_{name}")
        result[name] = {
            "kickback_uv": 1e6 * (read(found, f"s4_{name}") - before),
            "after_uv": [1e6 * (read(found, f"after_{name}_{int(delay * 1000)}ps") - before)
                         for delay in AFTER_RESET_NS],
            "decision_ns": 1e9 * read(found, f"decision_{name}"),
            "energy_fj": -1e15 * vdd * read(found, f"charge_{name}"),
        }
    return result


def run_noise(header, netlist, opened, vdd, folder):
    data = folder / "comparator_noise.txt"
    text = fill(TEMPLATES["noise"].read_text(), {
        "HEADER": header, "NETLIST": netlist, "OPEN": opened, "VDD": f"{vdd:.6g}", "COMMON": COMMON_MODE_V, "HOLD": HOLD_V,
        "OHM": f"{HOLD_OHM:g}", "FARAD": f"{STATIC_FARAD:g}", "FIRST": f"{FIRST_HZ:g}", "LAST": f"{LAST_HZ:g}",
        "DATA": data.name})
    path = folder / "comparator_noise.spice"
    path.write_text(text)
    log = simulate(path)
    found = values(log)
    frequency, (inoise, onoise) = columns(data, 2)
    return {"frequency": frequency, "inoise": inoise, "onoise": onoise, "input_ff": read(found, "input_ff"),
            "hold_current": read(found, "hold_current"), "x_level": read(found, "x_level")}


def run_static(header, opened, vdd, folder, amplitude):
    data = folder / "comparator_static.txt"
    step = NOISE_STEP_NS * 1e-9
    text = fill(TEMPLATES["static"].read_text(), {
        "HEADER": header, "OPEN": opened, "VDD": f"{vdd:.6g}", "COMMON": COMMON_MODE_V, "HOLD": HOLD_V,
        "OHM": f"{HOLD_OHM:g}", "FARAD": f"{STATIC_FARAD:g}", "AMPLITUDE": f"{amplitude:.6e}",
        "STEP": f"{step:g}", "STOP": f"{STATIC_NS * 1e-9:g}", "DATA": data.name})
    path = folder / "comparator_static.spice"
    path.write_text(text)
    simulate(path)
    time, (difference,) = columns(data, 1)
    return sampled_variance(time, difference, step, STATIC_SETTLE_NS * 1e-9)


def run_decisions(header, netlist, vdd, folder, amplitude, levels, name="decisions"):
    data = folder / f"comparator_{name}.txt"
    delay = PERIOD_NS - EVALUATE_NS + SKEW_NS
    stop = len(levels) * PERIOD_NS + 0.5
    text = fill(TEMPLATES["decisions"].read_text(), {
        "HEADER": header, "NETLIST": netlist, "VDD": f"{vdd:.6g}", "DELAY": f"{delay:g}n", "EDGE": f"{EDGE_NS:g}n",
        "HIGH": f"{EVALUATE_NS - EDGE_NS:g}n", "PERIOD": f"{PERIOD_NS:g}n",
        "INPUTS": input_sources(levels, COMMON_MODE_V, PERIOD_NS, EDGE_NS), "AMPLITUDE": f"{amplitude:.6e}",
        "STEP": f"{NOISE_STEP_NS * 1e-9:g}", "PRINT": f"{PRINT_NS:g}n", "STOP": f"{stop:g}n",
        "LOAD_OUT": f"{LOAD_OUT_F:g}",
        "DATA": data.name})
    path = folder / f"comparator_{name}.spice"
    path.write_text(text)
    simulate(path, minutes=30)
    time, (out_p, out_n, ready) = columns(data, 3)
    decisions, undecided = read_decisions(time, out_p, out_n, ready, len(levels), PERIOD_NS, EVALUATE_NS, delay, vdd)
    return levels, decisions, undecided


def trip_interval(levels, decisions):
    """The highest input decided low and the lowest decided high, around the one crossing of a sweep."""
    pairs = sorted(zip(levels, decisions))
    if all(decision == pairs[0][1] for _, decision in pairs):
        raise BenchError(f"every input from {1e3 * pairs[0][0]:g} to {1e3 * pairs[-1][0]:g} mV is decided "
                         f"{'high' if pairs[0][1] else 'low'}, so the offset lies outside the sweep")
    low = max(level for level, decision in pairs if decision == 0)
    high = min(level for level, decision in pairs if decision == 1)
    if high < low:
        lows = sum(1 for level, decision in pairs if decision == 0 and level > high)
        if lows > 1:
            raise BenchError(f"the noiseless sweep crosses more than once between {1e3 * high:g} and "
                             f"{1e3 * low:g} mV")
        low, high = high, low
    return low, high


def alternate(levels):
    """The levels from the outside in, low and high by turns, so that no run of decisions is alike."""
    ordered = []
    low, high = 0, len(levels) - 1
    while low <= high:
        ordered.append(levels[low])
        if high != low:
            ordered.append(levels[high])
        low, high = low + 1, high - 1
    return ordered


def find_trip(header, netlist, vdd, folder):
    """The input at which the noiseless comparator changes its decision, in V, from a coarse and a fine sweep."""
    coarse = alternate([step * TRIP_COARSE_MV * 1e-3 for step in range(-TRIP_STEPS, TRIP_STEPS + 1)])
    levels, decisions, _ = run_decisions(header, netlist, vdd, folder, 0.0, coarse, "trip_coarse")
    low, high = trip_interval(levels, decisions)
    fine = alternate([low + (high - low) * step / TRIP_FINE for step in range(TRIP_FINE + 1)])
    levels, decisions, _ = run_decisions(header, netlist, vdd, folder, 0.0, fine, "trip_fine")
    low, high = trip_interval(levels, decisions)
    return (low + high) / 2


def run_kickback(record, header, netlist, vdd, folder, trip):
    reset_ns = record["comparator"]["reset_ns"]
    cycles = kickback_plan(vdd, reset_ns)
    text = fill(TEMPLATES["kickback"].read_text(), {
        "HEADER": header, "NETLIST": netlist, "VDD": f"{vdd:.6g}",
        "SOURCES": kickback_sources(cycles, vdd, COMMON_MODE_V, STEP_UV * 1e-6, trip),
        "LOAD_G": f"{load_on_g(record):.6e}", "LOAD_OUT": f"{LOAD_OUT_F:g}",
        "STOP": f"{cycles[-1]['next']:.4f}n", "MEASURES": kickback_measures(cycles, vdd)})
    path = folder / "comparator_kickback.spice"
    path.write_text(text)
    return kickback(values(simulate(path)), cycles, vdd)


def predicted(record, corner):
    table = record["comparator"]["predicted"]
    if corner not in table:
        raise BenchError(f"the sizing record predicts no comparator noise at corner {corner}")
    return number(f"noise_uv at {corner}", str(table[corner]["noise_uv"]))


def worst(steps):
    """The larger kickback magnitude, the slower decision and the larger energy of the two signs."""
    return {"kickback_uv": max(abs(steps[sign]["kickback_uv"]) for sign in SIGNS),
            "decision_ns": max(steps[sign]["decision_ns"] for sign in SIGNS),
            "energy_fj": max(steps[sign]["energy_fj"] for sign in SIGNS)}


def decisions_per_second(record):
    """N decisions in every conversion period."""
    return record["bits"] * 1e9 / record["timing_ns"]["period"]



def measure(record, header, netlist, vdd, folder, corner, static=True):
    """Every figure of the bench at one corner, as printed lines."""
    opened_path = folder / "comparator_open.spice"
    try:
        opened_path.write_text(open_netlist(Path(netlist).read_text()))
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from None

    try:
        seed = header_seed(Path(header).read_text())
    except OSError as error:
        raise BenchError(f"cannot read the header {header}: {error}") from None
    noise = run_noise(header, netlist, opened_path.name, vdd, folder)
    density = white_density(noise["frequency"], noise["inoise"])
    step = NOISE_STEP_NS * 1e-9
    amplitude = source_amplitude(density / 2, step)
    lines = [f"supply_v = {fixed(vdd, 4)}", f"noise_seed = {seed}", f"density_nv = {fixed(1e9 * math.sqrt(density), 4)}",
             f"source_uv = {fixed(1e6 * amplitude, 3)}",
             f"static_current_ua = {fixed(1e6 * noise['hold_current'], 3)}",
             f"static_x_v = {fixed(noise['x_level'], 4)}", f"input_ff = {fixed(noise['input_ff'], 3)}",
             f"input_units = {fixed(noise['input_ff'] / record['unit']['c_ff'], 4)}"]

    if static:
        expected = expected_variance(noise["frequency"], noise["inoise"], noise["onoise"], density, step)
        measured = run_static(header, opened_path.name, vdd, folder, amplitude)
        error = 100.0 * (math.sqrt(measured / expected) - 1.0)
        if abs(error) > STATIC_LIMIT_PCT:
            raise BenchError(f"the static case reads {1e6 * math.sqrt(measured):.2f} uV in the transient against "
                             f"{1e6 * math.sqrt(expected):.2f} uV from .noise, {error:+.1f} %, beyond "
                             f"{STATIC_LIMIT_PCT:g} %")
        lines += [f"static_noise_uv = {fixed(1e6 * math.sqrt(expected), 3)}",
                  f"static_transient_uv = {fixed(1e6 * math.sqrt(measured), 3)}",
                  f"static_error_pct = {fixed(abs(error), 3)}", f"static_error_signed_pct = {fixed(error, 3)}"]

    trip = find_trip(header, netlist, vdd, folder)
    levels = [trip + level for level in input_levels()]
    levels, decisions, undecided = run_decisions(header, netlist, vdd, folder, amplitude, levels)
    if undecided > UNDECIDED_MOST * len(levels):
        raise BenchError(f"{undecided} of {len(levels)} decisions were not made within {EVALUATE_NS:g} ns")
    fitted = probit.fit(*probit.tally(levels, decisions))
    noise_uv = 1e6 * fitted["sigma"]
    prediction = predicted(record, corner)
    lines += [f"noise_uv = {fixed(noise_uv, 2)}", f"noise_fit_error_uv = {fixed(1e6 * fitted['sigma_error'], 2)}",
              f"offset_uv = {fixed(1e6 * fitted['offset'], 2)}", f"trip_uv = {fixed(1e6 * trip, 2)}",
              f"decisions = {fitted['decisions']}",
              f"undecided = {undecided}", f"noise_predicted_uv = {fixed(prediction, 2)}",
              f"noise_error_pct = {fixed(100.0 * abs(noise_uv - prediction) / prediction, 2)}"]

    steps = run_kickback(record, header, netlist, vdd, folder, trip)
    for sign in SIGNS:
        lines += [f"kickback_uv_{sign} = {fixed(steps[sign]['kickback_uv'], 2)}",
                  f"decision_ns_{sign} = {fixed(steps[sign]['decision_ns'], 4)}",
                  f"energy_fj_{sign} = {fixed(steps[sign]['energy_fj'], 2)}"]
        for delay, step_uv in zip(AFTER_RESET_NS, steps[sign]["after_uv"]):
            lines.append(f"kickback_uv_{sign}_{int(delay * 1000)}ps = {fixed(step_uv, 2)}")
    found = worst(steps)
    lines += [f"kickback_uv = {fixed(found['kickback_uv'], 2)}", f"decision_ns = {fixed(found['decision_ns'], 4)}",
              f"energy_fj = {fixed(found['energy_fj'], 2)}",
              f"power_uw = {fixed(found['energy_fj'] * 1e-15 * decisions_per_second(record) * 1e6, 3)}"]
    return lines


def main():
    try:
        record = records.load(ROOT / "design" / "sizing.json")
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = number("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
        if not vdd > 0:
            raise BenchError(f"SIGNOFF_VDD is {vdd}, not a supply")
        for what, path in (("header", header), ("netlist", netlist)):
            if not Path(path).is_file():
                raise BenchError(f"no {what} at {path}")
        # the static case checks the sizing of the sources, which no corner changes
        lines = measure(record, header, netlist, vdd, folder, corner, static=corner == "tt")
    except (BenchError, records.RecordError, probit.ProbitError, OSError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
