import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import devicenoise, kit

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# the StrongARM latch, each device with its role in the record
INSTANCES = (
    ("XCKP", "clk_b clk vdd vdd", "clock_p"),
    ("XCKN", "clk_b clk vss vss", "clock_n"),
    ("XTAIL", "tail clk_b vdd vdd", "tail"),
    ("XIN_P1", "x_p g_p tail vdd", "input"),
    ("XIN_P2", "x_p g_p tail vdd", "input"),
    ("XIN_N1", "x_n g_n tail vdd", "input"),
    ("XIN_N2", "x_n g_n tail vdd", "input"),
    ("XCX_P", "vdd x_p vdd vdd", "capacitor"),
    ("XCX_N", "vdd x_n vdd vdd", "capacitor"),
    ("XLP_P", "o_p o_n x_p vdd", "latch_p"),
    ("XLP_N", "o_n o_p x_n vdd", "latch_p"),
    ("XLN_P", "o_p o_n vss vss", "latch_n"),
    ("XLN_N", "o_n o_p vss vss", "latch_n"),
    ("XRX_P", "x_p clk_b vss vss", "reset"),
    ("XRX_N", "x_n clk_b vss vss", "reset"),
    ("XRO_P", "o_p clk_b vss vss", "reset"),
    ("XRO_N", "o_n clk_b vss vss", "reset"),
    ("XBA_P", "a_p o_p vdd vdd", "buffer_p"),
    ("XBA_N", "a_p o_p vss vss", "buffer_n"),
    ("XBB_P", "a_n o_n vdd vdd", "buffer_p"),
    ("XBB_N", "a_n o_n vss vss", "buffer_n"),
    ("XOA_P", "out_n a_p vdd vdd", "buffer_p"),
    ("XOA_N", "out_n a_p vss vss", "buffer_n"),
    ("XOB_P", "out_p a_n vdd vdd", "buffer_p"),
    ("XOB_N", "out_p a_n vss vss", "buffer_n"),
    ("XRDA_P", "ready a_p vdd vdd", "ready_p"),
    ("XRDB_P", "ready a_n vdd vdd", "ready_p"),
    ("XRDA_N", "ready a_p mid vss", "ready_n"),
    ("XRDB_N", "mid a_n vss vss", "ready_n"),
)
PORTS = "g_p g_n clk out_p out_n ready vdd vss"
INTERNAL = "x_p x_n o_p o_n"
INNER = "x_p x_n o_p o_n tail clk_b a_p a_n mid"
SUPPLIES = ("vdd", "vss")

# each side's input device is drawn as two halves in a cross quad
HALVES = {"input": 2}

# wiring on the inner nodes of each side, from the extraction of nssar_comp as drawn for
# the reference sizing, in fF
WIRING_FF = {"x": 5.9, "o": 3.1}

# the model's static bias, the same as the comparator bench's
COMMON_MODE_V = 0.1
HOLD_V = 0.25
SMALL_INPUT_V = 1e-3

# g sits between 0 V and 0.1 V while it converts, and the noise is the larger of the two
COMMON_MODES_V = (0.0, 0.1)

# the midpoint of the model deck's first clock edge, and the edge's length
CLOCK_EDGE_NS = 1.05
EDGE_NS = 0.1

# The integration is taken to end when the latch nodes' common mode reaches LATCH_V,
# where the latch NMOS start to conduct and regeneration takes over.
LATCH_V = 0.3

# Sensitivities are read when the differential o voltage has reached SENSING_GAIN times
# the differential input, well into regeneration and before either side saturates. From
# there on every sensitivity grows with the input's, so their ratio no longer depends on
# the instant.
SENSING_GAIN = 200.0
GAIN_INPUT_V = 1e-5

# Each injection is a current pulse with 5 ps edges and a 5 ps top. Keep the flat top: a
# triangular pulse of the same charge failed the check of twice the charge at this step.
CHARGE_C = 3e-18
PULSE_EDGE_NS = 0.005
PULSE_WIDTH_NS = 0.005
STEP_NS = 0.04

# twice the charge gives twice the response within this
LINEAR_PCT = 3.0

# Only x, o and a take a charge, and a p net's sensitivity is the negative of its n twin's.
# tail and clk_b serve both sides alike, so in the symmetric netlist their charge moves no
# differential o voltage. out, ready and mid reach o only through the gate-drain
# capacitances of two inverters in turn. Devices on these nets alone count as silent.
SITES = ("x_n", "o_n", "a_n")
TWINS = {"x_p": "x_n", "o_p": "o_n", "a_p": "a_n"}
UNSEEN = ("tail", "clk_b", "out_p", "out_n", "ready", "mid")
RESET_SITES = ("x_n", "o_n")

# The reset devices are taken to open when clk_b falls below this share of the supply,
# well under an NMOS threshold. Their kT/C on x and o is sampled there.
OPENING_SHARE = 0.1

# Injections run at EDGE_INSTANTS from the start of the clock edge to the opening, where
# the tail turns on and the reset lets go, then at LATER_INSTANTS evenly on to the sensing.
# Finer instants move the noise by under 1 %.
EDGE_INSTANTS = 3
LATER_INSTANTS = 12

GROUPS = ("input", "tail", "latch_p", "latch_n", "reset_x", "reset_o", "rest")

# ngspice runs at once, over all corners
PROCESSES = 4

DECK = Path(__file__).resolve().parent / "decks" / "comparator_model.spice"
INJECTION_DECK = Path(__file__).resolve().parent / "decks" / "comparator_injection.spice"

_slots = threading.BoundedSemaphore(PROCESSES)


class ComparatorError(RuntimeError):
    pass


def device_line(name, nets, device):
    count = HALVES.get(name, 1)
    width = device["w_um"] / count
    fingers = device["fingers"] // count
    if fingers * count != device["fingers"] or fingers < 1:
        raise ComparatorError(f"{name} has {device['fingers']} fingers, which do not split into {count} halves")
    return f"{nets} {device['device']} W={width:g} L={device['l_um']:g} nf={fingers}"


def netlist(devices, name="nssar_comp", internal=False, wiring=None):
    """The comparator as a SPICE subcircuit with literal sizes, optionally with inner nets as
    ports (INTERNAL for True, else the nets named) and with wiring estimates on its inner nodes."""
    if internal is True:
        internal = INTERNAL
    ports = PORTS + (" " + internal if internal else "")
    lines = [f".subckt {name} {ports}"]
    for instance, nets, role in INSTANCES:
        if role not in devices:
            raise ComparatorError(f"the comparator has no size for {role}")
        lines.append(f"{instance} {device_line(role, nets, devices[role])}")
    for node, value in (wiring or {}).items():
        for side in ("p", "n"):
            lines.append(f"Cwire_{node}_{side} {node}_{side} vss {value:g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def corners(spec):
    """The five corners of the specification: process, supply and temperature."""
    supply = spec["supply_v"]
    temperature = spec["temperature_c"]
    return {
        "tt": ("tt", supply["nominal"], 27.0),
        "ss_cold": ("ss", supply["min"], temperature["min"]),
        "ss_hot": ("ss", supply["min"], temperature["max"]),
        "ff_cold": ("ff", supply["max"], temperature["min"]),
        "ff_hot": ("ff", supply["max"], temperature["max"]),
    }


def _value(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise ComparatorError(f"the comparator model printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ComparatorError(f"the comparator model printed {match.group(1)!r} for {name}") from None
    if not math.isfinite(value):
        raise ComparatorError(f"the comparator model printed {value} for {name}")
    return value


def _run(folder, name, what):
    with _slots:
        log = kit.run(folder, name, what, ComparatorError)
    if re.search(r"^\s*error\b|timestep too small", log, re.I | re.M):
        raise ComparatorError(f"ngspice failed on the {what} deck:\n{log[-2000:]}")
    return log


def _raw(path):
    try:
        return devicenoise.ascii_raw(path)
    except devicenoise.NoiseError as error:
        raise ComparatorError(str(error)) from None


def _vector(raw, name, path):
    if name not in raw:
        raise ComparatorError(f"{path} holds no {name}")
    return raw[name]


def cycle_copies(vdd):
    """The copies of the model deck that run a noiseless cycle at each common mode, with zero and with a small
    differential input, and the vectors that it writes."""
    lines, vectors = [], ["v(clk)"]
    for index, common in enumerate(COMMON_MODES_V):
        lines += [f"vcycle{index} cycle{index} 0 {common:g}",
                  f"xcycle{index} cycle{index} cycle{index} clk cycle{index}_out_p cycle{index}_out_n "
                  f"cycle{index}_ready vdd vss nssar_comp",
                  f"vgain{index}_p gain{index}_p 0 {common + GAIN_INPUT_V / 2:.9g}",
                  f"vgain{index}_n gain{index}_n 0 {common - GAIN_INPUT_V / 2:.9g}",
                  f"xgain{index} gain{index}_p gain{index}_n clk gain{index}_out_p gain{index}_out_n "
                  f"gain{index}_ready vdd vss nssar_comp"]
        vectors += [f"v(xcycle{index}.{net})" for net in INNER.split()]
        vectors += [f"v(cycle{index}_{net})" for net in ("out_p", "out_n", "ready")]
        vectors += [f"v(xgain{index}.{net})" for net in ("o_p", "o_n")]
    return "\n".join(lines), " ".join(vectors)


def cycles(raw, vdd, path):
    """Each common mode's noiseless cycle: every net's voltage along it, and the differential o voltage per volt
    of differential input."""
    time = _vector(raw, "time", path)
    clock = _vector(raw, "v(clk)", path)
    found = []
    for index, common in enumerate(COMMON_MODES_V):
        nets = {net: _vector(raw, f"v(xcycle{index}.{net})", path) for net in INNER.split()}
        nets.update({net: _vector(raw, f"v(cycle{index}_{net})", path) for net in ("out_p", "out_n", "ready")})
        nets.update(clk=clock, g_p=numpy.full_like(time, common), g_n=numpy.full_like(time, common),
                    vdd=numpy.full_like(time, vdd), vss=numpy.zeros_like(time))
        zero = nets["o_p"] - nets["o_n"]
        small = _vector(raw, f"v(xgain{index}.o_p)", path) - _vector(raw, f"v(xgain{index}.o_n)", path)
        found.append({"common_mode_v": common, "time": time, "nets": nets, "gain": (small - zero) / GAIN_INPUT_V})
    return found


def crossing(time, values, level, after=0.0, falling=False):
    """The first instant after a time at which values cross a level, by linear interpolation."""
    sign = -1.0 if falling else 1.0
    above = sign * (numpy.asarray(values) - level) >= 0
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def instants(cycle, vdd):
    """The reset's opening, the sensing instant and the instants that take a charge, in s.

    The instants start with the clock edge. Before it the tail is off and the reset devices
    hold x and o, so no other device's noise reaches o.
    """
    start = (CLOCK_EDGE_NS - EDGE_NS / 2) * 1e-9
    time = cycle["time"]
    opening = crossing(time, cycle["nets"]["clk_b"], OPENING_SHARE * vdd, start, falling=True)
    if opening is None:
        raise ComparatorError("clk_b never falls to open the reset devices")
    sensing = crossing(time, numpy.abs(cycle["gain"]), SENSING_GAIN, opening)
    if sensing is None:
        raise ComparatorError(f"the comparator at {cycle['common_mode_v']:g} V never reaches a gain of "
                              f"{SENSING_GAIN:g} from g to o")
    grid = numpy.concatenate([numpy.linspace(start, opening, EDGE_INSTANTS, endpoint=False),
                              numpy.linspace(opening, sensing, LATER_INSTANTS)])
    return {"opening": opening, "sensing": sensing, "grid": grid}


def simulate(devices, corner, kit_folder, folder):
    """gm and current of one input side at the static bias, the input capacitance in reset, the time
    from the clock edge to the end of the integration at zero input, the decision time on 1 mV, and a
    noiseless cycle at each common mode of the noise."""
    process, vdd, temperature = corner
    models = kit.library(kit_folder, ComparatorError)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "comparator.spice").write_text(netlist(devices, wiring=WIRING_FF)
                                             + netlist(devices, "nssar_comp_open", True, WIRING_FF))
    side = [f"@m.xbias.{instance.lower()}.m{devices['input']['device']}" for instance in ("XIN_P1", "XIN_P2")]
    copies, vectors = cycle_copies(vdd)
    data = folder / "cycles.raw"
    data.unlink(missing_ok=True)
    deck = DECK.read_text().format(
        library=models, process=process, temperature=f"{temperature:g}", netlist="comparator.spice",
        vdd=f"{vdd:g}", common=COMMON_MODE_V, hold=HOLD_V, small_p=COMMON_MODE_V + SMALL_INPUT_V / 2,
        small_n=COMMON_MODE_V - SMALL_INPUT_V / 2, gm=" + ".join(f"{device}[gm]" for device in side),
        current=" + ".join(f"abs({device}[id])" for device in side), latch=LATCH_V, half=vdd / 2,
        delay=CLOCK_EDGE_NS - EDGE_NS / 2, edge=EDGE_NS, cycles=copies, data=data.name, vectors=vectors)
    name = f"model_{process}_{vdd:g}_{temperature:g}.spice"
    (folder / name).write_text(deck)
    log = _run(folder, name, "comparator model")
    return {"gm": _value(log, "gm"), "current": _value(log, "current"), "input_ff": _value(log, "input_ff"),
            "integration_s": _value(log, "integration") - CLOCK_EDGE_NS * 1e-9,
            "decision_ns": 1e9 * _value(log, "decision"), "cycles": cycles(_raw(data), vdd, data)}


def _pulse(node, name, instant, charge):
    current = charge / ((PULSE_WIDTH_NS + PULSE_EDGE_NS) * 1e-9)
    begin = instant * 1e9 - PULSE_WIDTH_NS / 2 - PULSE_EDGE_NS
    return (f"i{name} 0 {node} pulse(0 {current:.9g} {begin:.6f}n {PULSE_EDGE_NS:g}n {PULSE_EDGE_NS:g}n "
            f"{PULSE_WIDTH_NS:g}n 1)")


def _copy(name, inputs=("common", "common")):
    outputs = " ".join(f"{name}_{net}" for net in ("out_p", "out_n", "ready"))
    inner = " ".join(f"{name}_{net}" for net in INNER.split())
    return f"x{name} {inputs[0]} {inputs[1]} clk {outputs} vdd vss {inner} nssar_comp_inner"


def injections(timing):
    """Every charge of one common mode as (site, instant index, multiple of CHARGE_C), and the checks of
    linearity and symmetry: twice the charge, and the charge on the p twin, a third of the way from the
    opening to the sensing."""
    grid = timing["grid"]
    regular = [(site, index, 1.0) for site in SITES for index in range(len(grid))]
    check = EDGE_INSTANTS + LATER_INSTANTS // 3
    checks = [("x_n", check, 2.0), ("o_n", check, 2.0), ("x_p", check, 1.0), ("o_p", check, 1.0)]
    return regular, checks


def injection_deck(corner, common, timing, charges, library, data):
    """One deck of copies, a base copy and a copy on the small input first, then one copy for each charge."""
    process, vdd, temperature = corner
    grid = timing["grid"]
    copies = [_copy("base"), _copy("gain", ("gain_p", "gain_n"))]
    vectors = [f"v({name}_{net})" for name in ("base", "gain") for net in ("o_p", "o_n")]
    vectors += [f"v(base_{net})" for net in RESET_SITES]
    for number, (site, index, multiple) in enumerate(charges):
        name = f"q{number}"
        copies += [_copy(name), _pulse(f"{name}_{site}", name, grid[index], multiple * CHARGE_C)]
        vectors += [f"v({name}_o_p)", f"v({name}_o_n)"]
        if site in RESET_SITES and index == EDGE_INSTANTS:
            vectors.append(f"v({name}_{site})")
    stop = 1e9 * timing["sensing"] + 2 * STEP_NS
    return INJECTION_DECK.read_text().format(
        library=library, process=process, temperature=f"{temperature:g}", netlist="comparator_inner.spice",
        vdd=f"{vdd:g}", delay=CLOCK_EDGE_NS - EDGE_NS / 2, edge=EDGE_NS, common=f"{common:g}",
        gain_p=f"{common + GAIN_INPUT_V / 2:.9g}", gain_n=f"{common - GAIN_INPUT_V / 2:.9g}",
        copies="\n".join(copies), step=STEP_NS, stop=stop, data=data, vectors=" ".join(vectors))


def _at(raw, name, instant, path):
    time = _vector(raw, "time", path)
    if not time[0] <= instant <= time[-1]:
        raise ComparatorError(f"{path} does not reach {1e9 * instant:.3f} ns")
    return float(numpy.interp(instant, time, _vector(raw, name, path)))


def responses(raw, charges, timing, path):
    """Each charge's sensitivity referred to the input, in volts at g per coulomb, the gain from g to o at the
    sensing instant, and the voltage step per coulomb of each reset net's charge at the opening.

    Each sensitivity is the charged copy's differential o voltage less the base copy's, so the
    base's own small imbalance drops out.
    """
    sensing = timing["sensing"]

    def differential(name):
        return _at(raw, f"v({name}_o_p)", sensing, path) - _at(raw, f"v({name}_o_n)", sensing, path)

    base = differential("base")
    gain = (differential("gain") - base) / GAIN_INPUT_V
    if not abs(gain) > 0:
        raise ComparatorError(f"{path} shows no gain from g to o")
    referred, steps = [], {}
    after = timing["opening"] + (PULSE_WIDTH_NS / 2 + 2 * PULSE_EDGE_NS) * 1e-9
    for number, (site, index, multiple) in enumerate(charges):
        name = f"q{number}"
        referred.append((differential(name) - base) / (multiple * CHARGE_C) / gain)
        if site in RESET_SITES and index == EDGE_INSTANTS:
            step = _at(raw, f"v({name}_{site})", after, path) - _at(raw, f"v(base_{site})", after, path)
            steps[site] = step / (multiple * CHARGE_C)
    return referred, steps, gain


def check_linear(found, checks):
    """Twice the charge gives twice the response, and a p twin's charge the negative of its n net's."""
    for (site, index, multiple), value in zip(checks, found["checks"]):
        single = found["referred"][TWINS.get(site, site)][index]
        expected = -single if site in TWINS else single
        if not abs(value - expected) <= LINEAR_PCT / 100 * abs(single):
            what = f"the charge on {site}" if site in TWINS else f"{multiple:g} times the charge on {site}"
            raise ComparatorError(f"{what} at {1e9 * found['grid'][index]:.3f} ns gives {value:.4g} V/C at the "
                                  f"input against {expected:.4g}, beyond {LINEAR_PCT:g} %")


def sensitivities(corner, common, timing, library, folder, inner):
    """The input-referred sensitivity of each site to a charge at each instant, and each reset net's
    capacitance at the opening."""
    regular, checks = injections(timing)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "comparator_inner.spice").write_text(inner)
    data = folder / "injection.raw"
    data.unlink(missing_ok=True)
    (folder / "injection.spice").write_text(injection_deck(corner, common, timing, regular + checks, library,
                                                           data.name))
    _run(folder, "injection.spice", "comparator sensitivity")
    referred, steps, gain = responses(_raw(data), regular + checks, timing, data)
    count = len(timing["grid"])
    found = {"grid": timing["grid"], "gain": gain, "checks": referred[len(regular):],
             "referred": {site: numpy.array(referred[number * count:(number + 1) * count])
                          for number, site in enumerate(SITES)}}
    for site in RESET_SITES:
        if not steps.get(site, 0.0) > 0:
            raise ComparatorError(f"a charge on {site} at the opening moves it by {steps.get(site)} V/C")
    found["capacitance"] = {site: 1.0 / steps[site] for site in RESET_SITES}
    check_linear(found, checks)
    return found


def group(name, nets):
    """The device group of an instance of the netlist."""
    role = next((role for instance, _, role in INSTANCES if instance.lower() == name.lower()), None)
    if role == "reset":
        return "reset_x" if nets[0].startswith("x_") else "reset_o"
    return role if role in GROUPS else "rest"


def switched(name, nets):
    return group(name, nets) in ("reset_x", "reset_o")


def reached(nets):
    """True when a device's drain or source takes a charge, itself or through its twin."""
    return any(net in SITES or net in TWINS for net in (nets[0], nets[2]))


def site_response(found, net):
    """A net's input-referred sensitivity along the instants: a site's own, the negative of a p net's twin, or
    none on a supply or a net that takes no charge."""
    if net in SUPPLIES or net in UNSEEN:
        return numpy.zeros(len(found["grid"]))
    if net in TWINS:
        return -found["referred"][TWINS[net]]
    if net not in found["referred"]:
        raise ComparatorError(f"no charge was put on {net}")
    return found["referred"][net]


def variance(instants, density, response):
    """The variance that a white channel noise of one-sided density S(tau) leaves through a sensitivity h(tau),
    the integral of S / 2 h^2 over the instants by the trapezoid rule."""
    instants, density, response = (numpy.asarray(values, dtype=float) for values in (instants, density, response))
    integrand = density / 2 * response ** 2
    return float(numpy.sum((integrand[1:] + integrand[:-1]) / 2 * numpy.diff(instants)))


def switched_variance(temperature, capacitance, response):
    """The variance that a switch leaves as kT/C on its net when it opens, kT C h^2 for a sensitivity h per
    coulomb."""
    return float(BOLTZMANN * (temperature + CELSIUS) * capacitance * response ** 2)


def density_table(text, timings, cycle_list, models, folder):
    """The transistors of the netlist, and the one-sided drain current density in A^2/Hz of each one that a
    charge reaches at each instant of each common mode, the reset devices left out."""
    folder = Path(folder)
    data = folder / "density.raw"
    data.unlink(missing_ok=True)

    def voltage(net, moment):
        cycle = cycle_list[moment[0]]
        return numpy.interp(moment[1], cycle["time"], cycle["nets"][net])

    try:
        _, _, transistors = devicenoise.transistors(text, "nssar_comp")
        noisy = [device for device in transistors
                 if reached(device["nets"]) and not switched(device["name"], device["nets"])]
        moments = [(number, instant) for number, timing in enumerate(timings) for instant in timing["grid"]]
        biases, table = devicenoise.bias_table(noisy, moments, voltage)
        deck, names = devicenoise.density_deck(models, biases, data.name)
        (folder / "density.spice").write_text(deck)
        _run(folder, "density.spice", "device noise")
        power = devicenoise.densities(_raw(data), names)
    except devicenoise.NoiseError as error:
        raise ComparatorError(str(error)) from None
    count = len(timings[0]["grid"])
    densities = {device["name"]: [power[table[number * count:(number + 1) * count, column]]
                                  for number in range(len(timings))]
                 for column, device in enumerate(noisy)}
    return transistors, densities


def budget(found, devices, densities, temperature, number):
    """The input-referred variance of each device at one common mode.

    A reset device's noise is counted as the kT/C that it leaves on its net when it opens,
    kT C h^2 with h at the opening, and not integrated along the cycle, because its time
    constant of a few ps on o is far shorter than the spacing of the instants. C is the
    net's capacitance from the voltage step that a known charge gives at the opening.
    """
    parts = {}
    for device in devices:
        name, nets = device["name"], device["nets"]
        drain, source = site_response(found, nets[0]), site_response(found, nets[2])
        if switched(name, nets):
            parts[name] = switched_variance(temperature, found["capacitance"][TWINS.get(nets[0], nets[0])],
                                            drain[EDGE_INSTANTS])
        elif name in densities:
            parts[name] = variance(found["grid"], densities[name][number], drain - source)
        else:
            parts[name] = 0.0
    return parts


def shares(parts, devices):
    """Each device group's share of the variance."""
    total = sum(parts.values())
    grouped = dict.fromkeys(GROUPS, 0.0)
    for device in devices:
        grouped[group(device["name"], device["nets"])] += parts[device["name"]]
    return {name: value / total for name, value in grouped.items()}


def noise(devices, corner, figures, kit_folder, folder):
    """The input-referred noise at each common mode of COMMON_MODES_V from every device, in uV rms, with each
    device group's share of the variance."""
    process, vdd, temperature = corner
    library = kit.library(kit_folder, ComparatorError)
    models = [f".lib {library} {process}", f".temp {temperature:g}"]
    folder = Path(folder)
    text = netlist(devices, wiring=WIRING_FF)
    timings = [instants(cycle, vdd) for cycle in figures["cycles"]]
    inner = netlist(devices, "nssar_comp_inner", INNER, WIRING_FF)
    folders = [folder / f"common_{number}" for number in range(len(COMMON_MODES_V))]
    (folder / "density").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(len(folders) + 1) as pool:
        pending = [pool.submit(sensitivities, corner, common, timing, library, path, inner)
                   for common, timing, path in zip(COMMON_MODES_V, timings, folders)]
        table = pool.submit(density_table, text, timings, figures["cycles"], models, folder / "density")
        found = [future.result() for future in pending]
        transistors, densities = table.result()
    result = []
    for number, (common, timing) in enumerate(zip(COMMON_MODES_V, timings)):
        parts = budget(found[number], transistors, densities, temperature, number)
        result.append({"common_mode_v": common, "noise_uv": 1e6 * math.sqrt(sum(parts.values())),
                       "shares": shares(parts, transistors), "devices": parts, "gain": found[number]["gain"],
                       "opening_ns": 1e9 * timing["opening"] - CLOCK_EDGE_NS,
                       "sensing_ns": 1e9 * timing["sensing"] - CLOCK_EDGE_NS,
                       "capacitance_ff": {site: 1e15 * value for site, value in found[number]["capacitance"].items()}})
    return result


def predict(devices, spec, kit_folder, folder, names=None, noisy=True):
    """The model's figures at each corner of the specification, or at the named ones, the corners run side by
    side. The noise is the larger of the two common modes', and noisy=False leaves it out for a quick look at
    the decision."""
    table = corners(spec)
    names = list(names or table)
    folder = Path(folder)

    def one(name):
        where = folder / name
        figures = simulate(devices, table[name], kit_folder, where)
        if noisy:
            figures["common_modes"] = noise(devices, table[name], figures, kit_folder, where)
            figures["noise_uv"] = max(entry["noise_uv"] for entry in figures["common_modes"])
        del figures["cycles"]
        return figures

    with ThreadPoolExecutor(len(names)) as pool:
        futures = {name: pool.submit(one, name) for name in names}
        return {name: future.result() for name, future in futures.items()}
