import math
import shutil
import subprocess

import numpy
import pytest

from bazshapesizer import record as records
from bazshapesizer.benches import comparator as bench
from bazshapesizer.benches.ngspice import BenchError

CELL = """* netlist
.subckt nssar_comp g_p g_n clk out_p out_n
+ ready vdd vss
XIN_P1 x_p g_p tail vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=4
XLP_P o_p o_n x_p vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XLP_N o_n o_p x_n vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
.ends
"""


def test_source_amplitude_by_hand():
    # 2 A^2 step = density: 2e-16 V^2/Hz held for 100 ps gives 1 mV rms
    assert bench.source_amplitude(2e-16, 1e-10) == pytest.approx(1e-3, rel=1e-12)


@pytest.mark.parametrize("density, step", [(0.0, 1e-10), (1e-16, 0.0), (-1e-16, 1e-10)])
def test_source_amplitude_refuses_nothing_to_draw(density, step):
    with pytest.raises(BenchError):
        bench.source_amplitude(density, step)


def test_header_seed_takes_the_first():
    assert bench.header_seed("* tt\n.option seed=3 \n.option seed=9\n") == 3
    assert bench.header_seed(".options reltol=1e-4 seed=12\n") == 12


def test_header_without_seed_fails():
    with pytest.raises(BenchError, match="no seed"):
        bench.header_seed("* tt\n.temp 27\n")


def test_open_netlist_brings_out_the_inner_nets():
    opened = bench.open_netlist(CELL)
    first = opened.splitlines()[0]
    assert first == ".subckt nssar_comp_open g_p g_n clk out_p out_n ready vdd vss x_p x_n o_p o_n"
    assert opened.rstrip().endswith(".ends nssar_comp_open")
    assert "XLP_N o_n o_p x_n vdd" in opened


@pytest.mark.parametrize("text, message", [
    (CELL.replace("nssar_comp", "other"), "no subcircuit"),
    (CELL.replace(".ends", ""), "no .ends"),
    (CELL.replace("XLP_N o_n o_p x_n", "XLP_N o_n o_p y_n"), "no net x_n"),
    (CELL.replace("+ ready vdd vss", "+ ready vdd vss x_p"), "already a port"),
])
def test_open_netlist_refuses(text, message):
    with pytest.raises(BenchError, match=message):
        bench.open_netlist(text)


def test_fill_refuses_an_empty_field():
    assert bench.fill("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(BenchError, match="nothing fills"):
        bench.fill("a @X@ @Y@", {"X": 1})


def test_expected_variance_of_an_rc_by_hand():
    # a white density S through a first-order low pass of corner fc gives S pi fc / 2
    frequency = numpy.logspace(0, 13, 20001)
    corner = 1e8
    gain = 1.0 / numpy.sqrt(1 + (frequency / corner) ** 2)
    variance = bench.expected_variance(frequency, gain ** 2, 1e-16, 1e-13)
    assert variance == pytest.approx(1e-16 * math.pi * corner / 2, rel=2e-3)


def test_sampled_variance_reads_a_uniform_grid():
    time = numpy.arange(0, 1e-6, 1e-10)
    value = numpy.where(numpy.arange(time.size) % 2 == 0, 1.0, -1.0)
    assert bench.sampled_variance(time, value, 1e-10, 1e-8) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(BenchError, match="too few"):
        bench.sampled_variance(time[:50], value[:50], 1e-10, 1e-8)


def test_columns_read_wrdata(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n 2 5 2 6\n")
    scale, (first, second) = bench.columns(path, 2)
    assert list(scale) == [0, 1, 2] and list(first) == [1, 3, 5] and list(second) == [2, 4, 6]


@pytest.mark.parametrize("text, message", [
    (" 0 1 0 2\n 1 3 1 4\n", "columns"),
    (" 0 1\n", "columns"),
    (" 0 1\n 1 x\n", "not numbers"),
    (" 0 nan\n 1 2\n", "not finite"),
])
def test_columns_refuse_garbled_data(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        bench.columns(path, 1)


def test_columns_refuse_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no data"):
        bench.columns(tmp_path / "none.txt", 1)


def waveforms(outcomes, period=14.0, evaluate=12.0, delay=2.0, vdd=1.8, late=()):
    """Outputs that rise 1 ns after each clock edge on the side of each outcome."""
    time = numpy.arange(0, (len(outcomes) * period + delay + 1) * 1e-9, 5e-11)
    out_p = numpy.zeros(time.size)
    out_n = numpy.zeros(time.size)
    for index, outcome in enumerate(outcomes):
        start = (delay + index * period + (evaluate + 1 if index in late else 1.0)) * 1e-9
        stop = (delay + index * period + evaluate) * 1e-9
        window = (time >= start) & (time < stop)
        (out_p if outcome else out_n)[window] = vdd
    return time, out_p, out_n, numpy.maximum(out_p, out_n)


def test_decisions_follow_the_outputs():
    outcomes = [1, 0, 0, 1, 1]
    time, out_p, out_n, ready = waveforms(outcomes)
    decisions, undecided = bench.read_decisions(time, out_p, out_n, ready, 5, 14.0, 12.0, 2.0, 1.8)
    assert list(decisions) == outcomes and undecided == 0


@pytest.mark.parametrize("undecided, count, fails", [(1, 144, False), (2, 144, True), (0, 144, False),
                                                     (1, 100, False), (2, 100, True)])
def test_undecided_decisions_fail_past_one_percent(undecided, count, fails):
    if fails:
        with pytest.raises(BenchError, match=f"{undecided} of {count} decisions at 0.1 V"):
            bench.check_undecided(undecided, count, 0.1, 9.0)
    else:
        bench.check_undecided(undecided, count, 0.1, 9.0)


def test_late_decision_is_undecided():
    time, out_p, out_n, ready = waveforms([1, 0, 1], late=(1,))
    decisions, undecided = bench.read_decisions(time, out_p, out_n, ready, 3, 14.0, 12.0, 2.0, 1.8)
    assert undecided == 1 and list(decisions) == [1, 0, 1]


def test_decisions_past_the_end_fail():
    time, out_p, out_n, ready = waveforms([1, 0])
    with pytest.raises(BenchError, match="ends at"):
        bench.read_decisions(time, out_p, out_n, ready, 3, 14.0, 12.0, 2.0, 1.8)


def test_load_on_g_is_in_farads(record):
    assert bench.load_on_g(record) == pytest.approx(records.load_on_g_ff(record) * 1e-15, rel=1e-12)


def test_input_levels_cycle_through_the_set():
    levels = bench.input_levels(1e-4, 2)
    assert levels == pytest.approx([1e-4 * level for level in bench.LEVEL_SIGMAS] * 2)


def test_input_sources_hold_each_level_for_a_period():
    text = bench.input_sources([1e-3, -1e-3], 0.1, 14.0, 0.1)
    assert "vinput_p input_p 0 pwl(" in text and "vinput_n input_n 0 pwl(" in text
    assert "0.03700n 0.100500000 13.93700n 0.100500000 14.13700n 0.099500000" in text


def kickback_found(cycles, flip=False):
    found = {}
    for cycle in cycles:
        name = cycle["sign"]
        sign = 1.0 if name in ("first", "p") else -1.0
        found[f"before_{name}"] = str(sign * 1e-3)
        found[f"s4_{name}"] = str(sign * (1e-3 - 5e-6))
        for delay in bench.AFTER_RESET_NS:
            found[f"after_{name}_{int(delay * 1000)}ps"] = str(sign * (1e-3 - 6e-6))
        found[f"out_{name}"] = str(-sign * 1.8 if flip else sign * 1.8)
        found[f"decision_{name}"] = "3.4e-09"
        found[f"charge_{name}"] = "-2e-13"
    return found


def test_kickback_reads_both_signs():
    cycles = bench.kickback_plan(1.8, 2.0)
    result = bench.kickback(kickback_found(cycles), cycles, 1.8)
    assert result["p"]["kickback_uv"] == pytest.approx(-5.0)
    assert result["n"]["kickback_uv"] == pytest.approx(5.0)
    assert result["p"]["decision_ns"] == pytest.approx(3.4)
    assert result["n"]["energy_fj"] == pytest.approx(360.0)


@pytest.mark.parametrize("first, second", [("p", "n"), ("n", "p")])
def test_worst_takes_the_larger_of_either_sign(first, second):
    steps = {first: {"kickback_uv": -9.0, "decision_ns": 3.1, "energy_fj": 500.0},
             second: {"kickback_uv": 4.0, "decision_ns": 3.6, "energy_fj": 520.0}}
    assert bench.worst(steps) == {"kickback_uv": 9.0, "decision_ns": 3.6, "energy_fj": 520.0}


def test_kickback_refuses_a_wrong_decision():
    cycles = bench.kickback_plan(1.8, 2.0)
    with pytest.raises(BenchError, match="decision on an input"):
        bench.kickback(kickback_found(cycles, flip=True), cycles, 1.8)


def test_kickback_refuses_a_missing_value():
    cycles = bench.kickback_plan(1.8, 2.0)
    found = kickback_found(cycles)
    del found["s4_n"]
    with pytest.raises(BenchError, match="no value for s4_n"):
        bench.kickback(found, cycles, 1.8)


def test_kickback_plan_opens_s4_after_the_reset():
    for cycle in bench.kickback_plan(1.8, 2.0):
        assert cycle["s4"] == pytest.approx(cycle["fall"] + 2.0)
        assert cycle["open"] < cycle["before"] < cycle["rise"] < cycle["fall"] < cycle["s4"] < cycle["next"]


def test_prediction_must_name_the_corner(record):
    assert bench.predicted(record, "tt") == record["comparator"]["predicted"]["tt"]["noise_uv"]
    with pytest.raises(BenchError, match="nokit_corner"):
        bench.predicted(record, "nokit_corner")


def test_main_without_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "is not set" in capsys.readouterr().err


RC = """* held noise source into an rc
vnoise a 0 dc 0 trrandom(2 {step} 0 {amplitude} 0)
r1 a b {ohm}
c1 b 0 {farad}
.option seed=1
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata rc.txt v(b)
.endc
.end
"""


@pytest.mark.parametrize("scale, agrees", [(1.0, True), (1.1, True), (1.2, False), (2.0, False),
                                           (math.sqrt(2.0), False)])
def test_static_case_catches_a_factor_of_two(tmp_path, scale, agrees):
    """A held source sized from a density through an RC against the same density through its gain.

    A source twice too large, or one sized without the factor 2 of the one-sided density, must
    miss the static case's limit, and so must one 20 % too large, while one 10 % too large
    stays inside it.
    """
    assert shutil.which("ngspice"), "ngspice is not on the path, so the static case cannot be checked"
    density, step, ohm, farad = 1e-16, 1e-10, 1e3, 1e-12
    amplitude = scale * bench.source_amplitude(density, step)
    (tmp_path / "rc.spice").write_text(RC.format(step=step, amplitude=amplitude, ohm=ohm, farad=farad,
                                                 stop=4e-6))
    subprocess.run(["ngspice", "-b", "rc.spice"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    time, (value,) = bench.columns(tmp_path / "rc.txt", 1)
    measured = bench.sampled_variance(time, value, step, 2e-8)
    frequency = numpy.logspace(3, 12, 9001)
    gain = 1.0 / numpy.sqrt(1 + (2 * math.pi * frequency * ohm * farad) ** 2)
    expected = bench.expected_variance(frequency, gain ** 2, density, step)
    error = 100.0 * abs(math.sqrt(measured / expected) - 1.0)
    assert (error <= bench.STATIC_LIMIT_PCT) == agrees, error


def test_decisions_per_second_by_hand(record):
    # six decisions in every 250 ns
    assert bench.decisions_per_second(record) == pytest.approx(24e6)


def test_node_names_ports_rails_and_inner_nets():
    ports = ["g_p", "g_n", "clk", "out_p", "out_n", "ready", "vdd", "vss"]
    assert bench.node("g_p", ports, "xdut", "1") == "g_p1"
    assert bench.node("vdd", ports, "xdut", "1") == "vdd"
    assert bench.node("clk", ports, "xdut", "1") == "clk"
    assert bench.node("tail", ports, "xdut", "1") == "xdut1.tail"
    assert bench.node("x_p", ports + ["x_p"]) == "x_p"


def test_bias_instants_are_dense_from_the_reset_to_the_decision():
    times = bench.bias_instants(7.5, 3.0)
    assert times[0] == 0.0 and times[-1] < 7.5
    assert numpy.all(numpy.diff(times) > 0)
    # the reset's last 0.3 ns before the edge, and the cycle until 0.3 ns past the decision
    assert numpy.all(numpy.diff(times[times <= 3.3]) <= bench.DENSE_NS + 1e-9)
    assert numpy.sum(times > 7.2) >= 5
    assert numpy.max(numpy.diff(times[(times > 3.3) & (times < 7.2)])) == pytest.approx(bench.SPARSE_NS)


def test_bias_instants_keep_a_late_decision_inside_the_period():
    times = bench.bias_instants(5.0, 6.0)
    assert times[-1] < 5.0 and numpy.all(numpy.diff(times) <= bench.DENSE_NS + 1e-9)


@pytest.mark.parametrize("decision, evaluate", [(3.01, 5.0), (2.99, 4.5), (1.0, 3.0), (9.4, 14.0)])
def test_evaluate_time_rounds_up_within_its_bounds(decision, evaluate):
    assert bench.evaluate_time(decision) == evaluate


@pytest.mark.parametrize("first, second", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_noisiest_takes_the_larger_in_either_order(first, second):
    readings = [{"sigma": first, "common": 0.0}, {"sigma": second, "common": 0.1}]
    assert bench.noisiest(readings)["sigma"] == 2e-4


def test_envelope_netlist_repeats_each_cycle():
    _, body, devices = bench.devicenoise.transistors(CELL, "nssar_comp")
    text = bench.envelope_netlist(["g_p", "g_n"], body, devices, numpy.array([0.0, 1.0]),
                                  numpy.array([[1e-6, 2e-6]] * len(devices)), 4.0)
    lines = text.splitlines()
    assert lines[0] == ".subckt nssar_comp_noisy g_p g_n" and lines[-1] == ".ends nssar_comp_noisy"
    noise = [line for line in lines if line.startswith("bnoise1 ")]
    assert noise[0].startswith("bnoise1 o_p x_p i=v(random1)*pwl((time-1.537n)-5.5n*floor((time-1.537n)/5.5n)")
    # the last point closes the period on the first value
    assert noise[0].endswith("5.5000n, 1.000000e-06)")
    assert sum(line.startswith("vrandom") and "trrandom(2 0.2n 0 1 0)" in line for line in lines) == len(devices)
    backwards = bench.envelope_netlist(["g_p", "g_n"], body, devices, numpy.array([0.0, 1.0]),
                                       numpy.array([[1e-6, 2e-6]] * len(devices)), 4.0, [2, 1, 0])
    sources = [line.split()[0] for line in backwards.splitlines() if line.startswith("vrandom")]
    assert sources == ["vrandom2", "vrandom1", "vrandom0"]


def test_static_gains_need_every_device():
    _, _, devices = bench.devicenoise.transistors(CELL, "nssar_comp")
    frequency = numpy.array([1e8, 1e9])
    noise = {"frequency": frequency,
             "contributions": {"frequency": frequency,
                               "onoise.m.xdut.xin_p1.msky130_fd_pr__pfet_01v8": numpy.array([2e-8, 2e-8])}}
    density = numpy.full((len(devices), 2), 1e-24)
    with pytest.raises(BenchError, match="no contribution of XLP_P"):
        bench.static_gains(noise, devices, frequency, density)
    gains = bench.static_gains(noise, devices[:1], frequency, density[:1])
    assert gains[0] == pytest.approx([4e8, 4e8])


def test_input_levels_surround_the_trip_point():
    levels = bench.input_levels(2e-4)
    assert len(levels) == len(bench.LEVEL_SIGMAS) * bench.REPEATS
    assert sum(level > 0 for level in levels) == sum(level < 0 for level in levels)
    assert max(levels) == pytest.approx(3e-4) and min(abs(level) for level in levels) == pytest.approx(1e-4)
    with pytest.raises(BenchError, match="no input levels"):
        bench.input_levels(0.0)
