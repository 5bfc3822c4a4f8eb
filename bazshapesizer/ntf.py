import math
from pathlib import Path

from . import fit, network, stability
from .benches import network as bench

MAX_BITS = 12
UNIT_FF = 34.4
TIMING_NS = {"period": 250, "sample": 60, "redistribute": 20}
IDEAL_UNIT = "c{name} {top} {bottom} {{c0}}"
IDEAL_NETWORK = Path(__file__).resolve().parent / "decks" / "ideal_ns.spice"

# "Noise Shaping in SAR ADC", section 3.1, shown beside the results and never judged
PAPER = {"zero": 0.943, "attenuation": 17.5, "resolution_bits": 10.13}

# the ideal deck must land on the charge equations within these
ZERO_TOLERANCE = 1e-4
ATTENUATION_TOLERANCE_PCT = 0.05


class NtfError(RuntimeError):
    pass


def comparator(bits, attenuation, vdd):
    """Comparator resolution and its LSB for a differential full scale of 2 VDD."""
    return {"resolution_bits": bits + math.log2(attenuation),
            "lsb_mv": 1e3 * 2 * vdd / 2 ** bits / attenuation}


def suppression_db(zero, osr):
    """In-band white-noise power of 1 - z0 z^-1 against the unshaped in-band noise."""
    edge = math.pi / osr
    return 10 * math.log10(1 + zero ** 2 - 2 * zero * math.sin(edge) / edge)


def equations(bits, b, c, vdd):
    predicted = network.predict(bits, b, c)
    figures = {"zero": predicted["zero"], "attenuation": predicted["attenuation"]}
    figures.update(comparator(bits, predicted["attenuation"], vdd))
    return figures


def ideal_record(bits, b, c):
    """A record of the ideal network for the network bench's stimulus and timing."""
    nothing = dict.fromkeys(network.NODES, 0.0)
    return {"bits": bits, "b": b, "c": c, "unit": {"c_ff": UNIT_FF},
            "parasitics_ff": {"devices": nothing, "wiring": dict(nothing), "plate_a_to_plate_b": 0.0},
            "timing_ns": dict(TIMING_NS)}


def ideal_core(bits):
    """nssar_core around the ideal nssar_ns, each DAC of 2^N units with the last one on vdd."""
    lines = [f".subckt nssar_core top_p top_n {bench.bit_names(bits, '_p')} {bench.bit_names(bits, '_n')} "
             "g_p g_n s1 s2 s3 s3_b s4 vdd vss"]
    for side in "pn":
        count = 0
        for position in reversed(range(bits)):
            for _ in range(2 ** position):
                count += 1
                lines.append(IDEAL_UNIT.format(name=f"u{count}_{side}", top=f"top_{side}",
                                               bottom=f"bit{position}_{side}"))
        lines.append(IDEAL_UNIT.format(name=f"u{count + 1}_{side}", top=f"top_{side}", bottom="vdd"))
    lines += ["xns top_p top_n g_p g_n s1 s2 s3 s3_b s4 vdd vss nssar_ns", ".ends nssar_core"]
    return "\n".join(lines) + "\n"


def deck(bits, b, c, vdd, folder):
    """Zero, attenuation and comparator figures of each side, fitted on the ideal-switch deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".param vdd={vdd!r} b={b!r} c={c!r} c0={UNIT_FF}f\n.temp 27\n")
    netlist = folder / "ideal_core.spice"
    netlist.write_text(IDEAL_NETWORK.read_text() + "\n" + ideal_core(bits))
    try:
        measured = bench.run(ideal_record(bits, b, c), str(header), str(netlist), vdd, folder, cases=("full_scale",))
    except (bench.BenchError, fit.FitError) as error:
        raise NtfError(f"the ideal-switch deck gave no figures: {error}") from None
    sides = {}
    for side, result in measured["full_scale"].items():
        sides[side] = {"zero": result["zero"], "attenuation": result["attenuation"], "residual_v": result["residual"]}
        sides[side].update(comparator(bits, result["attenuation"], vdd))
    return sides


def agreement(sides, predicted):
    """The larger error of the two sides against the charge equations, and whether both are within bounds."""
    worst = fit.worst([fit.errors(result, predicted) for result in sides.values()])
    worst["agrees"] = (worst["zero_error"] <= ZERO_TOLERANCE
                       and worst["attenuation_error_pct"] <= ATTENUATION_TOLERANCE_PCT)
    return worst


def analyse(bits, b, c, vdd, osr, input_dbfs, folder):
    predicted = equations(bits, b, c, vdd)
    sides = deck(bits, b, c, vdd, folder)
    zero = predicted["zero"]
    checked = stability.check([1.0, -zero], [1.0], bits, input_dbfs)
    if checked["stable"]:
        checked["input_span_v"] = checked["input_span"] * 2 * vdd
    return {
        "arguments": {"bits": bits, "b": b, "c": c, "vdd": vdd, "osr": osr, "input_dbfs": input_dbfs},
        "equations": predicted,
        "deck": sides,
        "agreement": agreement(sides, predicted),
        "suppression_db": suppression_db(zero, osr),
        "paper": dict(PAPER),
        "stability": checked,
        "ntf": {"numerator": [1.0, -zero], "denominator": [1.0]},
        "run_folder": str(folder),
    }


def passed(result):
    return result["agreement"]["agrees"] and result["stability"]["stable"] and result["stability"]["fits"]


def report(result):
    arguments = result["arguments"]
    predicted = result["equations"]
    sides = result["deck"]
    vdd = arguments["vdd"]
    lines = [f"ntf: N = {arguments['bits']} bits, b = {arguments['b']:g}, c = {arguments['c']:g} (units of C0), "
             f"VDD = {vdd:g} V, OSR = {arguments['osr']:g}", ""]

    rows = (("NTF zero z0", "zero", "{:.6f}"), ("input attenuation A", "attenuation", "{:.6f}"),
            ("comparator resolution (bits)", "resolution_bits", "{:.4f}"),
            (f"comparator LSB at {vdd:g} V (mV)", "lsb_mv", "{:.4f}"))
    lines.append(f"{'figure':<32}{'charge equations':>18}{'deck, p side':>16}{'deck, n side':>16}")
    for label, key, form in rows:
        lines.append(f"{label:<32}{form.format(predicted[key]):>18}"
                     f"{form.format(sides['p'][key]):>16}{form.format(sides['n'][key]):>16}")
    lines.append("")

    worst = result["agreement"]
    verdict = "agrees" if worst["agrees"] else "DISAGREES"
    lines.append(f"deck against the charge equations: {verdict}, zero within {worst['zero_error']:.2g} "
                 f"(limit {ZERO_TOLERANCE:g}), attenuation within {worst['attenuation_error_pct']:.2g} % "
                 f"(limit {ATTENUATION_TOLERANCE_PCT:g} %)")
    lines.append(f"in-band suppression of the NTF, white noise at OSR {arguments['osr']:g}: "
                 f"{result['suppression_db']:.2f} dB (closed form)")
    lines.append("")

    paper = result["paper"]
    lines.append('comparison only, from "Noise Shaping in SAR ADC", section 3.1, never a pass mark:')
    lines.append(f"  NTF zero {paper['zero']:g}, input attenuation {paper['attenuation']:g}, "
                 f"comparator resolution {paper['resolution_bits']:g} bits")
    lines.append("")

    checked = result["stability"]
    lines.append("stability, general linear model of the loop-filter paper, section III:")
    rows = []
    if checked["stable"]:
        rows.append(("sum of |ntf(n)|", f"{checked['sum']:.6f} over {checked['terms']} terms"))
        rows.append(("largest input", f"{checked['input_span_v']:.4f} V peak to peak differential, "
                                      f"{checked['input_span_dbfs']:.3f} dBFS"))
        rows.append((f"input at {checked['input_dbfs']:g} dBFS", "fits" if checked["fits"] else "DOES NOT FIT"))
    verdict = "UNSTABLE" if not checked["stable"] else "stable" if checked["fits"] else "FAILS"
    rows.append(("verdict", f"{verdict}, {checked['reason']}"))
    lines += [f"  {label:<22}{text}" for label, text in rows]
    return "\n".join(lines) + "\n"


def plot(numerator, denominator, osr, path):
    """|NTF| in dB against frequency, with the band edge of the OSR marked."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    import numpy

    numerator = stability.polynomial(numerator, "numerator")
    denominator = stability.polynomial(denominator, "denominator")
    frequency = numpy.logspace(-4, math.log10(0.5), 800)
    delay = numpy.exp(-2j * numpy.pi * frequency)
    response = numpy.polyval(numerator[::-1], delay) / numpy.polyval(denominator[::-1], delay)
    magnitude = 20 * numpy.log10(numpy.maximum(numpy.abs(response), 1e-12))

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.semilogx(frequency, magnitude)
    axes.axvline(0.5 / osr, color="gray", linestyle="--", label=f"band edge, OSR {osr:g}")
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("|NTF| (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
