import math
import re
from pathlib import Path

import numpy

from . import comparator, harmonics, kit
from . import record as records
from . import stress as stresses
from . import tables as device_tables

DECKS = Path(__file__).resolve().parent / "decks"
SPECS = Path(__file__).resolve().parents[1] / "specs"
CAPACITOR_DECK = DECKS / "boost_caps.spice"
STRESS_DECK = DECKS / "sampler_stress.spice"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# The helpers are drawn at these sizes whatever the main switch. off and ground must overcome
# input and track at the end of sampling at every input level, or the gate stays boosted.
HELPERS = {
    "input": (NFET, 1.0), "assist": (NFET, 0.5), "ground": (NFET, 1.0), "charge": (PFET, 1.0),
    "pass": (PFET, 2.0), "down": (NFET, 0.5), "track": (NFET, 0.42), "up": (PFET, 2.0), "off": (NFET, 4.0),
    "inverter_p": (PFET, 1.0), "inverter_n": (NFET, 1.0),
}
LENGTH_UM = 0.15

# main switch candidates: finger width in um and finger count, narrowest total first
FINGER_WIDTHS_UM = (0.42, 0.5, 0.6, 0.7, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
FINGERS = (1, 2, 3, 4)
CAPACITOR_SIDES_UM = tuple(range(4, 31))

SLOW_CORNERS = ("ss_cold", "ss_hot")
STRESS_CORNERS = ("ss_cold", "ss_hot", "ff_cold", "ff_hot")
CAPACITOR_SECTIONS = ("tt", "ll", "hh")

SETTLE_SHARE = 0.25
DROOP_RATIO = 9.0
FORWARD_MOST_V = 0.3
LEVELS = 9
RECORD_POINTS = 64
ORDERS = 7

# An even harmonic of the differential prediction cancels to rounding, so levels are given no
# lower than this.
FLOOR_DBC = -200.0

# Before layout the gate and boost nets are taken to carry this much wiring each. The extracted
# nssar_boot replaces the estimate in the sign-off's benches.
WIRING_FF = {"gate": 3.0, "boost": 3.0}

# The sample control's edges in the stress transient, as the sampler bench drives them.
EDGE_NS = 1.0
STRESS_STEP_NS = 0.5


class SamplerError(ValueError):
    pass


def frequency(text):
    """A frequency in Hz from a number with an optional k or M suffix."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([kM]?)\s*", str(text))
    if not match:
        raise SamplerError(f"{text!r} is not a frequency: give a number with an optional k or M")
    value = float(match.group(1)) * {"": 1.0, "k": 1e3, "M": 1e6}[match.group(2)]
    if not (math.isfinite(value) and value > 0):
        raise SamplerError(f"{text!r} is not a positive frequency")
    return value


def sample_ns(record, rate_hz):
    """Time left to the sampler in a period at the rate, the conversion taking what it takes in the record."""
    timing = record["timing_ns"]
    busy = timing["period"] - timing["sample"]
    left = 1e9 / rate_hz - busy
    if left <= 0:
        raise SamplerError(f"at {rate_hz / 1e6:g} MS/s a period of {1e9 / rate_hz:g} ns leaves no sampling time after "
                           f"the {busy:g} ns that conversion and margin take")
    return left


def load_ff(record):
    """Capacitance that one sampler drives: the whole DAC and the top plate's parasitics."""
    lumps = records.parasitics_ff(record)
    return 2 ** record["bits"] * record["unit"]["c_ff"] + lumps["top"]


def noise_floor_v(record):
    """The loop's predicted in-band noise, rms, differential."""
    loop = record.get("loop")
    if not isinstance(loop, dict):
        raise SamplerError("the record has no loop section with the predicted noise")
    value = loop.get("noise_uv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SamplerError(f"the record's loop.noise_uv is not a positive number: {value!r}")
    return value * 1e-6


def capacitor_ff(sides_um, section, kit_folder, folder):
    """Capacitance in fF of square cap_mim_m3_1 devices in one section of the model library."""
    models = kit.library(kit_folder, SamplerError)
    cards, lets, names = [], [], []
    for side in sides_um:
        cards.append(f"v{side} top{side} 0 dc 0 ac 1\nx{side} top{side} 0 {CAPACITOR} w={side} l={side}")
        lets.append(f"let side{side} = mag(i(v{side})) / (2 * pi * 1e6)")
        names.append(f"side{side}")
    deck = CAPACITOR_DECK.read_text().format(library=models, section=section, units="\n".join(cards),
                                             lets="\n".join(lets), names=" ".join(names))
    name = f"boost_caps_{section}.spice"
    (Path(folder) / name).write_text(deck)
    log = kit.run(folder, name, "boost capacitor", SamplerError)
    found = {}
    for side in sides_um:
        match = re.search(rf"^side{side}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SamplerError(f"ngspice printed no capacitance for the {side} um capacitor in section {section}")
        try:
            value = float(match.group(1)) * 1e15
        except ValueError:
            raise SamplerError(f"ngspice printed {match.group(1)!r} for the {side} um capacitor") from None
        if not (math.isfinite(value) and value > 0):
            raise SamplerError(f"the {side} um capacitor measured {value!r} fF in section {section}")
        found[side] = value
    return found


def least_capacitor_ff(kit_folder, folder):
    """Each side's capacitance at the lowest of the model library's capacitor corners."""
    sections = [capacitor_ff(CAPACITOR_SIDES_UM, section, kit_folder, folder) for section in CAPACITOR_SECTIONS]
    return {side: min(found[side] for found in sections) for side in CAPACITOR_SIDES_UM}


def main_candidates():
    found = {(width, fingers) for width in FINGER_WIDTHS_UM for fingers in FINGERS}
    return sorted(found, key=lambda item: (item[0] * item[1], item[1]))


def charged_ff(tables, corner, main):
    """Capacitance that the boost capacitor charges when the switch turns on, by part."""
    width, fingers = main
    helper = {name: w for name, (_, w) in HELPERS.items()}
    parts = {
        "main gate": fingers * tables.gate_ff(NFET, corner, width, on=True),
        "input gate": tables.gate_ff(NFET, corner, helper["input"], on=True),
        "track gate": tables.gate_ff(NFET, corner, helper["track"], on=True),
        "charge gate": tables.gate_ff(PFET, corner, helper["charge"], on=False),
        "off junction": tables.junction_ff(NFET, corner, helper["off"], 0.0),
        "pass junction": tables.junction_ff(PFET, corner, helper["pass"], 0.0),
        "charge junction": tables.junction_ff(PFET, corner, helper["charge"], 0.0),
        "wiring": sum(WIRING_FF.values()),
    }
    return parts


def drive_v(vdd, boost_ff, charged):
    return vdd * boost_ff / (boost_ff + charged)


def on_resistance(tables, corner, drive, level, main):
    width, fingers = main
    return tables.ron_ohm(NFET, corner, drive, level, width) / fingers


def settling(tables, spec, record, main, boost_ff, sample_time_ns):
    """The slowest time constant of the main switch over the slow corners and the input range, and the
    error that it leaves of a full-scale differential step."""
    vdd = spec["supply_v"]["min"]
    load = load_ff(record) + tables.junction_ff(NFET, "tt", main[0], 0.0) * main[1]
    worst = None
    for corner in SLOW_CORNERS:
        charged = sum(charged_ff(tables, corner, main).values())
        drive = drive_v(vdd, boost_ff, charged)
        for level in numpy.linspace(0.0, vdd, LEVELS):
            resistance = on_resistance(tables, corner, drive, float(level), main)
            if worst is None or resistance > worst["ron_ohm"]:
                worst = {"corner": corner, "level_v": float(level), "drive_v": drive, "ron_ohm": resistance}
    tau_ns = worst["ron_ohm"] * load * 1e-6
    worst.update({"load_ff": load, "tau_ns": tau_ns, "sample_ns": sample_time_ns,
                  "time_constants": sample_time_ns / tau_ns,
                  "error_v": 2 * vdd * math.exp(-sample_time_ns / tau_ns)})
    return worst


def boost_side(tables, main, capacitors):
    """The smallest capacitor side that holds the droop at every corner, with the worst corner's figures."""
    charged = {corner: sum(charged_ff(tables, corner, main).values()) for corner in tables.corners}
    most = max(charged, key=lambda corner: (charged[corner], corner))
    for side in CAPACITOR_SIDES_UM:
        if capacitors[side] >= DROOP_RATIO * charged[most]:
            return side, charged[most], most
    raise SamplerError(f"no capacitor up to {CAPACITOR_SIDES_UM[-1]} um holds {DROOP_RATIO:g} times the "
                       f"{charged[most]:.1f} fF that it charges at {most}")


def transfer(tables, corner, vdd, boost_ff, main, load, tone_hz, level_dbfs):
    """Predicted differential held samples of a tone, x - tau(x) dx/dt on each side, and their harmonics."""
    charged = sum(charged_ff(tables, corner, main).values())
    drive = drive_v(vdd, boost_ff, charged)
    amplitude = vdd / 2 * 10 ** (level_dbfs / 20)
    phase = 2 * math.pi * numpy.arange(RECORD_POINTS) / RECORD_POINTS
    held = []
    for sign in (1, -1):
        level = vdd / 2 + sign * amplitude * numpy.sin(phase)
        slope = sign * amplitude * 2 * math.pi * tone_hz * numpy.cos(phase)
        tau = numpy.array([on_resistance(tables, corner, drive, float(v), main) for v in level]) * load * 1e-15
        held.append(level - tau * slope)
    try:
        return harmonics.read(held[0] - held[1], 1, ORDERS)
    except harmonics.HarmonicsError as error:
        raise SamplerError(f"the predicted record at {corner}: {error}") from None


def level(measured, order):
    """A harmonic's level in dBc, no lower than the floor that the tables' interpolation leaves."""
    return max(measured["harmonics"][order]["level_dbc"], FLOOR_DBC)


def predict(tables, spec, record, main, boost_ff, tones_hz):
    """HD2, HD3 and SFDR of each tone and the on-resistance over the input range, at every corner."""
    load = load_ff(record) + tables.junction_ff(NFET, "tt", main[0], 0.0) * main[1]
    level_dbfs = spec["tone"]["level_dbfs"]
    found = {}
    for corner, (_, vdd, _) in comparator.corners(spec).items():
        charged = sum(charged_ff(tables, corner, main).values())
        drive = drive_v(vdd, boost_ff, charged)
        figures = {"drive_v": drive, "ron_ohm": {}, "hd2_db": {}, "hd3_db": {}, "sfdr_db": {}}
        for fraction in (0.0, 0.25, 0.5, 0.75, 1.0):
            figures["ron_ohm"][f"{fraction:g}"] = on_resistance(tables, corner, drive, fraction * vdd, main)
        for tone, hz in tones_hz.items():
            measured = transfer(tables, corner, vdd, boost_ff, main, load, hz, level_dbfs)
            figures["hd2_db"][tone] = level(measured, 2)
            figures["hd3_db"][tone] = level(measured, 3)
            figures["sfdr_db"][tone] = measured["sfdr_db"]
        found[corner] = figures
    return found


def check_inputs(spec, record, rate_hz):
    """Refuse a record that the sizing cannot use, before anything runs."""
    if record["bits"] != spec["bits"]:
        raise SamplerError(f"the record has {record['bits']} bits and its specification {spec['name']} has "
                           f"{spec['bits']}")
    sample_ns(record, rate_hz)
    noise_floor_v(record)


def predict_tone(tables, spec, record, main, boost_ff, tone_hz):
    """HD2, HD3 and SFDR of one tone at every corner."""
    load = load_ff(record) + tables.junction_ff(NFET, "tt", main[0], 0.0) * main[1]
    found = {}
    for corner, (_, vdd, _) in comparator.corners(spec).items():
        measured = transfer(tables, corner, vdd, boost_ff, main, load, tone_hz, spec["tone"]["level_dbfs"])
        found[corner] = {"hd2_db": level(measured, 2), "hd3_db": level(measured, 3), "sfdr_db": measured["sfdr_db"]}
    return found


def size(spec, record, tables, capacitors, rate_hz, tones_hz):
    """Main switch, boost capacitor and helpers by the sizing rules, with their predicted figures."""
    check_inputs(spec, record, rate_hz)
    time_ns = sample_ns(record, rate_hz)
    floor = noise_floor_v(record)
    target = SETTLE_SHARE * floor
    tried = None
    for main in main_candidates():
        side, charged, most = boost_side(tables, main, capacitors)
        settle = settling(tables, spec, record, main, capacitors[side], time_ns)
        tried = (main, settle)
        if settle["error_v"] <= target:
            break
    else:
        main, settle = tried
        raise SamplerError(f"main switch: no width up to {main[0] * main[1]:g} um settles the top plate in "
                           f"{time_ns:g} ns to {target * 1e6:.1f} uV; the widest leaves {settle['error_v'] * 1e6:.1f} uV "
                           f"at {settle['corner']}, {settle['level_v']:.2f} V")
    boost = capacitors[side]
    return {
        "main": main,
        "side_um": side,
        "boost_ff": boost,
        "charged_ff": charged,
        "charged_corner": most,
        "droop_pct": 100 * charged / (boost + charged),
        "settle": settle,
        "target_v": target,
        "floor_v": floor,
        "rate_hz": rate_hz,
        "sample_ns": time_ns,
        "tones_hz": tones_hz,
        "predicted": predict(tables, spec, record, main, boost, tones_hz),
    }


def devices(sized):
    found = {"main": {"device": NFET, "w_um": round(sized["main"][0] * sized["main"][1], 3),
                      "l_um": LENGTH_UM, "fingers": sized["main"][1]}}
    for name, (device, width) in HELPERS.items():
        found[name] = {"device": device, "w_um": width, "l_um": LENGTH_UM, "fingers": 1}
    return found


def section(sized):
    """The record's sampler section."""
    settle = sized["settle"]
    return {
        "devices": devices(sized),
        "capacitor": {"device": CAPACITOR, "w_um": sized["side_um"], "l_um": sized["side_um"],
                      "c_ff": round(sized["boost_ff"], 2)},
        "rate_hz": sized["rate_hz"],
        "sample_ns": round(sized["sample_ns"], 3),
        "tones_hz": {tone: round(hz, 5) for tone, hz in sized["tones_hz"].items()},
        "charged_ff": round(sized["charged_ff"], 2),
        "droop_pct": round(sized["droop_pct"], 2),
        "wiring_ff": dict(WIRING_FF),
        "settle": {"corner": settle["corner"], "level_v": round(settle["level_v"], 4),
                   "drive_v": round(settle["drive_v"], 4), "ron_ohm": round(settle["ron_ohm"], 1),
                   "load_ff": round(settle["load_ff"], 2), "tau_ns": round(settle["tau_ns"], 4),
                   "error_uv": round(settle["error_v"] * 1e6, 3), "target_uv": round(sized["target_v"] * 1e6, 3)},
        "predicted": {corner: {"drive_v": round(figures["drive_v"], 4),
                               "ron_ohm": {level: round(value, 1) for level, value in figures["ron_ohm"].items()},
                               "hd2_db": {tone: round(value, 2) for tone, value in figures["hd2_db"].items()},
                               "hd3_db": {tone: round(value, 2) for tone, value in figures["hd3_db"].items()},
                               "sfdr_db": {tone: round(value, 2) for tone, value in figures["sfdr_db"].items()}}
                      for corner, figures in sized["predicted"].items()},
    }


CONNECTIONS = {
    "main": "in gate top vss", "input": "in gate bottom vss", "assist": "in sample bottom vss",
    "ground": "bottom sample_b vss vss", "charge": "vdd gate boost boost", "pass": "gate pass_gate boost boost",
    "down": "pass_gate sample bottom vss", "track": "pass_gate gate bottom vss",
    "up": "pass_gate sample vdd vdd", "off": "gate pass_gate bottom vss",
    "inverter_p": "sample_b sample vdd vdd", "inverter_n": "sample_b sample vss vss",
}
INVERTER = ("inverter_p", "inverter_n")
PORTS = ("in", "top", "sample", "vdd", "vss")


def netlist(sampler_section, complement_port=False):
    """The sized sampler as a subcircuit, device for device as in xschem/nssar_boot.sch. With the
    complement as a port, sample_b comes from outside and the inverter is left out."""
    devices_ = sampler_section["devices"]
    connections = {name: nodes for name, nodes in CONNECTIONS.items()
                   if not (complement_port and name in INVERTER)}
    ports = PORTS + (("sample_b",) if complement_port else ())
    lines = [f".subckt nssar_boot {' '.join(ports)}"]
    for name, nodes in connections.items():
        device = devices_[name]
        width = device["w_um"] / device["fingers"]
        lines.append(f"x{name} {nodes} {device['device']} w={device['w_um']:g} l={device['l_um']:g} "
                     f"nf={device['fingers']} ad={0.29 * width:.4g} as={0.29 * width:.4g} "
                     f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")
    capacitor = sampler_section["capacitor"]
    lines.append(f"xcapacitor boost bottom {capacitor['device']} w={capacitor['w_um']:g} l={capacitor['l_um']:g}")
    lines.append(".ends")
    return "\n".join(lines), connections


def stress(spec, record, sampler_section, kit_folder, folder, edge_ns=EDGE_NS, complement_port=False,
           corners=STRESS_CORNERS):
    """Largest terminal-pair voltage and forward bias of every device, from a transient of the sized
    sampler at the highest supply, at ff and ss and both temperatures, with the band-edge tone."""
    models = kit.library(kit_folder, SamplerError)
    text, connections = netlist(sampler_section, complement_port)
    vdd = spec["supply_v"]["max"]
    period_ns = 1e9 / sampler_section["rate_hz"]
    window = sampler_section["sample_ns"]
    tone = sampler_section["tones_hz"]["band_edge"]
    cycles = math.ceil(sampler_section["rate_hz"] / tone) + 2
    amplitude = vdd / 2 * 10 ** (spec["tone"]["level_dbfs"] / 20)
    ports = PORTS + (("sample_b",) if complement_port else ())
    controls = f"vsample sample 0 pulse(0 {vdd:g} 10n {edge_ns:g}n {edge_ns:g}n {window:g}n {period_ns:g}n)"
    if complement_port:
        controls += f"\nvsample_b sample_b 0 pulse({vdd:g} 0 10n {edge_ns:g}n {edge_ns:g}n {window:g}n {period_ns:g}n)"
    device_rows = []
    for name, nodes in connections.items():
        drain, gate, source, bulk = nodes.split()
        kind = "pfet" if "pfet" in sampler_section["devices"][name]["device"] else "nfet"
        row = {"name": name, "kind": kind}
        for terminal, net in (("drain", drain), ("gate", gate), ("source", source), ("bulk", bulk)):
            row[terminal] = f"v({net})" if net in ports else f"v(x.{net})"
        if kind == "pfet":
            row["substrate"] = "v(vss)"
        device_rows.append(row)
    inner = sorted({row[key] for row in device_rows for key in ("drain", "gate", "source", "bulk")}
                   - {f"v({port})" for port in ports})
    found = {}
    for corner in corners:
        process, _, temperature = comparator.corners(spec)[corner]
        name = f"sampler_stress_{corner}.spice"
        deck = STRESS_DECK.read_text().format(
            library=models, process=process, temperature=temperature, vdd=vdd, subcircuit=text,
            instance=f"x {' '.join(ports)} nssar_boot", controls=controls,
            load_f=load_ff(record) * 1e-15, tone=tone, common=vdd / 2, amplitude=amplitude, start=vdd / 2 - amplitude,
            stop=cycles * period_ns, step=STRESS_STEP_NS, data=f"stress_{corner}.data",
            vectors=" ".join(f"v({port})" for port in ports) + " " + " ".join(inner))
        (Path(folder) / name).write_text(deck)
        kit.run(folder, name, f"sampler stress at {corner}", SamplerError)
        try:
            waveforms = stresses.load(Path(folder) / f"stress_{corner}.data")
            rows = stresses.stress(waveforms, device_rows)
        except stresses.StressError as error:
            raise SamplerError(f"the stress run at {corner}: {error}") from None
        found[corner] = rows
    return found


def stress_summary(found):
    """The worst pair and junction of each device over the corners, and the worst of all."""
    table = {}
    for corner, rows in found.items():
        for row in rows:
            pair_name, pair = max(row["pairs"].items(), key=lambda item: (item[1]["volts"], item[0]))
            junction_name, junction = max(row["junctions"].items(), key=lambda item: (item[1]["volts"], item[0]))
            entry = table.setdefault(row["device"], {"pair_v": -math.inf, "forward_v": -math.inf})
            if pair["volts"] > entry["pair_v"]:
                entry.update(pair_v=pair["volts"], pair=pair_name, pair_corner=corner)
            if junction["volts"] > entry["forward_v"]:
                entry.update(forward_v=junction["volts"], junction=junction_name, junction_corner=corner)
    worst_pair = max(table, key=lambda name: (table[name]["pair_v"], name))
    worst_junction = max(table, key=lambda name: (table[name]["forward_v"], name))
    return table, worst_pair, worst_junction


def rules(spec, sized, stress_found=None):
    """Each rule with its figure, its limit and whether the sizing meets it."""
    settle = sized["settle"]
    found = [
        ("main switch settles", settle["error_v"] * 1e6, sized["target_v"] * 1e6, "uV",
         settle["error_v"] <= sized["target_v"]),
        ("boost capacitor droop", sized["droop_pct"], 100 / (DROOP_RATIO + 1), "%",
         sized["droop_pct"] <= 100 / (DROOP_RATIO + 1) + 1e-9),
    ]
    if stress_found is not None:
        table, pair, junction = stress_summary(stress_found)
        most = spec["supply_v"]["max"]
        found.append((f"stress at {most:g} V ({pair}, {table[pair]['pair']})", table[pair]["pair_v"], most, "V",
                      table[pair]["pair_v"] <= most))
        found.append((f"forward bias ({junction}, {table[junction]['junction']})", table[junction]["forward_v"],
                      FORWARD_MOST_V, "V", table[junction]["forward_v"] <= FORWARD_MOST_V))
    return found


def report(spec, sized, stress_found=None, given=None, tone_hz=None):
    main = sized["main"]
    settle = sized["settle"]
    lines = [f"sampler at {sized['rate_hz'] / 1e6:g} MS/s, {sized['sample_ns']:g} ns of sampling", ""]
    lines += ["sizes",
              f"  main switch  nfet_01v8 {main[0] * main[1]:g} um in {main[1]} finger{'s' if main[1] > 1 else ''}, "
              f"L = {LENGTH_UM:g} um",
              f"  boost        cap_mim_m3_1 {sized['side_um']} um by {sized['side_um']} um, "
              f"{sized['boost_ff']:.1f} fF at the lowest capacitor corner",
              "  helpers      " + ", ".join(f"{name} {width:g} um" for name, (_, width) in HELPERS.items()), ""]
    lines += ["settling",
              f"  load {settle['load_ff']:.1f} fF, slowest at {settle['corner']} with the input at "
              f"{settle['level_v']:.2f} V: drive {settle['drive_v']:.3f} V, {settle['ron_ohm']:.0f} ohm, "
              f"tau {settle['tau_ns']:.3f} ns, {settle['time_constants']:.1f} time constants",
              f"  error of a full-scale step {settle['error_v'] * 1e6:.2f} uV against {sized['target_v'] * 1e6:.2f} uV, "
              f"a quarter of the loop's {sized['floor_v'] * 1e6:.1f} uV", ""]
    lines += ["boost droop",
              f"  charges {sized['charged_ff']:.2f} fF at {sized['charged_corner']}, droop {sized['droop_pct']:.2f} %", ""]
    tones = list(sized["tones_hz"])
    lines += ["on-resistance over the input range (ohm)",
              "  corner   drive V    " + "  ".join(f"{level:>7}" for level in ("0", "0.25", "0.5", "0.75", "1")) +
              "  (of the supply)"]
    for corner, figures in sized["predicted"].items():
        lines.append(f"  {corner:<8} {figures['drive_v']:7.3f}    " +
                     "  ".join(f"{value:7.0f}" for value in figures["ron_ohm"].values()))
    lines += ["", "predicted transfer at -1 dBFS (dBc, dB)",
              "  corner   " + "  ".join(f"{tone + ' HD2':>15} {tone + ' HD3':>15}" for tone in tones) + "   SFDR"]
    for corner, figures in sized["predicted"].items():
        lines.append(f"  {corner:<8} " + "  ".join(f"{figures['hd2_db'][tone]:15.1f} {figures['hd3_db'][tone]:15.1f}"
                                                  for tone in tones) +
                     f"  {min(figures['sfdr_db'].values()):6.1f}")
    if given is not None:
        lines += ["", f"predicted at the given tone, {tone_hz / 1e3:g} kHz (dBc, dB)",
                  "  corner        HD2      HD3    SFDR"]
        for corner, figures in given.items():
            lines.append(f"  {corner:<8} {figures['hd2_db']:8.1f} {figures['hd3_db']:8.1f} {figures['sfdr_db']:7.1f}")
    if stress_found is not None:
        table, _, _ = stress_summary(stress_found)
        lines += ["", f"stress at {spec['supply_v']['max']:g} V, largest over ff and ss at both temperatures",
                  "  device        pair V  pair          corner    forward V  junction        corner"]
        for name, entry in table.items():
            lines.append(f"  {name:<12} {entry['pair_v']:7.4f}  {entry['pair']:<12}  {entry['pair_corner']:<8}  "
                         f"{entry['forward_v']:9.4f}  {entry['junction']:<14}  {entry['junction_corner']}")
    lines += ["", "rules"]
    for text, value, limit, unit, met in rules(spec, sized, stress_found):
        lines.append(f"  {'met    ' if met else 'NOT MET'}  {text}: {value:.4g} {unit} against {limit:.4g} {unit}")
    return "\n".join(lines) + "\n"
