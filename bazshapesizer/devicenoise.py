import re
from pathlib import Path

import numpy

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$", re.I)
DIFFUSION = re.compile(r"\b(ad|as|pd|ps)\s*=\s*\S+", re.I)

# A bias is rounded to 1 mV, so that the copies of a device that sit at one bias are one copy.
BIAS_DIGITS = 3

# each copy's noise is the mean power over this band, where the channel noise is white
BAND_HZ = (1e8, 1e9)


class NoiseError(RuntimeError):
    pass


def subcircuit(text, cell):
    """The ports and body lines of a subcircuit, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    start = next((index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\s", line + " ", re.I)),
                 None)
    if start is None:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)),
               None)
    if end is None:
        raise NoiseError(f"the subcircuit {cell} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def transistors(text, cell):
    """Each MOSFET of a subcircuit: its name, drain, gate, source and bulk nets, model and parameters."""
    ports, body = subcircuit(text, cell)
    found = []
    for line in body:
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0][0] in "xXmM" and TRANSISTOR.match(tokens[5]):
            found.append({"name": tokens[0], "nets": [net.lower() for net in tokens[1:5]], "model": tokens[5],
                          "parameters": " ".join(tokens[6:])})
        elif tokens and tokens[0][0] in "xXmM":
            raise NoiseError(f"{tokens[0]} in {cell} is not a MOSFET of the kit: {line.strip()}")
    if not found:
        raise NoiseError(f"the subcircuit {cell} holds no transistor")
    return ports, body, found


def bias_table(devices, instants, voltage):
    """The distinct biases of the devices at each instant, and for each instant and device the index of its bias.

    voltage(net, instant) gives a net's voltage. Diffusion areas and perimeters are left out of a copy,
    because they change the channel's noise by far less than the 1 mV rounding of its bias.
    """
    keys = {}
    table = numpy.zeros((len(instants), len(devices)), dtype=int)
    for row, instant in enumerate(instants):
        for column, device in enumerate(devices):
            bias = tuple(round(float(voltage(net, instant)), BIAS_DIGITS) + 0.0 for net in device["nets"])
            key = (device["model"], DIFFUSION.sub("", device["parameters"]).strip(), bias)
            table[row, column] = keys.setdefault(key, len(keys))
    return list(keys), table


def density_deck(models, biases, data, band=BAND_HZ, points=2):
    """One copy of a device at each bias, every drain current summed into a 1 ohm load, so that ngspice's
    noise analysis gives each copy's drain current noise as that copy's contribution."""
    lines = ["* drain current noise of each device at its bias", *models,
             "vinput input 0 dc 0 ac 1", "rinput input 0 1 noisy=0", "rout out 0 1 noisy=0"]
    names = []
    for index, (model, parameters, bias) in enumerate(biases):
        nets = [f"c{index}{terminal}" for terminal in "dgsb"]
        lines += [f"v{net} {net} 0 {value:.4f}" for net, value in zip(nets, bias)]
        lines += [f"vsense{index} c{index}d k{index} 0", f"f{index} 0 out vsense{index} 1",
                  f"xc{index} k{index} {' '.join(nets[1:])} {model} {parameters}"]
        names.append(f"onoise.m.xc{index}.m{model}".lower())
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"noise v(out) vinput dec {points} {band[0]:g} {band[1]:g} 1", "setplot noise1", f"write {data}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", names


def ascii_raw(path):
    """The vectors of a real plot in an ngspice ASCII raw file, by lower-case name."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise NoiseError(f"ngspice wrote no data to {path}") from None
    counts = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$", text, re.M | re.S)
    if not counts or "Variables:\n" not in text or "Values:\n" not in text:
        raise NoiseError(f"{path} is not an ngspice ASCII raw file")
    count, points = int(counts.group(1)), int(counts.group(2))
    variables, values = text.split("Variables:\n", 1)[1].split("Values:\n", 1)
    names = [line.split()[1].lower() for line in variables.strip().splitlines() if line.split()]
    if len(names) != count:
        raise NoiseError(f"{path} lists {len(names)} variables, not {count}")
    tokens = values.split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(tokens)} values, not {points * (count + 1)}")
    try:
        table = numpy.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path} holds a value that is not a number: {error}") from None
    if not numpy.all(numpy.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def spectra(raw, names):
    """Each copy's one-sided drain current density in A^2/Hz at each frequency of the analysis."""
    missing = [name for name in names if name not in raw]
    if missing:
        raise NoiseError(f"the noise analysis gives no contribution of {missing[0]}")
    return numpy.array([raw[name] ** 2 for name in names])


def densities(raw, names):
    """Each copy's one-sided drain current density in A^2/Hz, the mean power over the band."""
    power = spectra(raw, names).mean(axis=1)
    if not numpy.all(power > 0):
        raise NoiseError(f"a device copy has no noise: {names[int(numpy.argmin(power))]}")
    return power
