import math
import re
from pathlib import Path

from . import kit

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

# each side's input device is drawn as two halves in a cross quad
HALVES = {"input": 2}

# wiring on the inner nodes of each side, from the extraction of nssar_comp as drawn for
# the reference sizing, in fF
WIRING_FF = {"x": 5.9, "o": 3.1}

# the model's static bias, the same as the comparator bench's
COMMON_MODE_V = 0.1
HOLD_V = 0.25
SMALL_INPUT_V = 1e-3

# the midpoint of the model deck's first clock edge, and the edge's length
CLOCK_EDGE_NS = 1.05
EDGE_NS = 0.1

# Channel noise of the input pair as 4 k T GAMMA / gm. The excess over the long-channel
# 2/3 covers the 0.3 um pair and the tail's share that reaches the input.
GAMMA = 1.0

# The integration is taken to end when the latch nodes' common mode reaches LATCH_V,
# where the latch NMOS start to conduct and regeneration takes over.
LATCH_V = 0.3

DECK = Path(__file__).resolve().parent / "decks" / "comparator_model.spice"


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
    """The comparator as a SPICE subcircuit with literal sizes, optionally with its inner nets as
    ports and with wiring estimates on its inner nodes."""
    ports = PORTS + (" " + INTERNAL if internal else "")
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


def simulate(devices, corner, kit_folder, folder):
    """gm and current of one input side at the static bias, the input capacitance in reset, the time
    from the clock edge to the end of the integration at zero input, and the decision time on 1 mV."""
    process, vdd, temperature = corner
    models = kit.library(kit_folder, ComparatorError)
    folder = Path(folder)
    (folder / "comparator.spice").write_text(netlist(devices, wiring=WIRING_FF)
                                             + netlist(devices, "nssar_comp_open", True, WIRING_FF))
    side = [f"@m.xbias.{instance.lower()}.m{devices['input']['device']}" for instance in ("XIN_P1", "XIN_P2")]
    deck = DECK.read_text().format(
        library=models, process=process, temperature=f"{temperature:g}", netlist="comparator.spice",
        vdd=f"{vdd:g}", common=COMMON_MODE_V, hold=HOLD_V, small_p=COMMON_MODE_V + SMALL_INPUT_V / 2,
        small_n=COMMON_MODE_V - SMALL_INPUT_V / 2, gm=" + ".join(f"{device}[gm]" for device in side),
        current=" + ".join(f"abs({device}[id])" for device in side), latch=LATCH_V, half=vdd / 2,
        delay=CLOCK_EDGE_NS - EDGE_NS / 2, edge=EDGE_NS)
    name = f"model_{process}_{vdd:g}_{temperature:g}.spice"
    (folder / name).write_text(deck)
    log = kit.run(folder, name, "comparator model", ComparatorError)
    if re.search(r"^\s*error\b|timestep too small", log, re.I | re.M):
        raise ComparatorError(f"ngspice failed on the comparator model deck:\n{log[-2000:]}")
    return {"gm": _value(log, "gm"), "current": _value(log, "current"), "input_ff": _value(log, "input_ff"),
            "integration_s": _value(log, "integration") - CLOCK_EDGE_NS * 1e-9,
            "decision_ns": 1e9 * _value(log, "decision")}


def noise_uv(figures, temperature):
    """Input-referred noise of a box-car integration of the input pair's channel noise.

    Both sides' channel noise, 4 k T GAMMA / gm each, reaches the differential input, and a
    box-car integration over T passes a one-sided density S as a variance of S / 2T.
    """
    if not figures["gm"] > 0 or not figures["integration_s"] > 0:
        raise ComparatorError(f"no noise for gm {figures['gm']} S and an integration of "
                              f"{figures['integration_s']} s")
    kt = BOLTZMANN * (temperature + CELSIUS)
    density = 2 * 4 * kt * GAMMA / figures["gm"]
    return 1e6 * math.sqrt(density / (2 * figures["integration_s"]))


def predict(devices, spec, kit_folder, folder, names=None):
    """The model's figures at each corner of the specification, or at the named ones."""
    table = corners(spec)
    result = {}
    for name in names or table:
        figures = simulate(devices, table[name], kit_folder, folder)
        figures["noise_uv"] = noise_uv(figures, table[name][2])
        result[name] = figures
    return result
