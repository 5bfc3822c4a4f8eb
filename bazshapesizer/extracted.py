import re

from . import network

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3, "": 1.0}
_NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnuam])?f?$", re.I)
NETS = {"top": "top_{side}", "plate_a": "a_{side}", "plate_b": "b_{side}", "g": "g_{side}"}
JOINED = ({"top", "plate_a"}, {"plate_b", "g"})

# inner nets of nssar_ns in a flattened nssar_core
CORE_PREFIX = "xns_"
INNER = ("plate_a", "plate_b")


class ExtractionError(ValueError):
    pass


def farads(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"not a capacitance: {text!r}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * (1e6 if suffix == "meg" else _SCALE[suffix])


def capacitors(text):
    """Every two-terminal capacitor card of a netlist, as (node, node, farads)."""
    found = []
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ExtractionError(f"a capacitor card without a value: {line.strip()!r}")
        value = next((word for word in words[3:] if "=" not in word), None)
        if value is None:
            raise ExtractionError(f"a capacitor card without a value: {line.strip()!r}")
        found.append((words[1].lower(), words[2].lower(), farads(value)))
    return found


def nets(text, side):
    """Net name of each network node of one side, in nssar_ns or in a flattened nssar_core.

    The top plate and g are ports of both cells. Plates A and B keep their own names in
    nssar_ns and in a netlist that keeps the hierarchy, and take the instance's prefix in a
    flattened nssar_core.
    """
    words = set(re.findall(r"[^\s=()]+", text.lower()))
    own = {node: name.format(side=side) for node, name in NETS.items()}
    flattened = dict(own, **{node: CORE_PREFIX + own[node] for node in INNER})
    found = [names for names in (own, flattened) if any(names[node] in words for node in INNER)]
    if len(found) > 1:
        raise ExtractionError(f"the netlist holds both {own['plate_a']} and {flattened['plate_a']}, "
                              "the plates of nssar_ns alone and of a flattened nssar_core")
    return found[0] if found else own


def wiring(text, side):
    """Wiring capacitance of each network node of one side, in fF, and the bC0 plate coupling.

    A capacitor within the top and plate A, or within plate B and g, holds no charge once S3
    and S4 close, so it is left out. Plate A to plate B lies beside bC0. Any other capacitor
    counts to ground at each network node that it touches. In nssar_core that takes in the DAC's
    top-plate wiring, and its coupling to the bit lines, which stay at Vref until the conversion.
    """
    names = {name: node for node, name in nets(text, side).items()}
    lumps = {node: 0.0 for node in NETS}
    coupling = 0.0
    for first, second, value in capacitors(text):
        ends = [names.get(first), names.get(second)]
        if ends[0] and ends[1]:
            if {ends[0], ends[1]} in JOINED or ends[0] == ends[1]:
                continue
            if {ends[0], ends[1]} == {"plate_a", "plate_b"}:
                coupling += value * 1e15
                continue
        for end in ends:
            if end:
                lumps[end] += value * 1e15
    return lumps, coupling


def prediction(text, record, side):
    """The network prediction with the extracted wiring in place of the record's wiring estimate."""
    lumps, coupling = wiring(text, side)
    devices = record["parasitics_ff"]["devices"]
    total = {node: devices[node] + lumps[node] for node in NETS}
    units = network.in_units(record, total)
    unit = record["unit"]["c_ff"]
    result = network.predict(record["bits"], record["b"] + coupling / unit, record["c"], **units)
    result["lumps_ff"] = lumps
    result["coupling_ff"] = coupling
    return result
