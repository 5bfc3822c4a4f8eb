import math

import pytest

from bazshapesizer import comparator, size
from bazshapesizer import spec as specs

REFERENCE = "specs/audio_band_4ms.yaml"


@pytest.fixture
def spec(root):
    return specs.load(root / REFERENCE)


def test_noise_by_hand():
    # 8 k T / gm = 8 x 1.380649e-23 x 300.15 / 2.5e-4 = 1.3261e-16 V^2/Hz over 2 x 3 ns
    figures = {"gm": 2.5e-4, "integration_s": 3e-9}
    expected = math.sqrt(8 * 1.380649e-23 * 300.15 / 2.5e-4 / 6e-9) * 1e6
    assert comparator.noise_uv(figures, 27.0) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(148.67, abs=0.01)


def test_noise_grows_with_temperature_and_falls_with_time():
    cold = comparator.noise_uv({"gm": 2.5e-4, "integration_s": 3e-9}, -40.0)
    hot = comparator.noise_uv({"gm": 2.5e-4, "integration_s": 3e-9}, 125.0)
    longer = comparator.noise_uv({"gm": 2.5e-4, "integration_s": 6e-9}, 27.0)
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15))
    assert longer == pytest.approx(comparator.noise_uv({"gm": 2.5e-4, "integration_s": 3e-9}, 27.0) / math.sqrt(2))


@pytest.mark.parametrize("gm, time", [(0.0, 3e-9), (2.5e-4, 0.0), (2.5e-4, -1e-9)])
def test_noise_refuses_a_dead_integration(gm, time):
    with pytest.raises(comparator.ComparatorError):
        comparator.noise_uv({"gm": gm, "integration_s": time}, 27.0)


def test_netlist_splits_the_input_pair(record):
    text = comparator.netlist(record["comparator"]["devices"])
    lines = text.splitlines()
    assert lines[0] == ".subckt nssar_comp g_p g_n clk out_p out_n ready vdd vss"
    halves = [line for line in lines if line.startswith("XIN_")]
    assert len(halves) == 4
    device = record["comparator"]["devices"]["input"]
    for line in halves:
        assert f"W={device['w_um'] / 2:g} L={device['l_um']:g} nf={device['fingers'] // 2}" in line
    assert "m=" not in text.lower().replace("nf=", "")


def test_open_netlist_brings_out_the_inner_nets(record):
    first = comparator.netlist(record["comparator"]["devices"], "nssar_comp_open", True).splitlines()[0]
    assert first.endswith("vdd vss x_p x_n o_p o_n")


def test_netlist_refuses_odd_input_fingers(record):
    devices = dict(record["comparator"]["devices"], input=dict(record["comparator"]["devices"]["input"], fingers=7))
    with pytest.raises(comparator.ComparatorError, match="halves"):
        comparator.netlist(devices)


def test_netlist_needs_every_device(record):
    devices = dict(record["comparator"]["devices"])
    del devices["tail"]
    with pytest.raises(comparator.ComparatorError, match="tail"):
        comparator.netlist(devices)


def test_corners_follow_the_spec(spec):
    table = comparator.corners(spec)
    assert table["tt"] == ("tt", 1.8, 27.0)
    assert table["ss_cold"] == ("ss", 1.62, -40.0)
    assert table["ff_hot"] == ("ff", 1.98, 125.0)


def test_model_needs_its_kit(tmp_path, monkeypatch, record, spec):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(comparator.ComparatorError, match="no model library"):
        comparator.predict(record["comparator"]["devices"], spec, "nokit", tmp_path, names=("tt",))


def test_model_at_tt_is_the_record(tmp_path, record, spec):
    figures = comparator.predict(record["comparator"]["devices"], spec, "sky130A", tmp_path, names=("tt",))["tt"]
    written = record["comparator"]["predicted"]["tt"]
    assert figures["noise_uv"] == pytest.approx(written["noise_uv"], abs=0.1)
    assert 1e9 * figures["integration_s"] == pytest.approx(written["integration_ns"], rel=1e-3)
    # the integration ends before the decision on 1 mV does
    assert 1e9 * figures["integration_s"] < figures["decision_ns"]


def fake_model(noise_at, input_ff=9.0, decision_at=lambda tail: 5.0):
    """A stand-in for the ngspice model: noise from the capacitor's width and the corner, decision from the tail."""
    def predict(devices, spec, kit_folder, folder, names=None):
        width = devices["capacitor"]["w_um"]
        tail = devices["tail"]["l_um"]
        table = {}
        for name in names or comparator.corners(spec):
            table[name] = {"noise_uv": noise_at(width, name), "gm": 2.5e-4, "current": 1.7e-5,
                           "integration_s": 3e-9, "input_ff": input_ff, "decision_ns": decision_at(tail)}
        return table
    return predict


def choose(spec):
    return size.size_comparator(spec, {"convert": 170.0}, 22.7, "sky130A", None)


def test_comparator_takes_the_narrowest_capacitor_that_meets_the_aim(monkeypatch, spec):
    monkeypatch.setattr(comparator, "predict", fake_model(lambda width, name: 400.0 / math.sqrt(width)))
    sized = choose(spec)
    # 400 / sqrt(w) <= 200 first at w = 4, with the longest tail
    assert sized["devices"]["capacitor"]["w_um"] == 4.0
    assert sized["devices"]["tail"]["l_um"] == size.TAIL_LENGTHS_UM[0]
    assert sized["aim_uv"] == pytest.approx(200.0)


def test_comparator_checks_every_corner_before_it_chooses(monkeypatch, spec):
    # ss_cold is the noisiest here, so the first width that meets the aim at ff_hot is not taken
    monkeypatch.setattr(comparator, "predict", fake_model(
        lambda width, name: (260.0 if name == "ss_cold" else 190.0) if width < 2.0 else 150.0))
    assert choose(spec)["devices"]["capacitor"]["w_um"] == 2.0


def test_comparator_fails_when_no_capacitor_meets_the_aim(monkeypatch, spec):
    monkeypatch.setattr(comparator, "predict", fake_model(lambda width, name: 201.0))
    with pytest.raises(size.SizeError, match="no integration capacitor"):
        choose(spec)


def test_comparator_shortens_the_tail_until_it_decides_in_time(monkeypatch, spec):
    # the aim is 0.85 of a quarter of 170 ns over six decisions, 6.021 ns: 12 x 0.5 = 6.0 meets it
    monkeypatch.setattr(comparator, "predict", fake_model(lambda width, name: 150.0, decision_at=lambda tail: 12 * tail))
    sized = choose(spec)
    assert sized["devices"]["tail"]["l_um"] == 0.5
    assert sized["decision_aim_ns"] == pytest.approx(0.85 * 170 / 6 / 4)


def test_shorter_tail_keeps_the_capacitor_it_needed(monkeypatch, spec):
    # a shorter tail is noisier, and the search of the next tail starts where the last stopped
    monkeypatch.setattr(comparator, "predict", fake_model(
        lambda width, name: 150.0 if width >= 2.5 else 250.0, decision_at=lambda tail: 12 * tail))
    sized = choose(spec)
    assert (sized["devices"]["tail"]["l_um"], sized["devices"]["capacitor"]["w_um"]) == (0.5, 2.5)
    assert [entry["capacitor_um"] for entry in sized["tried"]] == [1.0, 1.5, 2.0, 2.5, 2.5]


def test_comparator_decision_just_past_its_aim_fails(monkeypatch, spec):
    aim = size.DECISION_MARGIN * size.DECISION_SHARE * 170.0 / 6
    monkeypatch.setattr(comparator, "predict", fake_model(lambda width, name: 100.0,
                                                          decision_at=lambda tail: aim * 1.0001))
    with pytest.raises(size.SizeError, match="no tail"):
        choose(spec)
    monkeypatch.setattr(comparator, "predict", fake_model(lambda width, name: 100.0, decision_at=lambda tail: aim))
    assert choose(spec)


def test_comparator_input_just_past_what_c_p_allows_fails(monkeypatch, spec):
    monkeypatch.setattr(comparator, "predict", fake_model(lambda width, name: 100.0, input_ff=22.71))
    with pytest.raises(size.SizeError, match="exceeds"):
        choose(spec)
    monkeypatch.setattr(comparator, "predict", fake_model(lambda width, name: 100.0, input_ff=22.7))
    assert choose(spec)
