import copy
import math
import re

import pytest

from bazshapesizer import sampler, size, spec as specs

REFERENCE = "specs/audio_band_4ms.yaml"


class Table:
    """Device tables with an on-resistance that the test chooses and fixed capacitances."""

    corners = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

    def __init__(self, ron=None, gate_ff=1.0, junction_ff=0.5):
        self.ron = ron or (lambda corner, vgs, vsb, w_um: 1000.0 / w_um)
        self.gate = gate_ff
        self.junction = junction_ff

    def ron_ohm(self, device, corner, vgs, vsb, w_um):
        return self.ron(corner, vgs, vsb, w_um)

    def gate_ff(self, device, corner, w_um, on):
        return self.gate * w_um

    def junction_ff(self, device, corner, w_um, reverse_v):
        return self.junction * w_um


@pytest.fixture
def spec(root):
    return specs.load(root / REFERENCE)


@pytest.fixture
def tones(spec):
    return size.sampler_tones(spec)


def capacitors(per_side_ff=10.0):
    return {side: per_side_ff * side * side for side in sampler.CAPACITOR_SIDES_UM}


@pytest.mark.parametrize("text, hz", [("191.47k", 191.47e3), ("4M", 4e6), ("4e6", 4e6), ("20000", 2e4),
                                      (" 60.06k ", 60.06e3)])
def test_frequency_reads_suffixes(text, hz):
    assert sampler.frequency(text) == pytest.approx(hz)


@pytest.mark.parametrize("text", ["", "k", "4G", "4 MHz", "-1k", "0", "0k", "abc", "nan", "1e400"])
def test_frequency_refuses_what_is_not_a_frequency(text):
    with pytest.raises(sampler.SamplerError):
        sampler.frequency(text)


def test_sampling_time_is_what_conversion_leaves(record):
    assert sampler.sample_ns(record, 4e6) == pytest.approx(60.0)
    busy = record["timing_ns"]["period"] - record["timing_ns"]["sample"]
    assert sampler.sample_ns(record, 1e9 / (busy + 0.01)) == pytest.approx(0.01)
    with pytest.raises(sampler.SamplerError, match="no sampling time"):
        sampler.sample_ns(record, 1e9 / busy)


def test_load_is_the_whole_dac_and_the_top_plate(record):
    lumps = record["parasitics_ff"]
    top = lumps["devices"]["top"] + lumps["wiring"]["top"]
    assert sampler.load_ff(record) == pytest.approx(64 * record["unit"]["c_ff"] + top)


@pytest.mark.parametrize("loop", [None, {}, {"noise_uv": 0}, {"noise_uv": "1"}, {"noise_uv": True}])
def test_noise_floor_refuses_a_missing_or_garbled_loop(record, loop):
    data = copy.deepcopy(record)
    if loop is None:
        del data["loop"]
    else:
        data["loop"] = loop
    with pytest.raises(sampler.SamplerError):
        sampler.noise_floor_v(data)


def test_settling_by_hand(spec, record):
    table = Table(ron=lambda corner, vgs, vsb, w_um: 2000.0)
    settle = sampler.settling(table, spec, record, (1.0, 1), 1000.0, 60.0)
    load = sampler.load_ff(record) + 0.5
    tau = 2000.0 * load * 1e-6
    assert settle["tau_ns"] == pytest.approx(tau)
    assert settle["error_v"] == pytest.approx(2 * 1.62 * math.exp(-60.0 / tau))


@pytest.mark.parametrize("slow", ["ss_cold", "ss_hot"])
def test_settling_takes_the_slower_corner_and_the_highest_level(spec, record, slow):
    table = Table(ron=lambda corner, vgs, vsb, w_um: (3000.0 if corner == slow else 2000.0) * (1 + vsb))
    settle = sampler.settling(table, spec, record, (1.0, 1), 1000.0, 60.0)
    assert settle["corner"] == slow
    assert settle["level_v"] == pytest.approx(1.62)
    assert settle["ron_ohm"] == pytest.approx(3000.0 * 2.62)


def test_fingers_share_the_resistance():
    table = Table()
    assert sampler.on_resistance(table, "tt", 1.5, 0.5, (2.0, 4)) == pytest.approx(125.0)


def test_boost_capacitor_is_the_smallest_that_holds_nine_times_the_charged(spec):
    table = Table()
    charged = sum(sampler.charged_ff(table, "tt", (1.0, 1)).values())
    exact = {side: 9 * charged * (1.0 if side >= 7 else 0.5) for side in sampler.CAPACITOR_SIDES_UM}
    assert sampler.boost_side(table, (1.0, 1), exact)[0] == 7
    short = dict(exact)
    short[7] = 9 * charged * (1 - 1e-9)
    assert sampler.boost_side(table, (1.0, 1), short)[0] == 8


def test_boost_capacitor_takes_the_corner_that_charges_most(spec):
    class Corners(Table):
        def gate_ff(self, device, corner, w_um, on):
            return (3.0 if corner == "ff_cold" else 1.0) * w_um
    side, charged, corner = sampler.boost_side(Corners(), (1.0, 1), capacitors())
    assert corner == "ff_cold"


def test_no_capacitor_large_enough_is_refused():
    with pytest.raises(sampler.SamplerError, match="no capacitor"):
        sampler.boost_side(Table(gate_ff=1e6), (1.0, 1), capacitors())


def test_third_harmonic_by_hand(spec):
    # tau(x) = tau0 (1 + k s^2) about mid-supply makes the differential sample carry a third
    # harmonic of tau0 k A^2 omega / 4 against the fundamental
    vdd, r0, k, load, hz = 1.8, 2000.0, 0.3, 1000.0, 191.89e3
    table = Table(ron=lambda corner, vgs, vsb, w_um: r0 * (1 + k * (vsb - vdd / 2) ** 2))
    amplitude = vdd / 2 * 10 ** (-1 / 20)
    measured = sampler.transfer(table, "tt", vdd, 1e9, (1.0, 1), load, hz, -1)
    tau0 = r0 * load * 1e-15
    expected = 20 * math.log10(tau0 * k * amplitude ** 2 * 2 * math.pi * hz / 4)
    assert measured["harmonics"][3]["level_dbc"] == pytest.approx(expected, abs=0.1)
    assert measured["harmonics"][2]["level_dbc"] < -150


def test_size_takes_the_narrowest_switch_that_settles(spec, record, tones):
    table = Table(ron=lambda corner, vgs, vsb, w_um: 1600.0 / w_um)
    sized = sampler.size(spec, record, table, capacitors(), 4e6, tones)
    width = sized["main"][0] * sized["main"][1]
    assert sized["settle"]["error_v"] <= sized["target_v"]
    narrower = [main for main in sampler.main_candidates() if main[0] * main[1] < width]
    for main in narrower:
        side = sampler.boost_side(table, main, capacitors())[0]
        assert sampler.settling(table, spec, record, main, capacitors()[side], 60.0)["error_v"] > sized["target_v"]


def test_size_refuses_a_switch_that_never_settles(spec, record, tones):
    with pytest.raises(sampler.SamplerError, match="main switch"):
        sampler.size(spec, record, Table(ron=lambda *args: 1e9), capacitors(), 4e6, tones)


def test_size_refuses_another_bit_count(spec, record, tones):
    data = copy.deepcopy(record)
    data["bits"] = 8
    with pytest.raises(sampler.SamplerError, match="8 bits"):
        sampler.size(spec, data, Table(), capacitors(), 4e6, tones)


def sized_for_rules(error_v=1e-5, target_v=1e-4, droop_pct=9.0):
    return {"settle": {"error_v": error_v}, "target_v": target_v, "droop_pct": droop_pct}


def stress_rows(pair_v=1.9, forward_v=0.1, other_pair_v=1.0, other_forward_v=0.0):
    def row(name, pair, forward):
        return {"device": name, "kind": "nfet",
                "pairs": {"gate-source": {"volts": pair, "time": 1e-9}, "drain-source": {"volts": 0.5, "time": 0.0},
                          "gate-drain": {"volts": 0.2, "time": 0.0}},
                "junctions": {"bulk-drain": {"volts": forward, "time": 2e-9},
                              "bulk-source": {"volts": -1.0, "time": 0.0}}}
    return {"ss_cold": [row("main", pair_v, forward_v), row("off", other_pair_v, other_forward_v)]}


def verdicts(spec, sized, found=None):
    return [met for _, _, _, _, met in sampler.rules(spec, sized, found)]


def test_rules_just_past_each_limit(spec):
    assert verdicts(spec, sized_for_rules()) == [True, True]
    assert verdicts(spec, sized_for_rules(error_v=1e-4 * (1 + 1e-9))) == [False, True]
    assert verdicts(spec, sized_for_rules(droop_pct=10.0)) == [True, True]
    assert verdicts(spec, sized_for_rules(droop_pct=10.0 + 1e-6)) == [True, False]
    assert verdicts(spec, sized_for_rules(), stress_rows(pair_v=1.98, forward_v=0.3)) == [True, True, True, True]
    assert verdicts(spec, sized_for_rules(), stress_rows(pair_v=1.9801)) == [True, True, False, True]
    assert verdicts(spec, sized_for_rules(), stress_rows(forward_v=0.3001)) == [True, True, True, False]


@pytest.mark.parametrize("first, second", [(1.99, 1.5), (1.5, 1.99)])
def test_stress_summary_takes_the_worst_device_in_either_order(first, second):
    table, pair, junction = sampler.stress_summary(stress_rows(pair_v=first, other_pair_v=second,
                                                               forward_v=0.05, other_forward_v=0.2))
    assert pair == ("main" if first > second else "off")
    assert junction == "off"
    assert table[pair]["pair_v"] == max(first, second)


def test_stress_summary_takes_the_worst_corner():
    found = stress_rows(pair_v=1.5)
    found["ff_hot"] = stress_rows(pair_v=1.7)["ss_cold"]
    table, pair, _ = sampler.stress_summary(found)
    assert table["main"]["pair_corner"] == "ff_hot"


def _connections(text):
    """Each MOS device of a netlist as its drain and source, unordered, its gate and its bulk."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and any("fet" in field for field in fields):
            name = fields[0][1:].lower()
            drain, gate, source, bulk = fields[1:5]
            found[name] = (frozenset((drain, source)), gate, bulk)
    return found


XSCHEM_NAMES = {"main": "main", "input": "input", "assist": "assist", "ground": "ground", "charge": "charge",
                "pass": "pass", "down": "down", "track": "track", "up": "up", "off": "off", "inverter_p": "invp",
                "inverter_n": "invn"}


def test_stress_netlist_is_the_schematic(root, record):
    schematic = root / "build" / "xschem" / "nssar_boot.spice"
    assert schematic.is_file(), "make netlist writes the schematic's netlist"
    drawn = _connections(schematic.read_text())
    text, _ = sampler.netlist(record["sampler"])
    ours = _connections(text)
    assert {XSCHEM_NAMES[name]: value for name, value in ours.items()} == drawn
    assert re.search(r"^xcapacitor boost bottom ", text, re.M)
    assert re.search(r"^XCB boost bottom ", schematic.read_text(), re.M)
