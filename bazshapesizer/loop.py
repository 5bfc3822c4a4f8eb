import math

import numpy as np

from . import network

BOLTZMANN = 1.380649e-23
WARMUP = 128
CHUNK = 256


class LoopError(ValueError):
    pass


def ideal_weights(bits):
    """Units of C0 switched by each decision, MSB first."""
    return [2.0 ** (bits - 1 - k) for k in range(bits)]


def converter(bits, b, c, lumps, unit_ff, weights_p=None, weights_n=None, plugged=True):
    """The differential converter: its network gains, the g step of each decision on either side and
    its kT/C capacitances.

    b, c and the four parasitic lumps are in units of C0, and both sides share them. The weights
    are the units of C0 that each decision grounds on its side, ideal when not given. With
    plugged false, cC0 is removed and the lumps stay, so the parasitic on g alone holds the residue.
    """
    if not (isinstance(unit_ff, (int, float)) and not isinstance(unit_ff, bool)
            and math.isfinite(unit_ff) and unit_ff > 0):
        raise LoopError(f"unit capacitance is not a positive number: {unit_ff!r}")
    stored = c if plugged else 0.0
    try:
        gains = network.coefficients(bits, b, stored, **{node: lumps[node] for node in network.NODES})
    except KeyError as error:
        raise LoopError(f"no parasitic for {error.args[0]}") from None
    except network.NetworkError as error:
        raise LoopError(str(error)) from None
    steps = {}
    for name, weights in (("p", weights_p), ("n", weights_n)):
        weights = ideal_weights(bits) if weights is None else list(weights)
        if len(weights) != bits or not all(isinstance(weight, (int, float)) and not isinstance(weight, bool)
                                           and math.isfinite(weight) and weight > 0 for weight in weights):
            raise LoopError(f"weights_{name} must be {bits} positive numbers: {weights!r}")
        steps[name] = [-gains["g_step"] * weight for weight in weights]
    unit = unit_ff * 1e-15
    return {
        "bits": bits,
        "input_gain": gains["input_gain"],
        "residue_gain": gains["residue_gain"],
        "steps_p": steps["p"],
        "steps_n": steps["n"],
        "sample_f": (2 ** bits + lumps["top"]) * unit,
        "reset_f": b * unit,
        "store_f": (stored + lumps["g"]) * unit,
    }


class Batch:
    """Runs of the loop side by side, one an element, each with its own converter, conditions and seed.

    The state is differential. The two sides share one network, so the difference on g after a
    redistribution depends on the differential input and residue alone, while each decision
    subtracts the step of its own side.
    """

    def __init__(self, bits):
        self.bits = bits
        self.elements = []

    def add(self, converter, inputs, vdd, temperature_c, noise_v, offset_v, kickback_v, seed, thermal=True):
        """One run: its converter, the differential input samples in volts and the noise settings.

        kickback_v is a differential step on the stored residue, towards the side that the last
        decision found higher. thermal false leaves out every kT/C term.
        """
        if converter["bits"] != self.bits:
            raise LoopError(f"a {converter['bits']}-bit converter in a {self.bits}-bit batch")
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
            raise LoopError(f"a seed is a whole number, 0 or above: {seed!r}")
        self.elements.append(dict(converter=converter, inputs=np.asarray(inputs, dtype=float), vdd=vdd,
                                  temperature_c=temperature_c, noise_v=noise_v, offset_v=offset_v,
                                  kickback_v=kickback_v, seed=seed, thermal=thermal))
        return len(self.elements) - 1

    def _constants(self):
        count = len(self.elements)
        column = lambda values, name: _column(values, count, name)
        value = lambda key, name: column([e[key] for e in self.elements], name)
        converters = [e["converter"] for e in self.elements]
        constants = {name: value(key, name) for key, name in (
            ("vdd", "vdd"), ("noise_v", "comparator noise"), ("offset_v", "comparator offset"),
            ("kickback_v", "kickback"), ("temperature_c", "temperature"))}
        if np.any(constants["vdd"] <= 0) or np.any(constants["comparator noise"] < 0):
            raise LoopError("vdd must be positive and the comparator noise not negative")
        kelvin = constants["temperature"] + 273.15
        if np.any(kelvin <= 0):
            raise LoopError("a temperature is at or below absolute zero")
        for key in ("input_gain", "residue_gain"):
            constants[key] = column([converter[key] for converter in converters], key)
        vdd = constants["vdd"]
        constants["down_p"] = np.array([[conv["steps_p"][k] for conv in converters] for k in range(self.bits)]) * vdd
        constants["down_n"] = np.array([[conv["steps_n"][k] for conv in converters] for k in range(self.bits)]) * vdd

        # kT/C of the two sides together, as differential sigmas
        thermal = np.array([bool(e["thermal"]) for e in self.elements])
        for key in ("sample_f", "reset_f", "store_f"):
            capacitance = column([converter[key] for converter in converters], key)
            # nothing holds a charge where no capacitance is left, as on g of a plain SAR
            held = thermal & (capacitance > 0)
            constants[key] = np.where(held, np.sqrt(2 * BOLTZMANN * kelvin / np.where(held, capacitance, 1.0)), 0.0)
        return constants

    def run(self, warmup=WARMUP, trace=False):
        """Codes of every run as an array of elements by conversions, and the traces of g when asked.

        Each code is the sum of the decisions in signed binary weights, so it spans
        -(2^N - 1) to 2^N - 1 in steps of two. The first warmup conversions repeat the last ones
        of the record, so a coherent tone stays continuous, and are dropped. The traces hold the
        differential g after each redistribution and the residue stored after each conversion.
        """
        if not self.elements:
            raise LoopError("the batch is empty")
        shapes = {element["inputs"].shape for element in self.elements}
        if len(shapes) != 1 or len(next(iter(shapes))) != 1 or next(iter(shapes))[0] < 1:
            raise LoopError("every run needs a one-dimensional input record of the same length")
        length = next(iter(shapes))[0]
        inputs = np.stack([e["inputs"] for e in self.elements])
        if not np.all(np.isfinite(inputs)):
            raise LoopError("an input record is not finite")
        constants = self._constants()
        order = _order(length, warmup)
        bits = self.bits
        count = len(self.elements)

        # noise of each seed, drawn alike whatever else the batch holds
        seeds = sorted({e["seed"] for e in self.elements})
        index = np.array([seeds.index(e["seed"]) for e in self.elements])
        generators = [np.random.default_rng(seed) for seed in seeds]
        terms = bits + 3

        weights = np.array(ideal_weights(bits))
        codes = np.empty((count, length))
        traces = {"g": np.empty((count, length)), "v": np.empty((count, length))} if trace else None
        residue = np.zeros(count)
        down_p, up_n = constants["down_p"], -constants["down_n"]
        both = [down_p[k] - up_n[k] for k in range(bits)]
        residue_gain = constants["residue_gain"]
        kick_span = 2 * constants["kickback"]
        total = len(order)
        for start in range(0, total, CHUNK):
            stop = min(start + CHUNK, total)
            drawn = np.stack([generator.standard_normal((stop - start, terms)) for generator in generators], axis=2)
            drawn = drawn[:, :, index]

            # Each decision subtracts the n step first and adds back the difference of the two
            # steps when it finds p higher, so the n steps move into the thresholds here.
            thresholds = (-(constants["comparator offset"] + constants["comparator noise"] * drawn[:, :bits, :])
                          + np.cumsum(np.vstack([np.zeros((1, count)), up_n[:-1]]), axis=0))
            sampled = (inputs[:, order[start:stop]].T + constants["sample_f"] * drawn[:, bits, :]
                       + constants["reset_f"] * drawn[:, bits + 1, :]) * constants["input_gain"]
            stored = constants["store_f"] * drawn[:, bits + 2, :] - constants["kickback"] - up_n.sum(axis=0)
            decisions = np.empty((stop - start, bits, count), dtype=bool)
            for step in range(stop - start):
                g = sampled[step] + residue_gain * residue
                difference = g.copy()
                threshold = thresholds[step]
                found = decisions[step]
                for k in range(bits):
                    higher = difference > threshold[k]
                    found[k] = higher
                    difference -= higher * both[k]

                # the residue that S4 leaves on g, with its kT/C and the comparator's kickback
                residue = difference + stored[step]
                residue += found[-1] * kick_span
                if trace:
                    t = start + step - (total - length)
                    if t >= 0:
                        traces["g"][:, t] = g
                        traces["v"][:, t] = residue
            first = max(start, total - length)
            if first < stop:
                codes[:, first - (total - length):stop - (total - length)] = np.tensordot(
                    weights, decisions[first - start:], axes=([0], [1])).T
        codes = 2 * codes - weights.sum()
        return (codes, traces) if trace else codes


def _column(values, count, name):
    if any(isinstance(value, (bool, str, bytes)) or value is None for value in values):
        raise LoopError(f"{name} is not a number in every run")
    try:
        array = np.array(values, dtype=float).reshape(count)
    except (TypeError, ValueError):
        raise LoopError(f"{name} is not a number in every run") from None
    if not np.all(np.isfinite(array)):
        raise LoopError(f"{name} is not finite")
    return array


def _order(length, warmup):
    if isinstance(warmup, bool) or not isinstance(warmup, int) or warmup < 0:
        raise LoopError(f"warmup must be a whole number, 0 or above: {warmup!r}")
    lead = np.arange(-warmup, 0) % length
    return np.concatenate([lead, np.arange(length)]).astype(int)
