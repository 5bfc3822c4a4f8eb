import copy
import math

import numpy
import pytest

from bazshapesizer import sampler as samplers
from bazshapesizer import size, spec as specs
from bazshapesizer.benches import sampler
from bazshapesizer.benches.ngspice import BenchError

NETLIST = """** sch_path: nssar_boot.sch
.subckt nssar_boot in top sample vdd vss
XMAIN in gate top vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
XCHARGE boost gate vdd boost sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XCB boost bottom sky130_fd_pr__cap_mim_m3_1 W=9 L=9 m=1
.ends
"""


@pytest.fixture
def parameters(root):
    return sampler.deck_parameters((root / "benches" / "sampler.spice").read_text())


def test_deck_tones_are_the_loop_tones(root, parameters):
    spec = specs.load(root / "specs" / "audio_band_4ms.yaml")
    for tone, hz in size.sampler_tones(spec).items():
        assert parameters[tone] == pytest.approx(hz, rel=1e-12), tone


def test_deck_drives_the_edge_and_window_that_switch_sizes_for(parameters, record):
    assert parameters["edge"] == pytest.approx(samplers.EDGE_NS * 1e-9)
    assert parameters["width"] == pytest.approx(record["timing_ns"]["sample"] * 1e-9)
    assert parameters["period"] == pytest.approx(record["timing_ns"]["period"] * 1e-9)


def test_deck_runs_every_record(root, parameters):
    text = (root / "benches" / "sampler.spice").read_text()
    stop = float(next(line.split()[2] for line in text.splitlines() if line.startswith("tran ")).rstrip("u")) * 1e-6
    cycles = parameters["warm"] + len(sampler.TONES) * parameters["count"]
    assert stop == pytest.approx(cycles * parameters["period"])


@pytest.mark.parametrize("text", [".param period=250n\n", ".param period=250n delay=10n edge=1n width=60n count=2.5 "
                                  "warm=2 low=1 middle=2 band_edge=3\n",
                                  ".param period=25x delay=10n edge=1n width=60n count=24 warm=2 low=1 middle=2 "
                                  "band_edge=3\n"])
def test_garbled_deck_parameters_are_refused(text):
    with pytest.raises(BenchError):
        sampler.deck_parameters(text)


def test_suffixes_of_deck_parameters():
    found = sampler.deck_parameters(".param period=250n delay=10n edge=1n width=60n count=24 warm=2\n"
                                    ".param low=20.5k middle=60k band_edge=0.19meg other={vdd/2}\n")
    assert found["period"] == pytest.approx(250e-9)
    assert found["band_edge"] == pytest.approx(190e3)
    assert "other" not in found


def test_schematic_devices_read_terminals():
    devices = sampler.schematic_devices(NETLIST)
    assert devices == [
        {"name": "XMAIN", "kind": "nfet", "drain": "in", "gate": "gate", "source": "top", "bulk": "vss"},
        {"name": "XCHARGE", "kind": "pfet", "drain": "boost", "gate": "gate", "source": "vdd", "bulk": "boost"},
    ]


@pytest.mark.parametrize("text", ["", ".subckt a b\n.ends\n", "XR a b sky130_fd_pr__res_generic_po W=1\n",
                                  "XM a b sky130_fd_pr__nfet_01v8 L=0.15\n"])
def test_schematic_devices_refuse_what_the_bench_cannot_read(text):
    with pytest.raises(BenchError):
        sampler.schematic_devices(text)


def test_probed_names_every_net_as_the_deck_writes_it():
    devices = sampler.schematic_devices(NETLIST)
    header = {"v(in_p)", "v(top_p)", "v(vss)", "v(vdd)", "v(xboot_p.gate)", "v(xboot_p.boost)"}
    rows = sampler.probed(devices, "p", header)
    assert rows[0]["drain"] == "v(in_p)" and rows[0]["gate"] == "v(xboot_p.gate)"
    assert rows[1]["substrate"] == "v(vss)"
    with pytest.raises(BenchError, match="xboot_n.gate"):
        sampler.probed(devices, "n", header)


def synthetic(parameters, distortion=(-70.0, -80.0), phases=(1.0, -0.5), amplitude=0.8):
    """A waveform file's worth of held top plates, the reference path ideal, and the p side's current."""
    count, warm, period = parameters["count"], parameters["warm"], parameters["period"]
    cycles = warm + len(sampler.TONES) * count
    time = numpy.linspace(0, cycles * period, cycles * 200 + 1)
    index = numpy.floor(time / period) - warm
    theta = 2 * math.pi * numpy.mod(index, count) / count
    hd3, hd2 = (10 ** (level / 20) for level in distortion)
    held = amplitude * (numpy.sin(theta) + hd3 * numpy.sin(3 * theta + phases[0])
                        + hd2 * numpy.sin(2 * theta + phases[1]))
    ideal = amplitude * numpy.sin(theta)
    vdd = numpy.full_like(time, 1.8)
    return {"time": time, "vectors": {
        "v(top_p)": 0.9 + held / 2, "v(top_n)": 0.9 - held / 2,
        "v(reference_p)": 0.9 + ideal / 2, "v(reference_n)": 0.9 - ideal / 2,
        "v(in_p)": 0.9 + held / 2 + 1e-3, "v(vdd)": vdd, "i(vprobe_p)": numpy.full_like(time, 1e-6)}}


def test_transfer_reads_the_held_harmonics(parameters):
    found = sampler.transfer(synthetic(parameters), parameters)
    for tone in sampler.TONES:
        measured = found[tone]["measured"]
        assert measured["harmonics"][3]["level_dbc"] == pytest.approx(-70.0, abs=0.1)
        assert measured["harmonics"][2]["level_dbc"] == pytest.approx(-80.0, abs=0.1)
        assert measured["harmonics"][3]["phase"] == pytest.approx(1.0, abs=1e-3)
        assert measured["sfdr_db"] == pytest.approx(70.0, abs=0.1)


def test_a_run_that_ends_before_the_last_read_is_refused(parameters):
    waveforms = synthetic(parameters)
    keep = waveforms["time"] < waveforms["time"][-1] * 0.9
    waveforms["time"] = waveforms["time"][keep]
    waveforms["vectors"] = {name: values[keep] for name, values in waveforms["vectors"].items()}
    with pytest.raises(BenchError, match="ends"):
        sampler.transfer(waveforms, parameters)


def test_on_resistance_is_the_drop_over_the_current(parameters):
    resistance, level = sampler.on_resistance(synthetic(parameters), parameters)
    assert resistance == pytest.approx(1e3, rel=1e-6)
    assert abs(level - 0.9) < 0.1


def test_on_resistance_of_the_wrong_sense_is_refused(parameters):
    waveforms = synthetic(parameters)
    waveforms["vectors"]["i(vprobe_p)"] = -waveforms["vectors"]["i(vprobe_p)"]
    with pytest.raises(BenchError, match="sense"):
        sampler.on_resistance(waveforms, parameters)


def test_a_missing_vector_is_refused(parameters):
    waveforms = synthetic(parameters)
    del waveforms["vectors"]["v(top_n)"]
    with pytest.raises(BenchError, match="top_n"):
        sampler.transfer(waveforms, parameters)


def driven(parameters, droops=(0.10, 0.05)):
    """Inputs that sweep the range and gates that droop linearly with the input, by side."""
    waveforms = synthetic(parameters)
    time = waveforms["time"]
    vectors = waveforms["vectors"]
    for side, droop in zip(sampler.SIDES, droops):
        level = 0.9 + 0.8 * numpy.sin(2 * math.pi * time / time[-1] + (0 if side == "p" else math.pi))
        vectors[f"v(in_{side})"] = level
        vectors[f"v(xboot_{side}.gate)"] = level + 1.8 * (1 - droop * level / 1.7)
    return waveforms


def test_gate_drive_is_the_least_over_both_sides(parameters):
    drive, level, droop = sampler.gate_drive(driven(parameters, (0.10, 0.05)), parameters)
    assert level > 1.6
    assert drive == pytest.approx(1.8 * (1 - 0.10 * level / 1.7), abs=1e-9)
    assert droop == pytest.approx(0.10 * level / 1.7, abs=1e-9)
    _, _, swapped = sampler.gate_drive(driven(parameters, (0.05, 0.10)), parameters)
    assert swapped == pytest.approx(droop, abs=1e-3)


def test_gate_drive_without_a_gate_is_refused(parameters):
    waveforms = driven(parameters)
    del waveforms["vectors"]["v(xboot_n.gate)"]
    with pytest.raises(BenchError, match="xboot_n.gate"):
        sampler.gate_drive(waveforms, parameters)


def test_a_gate_below_its_input_is_refused(parameters):
    waveforms = driven(parameters)
    waveforms["vectors"]["v(xboot_p.gate)"] = waveforms["vectors"]["v(in_p)"] - 0.1
    with pytest.raises(BenchError, match="gate drive"):
        sampler.gate_drive(waveforms, parameters)


def paired(parameters, levels):
    """Inputs held per cycle at the given levels in turn, with 1 kohm of drop over a 1 uA current."""
    waveforms = synthetic(parameters)
    time = waveforms["time"]
    cycle = numpy.floor(time / parameters["period"]).astype(int)
    level = numpy.array(levels)[cycle % len(levels)]
    waveforms["vectors"]["v(top_p)"] = level - 1e-3
    waveforms["vectors"]["v(in_p)"] = level
    waveforms["vectors"]["i(vprobe_p)"] = numpy.where(level < 0.9, 1e-6, 0.5e-6)
    return waveforms


def test_on_resistance_of_a_pair_about_mid_scale_reads_the_lower_in_either_order(parameters):
    for levels in ((0.8924, 0.9076), (0.9076, 0.8924)):
        resistance, level = sampler.on_resistance(paired(parameters, levels), parameters)
        assert level == pytest.approx(0.8924 - 1e-3)
        assert resistance == pytest.approx(1e3, rel=1e-6)


@pytest.mark.parametrize("offset, accepted", [(1e-6, True), (-1e-6, False)])
def test_gate_drive_just_above_and_below_its_input(parameters, offset, accepted):
    waveforms = driven(parameters)
    waveforms["vectors"]["v(xboot_p.gate)"] = waveforms["vectors"]["v(in_p)"] + offset
    if accepted:
        drive, _, _ = sampler.gate_drive(waveforms, parameters)
        assert drive == pytest.approx(offset, abs=1e-12)
    else:
        with pytest.raises(BenchError, match="gate drive"):
            sampler.gate_drive(waveforms, parameters)


@pytest.mark.parametrize("offset, accepted", [(-1e-6, True), (1e-6, False)])
def test_gate_drive_just_below_and_above_twice_the_supply(parameters, offset, accepted):
    waveforms = driven(parameters, (-0.5, -0.5))
    waveforms["vectors"]["v(xboot_p.gate)"] = waveforms["vectors"]["v(in_p)"] + 3.6 + offset
    waveforms["vectors"]["v(xboot_n.gate)"] = waveforms["vectors"]["v(in_n)"] + 3.6 + offset
    if accepted:
        drive, _, droop = sampler.gate_drive(waveforms, parameters)
        assert drive == pytest.approx(3.6 + offset, abs=1e-9) and droop == pytest.approx(-1.0, abs=1e-6)
    else:
        with pytest.raises(BenchError, match="gate drive"):
            sampler.gate_drive(waveforms, parameters)


def test_gate_drive_of_a_run_that_ends_early_is_refused(parameters):
    waveforms = driven(parameters)
    keep = waveforms["time"] < waveforms["time"][-1] * 0.9
    waveforms["time"] = waveforms["time"][keep]
    waveforms["vectors"] = {name: values[keep] for name, values in waveforms["vectors"].items()}
    with pytest.raises(BenchError, match="ends"):
        sampler.gate_drive(waveforms, parameters)


def test_predicted_lines_of_the_corner(record):
    lines = sampler.predicted(record, "tt")
    expected = record["sampler"]["predicted"]["tt"]["hd3_db"]
    assert lines == [f"predicted_hd3_db_{tone} = {expected[tone]:.2f}" for tone in sampler.TONES]


@pytest.mark.parametrize("garble", [
    lambda data: data["sampler"]["predicted"].pop("tt"),
    lambda data: data["sampler"].pop("predicted"),
    lambda data: data["sampler"]["predicted"]["tt"]["hd3_db"].pop("middle"),
    lambda data: data["sampler"]["predicted"]["tt"]["hd3_db"].update(low="loud"),
])
def test_a_record_without_the_corner_prediction_is_refused(record, garble):
    data = copy.deepcopy(record)
    garble(data)
    with pytest.raises(BenchError, match="tt"):
        sampler.predicted(data, "tt")
