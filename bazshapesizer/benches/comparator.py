import math
import re
import sys
from pathlib import Path

import numpy

from .. import devicenoise, probit
from .. import record as records
from .ngspice import BenchError, environment, fill, fixed, number, read, simulate, values

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = {name: ROOT / "benches" / f"comparator_{name}.spice" for name in ("noise", "static", "decisions",
                                                                               "kickback", "cycle")}
CELL = "nssar_comp"
INTERNAL = ("x_p", "x_n", "o_p", "o_n")

# g sits near 0.1 V in the middle of a conversion and near 0 V at its last decisions
COMMON_MODE_V = 0.1
COMMON_MODES_V = (0.0, 0.1)

# g carries the record's load during a conversion, fed through this
SOURCE_OHM = 100.0

# The static bias holds x part way through its integration through a noiseless resistor,
# and a large capacitor sets the bandwidth that the static case integrates over.
HOLD_V = 0.25
HOLD_OHM = 1e3
STATIC_FARAD = 1e-12
FIRST_HZ = 1e3
LAST_HZ = 1e11
STATIC_NS = 1000.0
STATIC_SETTLE_NS = 20.0

# The static case must agree within this, or the noise sources are not trusted. A density
# converted without its factor of 2 misses it by 41 %.
STATIC_LIMIT_PCT = 15.0

# Each noise source is a trrandom source that holds a Gaussian draw for one step. trnoise
# draws a new sequence on every run here whatever the seed, while trrandom follows the
# seed of the sign-off's header, so a run can be repeated. A held draw passes little above
# 1 / (2 step), and the regenerating latch integrates noise well above that: at ff_hot at 0 V
# the extracted cell read 276, 282, 304 and 328 uV with steps of 0.2, 0.1, 0.05 and 0.025 ns.
# 0.2 ns reads as 0.1 ns within the fit's error at half the CPU time, and the sizing's aim
# takes the shortfall against 25 ps.
NOISE_STEP_NS = 0.2

# The noiseless runs step at most this far, because a decision near the trip point read with
# 0.2 ns steps can come out either way.
NOISELESS_STEP_NS = 0.05

# Edges sit off the grid of the noise steps, because a source edge that falls on a
# step of a random source makes the timestep collapse.
SKEW_NS = 0.037

# The levels sit a half to one and a half times the record's predicted noise either side of
# the trip point, near where a decision tells most about the width of the transition, and
# close enough in that a cell quieter than predicted still leaves some decisions wrong.
LEVEL_SIGMAS = (1.0, -1.0, 0.5, -0.5, 1.5, -1.5)
REPEATS = 24
RESET_NS = 1.5
EDGE_NS = 0.1

# Each cycle evaluates for one and a half times the noiseless decision time on the cycles'
# inputs, so that a fast corner does not spend its steps waiting. The trip sweeps, which carry
# no noise, evaluate for the longest.
EVALUATE_SCALE = 1.5
EVALUATE_LEAST_NS = 3.0
EVALUATE_NS = 14.0

# The bias of every device comes from two noiseless cycles this far either side of the trip
# point, and its density is the mean of the two, so that neither side's decision is favoured.
CYCLE_OFFSET_V = 150e-6

# Bias instants over a cycle, from the rising clock edge: every SPARSE_NS, and every DENSE_NS
# from just before the edge, where the reset opens, until just past the noiseless decision,
# through the regeneration.
SPARSE_NS = 0.25
DENSE_NS = 0.05
DENSE_FROM_NS = -0.3
DENSE_PAST_NS = 0.3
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
    try:
        ports, body = devicenoise.subcircuit(text, cell)
    except devicenoise.NoiseError as error:
        raise BenchError(str(error)) from None
    nets = {token.lower() for line in body if line.strip() and not line.lstrip().startswith("*")
            for token in line.split()[1:]}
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


def integral(frequency, power):
    """Trapezoidal integral over a frequency grid."""
    return float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(frequency)))


def expected_variance(frequency, gain, density, step):
    """Output variance that a held source of a one-sided density gives through a power gain.

    Holding each draw for a step shapes the source's density by sinc^2, which matters where the
    gate-to-drain overlap carries a device's noise straight to the output at high frequency.
    """
    shape = numpy.sinc(frequency * step) ** 2
    return integral(frequency, density * gain * shape)


def sampled_variance(time, value, step, settle):
    """Variance of a waveform read on a uniform grid after it has settled."""
    grid = numpy.arange(settle, time[-1], step)
    if grid.size < 100:
        raise BenchError(f"the static transient holds {grid.size} samples after {settle:g} s, too few")
    samples = numpy.interp(grid, time, value)
    return float(numpy.var(samples))


def input_levels(sigma, repeats=REPEATS):
    """The differential input of every decision about the trip point, in V, cycling through the levels."""
    if not sigma > 0:
        raise BenchError(f"no input levels for an expected noise of {sigma} V")
    return [sigma * level for _ in range(repeats) for level in LEVEL_SIGMAS]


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


def node(net, ports, instance="xdut", suffix=""):
    """The deck's vector name of a net of the cell: a port by the deck's own net, another inside the instance."""
    if net in ("vdd", "vss", "clk") or net not in ports:
        return net if net in ("vdd", "vss", "clk") else f"{instance}{suffix}.{net}"
    return f"{net}{suffix}"


def run_noise(header, netlist, opened, vdd, folder, ports, devices):
    data = folder / "comparator_noise.txt"
    raw = folder / "comparator_noise.raw"
    nets = sorted({net for device in devices for net in device["nets"]})
    biases = [f"let bias{index} = v({node(net, ports + list(INTERNAL))})" for index, net in enumerate(nets)]
    text = fill(TEMPLATES["noise"].read_text(), {
        "HEADER": header, "NETLIST": netlist, "OPEN": opened, "VDD": f"{vdd:.6g}", "COMMON": COMMON_MODE_V,
        "HOLD": HOLD_V, "OHM": f"{HOLD_OHM:g}", "FARAD": f"{STATIC_FARAD:g}", "FIRST": f"{FIRST_HZ:g}",
        "LAST": f"{LAST_HZ:g}", "DATA": data.name, "RAW": raw.name,
        "BIASES": "\n".join(biases + ["print " + " ".join(f"bias{index}" for index in range(len(nets)))])})
    path = folder / "comparator_noise.spice"
    path.write_text(text)
    log = simulate(path)
    found = values(log)
    frequency, (inoise, onoise) = columns(data, 2)
    return {"frequency": frequency, "inoise": inoise, "onoise": onoise, "input_ff": read(found, "input_ff"),
            "hold_current": read(found, "hold_current"), "x_level": read(found, "x_level"),
            "bias": {net: read(found, f"bias{index}") for index, net in enumerate(nets)},
            "contributions": devicenoise.ascii_raw(raw)}


def run_densities(header, biases, folder, name, points=2, band=devicenoise.BAND_HZ):
    """The noise analysis of one copy of a device at each bias, and the name of each copy's contribution."""
    deck, names = devicenoise.density_deck([f'.include "{header}"'], biases, f"{name}.raw", band, points)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    simulate(path)
    return devicenoise.ascii_raw(folder / f"{name}.raw"), names


def noise_lines(devices, current, order=None):
    """A held Gaussian draw of unit rms across the channel of each device, scaled by current(number), with the
    sources declared in the given order of the devices."""
    lines = []
    for number in order or range(len(devices)):
        drain, _, source, _ = devices[number]["nets"]
        lines += [f"vrandom{number} random{number} 0 dc 0 trrandom(2 {NOISE_STEP_NS:g}n 0 1 0)",
                  f"bnoise{number} {drain} {source} i=v(random{number})*{current(number)}"]
    return lines


def noisy_netlist(ports, body, devices, name, current, order=None):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, *noise_lines(devices, current, order),
                      f".ends {name}"]) + "\n"


def static_gains(noise, devices, frequency, density):
    """Each device's power gain to the static output, its contribution in the cell's noise analysis over its
    own density at the same bias."""
    gains = []
    for number, device in enumerate(devices):
        name = f"onoise.m.xdut.{device['name']}.m{device['model']}".lower()
        if name not in noise["contributions"]:
            raise BenchError(f"the static noise analysis gives no contribution of {device['name']}")
        contribution = numpy.interp(noise["frequency"], noise["contributions"]["frequency"],
                                    noise["contributions"][name] ** 2)
        own = numpy.interp(noise["frequency"], frequency, density[number])
        gains.append(contribution / own)
    return gains


def run_static(header, ports, body, devices, noise, vdd, folder):
    """The static case: every device's held source, sized from its density at the static bias, against the
    variance that the cell's noise analysis gives through each device's own gain."""
    biases, table = devicenoise.bias_table(devices, [0], lambda net, _: noise["bias"][net])
    raw, names = run_densities(header, biases, folder, "comparator_static_density", 20, (FIRST_HZ, LAST_HZ))
    frequency, density = raw["frequency"], devicenoise.spectra(raw, names)[table[0]]
    step = NOISE_STEP_NS * 1e-9
    band = (frequency >= devicenoise.BAND_HZ[0]) & (frequency <= devicenoise.BAND_HZ[1])
    white = [float(numpy.mean(row[band])) for row in density]
    amplitudes = [source_amplitude(value, step) for value in white]
    gains = static_gains(noise, devices, frequency, density)
    expected = sum(expected_variance(noise["frequency"], gain, value, step) for gain, value in zip(gains, white))
    opened_ports = ports + list(INTERNAL)
    (folder / "comparator_static_cell.spice").write_text(
        noisy_netlist(opened_ports, body, devices, "nssar_comp_static", lambda number: f"{amplitudes[number]:.6e}"))
    data = folder / "comparator_static.txt"
    text = fill(TEMPLATES["static"].read_text(), {
        "HEADER": header, "NOISY": "comparator_static_cell.spice", "VDD": f"{vdd:.6g}", "COMMON": COMMON_MODE_V,
        "HOLD": HOLD_V, "OHM": f"{HOLD_OHM:g}", "FARAD": f"{STATIC_FARAD:g}", "STEP": f"{step:g}",
        "STOP": f"{STATIC_NS * 1e-9:g}", "DATA": data.name})
    path = folder / "comparator_static.spice"
    path.write_text(text)
    simulate(path)
    time, (difference,) = columns(data, 1)
    return expected, sampled_variance(time, difference, step, STATIC_SETTLE_NS * 1e-9)


def timing(evaluate):
    """The clock of a decision run: its delay, high time and period, in ns."""
    period = RESET_NS + evaluate
    return {"delay": RESET_NS + SKEW_NS, "high": evaluate - EDGE_NS, "period": period, "evaluate": evaluate}


def run_decisions(header, netlist, cell, vdd, folder, levels, common, load, evaluate, name="decisions",
                  step=NOISE_STEP_NS):
    data = folder / f"comparator_{name}.txt"
    clock = timing(evaluate)
    stop = len(levels) * clock["period"] + 0.5
    text = fill(TEMPLATES["decisions"].read_text(), {
        "HEADER": header, "NETLIST": netlist, "CELL": cell, "VDD": f"{vdd:.6g}", "DELAY": f"{clock['delay']:g}n",
        "EDGE": f"{EDGE_NS:g}n", "HIGH": f"{clock['high']:g}n", "PERIOD": f"{clock['period']:g}n",
        "INPUTS": input_sources(levels, common, clock["period"], EDGE_NS), "OHM": f"{SOURCE_OHM:g}",
        "LOAD_G": f"{load:.6e}", "STEP": f"{step:g}n", "PRINT": f"{PRINT_NS:g}n",
        "STOP": f"{stop:g}n", "LOAD_OUT": f"{LOAD_OUT_F:g}", "DATA": data.name})
    path = folder / f"comparator_{name}.spice"
    path.write_text(text)
    simulate(path, minutes=30)
    time, (out_p, out_n, ready) = columns(data, 3)
    decisions, undecided = read_decisions(time, out_p, out_n, ready, len(levels), clock["period"], evaluate,
                                          clock["delay"], vdd)
    return levels, decisions, undecided


def bias_instants(period, decided):
    """Bias instants of a cycle in ns from the rising clock edge, in [0, period): dense from before the edge
    until the noiseless cycles have decided, sparse elsewhere."""
    sparse = numpy.arange(0.0, period, SPARSE_NS)
    dense = numpy.arange(DENSE_FROM_NS, min(decided + DENSE_PAST_NS, period + DENSE_FROM_NS), DENSE_NS)
    return numpy.unique(numpy.round(numpy.concatenate([sparse, dense]), 6) % period)


def run_cycles(header, netlist, ports, devices, vdd, folder, common, trip, load, tag):
    """Two noiseless cycles either side of the trip point: each device's bias at every instant of the second
    period, and the slower of the two decision times."""
    clock = timing(EVALUATE_NS)
    nets = sorted({net for device in devices for net in device["nets"]})
    cells, vectors = [], []
    for index, offset in enumerate((CYCLE_OFFSET_V, -CYCLE_OFFSET_V)):
        for side, sign in (("p", 0.5), ("n", -0.5)):
            cells += [f"vinput_{side}{index} input_{side}{index} 0 {common + sign * (trip + offset):.9f}",
                      f"rsource_{side}{index} input_{side}{index} g_{side}{index} {SOURCE_OHM:g} noisy=0",
                      f"cload_{side}{index} g_{side}{index} 0 {load:.6e}"]
        cells += [f"xdut{index} g_p{index} g_n{index} clk out_p{index} out_n{index} ready{index} vdd vss {CELL}",
                  *(f"c{net}{index} {net}{index} 0 {LOAD_OUT_F:g}" for net in ("out_p", "out_n", "ready"))]
        vectors += [f"v({node(net, ports, 'xdut', str(index))})" for net in nets]
        vectors.append(f"v(ready{index})")
    data = folder / f"comparator_cycle_{tag}.txt"
    text = fill(TEMPLATES["cycle"].read_text(), {
        "HEADER": header, "NETLIST": netlist, "VDD": f"{vdd:.6g}", "DELAY": f"{clock['delay']:g}n",
        "EDGE": f"{EDGE_NS:g}n", "HIGH": f"{clock['high']:g}n", "PERIOD": f"{clock['period']:g}n",
        "CELLS": "\n".join(cells), "STOP": f"{clock['delay'] + 2 * clock['period']:g}n",
        "DATA": data.name, "VECTORS": " ".join(vectors)})
    path = folder / f"comparator_cycle_{tag}.spice"
    path.write_text(text)
    simulate(path)
    time, waves = columns(data, len(vectors))
    count = len(nets) + 1
    start = (clock["delay"] + clock["period"]) * 1e-9
    decided = []
    for index in range(2):
        ready = waves[index * count + len(nets)]
        after = (time > start) & (ready > vdd / 2)
        if not after.any():
            raise BenchError(f"the noiseless cycle {index} at {common:g} V does not decide within {EVALUATE_NS:g} ns")
        decided.append(time[after][0] - start)
    return time, waves, nets, count, start, max(decided) * 1e9


def envelopes(header, devices, waves, folder, tag, evaluate):
    """Each device's noise current for one held step along the cycle of the decision run, in A, averaged in
    power over the two noiseless cycles."""
    time, columns_, nets, count, start, decided = waves
    period = RESET_NS + evaluate
    times = bias_instants(period, decided)

    def voltage(index):
        def at(net, instant):
            # the reset before the edge is the same in the longer noiseless cycle
            offset = instant - period if instant > evaluate else instant
            return numpy.interp(start + offset * 1e-9, time, columns_[index * count + nets.index(net)])
        return at

    tables = []
    keys = {}
    for index in range(2):
        biases, table = devicenoise.bias_table(devices, times, voltage(index))
        remap = numpy.array([keys.setdefault(key, len(keys)) for key in biases])
        tables.append(remap[table])
    power = devicenoise.densities(*run_densities(header, list(keys), folder, f"comparator_density_{tag}"))
    mean = (power[tables[0]] + power[tables[1]]) / 2
    step = NOISE_STEP_NS * 1e-9
    return times, numpy.vectorize(source_amplitude)(mean.T, step)


def envelope_netlist(ports, body, devices, times, currents, evaluate, order=None):
    period = RESET_NS + evaluate
    delay = RESET_NS + SKEW_NS
    phase = f"(time-{delay:g}n)-{period:g}n*floor((time-{delay:g}n)/{period:g}n)"

    def current(number):
        points = list(zip(list(times) + [period], list(currents[number]) + [currents[number][0]]))
        return "pwl(" + phase + ", " + ", ".join(f"{time:.4f}n, {value:.6e}" for time, value in points) + ")"

    return noisy_netlist(ports, body, devices, f"{CELL}_noisy", current, order)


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


def find_trip(header, netlist, vdd, folder, common, load, tag):
    """The input at which the noiseless comparator changes its decision, in V, from a coarse and a fine sweep."""
    coarse = alternate([step * TRIP_COARSE_MV * 1e-3 for step in range(-TRIP_STEPS, TRIP_STEPS + 1)])
    levels, decisions, _ = run_decisions(header, netlist, CELL, vdd, folder, coarse, common, load, EVALUATE_NS,
                                         f"trip_coarse_{tag}", NOISELESS_STEP_NS)
    low, high = trip_interval(levels, decisions)
    fine = alternate([low + (high - low) * step / TRIP_FINE for step in range(TRIP_FINE + 1)])
    levels, decisions, _ = run_decisions(header, netlist, CELL, vdd, folder, fine, common, load, EVALUATE_NS,
                                         f"trip_fine_{tag}", NOISELESS_STEP_NS)
    low, high = trip_interval(levels, decisions)
    return (low + high) / 2


def evaluate_time(decision_ns):
    """The evaluation of a noisy decision run, EVALUATE_SCALE times the noiseless decision time rounded up to
    0.5 ns, within the bounds of the noiseless runs."""
    return min(EVALUATE_NS, max(EVALUATE_LEAST_NS, math.ceil(2.0 * EVALUATE_SCALE * decision_ns) / 2.0))


def check_undecided(undecided, count, common, evaluate):
    if undecided > UNDECIDED_MOST * count:
        raise BenchError(f"{undecided} of {count} decisions at {common:g} V were not made within {evaluate:g} ns")


def read_noise(header, netlist, ports, body, devices, vdd, folder, common, load, expected):
    """The input-referred noise at one g common mode, from the probit fit of the noisy decisions."""
    tag = f"{round(common * 1e3):d}mv"
    trip = find_trip(header, netlist, vdd, folder, common, load, tag)
    waves = run_cycles(header, netlist, ports, devices, vdd, folder, common, trip, load, tag)
    evaluate = evaluate_time(waves[-1])
    times, currents = envelopes(header, devices, waves, folder, tag, evaluate)
    noisy = folder / f"comparator_noisy_{tag}.spice"
    # the sources run backwards at the second common mode, so that its devices draw other sequences
    order = list(range(len(devices)))
    if common != COMMON_MODES_V[0]:
        order.reverse()
    noisy.write_text(Path(netlist).read_text()
                     + envelope_netlist(ports, body, devices, times, currents, evaluate, order))
    levels = [trip + level for level in input_levels(expected)]
    levels, decisions, undecided = run_decisions(header, noisy.name, f"{CELL}_noisy", vdd, folder, levels, common,
                                                 load, evaluate, f"decisions_{tag}")
    check_undecided(undecided, len(levels), common, evaluate)
    fitted = probit.fit(*probit.tally(levels, decisions))
    return {"tag": tag, "common": common, "trip": trip, "evaluate": evaluate, "undecided": undecided,
            "cycle_decision_ns": waves[-1], **fitted}


def noisiest(readings):
    """The reading with the larger noise."""
    return max(readings, key=lambda reading: reading["sigma"])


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
    try:
        text = Path(netlist).read_text()
        ports, body, devices = devicenoise.transistors(text, CELL)
        opened_path = folder / "comparator_open.spice"
        opened_path.write_text(open_netlist(text))
        seed = header_seed(Path(header).read_text())
    except OSError as error:
        raise BenchError(f"cannot read the netlist or the header: {error}") from None
    load = load_on_g(record)
    noise = run_noise(header, netlist, opened_path.name, vdd, folder, ports, devices)
    lines = [f"supply_v = {fixed(vdd, 4)}", f"noise_seed = {seed}", f"noise_devices = {len(devices)}",
             f"static_current_ua = {fixed(1e6 * noise['hold_current'], 3)}",
             f"static_x_v = {fixed(noise['x_level'], 4)}", f"input_ff = {fixed(noise['input_ff'], 3)}",
             f"input_units = {fixed(noise['input_ff'] / record['unit']['c_ff'], 4)}"]

    if static:
        expected, measured = run_static(header, ports, body, devices, noise, vdd, folder)
        error = 100.0 * (math.sqrt(measured / expected) - 1.0)
        if abs(error) > STATIC_LIMIT_PCT:
            raise BenchError(f"the static case reads {1e6 * math.sqrt(measured):.2f} uV in the transient against "
                             f"{1e6 * math.sqrt(expected):.2f} uV from .noise, {error:+.1f} %, beyond "
                             f"{STATIC_LIMIT_PCT:g} %")
        lines += [f"static_noise_uv = {fixed(1e6 * math.sqrt(expected), 3)}",
                  f"static_transient_uv = {fixed(1e6 * math.sqrt(measured), 3)}",
                  f"static_error_pct = {fixed(abs(error), 3)}", f"static_error_signed_pct = {fixed(error, 3)}"]

    prediction = predicted(record, corner)
    readings = [read_noise(header, netlist, ports, body, devices, vdd, folder, common, load, prediction * 1e-6)
                for common in COMMON_MODES_V]
    for reading in readings:
        tag = reading["tag"]
        lines += [f"noise_uv_{tag} = {fixed(1e6 * reading['sigma'], 2)}",
                  f"noise_fit_error_uv_{tag} = {fixed(1e6 * reading['sigma_error'], 2)}",
                  f"offset_uv_{tag} = {fixed(1e6 * reading['offset'], 2)}",
                  f"trip_uv_{tag} = {fixed(1e6 * reading['trip'], 2)}",
                  f"decisions_{tag} = {reading['decisions']}", f"undecided_{tag} = {reading['undecided']}",
                  f"evaluate_ns_{tag} = {fixed(reading['evaluate'], 2)}"]
    worst_reading = noisiest(readings)
    noise_uv = 1e6 * worst_reading["sigma"]
    lines += [f"noise_uv = {fixed(noise_uv, 2)}",
              f"noise_fit_error_uv = {fixed(1e6 * worst_reading['sigma_error'], 2)}",
              f"noise_common_mode_mv = {fixed(1e3 * worst_reading['common'], 1)}",
              f"noise_predicted_uv = {fixed(prediction, 2)}",
              f"noise_error_pct = {fixed(100.0 * abs(noise_uv - prediction) / prediction, 2)}"]

    trip = next(reading["trip"] for reading in readings if reading["common"] == COMMON_MODE_V)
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
    except (BenchError, records.RecordError, probit.ProbitError, devicenoise.NoiseError, OSError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
