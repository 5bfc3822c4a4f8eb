import csv
import io
import json
import math
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from . import comparator as comparators
from . import kit, loop, network, spectrum
from . import record as records
from . import sampler as samplers
from . import tables as device_tables

POINTS = 8192
SEEDS = tuple(range(30))
MARGIN_DB = 1.0
BLOCK = 96

# The unplugged array is barely dithered, and its in-band noise swings by about 2 dB as the
# level moves by 0.5 %, so every figure is taken over thirteen levels within 1.5 % of the tone's.
LEVELS = tuple(1 + 0.0025 * k for k in range(-6, 7))
TONES = {"edge": "band_edge_hz", "middle": "middle_hz", "low": "low_hz"}
RUNS = ("edge_plugged", "edge_unplugged", "middle_plugged", "low_plugged")
REPORTED_RUNS = ("low_unplugged",)

# seeds and runs of each stage of the search, the band edge's gain first since it decides most
STAGES = ((SEEDS[:1], RUNS[:2]), (SEEDS[:6], RUNS[:2]), (SEEDS, RUNS[:2]), (SEEDS, RUNS))

UNIT_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
UNITS_UM = tuple(range(2, 7))
B_STEP = 4
B_MOST = 64
C_STEP = 8
C_MOST = 512

SAMPLE_SHARE = 0.24
REDISTRIBUTE_NS = 20.0
UNSIZED = ("switches", "logic")

WIRING = Path(__file__).resolve().parent / "wiring.yaml"
DEVICES = Path(__file__).resolve().parent / "devices.yaml"
CORE = Path(__file__).resolve().parent / "core.yaml"
WIRED = network.NODES + ("coupling",)
WIRING_KEYS = ("fixed_ff", "per_um_ff", "count_ff", "count_um_ff", "count_um2_ff")
DEVICE_NODES = network.NODES + ("comparator",)
UNIT_DECK = Path(__file__).resolve().parent / "decks" / "unit_caps.spice"


# The model read 10 % below a transient whose noise was held for 25 ps, at ff_hot and 0 V, so
# the comparator aims at its model's figure times MODEL_LOW within NOISE_MARGIN of the noise
# row, at the noisiest corner and common mode. The margin covers the bench's statistics and
# the 125 C crossings of the supplies. Each decision gets a quarter of its share of the
# conversion. The extracted cell decided up to 8 % slower than the model with its wiring
# estimates, so the model is held to 85 % of that share.
MODEL_LOW = 1.10
NOISE_MARGIN = 0.85
NOISE_AIM = NOISE_MARGIN / MODEL_LOW
DECISION_SHARE = 0.25
DECISION_MARGIN = 0.85
NOISIEST = "ff_hot"
DECIDING = "ss_cold"
RESET_NS = 2.0
TAIL_LENGTHS_UM = (0.6, 0.5, 0.45, 0.4, 0.35, 0.3)
TAIL_WIDTH_UM = 1.0

# The core scale multiplies the widths of these devices, and the input pair's fingers too.
# The clock inverter, the buffers and the ready gate keep their sizes.
SCALES = (1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0)
SCALED = ("input", "tail", "capacitor", "latch_p", "latch_n", "reset")

# Scales are screened two at a time, because one screening runs a single ngspice deck for
# most of its time.
SIDE_BY_SIDE = 2


def _fet(kind, w, l, fingers=1):
    return {"device": f"sky130_fd_pr__{kind}", "w_um": w, "l_um": l, "fingers": fingers}


# The input pair's width puts it near gm/Id of 15 in the integration, and its input
# capacitance in reset stays under the comparator's share of c_p.
COMPARATOR_DEVICES = {
    "clock_p": _fet("pfet_01v8", 2, 0.15), "clock_n": _fet("nfet_01v8", 1, 0.15),
    "input": _fet("pfet_01v8", 16, 0.3, 8),
    "latch_p": _fet("pfet_01v8", 1, 0.15), "latch_n": _fet("nfet_01v8", 1, 0.15),
    "reset": _fet("nfet_01v8", 0.5, 0.15), "buffer_p": _fet("pfet_01v8", 0.84, 0.15),
    "buffer_n": _fet("nfet_01v8", 0.42, 0.15), "ready_p": _fet("pfet_01v8", 0.84, 0.15),
    "ready_n": _fet("nfet_01v8", 0.84, 0.15),
}
# integration capacitor at scale 1
CAPACITOR_WIDTH_UM = 2.5
CAPACITOR_LENGTH_UM = 2.0


class SizeError(RuntimeError):
    pass


def timing(spec):
    """Period, sampling and redistribution phases in ns, and the time left for the N decisions."""
    period = 1e9 / spec["rate_hz"]
    phases = {"period": period, "sample": SAMPLE_SHARE * period, "redistribute": REDISTRIBUTE_NS}
    phases["convert"] = period - phases["sample"] - phases["redistribute"]
    if phases["convert"] <= 0:
        raise SizeError(f"rate_hz {spec['rate_hz']:g} leaves no time to convert: a period of {period:g} ns "
                        f"holds the {phases['sample']:g} ns sampling and the {REDISTRIBUTE_NS:g} ns redistribution")
    return phases


def unit_capacitances(widths, kit_folder, folder):
    """Capacitance in fF of each square cap_mim_m3_1 unit at tt, measured in ngspice."""
    models = kit.library(kit_folder, SizeError)
    cards, lets, names = [], [], []
    for width in widths:
        cards.append(f"v{width} top{width} 0 dc 0 ac 1\nx{width} top{width} 0 {UNIT_DEVICE} w={width} l={width}")
        lets.append(f"let unit{width} = mag(i(v{width})) / (2 * pi * 1e6)")
        names.append(f"unit{width}")
    deck = UNIT_DECK.read_text().format(library=models, units="\n".join(cards), lets="\n".join(lets),
                                        names=" ".join(names))
    (Path(folder) / "unit_caps.spice").write_text(deck)
    log = kit.run(folder, "unit_caps.spice", "unit capacitance", SizeError)
    found = {}
    for width in widths:
        match = re.search(rf"^unit{width}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SizeError(f"ngspice printed no capacitance for the {width} um unit")
        try:
            value = float(match.group(1)) * 1e15
        except ValueError:
            raise SizeError(f"ngspice printed {match.group(1)!r} for the {width} um unit") from None
        if not (math.isfinite(value) and value > 0):
            raise SizeError(f"the {width} um unit measured {value!r} fF")
        found[width] = value
    return found


def _yaml(path):
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise SizeError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict):
        raise SizeError(f"{path} is not a mapping")
    return data


def _value(data, key, where):
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def load_parasitics(wiring_path=WIRING, devices_path=DEVICES, core_path=CORE):
    """The parasitic model: the fitted wiring of each node, the wiring of the core and the device parts, each
    with its source."""
    wiring = _yaml(wiring_path)
    devices = _yaml(devices_path)
    core = _yaml(core_path)
    model = {"wiring": {}, "devices": {}}
    for node in WIRED:
        term = wiring.get(node)
        where = f"{wiring_path}: {node}"
        if not isinstance(term, dict):
            raise SizeError(f"{where} is missing")
        if term.get("count") not in ("b", "c", "none"):
            raise SizeError(f"{where}: count is {term.get('count')!r}, not b, c or none")
        if not isinstance(term.get("source"), str):
            raise SizeError(f"{where} has no source")
        model["wiring"][node] = {key: _value(term, key, where) for key in WIRING_KEYS}
        model["wiring"][node].update(count=term["count"], source=term["source"])
    for node in DEVICE_NODES:
        term = devices.get(node)
        where = f"{devices_path}: {node}"
        if not isinstance(term, dict) or not isinstance(term.get("source"), str):
            raise SizeError(f"{where} is missing or has no source")
        value = _value(term, "ff", where)
        if value < 0:
            raise SizeError(f"{where}: ff is negative")
        model["devices"][node] = {"ff": value, "source": term["source"]}
    model["core"] = {}
    for node, key in (("top", "per_unit_ff"), ("plate_a", "fixed_ff")):
        term = core.get(node)
        where = f"{core_path}: {node}"
        if not isinstance(term, dict) or not isinstance(term.get("source"), str):
            raise SizeError(f"{where} is missing or has no source")
        value = _value(term, key, where)
        if value < 0:
            raise SizeError(f"{where}: {key} is negative")
        model["core"][node] = {key: value, "source": term["source"]}
    return model


def wiring_ff(term, width, b, c):
    count = {"b": b, "c": c, "none": 0}[term["count"]]
    return max(0.0, term["fixed_ff"] + term["per_um_ff"] * width
               + count * (term["count_ff"] + term["count_um_ff"] * width + term["count_um2_ff"] * width ** 2))


def parasitics_ff(model, bits, width, b, c):
    """Device and wiring capacitance in fF on each node for a unit width, b and c."""
    lumps = {}
    for node in network.NODES:
        lumps[node] = {"device": model["devices"][node]["ff"],
                       "wiring": wiring_ff(model["wiring"][node], width, b, c)}
    lumps["top"]["wiring"] += model["core"]["top"]["per_unit_ff"] * 2 ** bits
    lumps["plate_a"]["wiring"] += model["core"]["plate_a"]["fixed_ff"]
    lumps["comparator"] = {"device": model["devices"]["comparator"]["ff"], "wiring": 0.0}
    lumps["coupling"] = {"device": 0.0, "wiring": wiring_ff(model["wiring"]["coupling"], width, b, c)}
    return lumps


def design(bits, width, unit_ff, b, c, model):
    """A candidate: its sizes, its parasitics in fF and in units of C0, and its total capacitance a side."""
    lumps = parasitics_ff(model, bits, width, b, c)
    units = {node: (lumps[node]["device"] + lumps[node]["wiring"]) / unit_ff for node in network.NODES}
    units["g"] += lumps["comparator"]["device"] / unit_ff

    # plate A to plate B lies across bC0, so it adds to b
    coupling = lumps["coupling"]["wiring"] / unit_ff
    return {"width_um": width, "unit_ff": unit_ff, "b": b, "c": c, "lumps_ff": lumps, "units": units,
            "b_effective": b + coupling, "total_pf": unit_ff * (2 ** bits + b + c) / 1000}


def candidates(bits, units_ff, model):
    """Every drawable candidate, least total capacitance first."""
    found = [design(bits, width, unit_ff, b, c, model)
             for width, unit_ff in units_ff.items()
             for b in range(B_STEP, B_MOST + 1, B_STEP)
             for c in range(C_STEP, C_MOST + 1, C_STEP)]
    return sorted(found, key=lambda item: (item["total_pf"], item["width_um"], item["b"], item["c"]))


def conditions(spec):
    """The spec's worst case for the search: least supply, hottest kT/C, comparator noise and kickback at their rows."""
    vdd = spec["supply_v"]["min"]
    figures = spec["figures"]
    return {"vdd": vdd, "temperature_c": spec["temperature_c"]["max"],
            "amplitude_v": vdd * 10 ** (spec["tone"]["level_dbfs"] / 20),
            "noise_v": figures["comparator_noise_uv"] * 1e-6,
            # of the two senses, a step away from the side found higher costs more gain
            "kickback_v": -figures["comparator_kickback_uv"] * 1e-6,
            "offset_v": 0.0}


def tones(spec):
    """The band-edge, middle and low tones, each placed on its coherent bin."""
    return {name: spectrum.coherent(spec["tone"][key], POINTS, spec["rate_hz"])[1] for name, key in TONES.items()}


def stimulus(amplitude, frequency, rate, seed, level=1.0):
    """A coherent tone whose phase the seed draws, at a level relative to the amplitude."""
    phase = np.random.default_rng((seed, 1)).uniform(0, 2 * np.pi)
    return level * amplitude * np.sin(2 * np.pi * frequency * np.arange(POINTS) / rate + phase)


def measure(spec, bits, items, seeds, runs, levels=LEVELS):
    """Runs the loop for each candidate, run, seed and level, and gives each candidate's in-band noise power
    and SNDR by run and seed, one value a level."""
    where = conditions(spec)
    placed = tones(spec)
    batch = loop.Batch(bits)
    slots = []
    for index, item in enumerate(items):
        for run in runs:
            tone, state = run.split("_")
            converter = loop.converter(bits, item["b_effective"], item["c"], item["units"], item["unit_ff"],
                                       plugged=state == "plugged")
            for seed in seeds:
                nominal = stimulus(where["amplitude_v"], placed[tone], spec["rate_hz"], seed)
                for level in levels:
                    slots.append((index, run, seed, level))
                    batch.add(converter, level * nominal, where["vdd"], where["temperature_c"], where["noise_v"],
                              where["offset_v"], where["kickback_v"], seed)
    codes = batch.run()
    measured = [{} for _ in items]
    for run in runs:
        tone = run.split("_")[0]
        rows = [i for i, slot in enumerate(slots) if slot[1] == run]
        analysed = spectrum.analyse(codes[rows], spec["rate_hz"], placed[tone], spec["band_hz"])
        for position, row in enumerate(rows):
            index, _, seed, level = slots[row]
            entry = measured[index].setdefault(run, {}).setdefault(
                seed, {"levels": [], "noise": [], "sndr_db": []})
            entry["levels"].append(level)
            entry["noise"].append(float(analysed["noise_power"][position]))
            entry["sndr_db"].append(float(analysed["sndr_db"][position]))
    return measured, codes, slots


def merge(measured, more):
    """Adds the runs and seeds of a later measurement of the same candidate."""
    for run, seeds in more.items():
        measured.setdefault(run, {}).update(seeds)
    return measured


def _levels(entry, where, levels):
    if not isinstance(entry, dict) or tuple(entry.get("levels", ())) != tuple(levels):
        raise SizeError(f"{where} was not measured at the levels {', '.join(f'{level:g}' for level in levels)}")
    for key in ("noise", "sndr_db"):
        values = entry.get(key)
        if not isinstance(values, (list, tuple)) or len(values) != len(levels):
            raise SizeError(f"{where} holds {key} for other levels than it was measured at")
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise SizeError(f"{where} holds a {key} that is not a finite number")
    if not all(value > 0 for value in entry["noise"]):
        raise SizeError(f"{where} holds an in-band noise power that is not positive")
    return entry


def averaged_gain_db(unplugged, plugged):
    """The ratio in dB of the unplugged array's in-band noise power to the plugged array's, each averaged
    over the same input levels."""
    return 10 * math.log10(sum(unplugged) / sum(plugged))


def level_gains_db(unplugged, plugged):
    """The ratio in dB at each input level."""
    return [10 * math.log10(u / p) for u, p in zip(unplugged, plugged)]


def summary(measured, levels=LEVELS):
    """Each seed's figures, with their mean and worst over the seeds.

    The SNDR is the lowest over the plugged tones and the levels. The shaping gain at a tone
    is the ratio of the level-averaged in-band noise powers, and the gain at the worst single
    level the lowest ratio of any one level.
    """
    if "edge_plugged" not in measured:
        raise SizeError("the band-edge tone of the plugged array was not measured")
    seeds = sorted(measured["edge_plugged"])
    result = {"seeds": len(seeds), "runs": sorted(measured)}
    entries = {}
    for run, by_seed in measured.items():
        if sorted(by_seed) != seeds:
            raise SizeError(f"{run} was measured on seeds {sorted(by_seed)}, the band edge on {seeds}")
        entries[run] = {seed: _levels(by_seed[seed], f"{run} seed {seed}", levels) for seed in seeds}
    plugged = [tone for tone in TONES if f"{tone}_plugged" in entries]
    sndr, sndr_tones = [], []
    for seed in seeds:
        lowest = {tone: min(entries[f"{tone}_plugged"][seed]["sndr_db"]) for tone in plugged}
        tone = min(lowest, key=lambda name: (lowest[name], list(TONES).index(name)))
        sndr.append(lowest[tone])
        sndr_tones.append(tone)
    result["sndr_db"] = sndr
    for tone in TONES:
        if f"{tone}_unplugged" in entries and f"{tone}_plugged" in entries:
            pairs = [(entries[f"{tone}_unplugged"][seed]["noise"], entries[f"{tone}_plugged"][seed]["noise"])
                     for seed in seeds]
            result[f"gain_{tone}_db"] = [averaged_gain_db(*pair) for pair in pairs]
            result[f"level_gain_{tone}_db"] = [min(level_gains_db(*pair)) for pair in pairs]
    for key in list(result):
        if key.endswith("_db"):
            values = result[key]
            result[key] = {"mean": float(np.mean(values)), "worst": float(np.min(values)), "seeds": values}
    worst = int(np.argmin(sndr))
    result["sndr_db"]["tone"] = sndr_tones[worst]
    return result


def evaluate(spec, bits, items, seeds, runs=RUNS, levels=LEVELS):
    """Each candidate's figures over the seeds, with the codes and their slots."""
    measured, codes, slots = measure(spec, bits, items, seeds, runs, levels)
    return [summary(entry, levels) for entry in measured], codes, slots


def complete(result):
    return result["seeds"] == len(SEEDS) and all(run in result["runs"] for run in RUNS)


def meets(result, spec, margin=MARGIN_DB):
    """True when the worst seed meets the SNDR and the band-edge shaping gain with the margin."""
    figures = spec["figures"]
    return (result["sndr_db"]["worst"] >= figures["sndr_db"] + margin
            and result["gain_edge_db"]["worst"] >= figures["shaping_gain_db"] + margin)


def shortfall(result, spec):
    """How far the worst seed stands below the rows with the margin, the larger of the two, in dB."""
    figures = spec["figures"]
    return max(figures["sndr_db"] + MARGIN_DB - result["sndr_db"]["worst"],
               figures["shaping_gain_db"] + MARGIN_DB - result["gain_edge_db"]["worst"])


def choose(evaluated, spec):
    """The candidate of least total capacitance among those that meet the rows, or None."""
    passing = [(item, result) for item, result in evaluated if complete(result) and meets(result, spec)]
    if not passing:
        return None
    return min(passing, key=lambda pair: (pair[0]["total_pf"], pair[0]["width_um"], pair[0]["b"], pair[0]["c"]))


def staged(spec, items, margin=MARGIN_DB, stages=STAGES):
    """Measures the candidates stage by stage, and drops each one as soon as it misses the rows.

    Every figure is the worst over the seeds, tones and levels measured so far, so a later stage
    can only lower it, and a candidate that misses after one stage misses after all of them.
    Gives each candidate's figures, the stage it ended at, and whether it met the rows after the last.
    """
    bits = spec["bits"]
    measured = [{} for _ in items]
    outcome = [None] * len(items)
    alive = list(range(len(items)))
    for number, (seeds, runs) in enumerate(stages):
        # each candidate runs only the seeds and runs that an earlier stage left out
        groups = {}
        for index in alive:
            lacking = {run: [seed for seed in seeds if seed not in measured[index].get(run, {})] for run in runs}
            missing = tuple(run for run in runs if lacking[run])
            new_seeds = tuple(sorted({seed for run in missing for seed in lacking[run]}))
            groups.setdefault((missing, new_seeds), []).append(index)
        for (missing, new_seeds), indices in groups.items():
            if missing:
                more, _, _ = measure(spec, bits, [items[index] for index in indices], new_seeds, missing)
                for index, entry in zip(indices, more):
                    merge(measured[index], entry)
        survivors = []
        for index in alive:
            trimmed = {run: {seed: measured[index][run][seed] for seed in seeds}
                       for run in measured[index] if set(seeds) <= set(measured[index][run])}
            result = summary(trimmed)
            if meets(result, spec, margin):
                survivors.append(index)
                outcome[index] = (result, number, number == len(stages) - 1)
            else:
                outcome[index] = (result, number, False)
        alive = survivors
    return outcome, measured


def search(spec, units_ff, model, block=BLOCK):
    """Walks the candidates from the least total capacitance up, a block at a time through the stages,
    and stops after the block that holds the first candidate to meet the rows."""
    ordered = candidates(spec["bits"], units_ff, model)
    screened, evaluated = [], []
    for start in range(0, len(ordered), block):
        items = ordered[start:start + block]
        outcome, measured = staged(spec, items)
        for item, (result, stage, _), entry in zip(items, outcome, measured):
            (evaluated if stage == len(STAGES) - 1 else screened).append((item, result, stage, entry))
        chosen = choose([(item, result) for item, result, _, _ in evaluated], spec)
        if chosen:
            entry = next(entry for item, _, _, entry in evaluated if item is chosen[0])
            return chosen + (entry,), evaluated, screened
    return None, evaluated, screened


def best_candidate(evaluated, screened, spec):
    pool = [(item, result) for item, result, _, _ in evaluated + screened]
    if not pool:
        return None
    return min(pool, key=lambda pair: (not complete(pair[1]), shortfall(pair[1], spec)))


def headroom(spec, item, steps=16, most=2.0, stages=STAGES):
    """How much more capacitance g may take before the worst seed misses a row, up a ladder of added c_p.

    The ladder adds 0 to most times the candidate's own c_p in equal steps. Each rung runs
    through the stages without the search margin, and the walk stops at the first rung that
    misses. Gives the last rung that met the rows and the first that missed, or None when every
    rung meets them, and each rung run with the stage it ended at and its worst figures there.
    """
    c_p = c_p_ff(item)
    rungs = [c_p * most * i / steps for i in range(steps + 1)]
    held, missed, ladder = None, None, []
    for extra in rungs:
        units = dict(item["units"])
        units["g"] += extra / item["unit_ff"]
        outcome, _ = staged(spec, [dict(item, units=units)], margin=0.0, stages=stages)
        result, stage, met = outcome[0]
        ladder.append((extra, stage, result["sndr_db"]["worst"], result["gain_edge_db"]["worst"]))
        if not met:
            missed = extra
            break
        held = extra
    return {"c_p_ff": c_p, "held_ff": held, "missed_ff": missed, "step_ff": rungs[1] - rungs[0], "ladder": ladder}


def c_p_ff(item):
    """Everything on g but cC0, in fF: S4, the wiring and the comparator input."""
    lumps = item["lumps_ff"]
    return sum(lumps[node][kind] for node in ("g", "comparator") for kind in ("device", "wiring"))


def size(spec, kit_folder):
    """The whole capacitor search for a checked specification, with nothing written."""
    phases = timing(spec)
    model = load_parasitics()
    with tempfile.TemporaryDirectory(prefix="bazshapesizer_units_") as folder:
        units_ff = unit_capacitances(UNITS_UM, kit_folder, folder)
    chosen, evaluated, screened = search(spec, units_ff, model)
    result = {"spec": spec, "timing_ns": phases, "units_ff": units_ff, "model": model,
              "evaluated": evaluated, "screened": screened, "chosen": chosen}
    if chosen is None:
        result["best"] = best_candidate(evaluated, screened, spec)
        return result
    item, _, measured = chosen
    result["chosen"] = chosen[:2]

    # the gain at the low tone gates nothing, so only the chosen sizing runs its unplugged array
    merge(measured, measure(spec, spec["bits"], [item], SEEDS, REPORTED_RUNS)[0][0])
    result["final"] = summary(measured)

    # the nominal level on the first seed, for the spectra of the plot
    _, codes, slots = measure(spec, spec["bits"], [item], SEEDS[:1], RUNS + REPORTED_RUNS, levels=(1.0,))
    result["codes"] = {run: codes[index] for index, (_, run, _, _) in enumerate(slots)}
    result["headroom"] = headroom(spec, item)

    held = result["headroom"]["held_ff"] or 0.0
    allowed = model["devices"]["comparator"]["ff"] + held
    with tempfile.TemporaryDirectory(prefix="bazshapesizer_comparator_") as folder:
        result["comparator"] = size_comparator(spec, phases, allowed, kit_folder, folder)

    result["loop"] = loop_figures(spec, result["final"])
    draft = record(result, "")
    with tempfile.TemporaryDirectory(prefix="bazshapesizer_sampler_") as folder:
        capacitors = samplers.least_capacitor_ff(kit_folder, folder)
    result["sampler"] = samplers.size(spec, draft, device_tables.load(), capacitors, spec["rate_hz"],
                                      sampler_tones(spec))
    return result


def sampler_tones(spec):
    """The loop's three tones under the names of the sampler bench."""
    placed = tones(spec)
    return {"low": placed["low"], "middle": placed["middle"], "band_edge": placed["edge"]}


def loop_figures(spec, final):
    """The lowest SNDR of the chosen sizing and the in-band noise that it leaves, rms and differential."""
    where = conditions(spec)
    sndr = final["sndr_db"]["worst"]
    noise = where["amplitude_v"] / math.sqrt(2) / 10 ** (sndr / 20)
    return {"sndr_db": round(sndr, 3), "supply_v": where["vdd"], "noise_uv": round(noise * 1e6, 2)}


def comparator_devices(scale, tail_um):
    """The comparator's devices at a core scale and tail length."""
    devices = dict(COMPARATOR_DEVICES, capacitor=_fet("pfet_01v8", CAPACITOR_WIDTH_UM, CAPACITOR_LENGTH_UM),
                   tail=_fet("pfet_01v8", TAIL_WIDTH_UM, tail_um))
    for role in SCALED:
        device = devices[role]
        fingers = device["fingers"] * scale if role == "input" else device["fingers"]
        if abs(fingers - round(fingers)) > 1e-9:
            raise SizeError(f"a scale of {scale:g} gives the {role} device {fingers:g} fingers")
        devices[role] = dict(device, w_um=round(device["w_um"] * scale, 4), fingers=int(round(fingers)))
    return devices


def screen_scale(scale, spec, decision_aim, kit_folder, folder):
    """The longest tail that decides in time at a scale, each tail first at the slowest corner alone, and the
    model's figures for it at the corner that it finds noisiest."""
    tried = []
    for tail in TAIL_LENGTHS_UM:
        devices = comparator_devices(scale, tail)
        slowest = comparators.predict(devices, spec, kit_folder, folder, names=(DECIDING,), noisy=False)
        figures = {"scale": scale, "tail_um": tail, "decision_ns": slowest[DECIDING]["decision_ns"],
                   "noise_uv": None}
        tried.append(figures)
        if figures["decision_ns"] <= decision_aim:
            noisiest = comparators.predict(devices, spec, kit_folder, folder, names=(NOISIEST,))
            figures["noise_uv"] = noisiest[NOISIEST]["noise_uv"]
            return tried, devices, noisiest
    return tried, None, None


def size_comparator(spec, phases, allowed_ff, kit_folder, folder):
    """The least core scale, and at it the longest tail, that meets the noise aim at every corner and
    common mode and the decision aim at the slowest corner.

    At each scale the tails run from the longest, each first at the slowest corner alone, and
    the first that decides in time runs at the corner that the model finds noisiest. A shorter
    tail draws more current and is never quieter, so a scale whose first tail in time misses
    the noise aim there is left for the next. One that meets it runs at the other four
    corners too. Scales are screened SIDE_BY_SIDE at a time, and the first in order that meets
    both aims is taken. The input capacitance in reset must stay within what c_p allows.
    """
    aim_uv = NOISE_AIM * spec["figures"]["comparator_noise_uv"]
    decision_budget = DECISION_SHARE * phases["convert"] / spec["bits"]
    decision_aim = DECISION_MARGIN * decision_budget
    tried = []
    for start in range(0, len(SCALES), SIDE_BY_SIDE):
        batch = SCALES[start:start + SIDE_BY_SIDE]
        folders = [Path(folder) / f"scale_{scale:g}" for scale in batch]
        with ThreadPoolExecutor(len(batch)) as pool:
            screened = list(pool.map(screen_scale, batch, [spec] * len(batch), [decision_aim] * len(batch),
                                     [kit_folder] * len(batch), folders))
        for scale, where, (entries, devices, noisiest) in zip(batch, folders, screened):
            tried += entries
            if devices is None or entries[-1]["noise_uv"] > aim_uv:
                continue
            others = [name for name in comparators.corners(spec) if name != NOISIEST]
            found = dict(noisiest, **comparators.predict(devices, spec, kit_folder, where, names=others))
            predicted = {name: found[name] for name in comparators.corners(spec)}
            entries[-1]["noise_uv"] = max(corner["noise_uv"] for corner in predicted.values())
            if entries[-1]["noise_uv"] > aim_uv:
                continue
            input_ff = max(corner["input_ff"] for corner in predicted.values())
            if input_ff > allowed_ff:
                raise SizeError(f"the comparator's input capacitance of {input_ff:.1f} fF at scale {scale:g} "
                                f"exceeds the {allowed_ff:.1f} fF that c_p allows")
            return {"devices": devices, "scale": scale, "tried": tried, "aim_uv": aim_uv,
                    "allowed_ff": allowed_ff, "decision_budget_ns": decision_budget,
                    "decision_aim_ns": decision_aim, "predicted": predicted}
    raise SizeError(f"no scale up to {SCALES[-1]:g} brings the predicted comparator noise to {aim_uv:.0f} uV at "
                    f"every corner with a tail that decides within {decision_aim:.2f} ns at {DECIDING}")


def describe(item):
    return f"unit {item['width_um']} um, b = {item['b']}, c = {item['c']}"


def failure(result):
    """The message for a specification that no candidate meets."""
    spec = result["spec"]
    best = result.get("best")
    text = (f"no candidate meets SNDR {spec['figures']['sndr_db']:g} dB and shaping gain "
            f"{spec['figures']['shaping_gain_db']:g} dB with {MARGIN_DB:g} dB margin on every seed")
    if best:
        item, figures = best
        text += (f"; the best, {describe(item)}, reads SNDR {figures['sndr_db']['worst']:.2f} dB and gain "
                 f"{figures['gain_edge_db']['worst']:.2f} dB on the worst of {figures['seeds']} seeds")
    return text


def network_figures(spec, item):
    bits = spec["bits"]
    units = item["units"]
    plugged = network.predict(bits, item["b_effective"], item["c"], **units)
    unplugged = network.coefficients(bits, item["b_effective"], 0.0, **units)
    return {"zero": plugged["zero"], "attenuation": plugged["attenuation"],
            "unplugged_zero": unplugged["residue_gain"]}


def record(result, spec_path):
    """The sizing record of the sections that size fills in so far."""
    spec = result["spec"]
    item = result["chosen"][0]
    lumps = item["lumps_ff"]
    data = {
        "name": spec["name"],
        "spec": str(spec_path),
        "bits": spec["bits"],
        "unit": {"device": UNIT_DEVICE, "w_um": item["width_um"], "l_um": item["width_um"],
                 "c_ff": round(item["unit_ff"], 3)},
        "b": item["b"],
        "c": item["c"],
        "parasitics_ff": {
            "devices": {node: round(lumps[node]["device"], 2) for node in network.NODES},
            "wiring": {node: round(lumps[node]["wiring"], 2) for node in network.NODES},
            "comparator_input": round(lumps["comparator"]["device"] + lumps["comparator"]["wiring"], 2),
            "plate_a_to_plate_b": round(lumps["coupling"]["device"] + lumps["coupling"]["wiring"], 2),
            "c_p": round(c_p_ff(item), 2),
            "model": result["model"],
        },
        "timing_ns": {key: round(value, 3) for key, value in result["timing_ns"].items()},
        "unsized": list(UNSIZED),
    }
    data["comparator"] = comparator_record(result["comparator"], data, spec)
    data["loop"] = result["loop"]
    if "sampler" in result:
        data["sampler"] = samplers.section(result["sampler"])
    return data


def comparator_record(sized, data, spec):
    """The comparator's section, with the charge that its kickback may leave on the record's load on g."""
    load = records.load_on_g_ff(data)
    step = spec["figures"]["comparator_kickback_uv"]
    return {
        "devices": sized["devices"],
        "scale": sized["scale"],
        "reset_ns": RESET_NS,
        "kickback": {"load_on_g_ff": round(load, 2), "step_uv": step, "charge_ac": round(load * step * 1e-3, 2)},
        "noise_aim_uv": round(sized["aim_uv"], 1),
        "decision_budget_ns": round(sized["decision_budget_ns"], 3),
        "decision_aim_ns": round(sized["decision_aim_ns"], 3),
        "input_allowed_ff": round(sized["allowed_ff"], 2),
        "model": {"latch_v": comparators.LATCH_V, "common_mode_v": comparators.COMMON_MODE_V,
                  "hold_v": comparators.HOLD_V, "wiring_ff": comparators.WIRING_FF,
                  "noise_common_modes_v": list(comparators.COMMON_MODES_V),
                  "sensing_gain": comparators.SENSING_GAIN, "charge_ac": round(comparators.CHARGE_C * 1e18, 3),
                  "opening_share": comparators.OPENING_SHARE},
        "predicted": {corner: {"noise_uv": round(figures["noise_uv"], 1),
                               "common_modes": {f"{entry['common_mode_v']:g}": {
                                   "noise_uv": round(entry["noise_uv"], 1),
                                   "shares": {name: round(share, 4) for name, share in entry["shares"].items()}}
                                   for entry in figures["common_modes"]},
                               "gm_us": round(1e6 * figures["gm"], 2),
                               "current_ua": round(1e6 * figures["current"], 3),
                               "integration_ns": round(1e9 * figures["integration_s"], 4),
                               "input_ff": round(figures["input_ff"], 2),
                               "decision_ns": round(figures["decision_ns"], 4)}
                      for corner, figures in sized["predicted"].items()},
    }


def _figure(figures, key):
    value = figures.get(key)
    return (f"{value['mean']:7.2f} {value['worst']:7.2f}") if value else f"{'':>7} {'':>7}"


def report(result):
    """The short text report of the search and of the chosen sizing."""
    spec = result["spec"]
    where = conditions(spec)
    placed = tones(spec)
    item, _ = result["chosen"]
    final = result["final"]
    net = network_figures(spec, item)
    room = result["headroom"]
    figures = spec["figures"]
    lines = [f"size: {spec['name']}, {spec['bits']} bits, OSR {spec['osr']:g}, {spec['rate_hz'] / 1e6:g} MS/s", ""]

    lines += ["conditions", 
              f"  supply {where['vdd']:g} V, kT/C at {where['temperature_c']:g} C, "
              f"comparator noise {where['noise_v'] * 1e6:g} uV rms, offset {where['offset_v'] * 1e6:g} uV",
              f"  kickback {abs(where['kickback_v']) * 1e6:g} uV on the stored residue, away from the side "
              f"that the last decision found higher",
              f"  tones {placed['edge'] / 1e3:.2f}, {placed['middle'] / 1e3:.2f} and {placed['low'] / 1e3:.2f} kHz, "
              f"{len(LEVELS)} levels from {LEVELS[0]:g} to {LEVELS[-1]:g} times the amplitude of "
              f"{spec['tone']['level_dbfs']:g} dBFS, "
              f"{POINTS} points, seeds {SEEDS[0]} to {SEEDS[-1]}",
              f"  rows SNDR {figures['sndr_db']:g} dB and shaping gain {figures['shaping_gain_db']:g} dB, "
              f"each with a margin of {MARGIN_DB:g} dB on the worst seed", ""]

    ended = [sum(1 for entry in result["screened"] if entry[2] == number) for number in range(len(STAGES) - 1)]
    lines += ["search",
              f"  units {UNITS_UM[0]} to {UNITS_UM[-1]} um, b {B_STEP} to {B_MOST} in steps of {B_STEP}, "
              f"c {C_STEP} to {C_MOST} in steps of {C_STEP}, least total capacitance first",
              f"  {ended[0]} candidates missed the rows at the band edge on seed {SEEDS[0]}, {ended[1]} on seeds "
              f"{SEEDS[0]} to {STAGES[1][0][-1]}, {ended[2]} on all {len(SEEDS)} seeds, and "
              f"{len(result['evaluated'])} ran every tone on all seeds", ""]

    lines += ["chosen",
              f"  {describe(item)}, {item['unit_ff']:.3f} fF a unit, {item['total_pf']:.3f} pF a side",
              f"  c_p {c_p_ff(item):.1f} fF ({c_p_ff(item) / item['unit_ff']:.2f} units), "
              f"zero {net['zero']:.4f}, attenuation {net['attenuation']:.3f}, "
              f"unplugged zero {net['unplugged_zero']:.4f}", ""]

    rows = [("SNDR, worst level and tone", "sndr_db", f"   worst at {placed[final['sndr_db']['tone']] / 1e3:.2f} kHz"),
            ("shaping gain over the levels", "gain_edge_db", ""),
            ("gain at the worst single level", "level_gain_edge_db", "   gates nothing"),
            ("gain at the low tone", "gain_low_db", "   gates nothing")]
    lines += [f"{'figures of the chosen sizing':<34}    mean   worst"]
    lines += [f"  {label:<32}{_figure(final, key)}{note}" for label, key, note in rows]
    lines += [""]
    if room["held_ff"] is None:
        grow = "nothing, since a seed misses a row at its own c_p"
    elif room["missed_ff"] is None:
        grow = f"at least {room['held_ff']:.1f} fF"
    else:
        grow = f"{room['held_ff']:.1f} fF, and misses at {room['missed_ff']:.1f} fF"
    lines += ["c_p headroom",
              f"  every seed meets both rows with c_p grown by {grow} (steps of {room['step_ff']:.2f} fF)", ""]

    sized = result["comparator"]
    devices = sized["devices"]
    common_modes = comparators.COMMON_MODES_V
    lines += ["comparator",
              f"  StrongARM latch with a PMOS input pair at core scale {sized['scale']:g}: input pair "
              f"{devices['input']['w_um']:g} um in {devices['input']['fingers']} fingers, integration capacitor "
              f"{devices['capacitor']['w_um']:g} by {devices['capacitor']['l_um']:g} um, tail "
              f"{devices['tail']['w_um']:g} by {devices['tail']['l_um']:g} um",
              f"  aim {sized['aim_uv']:.0f} uV at every corner and common mode of g, decision within "
              f"{sized['decision_aim_ns']:.2f} ns at {DECIDING} in the model",
              "  tried (scale, tail um, decision ns, noise uV): " + ", ".join(
                  f"({tried['scale']:g}, {tried['tail_um']:g}, {tried['decision_ns']:.2f}, "
                  + (f"{tried['noise_uv']:.0f})" if tried["noise_uv"] is not None else "-)")
                  for tried in sized["tried"]),
              f"  {'corner':<9}{'noise uV':>10}" + "".join(f"{f'at {common:g} V':>10}" for common in common_modes)
              + f"{'gm uS':>8}{'T ns':>8}{'C_in fF':>9}{'decision ns':>13}"]
    for corner, figures in sized["predicted"].items():
        lines.append(f"  {corner:<9}{figures['noise_uv']:10.1f}"
                     + "".join(f"{entry['noise_uv']:10.1f}" for entry in figures["common_modes"])
                     + f"{1e6 * figures['gm']:8.1f}{1e9 * figures['integration_s']:8.3f}"
                     f"{figures['input_ff']:9.2f}{figures['decision_ns']:13.3f}")
    lines += ["  shares of the variance in % at the noisier common mode",
              f"  {'corner':<9}" + "".join(f"{group:>9}" for group in comparators.GROUPS)]
    for corner, figures in sized["predicted"].items():
        noisier = max(figures["common_modes"], key=lambda entry: entry["noise_uv"])
        lines.append(f"  {corner:<9}" + "".join(f"{100 * noisier['shares'][group]:9.1f}"
                                               for group in comparators.GROUPS))
    lines += [f"  input capacitance allowed by c_p {sized['allowed_ff']:.1f} fF, decision budget "
              f"{sized['decision_budget_ns']:.2f} ns at {DECIDING}", ""]

    if "sampler" in result:
        lines += ["sampler, by the sizing rules of switch; its stress at the highest supply is checked by switch",
                  "and by the sampler bench"]
        lines += ["  " + line for line in samplers.report(spec, result["sampler"]).splitlines()[2:] if line]
        lines += [""]

    lines += ["candidates run on every tone and seed",
              "  unit   b    c  total pF   SNDR mean  worst   gain mean  worst  meets"]
    for candidate, figures_, _, _ in result["evaluated"]:
        lines.append(f"  {candidate['width_um']:4d} {candidate['b']:3d} {candidate['c']:4d} {candidate['total_pf']:9.3f}"
                     f"     {_figure(figures_, 'sndr_db')}     {_figure(figures_, 'gain_edge_db')}"
                     f"  {'yes' if meets(figures_, spec) else 'no'}")
    return "\n".join(lines) + "\n"


def table(result):
    """Every candidate that ran, with the seeds it ran on, as CSV."""
    spec = result["spec"]
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["unit_um", "b", "c", "total_pf", "stage", "seeds", "tones", "sndr_mean_db", "sndr_worst_db",
                     "gain_mean_db", "gain_worst_db", "meets"])
    entries = sorted(result["screened"] + result["evaluated"],
                     key=lambda entry: (entry[0]["total_pf"], entry[0]["width_um"], entry[0]["b"], entry[0]["c"]))
    for item, figures, stage, _ in entries:
        tones_run = sorted({run.split("_")[0] for run in figures["runs"]}, key=list(TONES).index)
        writer.writerow([item["width_um"], item["b"], item["c"], f"{item['total_pf']:.4f}", stage + 1,
                         figures["seeds"], " ".join(tones_run),
                         f"{figures['sndr_db']['mean']:.3f}", f"{figures['sndr_db']['worst']:.3f}",
                         f"{figures['gain_edge_db']['mean']:.3f}", f"{figures['gain_edge_db']['worst']:.3f}",
                         "yes" if complete(figures) and meets(figures, spec) else "no"])
    return out.getvalue()


def plot(result, target):
    """Output spectra of the chosen sizing on the first seed at the nominal level, plugged and unplugged, at the
    band-edge and low tones, and plugged at the middle tone."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec = result["spec"]
    placed = tones(spec)
    full_scale = 2.0 ** spec["bits"]
    frequencies = np.arange(POINTS // 2 + 1) * spec["rate_hz"] / POINTS
    figure, axes = pyplot.subplots(3, 1, figsize=(8, 10), sharex=True)
    for axis, tone in zip(axes, TONES):
        for state, colour in (("unplugged", "tab:grey"), ("plugged", "tab:blue")):
            if f"{tone}_{state}" not in result["codes"]:
                continue
            bins = spectrum.power(result["codes"][f"{tone}_{state}"])
            level = 10 * np.log10(np.maximum(bins, 1e-30) / (full_scale ** 2 / 2))
            axis.semilogx(frequencies[1:], level[1:], color=colour, linewidth=0.6, label=f"cC0 {state}")
        axis.axvline(spec["band_hz"], color="tab:red", linestyle="--", linewidth=0.8, label="band edge")
        axis.set_ylabel("power (dBFS)")
        axis.set_ylim(-160, 5)
        axis.set_title(f"tone at {placed[tone] / 1e3:.2f} kHz, seed {SEEDS[0]}")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc="lower right", fontsize=8)
    axes[-1].set_xlabel("frequency (Hz)")
    item = result["chosen"][0]
    figure.suptitle(f"{spec['name']}: {describe(item)}")
    figure.tight_layout()
    figure.savefig(target, dpi=120, format="png")
    pyplot.close(figure)


def write(result, spec_path, out):
    """Writes the record, the report, the candidate table and the spectrum into out, all made first."""
    picture = io.BytesIO()
    plot(result, picture)
    files = {"sizing.json": json.dumps(record(result, spec_path), indent=2) + "\n",
             "size_report.txt": report(result), "candidates.csv": table(result), "spectrum.png": picture.getvalue()}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        path = out / name
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
    return sorted(files)
