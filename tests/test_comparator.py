import math
import re

import numpy as np
import pytest

from bazshapesizer import comparator, size
from bazshapesizer import spec as specs

REFERENCE = "specs/audio_band_4ms.yaml"


@pytest.fixture
def spec(root):
    return specs.load(root / REFERENCE)


def test_resistor_noise_on_a_capacitor_is_kt_over_c():
    # 4 k T / R into R || C, read at t_d through h = exp(-(t_d - tau) / RC) / C, integrates to k T / C:
    # 1.380649e-23 x 300.15 / 50e-15 = 8.2882e-8 V^2, 287.9 uV rms
    resistance, capacitance = 10e3, 50e-15
    kt = comparator.BOLTZMANN * 300.15
    constant = resistance * capacitance
    instants = np.linspace(-20 * constant, 0.0, 4001)
    response = np.exp(instants / constant) / capacitance
    density = np.full_like(instants, 4 * kt / resistance)
    found = comparator.variance(instants, density, response)
    assert found == pytest.approx(kt / capacitance, rel=2e-3)
    assert math.sqrt(found) * 1e6 == pytest.approx(287.9, abs=0.2)


def test_white_current_on_an_integrating_capacitor():
    # S / 2 x T / C^2 = 1e-24 / 2 x 2e-9 / (40e-15)^2 = 6.25e-7 V^2
    instants = np.linspace(0.0, 2e-9, 7)
    found = comparator.variance(instants, np.full(7, 1e-24), np.full(7, 1 / 40e-15))
    assert found == pytest.approx(6.25e-7, rel=1e-12)


def test_a_reset_leaves_kt_over_c_whatever_its_time_constant():
    # kT C h^2 with h = 1 / C at the opening is k T / C, the integral of the resistor case
    capacitance = 50e-15
    found = comparator.switched_variance(27.0, capacitance, 1 / capacitance)
    assert found == pytest.approx(comparator.BOLTZMANN * 300.15 / capacitance, rel=1e-12)


def test_noise_grows_with_temperature_and_with_the_integration():
    cold = comparator.switched_variance(-40.0, 50e-15, 2e13)
    hot = comparator.switched_variance(125.0, 50e-15, 2e13)
    assert hot / cold == pytest.approx(398.15 / 233.15)
    short = comparator.variance([0.0, 1e-9], [1e-24, 1e-24], [1e13, 1e13])
    long = comparator.variance([0.0, 2e-9], [1e-24, 1e-24], [1e13, 1e13])
    assert long == pytest.approx(2 * short)


def test_pulse_puts_its_charge_on_a_capacitor(tmp_path):
    # CHARGE_C on 10 fF steps the node by 0.3 mV
    deck = ["pulse charge", "cnode node 0 10f", "rnode node 0 1e15",
            comparator._pulse("node", "charge", 1e-9, comparator.CHARGE_C),
            ".control", "set num_threads=1", "tran 1p 2n 0 1p", "meas tran step find v(node) at=1.5n", ".endc",
            ".end"]
    (tmp_path / "pulse.spice").write_text("\n".join(deck) + "\n")
    log = comparator.kit.run(tmp_path, "pulse.spice", "pulse", comparator.ComparatorError)
    step = float(re.search(r"^step\s*=\s*(\S+)", log, re.M).group(1))
    assert step == pytest.approx(comparator.CHARGE_C / 10e-15, rel=0.01)


def cycle(gain_at=lambda time: 1e12 * np.maximum(time - 1.1e-9, 0.0), clk_b_falls=True):
    time = np.linspace(0.0, 5e-9, 501)
    clk_b = np.where(time < 1.05e-9, 1.8, 0.0) if clk_b_falls else np.full_like(time, 1.8)
    return {"common_mode_v": 0.1, "time": time, "nets": {"clk_b": clk_b}, "gain": gain_at(time)}


def test_instants_run_from_the_clock_edge_through_the_opening_to_the_sensing():
    timing = comparator.instants(cycle(), 1.8)
    grid = timing["grid"]
    assert len(grid) == comparator.EDGE_INSTANTS + comparator.LATER_INSTANTS
    assert grid[0] == pytest.approx(1e-9)
    assert grid[comparator.EDGE_INSTANTS] == timing["opening"]
    assert 1.04e-9 < timing["opening"] < 1.06e-9
    # a gain of 1e12 per second from 1.1 ns reaches 200 at 1.3 ns
    assert timing["sensing"] == pytest.approx(1.3e-9, rel=1e-3)
    assert grid[-1] == timing["sensing"]
    assert np.all(np.diff(grid) > 0)


@pytest.mark.parametrize("kind, message", [("dead", "never reaches a gain"), ("held", "never falls")])
def test_instants_refuse_a_cycle_that_never_opens_or_decides(kind, message):
    found = cycle(gain_at=lambda time: np.full_like(time, 150.0)) if kind == "dead" else cycle(clk_b_falls=False)
    with pytest.raises(comparator.ComparatorError, match=message):
        comparator.instants(found, 1.8)


def found_sensitivities(count=comparator.EDGE_INSTANTS + comparator.LATER_INSTANTS):
    return {"grid": np.linspace(1e-9, 3e-9, count), "gain": -200.0,
            "referred": {site: np.full(count, 1e12 * (number + 1)) for number, site in enumerate(comparator.SITES)},
            "capacitance": {"x_n": 50e-15, "o_n": 7e-15}}


def test_p_nets_take_the_negative_of_their_twins_and_supplies_none():
    found = found_sensitivities()
    assert np.all(comparator.site_response(found, "x_p") == -found["referred"]["x_n"])
    assert np.all(comparator.site_response(found, "vdd") == 0.0)
    assert np.all(comparator.site_response(found, "tail") == 0.0)
    with pytest.raises(comparator.ComparatorError, match="no charge"):
        comparator.site_response(found, "g_p")


def test_budget_counts_a_reset_as_kt_over_c_and_a_latch_device_across_its_channel():
    found = found_sensitivities()
    count = len(found["grid"])
    devices = [{"name": "XRO_N", "nets": ["o_n", "clk_b", "vss", "vss"]},
               {"name": "XLP_N", "nets": ["o_n", "o_p", "x_n", "vdd"]}]
    densities = {"XLP_N": [np.full(count, 1e-24)]}
    parts = comparator.budget(found, devices, densities, 27.0, 0)
    assert parts["XRO_N"] == pytest.approx(comparator.BOLTZMANN * 300.15 * 7e-15 * 4e24)
    # o_n less x_n is 1e12 V/C all along 2 ns
    assert parts["XLP_N"] == pytest.approx(1e-24 / 2 * 1e24 * 2e-9)
    shares = comparator.shares(parts, devices)
    assert sum(shares.values()) == pytest.approx(1.0)
    assert shares["reset_o"] == pytest.approx(parts["XRO_N"] / sum(parts.values()))


@pytest.mark.parametrize("site, value, message", [("x_n", 1.1e12, "2 times the charge on x_n"),
                                                  ("x_p", -0.9e12, "the charge on x_p")])
def test_a_charge_that_is_not_linear_or_not_symmetric_fails(site, value, message):
    found = {"grid": np.linspace(1e-9, 3e-9, 5), "referred": {"x_n": np.full(5, 1e12)}}
    checks = [("x_n", 2, 2.0), ("x_p", 2, 1.0)]
    found["checks"] = [value if check[0] == site else (1e12 if check[0] == "x_n" else -1e12) for check in checks]
    with pytest.raises(comparator.ComparatorError, match=message):
        comparator.check_linear(found, checks)
    found["checks"] = [1.02e12, -0.98e12]
    comparator.check_linear(found, checks)


def raw_file(path, names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:"]
    for index, row in enumerate(rows):
        lines += [f" {index}\t{row[0]!r}"] + [f"\t{value!r}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_responses_refer_each_charge_to_the_input(tmp_path):
    timing = {"grid": np.array([1e-9, 2e-9]), "opening": 1e-9, "sensing": 2e-9}
    charges = [("x_n", 0, 1.0), ("x_n", 1, 1.0)]
    names = ["time", "v(base_o_p)", "v(base_o_n)", "v(gain_o_p)", "v(gain_o_n)", "v(base_x_n)", "v(base_o_n)",
             "v(q0_o_p)", "v(q0_o_n)", "v(q1_o_p)", "v(q1_o_n)"]
    # the base sits 1 mV off, the small input gives 2 mV more and the charges 6 mV and 3 mV more
    rows = [[0.0] + [0.0] * 10, [3e-9, 0.001, 0.0, 0.003, 0.0, 0.0, 0.0, 0.007, 0.0, 0.004, 0.0]]
    raw_file(tmp_path / "injection.raw", names, rows)
    raw = comparator._raw(tmp_path / "injection.raw")
    referred, steps, gain = comparator.responses(raw, charges, timing, "injection.raw")
    assert gain == pytest.approx(0.002 * 2 / 3 / comparator.GAIN_INPUT_V)
    assert referred[0] / referred[1] == pytest.approx(2.0)
    assert referred[0] == pytest.approx(0.006 * 2 / 3 / comparator.CHARGE_C / gain)


@pytest.mark.parametrize("garble", ["missing", "truncated", "copy"])
def test_a_missing_or_garbled_sensitivity_run_fails(tmp_path, garble):
    timing = {"grid": np.array([1e-9, 2e-9]), "opening": 1e-9, "sensing": 2e-9}
    names = ["time", "v(base_o_p)", "v(base_o_n)", "v(gain_o_p)", "v(gain_o_n)", "v(q0_o_p)", "v(q0_o_n)"]
    rows = [[0.0] * 7, [3e-9, 0.001, 0.0, 0.003, 0.0, 0.007, 0.0]]
    path = tmp_path / "injection.raw"
    if garble != "missing":
        raw_file(path, names[:-1] if garble == "copy" else names, rows[:1] if garble == "truncated" else rows)
        if garble == "truncated":
            path.write_text(path.read_text().replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(comparator.ComparatorError):
        comparator.responses(comparator._raw(path), [("x_n", 1, 1.0)], timing, path)


def test_a_garbled_model_run_fails(tmp_path, monkeypatch, record, spec):
    def run(folder, name, what, error):
        (tmp_path / "tt" / "cycles.raw").write_text("not a raw file\n")
        return "gm = 2.5e-04\ncurrent = 1.7e-05\ninput_ff = 9.0\nintegration = 4.0e-09\ndecision = 4.5e-09\n"

    monkeypatch.setattr(comparator.kit, "run", run)
    with pytest.raises(comparator.ComparatorError, match="raw file"):
        comparator.predict(record["comparator"]["devices"], spec, "sky130A", tmp_path, names=("tt",))


@pytest.mark.parametrize("order", [(180.0, 240.0), (240.0, 180.0)])
def test_noise_is_the_larger_of_the_two_common_modes(tmp_path, monkeypatch, record, spec, order):
    monkeypatch.setattr(comparator, "simulate", lambda devices, corner, kit_folder, folder: {
        "gm": 2.5e-4, "current": 1.7e-5, "input_ff": 9.0, "integration_s": 3e-9, "decision_ns": 4.5, "cycles": []})
    monkeypatch.setattr(comparator, "noise", lambda devices, corner, figures, kit_folder, folder: [
        {"common_mode_v": common, "noise_uv": value} for common, value in zip(comparator.COMMON_MODES_V, order)])
    figures = comparator.predict(record["comparator"]["devices"], spec, "sky130A", tmp_path, names=("tt",))["tt"]
    assert figures["noise_uv"] == 240.0
    assert [entry["noise_uv"] for entry in figures["common_modes"]] == list(order)
    assert "cycles" not in figures
    quiet = comparator.predict(record["comparator"]["devices"], spec, "sky130A", tmp_path, names=("tt",),
                               noisy=False)["tt"]
    assert "noise_uv" not in quiet and quiet["decision_ns"] == 4.5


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
    for entry in figures["common_modes"]:
        common = written["common_modes"][f"{entry['common_mode_v']:g}"]
        assert entry["noise_uv"] == pytest.approx(common["noise_uv"], abs=0.1)
        assert sum(common["shares"].values()) == pytest.approx(1.0, abs=1e-3)
    assert 1e9 * figures["integration_s"] == pytest.approx(written["integration_ns"], rel=1e-3)
    # the integration ends before the decision on 1 mV does
    assert 1e9 * figures["integration_s"] < figures["decision_ns"]


def fake_model(noise_at, input_ff=9.0, decision_at=lambda scale, tail: 5.0, calls=None):
    """A stand-in for the ngspice model: noise from the core scale and the corner, decision from the scale and
    the tail."""
    def predict(devices, spec, kit_folder, folder, names=None, noisy=True):
        scale = devices["input"]["w_um"] / size.COMPARATOR_DEVICES["input"]["w_um"]
        tail = devices["tail"]["l_um"]
        table = {}
        for name in names or comparator.corners(spec):
            if calls is not None:
                calls.append((scale, tail, name, noisy))
            table[name] = {"gm": 2.5e-4, "current": 1.7e-5, "integration_s": 3e-9, "input_ff": input_ff,
                           "decision_ns": decision_at(scale, tail)}
            if noisy:
                noise = noise_at(scale, name)
                table[name]["noise_uv"] = noise
                table[name]["common_modes"] = [{"common_mode_v": 0.0, "noise_uv": noise},
                                               {"common_mode_v": 0.1, "noise_uv": 0.9 * noise}]
        return table
    return predict


def choose(spec, folder):
    return size.size_comparator(spec, {"convert": 170.0}, 22.7, "sky130A", folder)


DECISION_AIM_NS = size.DECISION_MARGIN * size.DECISION_SHARE * 170.0 / 6


def test_comparator_takes_the_least_scale_that_meets_the_aim(monkeypatch, spec, tmp_path):
    monkeypatch.setattr(comparator, "predict", fake_model(lambda scale, name: 300.0 / math.sqrt(scale)))
    sized = choose(spec, tmp_path)
    # 300 / sqrt(s) <= 231.8 first at s = 1.75, with the longest tail
    assert sized["scale"] == 1.75
    assert sized["devices"]["tail"]["l_um"] == size.TAIL_LENGTHS_UM[0]
    assert sized["aim_uv"] == pytest.approx(300.0 * 0.85 / 1.10)
    assert [entry["scale"] for entry in sized["tried"]] == [1.0, 1.25, 1.5, 1.75]


def test_scale_multiplies_the_core_and_keeps_the_rest():
    devices = size.comparator_devices(1.75, 0.5)
    assert devices["input"]["w_um"] == 28.0 and devices["input"]["fingers"] == 14
    assert devices["capacitor"]["w_um"] == pytest.approx(1.75 * size.CAPACITOR_WIDTH_UM)
    assert devices["tail"] == size._fet("pfet_01v8", 1.75, 0.5)
    assert devices["reset"]["w_um"] == 0.875 and devices["latch_n"]["w_um"] == 1.75
    for role in ("clock_p", "clock_n", "buffer_p", "buffer_n", "ready_p", "ready_n"):
        assert devices[role] == size.COMPARATOR_DEVICES[role]
    comparator.netlist(devices)


def test_scale_whose_input_fingers_do_not_halve_fails():
    with pytest.raises(comparator.ComparatorError, match="halves"):
        comparator.netlist(size.comparator_devices(1.125, 0.5))


@pytest.mark.parametrize("past", ["noise", "decision"])
def test_search_takes_the_first_scale_that_meets_both_aims(monkeypatch, spec, tmp_path, past):
    # below 1.5 one aim is missed by 0.01 %, and from 1.5 on both are met exactly
    aim = size.NOISE_AIM * 300.0
    noise = (lambda scale, name: aim * 1.0001 if scale < 1.5 else aim) if past == "noise" else (
        lambda scale, name: aim)
    decision = (lambda scale, tail: DECISION_AIM_NS * 1.0001 if scale < 1.5 else DECISION_AIM_NS) \
        if past == "decision" else (lambda scale, tail: DECISION_AIM_NS)
    monkeypatch.setattr(comparator, "predict", fake_model(noise, decision_at=decision))
    sized = choose(spec, tmp_path)
    assert sized["scale"] == 1.5
    assert sized["devices"]["tail"]["l_um"] == size.TAIL_LENGTHS_UM[0]


def test_comparator_checks_every_corner_before_it_chooses(monkeypatch, spec, tmp_path):
    # ss_cold is the noisiest here, so the first scale that meets the aim at ff_hot is not taken
    calls = []
    monkeypatch.setattr(comparator, "predict", fake_model(
        lambda scale, name: (260.0 if name == "ss_cold" else 230.0) if scale < 2.0 else 150.0, calls=calls))
    sized = choose(spec, tmp_path)
    assert sized["scale"] == 2.0
    assert list(sized["predicted"]) == list(comparator.corners(spec))
    assert sized["tried"][0]["noise_uv"] == 260.0
    # the noisiest corner's figures are kept, not run again
    assert calls.count((2.0, size.TAIL_LENGTHS_UM[0], size.NOISIEST, True)) == 1


def test_comparator_fails_when_no_scale_meets_the_aim(monkeypatch, spec, tmp_path):
    monkeypatch.setattr(comparator, "predict", fake_model(lambda scale, name: 241.0))
    with pytest.raises(size.SizeError, match="no scale up to 3"):
        choose(spec, tmp_path)


def test_comparator_shortens_the_tail_until_it_decides_in_time(monkeypatch, spec, tmp_path):
    # the aim is 0.85 of a quarter of 170 ns over six decisions, 6.021 ns: 12 x 0.5 = 6.0 meets it
    monkeypatch.setattr(comparator, "predict", fake_model(lambda scale, name: 150.0,
                                                          decision_at=lambda scale, tail: 12 * tail))
    sized = choose(spec, tmp_path)
    assert sized["devices"]["tail"]["l_um"] == 0.5
    assert sized["decision_aim_ns"] == pytest.approx(0.85 * 170 / 6 / 4)
    assert [(entry["tail_um"], entry["noise_uv"]) for entry in sized["tried"][:2]] == [(0.6, None), (0.5, 150.0)]


def test_comparator_decision_just_past_its_aim_at_every_scale_fails(monkeypatch, spec, tmp_path):
    monkeypatch.setattr(comparator, "predict", fake_model(lambda scale, name: 100.0,
                                                          decision_at=lambda scale, tail: DECISION_AIM_NS * 1.0001))
    with pytest.raises(size.SizeError, match="no scale"):
        choose(spec, tmp_path)
    monkeypatch.setattr(comparator, "predict", fake_model(lambda scale, name: 100.0,
                                                          decision_at=lambda scale, tail: DECISION_AIM_NS))
    assert choose(spec, tmp_path)["scale"] == 1.0


def test_comparator_input_just_past_what_c_p_allows_fails(monkeypatch, spec, tmp_path):
    monkeypatch.setattr(comparator, "predict", fake_model(lambda scale, name: 100.0, input_ff=22.71))
    with pytest.raises(size.SizeError, match="exceeds"):
        choose(spec, tmp_path)
    monkeypatch.setattr(comparator, "predict", fake_model(lambda scale, name: 100.0, input_ff=22.7))
    assert choose(spec, tmp_path)
