import math

import numpy
import pytest

from bazshapesizer import stress
from bazshapesizer.benches import ngspice

SUPPLY = 1.98
FORWARD = 0.3
TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]


def wrdata(path, vectors, time=TIME):
    """A wrdata file as ngspice writes it after set wr_singlescale and set wr_vecnames."""
    names = ["time", *vectors]
    lines = ["".join(f" {name:<15}" for name in names)]
    for row, moment in enumerate(time):
        lines.append("".join(f" {value:.8e} " for value in [moment, *(values[row] for values in vectors.values())]))
    path.write_text("\n".join(lines) + "\n")
    return path


def waveforms(tmp_path, vectors):
    return stress.load(wrdata(tmp_path / "stress.txt", vectors))


def nfet(name="m1", drain="v(d)", gate="v(g)", source="0", bulk="0"):
    return {"name": name, "kind": "nfet", "drain": drain, "gate": gate, "source": source, "bulk": bulk}


def pfet(name="m2", drain="v(d)", gate="v(g)", source="v(s)", bulk="v(w)", **substrate):
    return {"name": name, "kind": "pfet", "drain": drain, "gate": gate, "source": source, "bulk": bulk, **substrate}


# load

def test_file_loads_with_its_names_and_values(root):
    found = stress.load(root / "tests" / "cases" / "wrdata" / "three_rows.txt")
    assert list(found["time"]) == [0.0, 1e-9, 2e-9]
    assert list(found["vectors"]) == ["v(d)", "v(g)"]
    assert list(found["vectors"]["v(d)"]) == [0.0, 0.9, 1.8]
    assert list(found["vectors"]["v(g)"]) == [1.8, 1.8, 0.0]


@pytest.mark.parametrize("name, error", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "is empty"),
    ("blank.txt", "is empty"),
    ("no_header.txt", "no header"),
    ("not_time.txt", "not time"),
    ("repeated_name.txt", "names v\\(d\\) more than once"),
    ("scale_only.txt", "no vector besides time"),
    ("short_row.txt", "line 3 holds 2 values, not 3"),
    ("long_row.txt", "line 3 holds 4 values, not 3"),
    ("not_a_number.txt", "line 3 holds 'abc', not a number"),
    ("nan.txt", "line 3 holds 'nan', which is not finite"),
    ("infinite.txt", "line 3 holds '-inf', which is not finite"),
    ("one_row.txt", "1 rows of data, fewer than two"),
    ("header_only.txt", "0 rows of data, fewer than two"),
    ("time_repeats.txt", "does not increase at .* line 4"),
    ("time_falls.txt", "does not increase at .* line 4"),
])
def test_garbled_file_is_refused(root, name, error):
    with pytest.raises(stress.StressError, match=error):
        stress.load(root / "tests" / "cases" / "wrdata" / name)


def test_file_that_is_not_text_is_refused(tmp_path):
    (tmp_path / "binary.txt").write_bytes(b"\xff\xfe\x00time\x80\x81")
    with pytest.raises(stress.StressError, match="is not text"):
        stress.load(tmp_path / "binary.txt")


def test_folder_is_refused(tmp_path):
    with pytest.raises(stress.StressError, match="cannot read"):
        stress.load(tmp_path)


RC = """rc driven by a pulse
v1 in 0 pulse(0 1 1n 1n 1n 100n 200n)
r1 in out 1k
c1 out 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 30n 0 0.1n
wrdata rc.txt v(in) v(out)
.endc
.end
"""


def test_ngspice_file_loads_with_its_names_and_values(tmp_path):
    (tmp_path / "rc.spice").write_text(RC)
    ngspice.simulate(tmp_path / "rc.spice", minutes=5)
    found = stress.load(tmp_path / "rc.txt")
    assert list(found["vectors"]) == ["v(in)", "v(out)"]
    time = found["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(30e-9, rel=1e-9)
    assert len(time) > 300

    # the pulse rises from 1 ns to 2 ns into 1 kohm and 10 pF
    tau, rise = 1e-8, 1e-9

    def ramp(start):
        elapsed = numpy.clip(time - start, 0.0, None)
        return (elapsed - tau * (1 - numpy.exp(-elapsed / tau))) / rise

    assert found["vectors"]["v(in)"] == pytest.approx(numpy.clip((time - 1e-9) / rise, 0.0, 1.0), abs=1e-6)
    assert found["vectors"]["v(out)"] == pytest.approx(ramp(1e-9) - ramp(2e-9), abs=1e-4)
    assert found["vectors"]["v(out)"][-1] == pytest.approx(1 - tau / rise * math.exp(-28e-9 / tau)
                                                           * (1 - math.exp(-rise / tau)), abs=1e-4)


# pairs

@pytest.mark.parametrize("peak, past", [(1.9801, True), (1.9799, False)])
def test_drain_source_just_past_and_below_the_supply(tmp_path, peak, past):
    rows = stress.stress(waveforms(tmp_path, {"v(d)": [0.0, 0.5, peak, 1.2, 0.0], "v(g)": [0.9] * 5}), [nfet()])
    found = rows[0]["pairs"]["drain-source"]
    assert found == {"volts": pytest.approx(peak, abs=1e-6), "time": 2e-9}
    assert (found["volts"] > SUPPLY) is past
    assert stress.worst(rows)["pair"] == {"device": "m1", "pair": "drain-source",
                                          "volts": pytest.approx(peak, abs=1e-6), "time": 2e-9}


def test_pair_voltage_is_taken_in_either_sense(tmp_path):
    rows = stress.stress(waveforms(tmp_path, {"v(d)": [0.0, 0.0, 0.0, 0.0, 0.0], "v(g)": [0.0, 0.0, 0.0, -1.7, 0.0]}),
                         [nfet()])
    assert rows[0]["pairs"]["gate-drain"] == {"volts": pytest.approx(1.7), "time": 3e-9}
    assert rows[0]["pairs"]["gate-source"] == {"volts": pytest.approx(1.7), "time": 3e-9}


@pytest.mark.parametrize("gate, drain, pair, time", [
    ([0.5, 1.5, 0.5, 0.5, 0.5], [0.3, 0.3, 0.3, 1.7, 0.3], "drain-source", 3e-9),
    ([0.5, 1.7, 0.5, 0.5, 0.5], [0.3, 0.3, 0.3, 1.5, 0.3], "gate-source", 1e-9),
])
def test_worst_pair_of_one_device_in_either_order(tmp_path, gate, drain, pair, time):
    rows = stress.stress(waveforms(tmp_path, {"v(d)": drain, "v(g)": gate}), [nfet()])
    assert rows[0]["pairs"]["gate-source"] == {"volts": pytest.approx(max(gate)), "time": 1e-9}
    assert rows[0]["pairs"]["drain-source"] == {"volts": pytest.approx(max(drain)), "time": 3e-9}
    assert stress.worst(rows)["pair"] == {"device": "m1", "pair": pair, "volts": pytest.approx(1.7), "time": time}


@pytest.mark.parametrize("first, second, device, time", [(1.9, 1.8, "m1", 1e-9), (1.8, 1.9, "m3", 3e-9)])
def test_worst_pair_of_two_devices_in_either_order(tmp_path, first, second, device, time):
    found = waveforms(tmp_path, {"v(d1)": [0.0, first, 0.0, 0.0, 0.0], "v(d3)": [0.0, 0.0, 0.0, second, 0.0],
                                 "v(g)": [0.5] * 5})
    rows = stress.stress(found, [nfet("m1", drain="v(d1)"), nfet("m3", drain="v(d3)")])
    assert [row["device"] for row in rows] == ["m1", "m3"]
    assert stress.worst(rows)["pair"] == {"device": device, "pair": "drain-source", "volts": pytest.approx(1.9),
                                          "time": time}


# junctions

@pytest.mark.parametrize("bulk, past", [(0.3001, True), (0.2999, False)])
def test_nfet_junction_just_past_and_below_the_limit(tmp_path, bulk, past):
    found = waveforms(tmp_path, {"v(d)": [0.5] * 5, "v(g)": [0.0] * 5, "v(b)": [0.0, 0.0, bulk, 0.0, 0.0]})
    rows = stress.stress(found, [nfet(bulk="v(b)")])
    assert set(rows[0]["junctions"]) == {"bulk-drain", "bulk-source"}
    assert rows[0]["junctions"]["bulk-source"] == {"volts": pytest.approx(bulk, abs=1e-6), "time": 2e-9}
    assert rows[0]["junctions"]["bulk-drain"]["volts"] == pytest.approx(bulk - 0.5)
    junction = stress.worst(rows)["junction"]
    assert (junction["device"], junction["junction"], junction["time"]) == ("m1", "bulk-source", 2e-9)
    assert (junction["volts"] > FORWARD) is past


def test_pfet_drain_junction_has_the_pfet_sense(tmp_path):
    found = waveforms(tmp_path, {"v(d)": [1.98, 2.1, 2.2801, 2.0, 1.98], "v(g)": [0.0] * 5, "v(s)": [1.98] * 5,
                                 "v(w)": [1.98] * 5})
    pfet_rows = stress.stress(found, [pfet()])
    assert set(pfet_rows[0]["junctions"]) == {"drain-bulk", "source-bulk"}
    assert pfet_rows[0]["junctions"]["drain-bulk"] == {"volts": pytest.approx(0.3001, abs=1e-6), "time": 2e-9}
    assert stress.worst(pfet_rows)["junction"]["volts"] > FORWARD

    # the same nodes read as an nfet's are reverse biased, or at zero
    nfet_rows = stress.stress(found, [nfet(source="v(s)", bulk="v(w)")])
    assert nfet_rows[0]["junctions"]["bulk-drain"]["volts"] == pytest.approx(0.0, abs=1e-9)
    assert stress.worst(nfet_rows)["junction"]["volts"] < FORWARD


@pytest.mark.parametrize("well, past", [(-0.3001, True), (-0.2999, False)])
def test_substrate_junction_of_a_pfet_well(tmp_path, well, past):
    found = waveforms(tmp_path, {"v(g)": [0.0] * 5, "v(w)": [0.0, well, 0.0, 0.0, 0.0]})
    rows = stress.stress(found, [pfet(drain="v(w)", source="v(w)", substrate="0")])
    assert set(rows[0]["junctions"]) == {"drain-bulk", "source-bulk", "substrate-well"}
    assert rows[0]["junctions"]["substrate-well"] == {"volts": pytest.approx(-well, abs=1e-6), "time": 1e-9}
    junction = stress.worst(rows)["junction"]
    assert junction["junction"] == "substrate-well"
    assert (junction["volts"] > FORWARD) is past


@pytest.mark.parametrize("nfet_bulk, pfet_drain, device, junction, time", [
    (0.31, 2.27, "m1", "bulk-source", 1e-9),
    (0.29, 2.29, "m2", "drain-bulk", 3e-9),
])
def test_worst_junction_of_two_devices_in_either_order(tmp_path, nfet_bulk, pfet_drain, device, junction, time):
    found = waveforms(tmp_path, {"v(b)": [0.0, nfet_bulk, 0.0, 0.0, 0.0], "v(d)": [0.5] * 5, "v(g)": [0.0] * 5,
                                 "v(pd)": [1.98, 1.98, 1.98, pfet_drain, 1.98], "v(w)": [1.98] * 5})
    rows = stress.stress(found, [nfet(bulk="v(b)"), pfet(drain="v(pd)", source="v(w)")])
    assert stress.worst(rows)["junction"] == {"device": device, "junction": junction, "volts": pytest.approx(0.31),
                                              "time": time}


def test_junction_reverse_biased_throughout_reads_negative(tmp_path):
    rows = stress.stress(waveforms(tmp_path, {"v(d)": [1.0, 1.5, 1.2, 1.1, 1.0], "v(g)": [0.0] * 5}),
                         [nfet(source="v(d)")])
    assert rows[0]["junctions"]["bulk-drain"] == {"volts": pytest.approx(-1.0), "time": 0.0}


# refusals

def test_missing_node_is_refused(tmp_path):
    found = waveforms(tmp_path, {"v(d)": [0.0] * 5, "v(g)": [0.0] * 5})
    with pytest.raises(stress.StressError, match=r"holds no v\(b\), the bulk of m1"):
        stress.stress(found, [nfet(bulk="v(b)")])
    with pytest.raises(stress.StressError, match="holds no time, the source of m1"):
        stress.stress(found, [nfet(source="time")])
    with pytest.raises(stress.StressError, match=r"holds no v\(sub\), the substrate of m2"):
        stress.stress(found, [pfet(drain="v(d)", source="0", bulk="0", substrate="v(sub)")])


@pytest.mark.parametrize("devices, error", [
    ([], "list of devices is empty"),
    (nfet(), "not a list"),
    ("m1", "not a list"),
    ([("m1", "nfet")], "not a mapping"),
    ([{**nfet(), "name": ""}], "has no name"),
    ([nfet(), nfet()], "two devices are named m1"),
    ([{**nfet(), "kind": "nmos"}], "not nfet or pfet"),
    ([{key: value for key, value in nfet().items() if key != "gate"}], "m1 has no gate node"),
    ([{**nfet(), "substrate": "0"}], "the nfet m1 has no terminal substrate"),
    ([{**pfet(), "substrat": "0"}], "the pfet m2 has no terminal substrat"),
    ([{**nfet(), "drain": 3}], "3 for its drain node"),
    ([pfet(substrate="")], "'' for its substrate node"),
])
def test_garbled_devices_are_refused(tmp_path, devices, error):
    found = waveforms(tmp_path, {"v(d)": [0.0] * 5, "v(g)": [0.0] * 5, "v(s)": [0.0] * 5, "v(w)": [0.0] * 5})
    with pytest.raises(stress.StressError, match=error):
        stress.stress(found, devices)


def test_worst_of_no_rows_is_refused():
    with pytest.raises(stress.StressError, match="no devices"):
        stress.worst([])
