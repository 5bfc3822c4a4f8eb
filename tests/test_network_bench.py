import re

import pytest

from bazshapesizer import fit, network
from bazshapesizer.benches import network as bench


@pytest.fixture
def exact_record(record):
    # the record that tests/cases/ideal_network.spice is drawn for
    return dict(record, b=16, c=96, unit=dict(record["unit"], c_ff=34.4))


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=1.8\n")
    return path


def test_ideal_network_gives_the_exact_answer(root, exact_record, header, tmp_path):
    netlist = root / "tests" / "cases" / "ideal_network.spice"
    measured = bench.run(exact_record, str(header), str(netlist), 1.8, tmp_path)
    exact = network.predict(6, 16, 96, top=5 / 34.4, plate_a=30 / 34.4, plate_b=8 / 34.4, g=25 / 34.4)
    for case in ("full_scale", "mid_supply"):
        for side in "pn":
            result = measured[case][side]
            assert result["zero"] == pytest.approx(exact["zero"], abs=1e-5)
            assert result["attenuation"] == pytest.approx(exact["attenuation"], rel=1e-4)


def test_relative_paths_are_read_from_where_they_were_given(root, exact_record, header, tmp_path, monkeypatch):
    (tmp_path / "run").mkdir()
    netlist = tmp_path / "ideal_network.spice"
    netlist.write_text((root / "tests" / "cases" / "ideal_network.spice").read_text())
    monkeypatch.chdir(tmp_path)
    measured = bench.run(exact_record, header.name, netlist.name, 1.8, "run", cases=("mid_supply",))
    assert set(measured["mid_supply"]) == {"p", "n"}


def test_deck_drives_the_core_in_the_port_order_of_the_signoff_configuration(root, record):
    configuration = (root / "signoff" / "nssar.toml").read_text()
    ports = re.search(r'name = "nssar_core"\n(?:.*\n)*?ports = "([^"]+)"', configuration).group(1)
    text, _ = bench.deck(bench.TEMPLATE.read_text(), record, "header", "netlist", 1.8, "full_scale")
    driven = next(line for line in text.splitlines() if line.startswith("xdut "))
    assert driven.split()[1:] == [*ports.split(), "nssar_core"]


def test_missing_template_fails(record, header, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "TEMPLATE", tmp_path / "network.spice")
    with pytest.raises(bench.BenchError, match="no deck template"):
        bench.run(record, str(header), str(header), 1.8, tmp_path, cases=("mid_supply",))


def test_missing_cell_fails(record, header, tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cell here\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run(record, str(header), str(netlist), 1.8, tmp_path, cases=("mid_supply",))


def test_missing_ngspice_fails(record, header, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="not on the path"):
        bench.run(record, str(header), str(header), 1.8, tmp_path, cases=("mid_supply",))


def test_log_without_figures_fails(record):
    cycles = bench.stimulus(record, 1.8, "full_scale")
    with pytest.raises(bench.BenchError, match="no value"):
        bench.measure("Circuit: network bench\nNote: no measure ran\n", cycles)


def test_garbled_figure_fails(record):
    cycles = bench.stimulus(record, 1.8, "full_scale")
    lines = [f"{column}_{side}_{index} = 1.0" for column in ("x", "residue", "after") for side in "pn"
             for index in range(len(cycles))]
    lines[5] = lines[5].replace("1.0", "1.0.3")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.measure("\n".join(lines), cycles)


def test_flat_figures_fail_the_fit(record):
    cycles = bench.stimulus(record, 1.8, "full_scale")
    lines = [f"{column}_{side}_{index} = 1.0" for column in ("x", "residue", "after") for side in "pn"
             for index in range(len(cycles))]
    with pytest.raises(fit.FitError):
        bench.measure("\n".join(lines), cycles)


def test_unknown_case_fails(record):
    with pytest.raises(bench.BenchError, match="no case"):
        bench.stimulus(record, 1.8, "quarter_scale")


def test_stimulus_spreads_the_residue_and_keeps_the_top_above_ground(record):
    for case in ("full_scale", "mid_supply"):
        cycles = bench.stimulus(record, 1.62, case)
        codes = [cycle[side]["code"] for cycle in cycles for side in "pn"]
        assert len(set(codes)) > 4
        assert all(0 <= code <= 63 for code in codes)


def test_mid_supply_case_puts_the_top_near_half_the_supply(record):
    gains = network.coefficients(6, record["b"], record["c"], **network.in_units(record))
    residue = 0.0
    for cycle in bench.stimulus(record, 1.62, "mid_supply"):
        x = cycle["p"]["x"]
        top = gains["top_input_gain"] * x + gains["top_residue_gain"] * residue
        assert abs(top - 0.81) < 0.06
        g = gains["input_gain"] * x + gains["residue_gain"] * residue
        residue = g + cycle["p"]["code"] * gains["g_step"] * 1.62


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_cycle_just_long_enough_to_convert(record):
    bench.timing(dict(record, timing_ns={"period": 141, "sample": 60, "redistribute": 20}))
    with pytest.raises(bench.BenchError, match="no time"):
        bench.timing(dict(record, timing_ns={"period": 140, "sample": 60, "redistribute": 20}))


@pytest.mark.parametrize("vdd, message", [("1.8", "cells.spice"), ("1.8V", "network bench failed")])
def test_missing_netlist_or_garbled_supply_fails(monkeypatch, tmp_path, capsys, vdd, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert bench.main() == 1
    assert message in capsys.readouterr().err


def _level_after(sources, name, time_ns):
    line = next(line for line in sources.splitlines() if line.startswith(f"v{name} "))
    words = line[line.index("pwl(") + 4:-1].split()
    points = [(float(words[index][:-1]), float(words[index + 1])) for index in range(0, len(words), 2)]
    return [value for time, value in points if time <= time_ns][-1]


def test_code_grounds_the_bottom_plates_of_its_own_bits(record):
    record = dict(record, bits=4)
    cycles = [{"p": {"x": 0.9, "code": 5}, "n": {"x": 0.9, "code": 10}}]
    sources = bench.sources(record, 1.8, cycles)
    converting = bench.timing(record)["convert"] + 1
    for side, grounded in (("p", {0, 2}), ("n", {1, 3})):
        for position in range(4):
            expected = 0.0 if position in grounded else 1.8
            assert _level_after(sources, f"bit{position}_{side}", converting) == expected
