import importlib.util

import pytest
from click.testing import CliRunner

from bazshapesizer import spec as specs

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


@pytest.fixture(scope="module")
def generator(request):
    path = request.config.rootpath / "design" / "device_tables.py"
    spec = importlib.util.spec_from_file_location("device_tables", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_corners_are_those_of_the_specification(generator, root, tmp_path):
    (tmp_path / "sky130A").mkdir()
    spec = specs.load(root / "specs" / "audio_band_4ms.yaml", tmp_path)
    assert generator.corners(spec) == {"tt": ("tt", 27.0), "ss_cold": ("ss", -40.0), "ss_hot": ("ss", 125.0),
                                       "ff_cold": ("ff", -40.0), "ff_hot": ("ff", 125.0)}
    assert generator.supplies(spec) == (1.62, 1.8, 1.98)


@pytest.mark.parametrize("width, text", [(0.42, "nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"),
                                         (8.0, "nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58")])
def test_geometry_as_xschem_writes_it(generator, width, text):
    assert generator.geometry(width) == text


@pytest.mark.parametrize("device, gate, bulk, drain, length", [
    (NFET, "dc vgate 0.6 2 0.1 vbulk 0 -2 -0.2", "dc vdrain 0 2 0.2", "dc vdrain 1.62 1.98 0.18", "l=0.15"),
    (PFET, "dc vgate -0.6 -2 -0.1 vbulk 0 2 0.2", "dc vdrain 0 -2 -0.2", "dc vdrain -1.62 -1.98 -0.18", "l=0.35"),
])
def test_deck_sweeps_each_type_with_its_signs(generator, device, gate, bulk, drain, length):
    text = generator.deck(device, "ss_cold", "ss", -40.0, "/kit/sky130.lib.spice", 1.8, (1.62, 1.8, 1.98))
    lines = text.splitlines()
    assert lines[0] == f"* device tables of {device} at ss_cold"
    assert lines[1:4] == [".lib /kit/sky130.lib.spice ss", ".temp -40", ".option gmin=1e-24"]
    assert "set num_threads=1" in lines
    for sweep in (gate, bulk, drain):
        assert sweep in lines
    assert f"xplus1 plus1 gate 0 bulk {device} {length} w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" in lines
    assert text.count("alter vgate") == 6 and f"alter vgate6 dc={'-' if device == PFET else ''}1.8" in lines


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_methods_agree_within_the_limit(generator, ratio, passes):
    if passes:
        assert generator.agree(ratio * 2.0, 2.0, "x") == pytest.approx(100 * (ratio - 1))
        assert generator.agree(2.0, 2.0 / ratio, "x") == pytest.approx(100 * (ratio - 1))
    else:
        with pytest.raises(generator.TablesError, match="more than 1 %"):
            generator.agree(ratio * 2.0, 2.0, "x")
        with pytest.raises(generator.TablesError, match="more than 1 %"):
            generator.agree(2.0, 2.0 / ratio, "x")


def test_other_method_must_read_a_capacitance(generator):
    with pytest.raises(generator.TablesError, match="the other method reads 0"):
        generator.agree(1.0, 0.0, "x")


FIGURES = {"gate_on_ac_ff": 1.5146, "gate_on_op_ff": 1.5146, "junction_op_ff": 0.40033, "junction_ac_ff": 0.38241}


def test_capacitance_checks_hold_the_limit_at_tt(generator):
    with pytest.raises(generator.TablesError, match="the junction of .* at tt reads 0.40033"):
        generator.capacitance_checks(FIGURES, NFET, "tt")
    held = dict(FIGURES, junction_ac_ff=0.39637)
    assert generator.capacitance_checks(held, NFET, "tt")["junction_difference_pct"] == pytest.approx(0.999, abs=1e-3)


def test_capacitance_checks_are_recorded_elsewhere(generator):
    checks = generator.capacitance_checks(FIGURES, NFET, "ff_hot")
    assert checks["junction_difference_pct"] == pytest.approx(4.686, abs=1e-3)
    assert checks["gate_difference_pct"] == 0.0


def parts(total_a, **others):
    """Device currents whose drain terminal current is total_a, with the rest in igidl and ibd."""
    found = dict.fromkeys(("id", "isub", "igidl", "igd", "igcd", "ibd"), 0.0)
    found.update(others)
    found["id"] = total_a - found["isub"] - found["igidl"] + found["igd"] + found["igcd"] + found["ibd"]
    return found


def test_off_current_takes_each_part_with_its_sign(generator):
    found = {"id": 1e-12, "isub": 1e-14, "igidl": 2e-13, "igd": 3e-15, "igcd": 4e-15, "ibd": -5e-14}
    expected = 1e9 * (1e-12 + 1e-14 + 2e-13 - 3e-15 - 4e-15 + 5e-14)
    assert generator.off_current_na(found, expected * 1e-9, "x") == pytest.approx(expected, rel=1e-4)
    assert generator.off_current_na(found, -expected * 1e-9, "x") == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_off_current_agrees_with_the_source_where_it_resolves(generator, ratio, passes):
    found = parts(1e-12, igidl=2e-13, ibd=-5e-14)
    if passes:
        assert generator.off_current_na(found, 1e-12 / ratio, "x") == pytest.approx(1e-3)
    else:
        with pytest.raises(generator.TablesError, match="the off current of x"):
            generator.off_current_na(found, 1e-12 / ratio, "x")


@pytest.mark.parametrize("scale, passes", [(1.0, False), (0.999, True)])
def test_source_current_below_its_resolution_is_not_held(generator, scale, passes):
    # a device current of 1e-19 A against a source that reads its round-off near the resolution
    found = parts(1e-19)
    source_a = scale * generator.RESOLVED_NA * 1e-9
    if passes:
        assert generator.off_current_na(found, source_a, "x") == pytest.approx(1e-10)
    else:
        with pytest.raises(generator.TablesError, match="the off current of x"):
            generator.off_current_na(found, source_a, "x")


@pytest.mark.parametrize("total", [0.0, -1e-18])
def test_off_current_must_be_positive(generator, total):
    with pytest.raises(generator.TablesError, match="not a positive figure"):
        generator.off_current_na(parts(total), 0.0, "x")


def write_sweep(path, names, rows):
    lines = [" ".join(["v-sweep"] + names)]
    lines += [" ".join(f"{value:.8e}" if isinstance(value, float) else value for value in [row[0]] + row)
              for row in rows]
    path.write_text("\n".join(lines) + "\n")


def on_rows(generator, sign=1, ohm=1000.0):
    """An on-resistance sweep of ohm at every point, with the gate and bulk signed as for the type."""
    rows = []
    for source in generator.SOURCE_V:
        for gate in generator.GATE_V:
            row = [sign * gate, -sign * source]
            for _ in generator.WIDTHS_UM:
                row += [-0.005 / ohm, 0.005 / ohm]
            rows.append(row)
    return rows


def on_names(generator):
    names = ["v(gate)", "v(bulk)"]
    for index in range(1, len(generator.WIDTHS_UM) + 1):
        names += [f"i(vplus{index})", f"i(vminus{index})"]
    return names


@pytest.mark.parametrize("sign", [1, -1])
def test_on_resistance_from_a_sweep(generator, tmp_path, sign):
    rows = on_rows(generator, sign)
    rows[3][2 + 2 * 5] = -0.005 / 250.0
    rows[3][3 + 2 * 5] = 0.005 / 250.0
    write_sweep(tmp_path / "on.txt", on_names(generator), rows)
    table = generator.ron_table(tmp_path, NFET, "tt")
    assert table[3][0][5] == pytest.approx(250.0)
    assert table[0][0][0] == pytest.approx(1000.0)
    assert table[-1][-1][-1] == pytest.approx(1000.0)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.__setitem__(1, list(rows[0])), "twice"),
    (lambda rows: rows[4].__setitem__(0, 0.65), "not on its axis"),
    (lambda rows: rows[5].__setitem__(1, -2.2), "not on its axis"),
    (lambda rows: rows[6].__setitem__(3, -0.005 / 1000.0), "drain current difference of 0"),
    (lambda rows: rows[6].__setitem__(2, 0.01 / 1000.0), "drain current difference of -"),
    (lambda rows: rows.pop(), "holds 164 rows, the sweep has 165"),
    (lambda rows: rows[7].pop(), "line 9 of on.txt holds 14 values"),
    (lambda rows: rows[8].__setitem__(4, "nan"), "line 10 of on.txt holds nan"),
    (lambda rows: rows[8].__setitem__(4, "1.0e-3x"), "not a number"),
])
def test_garbled_on_resistance_sweep_fails(generator, tmp_path, change, message):
    rows = on_rows(generator)
    change(rows)
    write_sweep(tmp_path / "on.txt", on_names(generator), rows)
    with pytest.raises(generator.TablesError, match=message):
        generator.ron_table(tmp_path, NFET, "tt")


def test_sweep_with_other_columns_fails(generator, tmp_path):
    names = on_names(generator)
    names[2], names[3] = names[3], names[2]
    write_sweep(tmp_path / "on.txt", names, on_rows(generator))
    with pytest.raises(generator.TablesError, match="does not hold the columns"):
        generator.ron_table(tmp_path, NFET, "tt")


def test_missing_sweep_fails(generator, tmp_path):
    with pytest.raises(generator.TablesError, match="ngspice wrote no junction.txt"):
        generator.junction_table(tmp_path, NFET, "tt")


def test_junction_sweep_that_misses_a_voltage_fails(generator, tmp_path):
    vectors = [f"@m.xoff{index}.m{NFET}[capbd]" for index in range(1, 7)]
    rows = [[-reverse] + [1e-15] * 6 for reverse in generator.REVERSE_V]
    rows[-1][0] = -1.8
    write_sweep(tmp_path / "junction.txt", ["v(drain)"] + vectors, rows)
    with pytest.raises(generator.TablesError, match="missed a reverse voltage"):
        generator.junction_table(tmp_path, NFET, "tt")


def test_missing_kit_root_fails(generator, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = CliRunner().invoke(generator.main, ["--work", str(tmp_path), "--out", str(tmp_path / "tables.json")])
    assert result.exit_code == 1 and "PDK_ROOT" in result.output
    assert not (tmp_path / "tables.json").exists()


def test_missing_ngspice_fails(generator, tmp_path, monkeypatch):
    (tmp_path / "kits" / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    (tmp_path / "kits" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    result = CliRunner().invoke(generator.main, ["--work", str(tmp_path), "--out", str(tmp_path / "tables.json")])
    assert result.exit_code == 1 and "ngspice is not installed" in result.output
    assert not (tmp_path / "tables.json").exists()


def test_more_than_two_jobs_fail(generator, tmp_path):
    result = CliRunner().invoke(generator.main, ["--jobs", "3", "--work", str(tmp_path), "--out",
                                                 str(tmp_path / "tables.json")])
    assert result.exit_code == 2 and "--jobs" in result.output
    assert not (tmp_path / "tables.json").exists()


def test_dump_keeps_the_generator_first_and_rows_on_one_line(generator):
    text = generator.dump({"generated_by": generator.GENERATED_BY, "axes": {"w_um": [0.42, 0.7]},
                           "table": [[1.0, 2.0], [3.0, 4.0]]})
    assert text.startswith('{\n "generated_by": "make device-tables (design/device_tables.py)')
    assert '"w_um": [0.42, 0.7]' in text and "[1.0, 2.0]," in text
