import math
from functools import lru_cache

import sympy

NODES = ("top", "plate_a", "plate_b", "g")


class NetworkError(ValueError):
    pass


@lru_cache(maxsize=None)
def equations():
    """Top plate and g after redistribution, and their steps when DAC units switch.

    Charge is conserved on the DAC top joined to bC0 plate A through S3, and on plate B joined
    to g through S4. During sampling the top holds x over the DAC and its parasitic, plates A
    and B are grounded, and g holds the residue v of the last conversion. The DAC bottom plates
    stay at Vref until the conversion, so Vref drops out of the redistribution. A conversion
    step grounds the bottom plates of k units.
    """
    x, v, u, g, du, dg, vref, k = sympy.symbols("x v u g du dg vref k")
    dac, b, c = sympy.symbols("dac b c", positive=True)
    top, plate_a, plate_b, g_lump = sympy.symbols("top plate_a plate_b g_lump", nonnegative=True)

    # redistribution
    top_before = dac * (x - vref) + top * x
    top_after = dac * (u - vref) + top * u + plate_a * u + b * (u - g)
    residue_before = (c + g_lump) * v
    residue_after = b * (g - u) + plate_b * g + (c + g_lump) * g
    after = sympy.solve([top_before - top_after, residue_before - residue_after], [u, g], dict=True)[0]

    # conversion step
    top_step = dac * du + k * vref + (top + plate_a) * du + b * (du - dg)
    residue_step = b * (dg - du) + (plate_b + c + g_lump) * dg
    steps = sympy.solve([top_step, residue_step], [du, dg], dict=True)[0]

    gains = {}
    for name, expression in (("g", sympy.expand(after[g])), ("top", sympy.expand(after[u]))):
        input_gain = sympy.simplify(expression.coeff(x))
        residue_gain = sympy.simplify(expression.coeff(v))
        if sympy.simplify(expression - input_gain * x - residue_gain * v) != 0:
            raise NetworkError(f"the redistribution is not linear in x and v on {name}")
        gains[name] = (input_gain, residue_gain)
    result = {
        "input_gain": gains["g"][0],
        "residue_gain": gains["g"][1],
        "top_input_gain": gains["top"][0],
        "top_residue_gain": gains["top"][1],
        "top_step": sympy.simplify(steps[du] / (k * vref)),
        "g_step": sympy.simplify(steps[dg] / (k * vref)),
    }
    symbols = {"dac": dac, "b": b, "c": c, "top": top, "plate_a": plate_a, "plate_b": plate_b, "g": g_lump}
    return result, symbols


def _number(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetworkError(f"{name} is not a number: {value!r}")
    if value < least:
        raise NetworkError(f"{name} is below {least}: {value!r}")
    return value


def coefficients(bits, b, c, top=0.0, plate_a=0.0, plate_b=0.0, g=0.0):
    """Every gain of the network as a number, with b, c and the parasitics in units of C0.

    c may be zero for the unplugged array, whose residue is held by the parasitic on g alone, or
    by nothing when g has none either.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise NetworkError(f"bits must be a positive integer: {bits!r}")
    if _number(b, "b", 0) == 0:
        raise NetworkError(f"b must be positive: {b!r}")
    _number(c, "c", 0)
    lumps = {"top": top, "plate_a": plate_a, "plate_b": plate_b, "g": g}
    for name, value in lumps.items():
        _number(value, f"parasitic {name}", 0)
    return {name: float(function(2 ** bits, b, c, top, plate_a, plate_b, g)) for name, function in _functions().items()}


@lru_cache(maxsize=None)
def _functions():
    expressions, symbols = equations()
    arguments = [symbols[name] for name in ("dac", "b", "c", "top", "plate_a", "plate_b", "g")]
    return {name: sympy.lambdify(arguments, expression, "math") for name, expression in expressions.items()}


def predict(bits, b, c, top=0.0, plate_a=0.0, plate_b=0.0, g=0.0):
    """Zero, attenuation and comparator resolution, with b, c and the parasitics in units of C0."""
    if _number(c, "c", 0) == 0:
        raise NetworkError(f"c must be positive: {c!r}")
    gains = coefficients(bits, b, c, top, plate_a, plate_b, g)
    attenuation = 1.0 / gains["input_gain"]
    return {"zero": gains["residue_gain"], "attenuation": attenuation, "resolution_bits": bits + math.log2(attenuation)}


def in_units(record, lumps_ff=None):
    """The parasitic lumps in units of C0, from the record's estimates or from the given values in fF."""
    from . import record as records

    unit = record["unit"]["c_ff"]
    lumps = records.parasitics_ff(record) if lumps_ff is None else lumps_ff
    missing = [node for node in NODES if node not in lumps]
    if missing:
        raise NetworkError(f"no parasitic for {', '.join(missing)}")
    return {node: lumps[node] / unit for node in NODES}


def predict_from_record(record, lumps_ff=None):
    """Prediction from a sizing record, with its parasitic estimates or with the given lumps in fF.

    The record's estimate of the plate A to plate B coupling lies across bC0, so it adds to b.
    """
    coupling = record["parasitics_ff"]["plate_a_to_plate_b"] / record["unit"]["c_ff"]
    return predict(record["bits"], record["b"] + coupling, record["c"], **in_units(record, lumps_ff))
