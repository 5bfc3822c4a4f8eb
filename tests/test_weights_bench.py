import os

import pytest

from bazshapesizer import linearity, network
from bazshapesizer.benches import ngspice
from bazshapesizer.benches import weights as bench

# the capacitors of tests/cases/ideal_core.spice in units of its 20 fF unit
LUMPS = {"top": 5 / 20, "plate_a": 30 / 20, "plate_b": 8 / 20, "g": 25 / 20}
IDEAL = [32, 16, 8, 4, 2, 1]


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=1.8\n")
    return path


@pytest.fixture
def ideal_core(root):
    return root / "tests" / "cases" / "ideal_core.spice"


@pytest.fixture
def msb_unit_large(ideal_core, tmp_path):
    """The ideal core with the p MSB group drawn at 33 units."""
    text = ideal_core.read_text()
    last = "cu5_31_p top_p bit5_p 20f\n"
    assert last in text and "cu5_32_p" not in text
    path = tmp_path / "msb_unit_large.spice"
    path.write_text(text.replace(last, last + "cu5_32_p top_p bit5_p 20f\n"))
    return path


def printed(text):
    return {name: float(value) for name, value in ngspice.values(text).items()}


def test_ideal_core_gives_the_exact_weights_and_network(monkeypatch, capsys, tmp_path, header, ideal_core):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ideal_core))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main() == 0
    figures = printed(capsys.readouterr().out)
    for side in "pn":
        for position, weight in zip(range(5, -1, -1), IDEAL):
            assert figures[f"weight_bit{position}_{side}"] == pytest.approx(weight, abs=1e-4)
    assert figures["weight_error_pct"] < 0.01
    assert figures["dnl_lsb"] < 1e-4 and figures["inl_lsb"] < 1e-4

    exact = network.predict(6, 8, 48, **LUMPS)
    step = -network.coefficients(6, 8, 48, **LUMPS)["g_step"]
    for side in "pn":
        assert figures[f"zero_{side}"] == pytest.approx(exact["zero"], abs=2e-5)
        assert figures[f"attenuation_{side}"] == pytest.approx(exact["attenuation"], rel=1e-5)
    assert figures["unit_step_g_mv"] == pytest.approx(1e3 * 1.8 * step, rel=1e-4)


def test_group_a_unit_large_is_reported(tmp_path, record, header, msb_unit_large):
    measured, plan = bench.run(record, header, msb_unit_large, 1.8, tmp_path)
    result = bench.weights(measured, plan, 6)

    # the extra unit also loads the p top plate, as a parasitic of one unit would
    steps = {"p": -network.coefficients(6, 8, 48, **dict(LUMPS, top=LUMPS["top"] + 1))["g_step"],
             "n": -network.coefficients(6, 8, 48, **LUMPS)["g_step"]}
    drawn = {"p": [33] + IDEAL[1:], "n": IDEAL}
    amounts = {side: [units * steps[side] for units in drawn[side]] for side in "pn"}
    unit = sum(map(sum, amounts.values())) / 126
    for side in "pn":
        assert result["weights"][side] == pytest.approx([amount / unit for amount in amounts[side]], abs=2e-4)
    assert result["errors_pct"]["p"][0] > 1.5

    expected = linearity.analyse(*([amount / unit for amount in amounts[side]] for side in "pn"))
    shape = result["linearity"]
    assert shape["dnl_worst"] == pytest.approx(expected["dnl_worst"], abs=2e-4)
    assert shape["dnl_worst"] > 0.45 and shape["dnl_code"] == 32
    assert shape["inl_worst"] == pytest.approx(expected["inl_worst"], abs=2e-4)


def test_netlist_without_the_cell_fails(tmp_path, record, header):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cell here\n")
    with pytest.raises(ngspice.BenchError, match="ngspice failed"):
        bench.run(record, header, netlist, 1.8, tmp_path)


def test_missing_ngspice_fails(tmp_path, record, header, ideal_core, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.BenchError, match="not on the path"):
        bench.run(record, header, ideal_core, 1.8, tmp_path)


@pytest.mark.parametrize("missing", ["header", "netlist"])
def test_missing_header_or_netlist_fails(tmp_path, record, header, ideal_core, missing):
    paths = {"header": header, "netlist": ideal_core, missing: tmp_path / "absent.spice"}
    with pytest.raises(ngspice.BenchError, match=f"no {missing} at"):
        bench.run(record, paths["header"], paths["netlist"], 1.8, tmp_path)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_bench_without_its_environment_fails(monkeypatch, capsys, tmp_path, header, ideal_core, name):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(ideal_core),
                "SIGNOFF_VDD": "1.8"}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert f"{name} is not set" in captured.err and captured.out == ""


@pytest.mark.parametrize("vdd, message", [("1.8V", "not a number"), ("-1.8", "not a supply"), ("nan", "not a supply")])
def test_garbled_supply_fails(monkeypatch, capsys, tmp_path, header, ideal_core, vdd, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ideal_core))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert bench.main() == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails_the_command(monkeypatch, capsys, tmp_path, header):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main() == 1
    assert "no netlist at" in capsys.readouterr().err


@pytest.fixture
def plan(record):
    holds = bench.weight_holds(6)[0]
    return bench.make_plan(record, 1.8, holds, bench.CYCLES)


def log(plan, level=lambda node, side, index: 1.0 - 0.01 * index):
    lines = []
    for index in range(len(plan["times"])):
        for side in "pn":
            lines += [f"x_{side}_{index} = 1.0", f"residue_{side}_{index} = 0.1", f"after_{side}_{index} = 0.2"]
    for index in range(len(plan["holds"]) + 1):
        for node in bench.NODES:
            for side in "pn":
                lines.append(f"{node}_{side}_at_{index} = {level(node, side, index)!r}")
    return "\n".join(lines)


def ideal_level(plan, side, index):
    """0.5 V less 1 mV for each unit that the hold before the level grounds on this side."""
    if index == 0 or plan["holds"][index - 1][0] != side:
        return 0.5
    return 0.5 - 0.001 * plan["holds"][index - 1][1]


def test_log_without_figures_fails(plan):
    with pytest.raises(ngspice.BenchError, match="no value"):
        bench.measure("Circuit: weights bench\nNote: no measure ran\n", plan)


def test_garbled_figure_fails(plan):
    text = log(plan).replace("g_n_at_7 = ", "g_n_at_7 = 1.0.")
    with pytest.raises(ngspice.BenchError, match="not a number"):
        bench.measure(text, plan)


def test_group_that_does_not_move_g_down_fails(plan):
    grounded = bench.weight_holds(6)[1]["n", 3][1]

    def level(node, side, index):
        if node == "g" and side == "n" and index == grounded:
            return 0.6
        return ideal_level(plan, side, index)

    measured = bench.measure(log(plan, level), plan)
    with pytest.raises(ngspice.BenchError, match="bit3_n moves g"):
        bench.weights(measured, plan, 6)


def test_other_holds_are_refused_by_the_weights(record, plan):
    other = bench.make_plan(record, 1.8, [("p", 1), ("p", 0)], 1)
    with pytest.raises(ngspice.BenchError, match="did not hold"):
        bench.weights(bench.measure(log(other), other), other, 6)


@pytest.mark.parametrize("holds", [[("p", 64), ("p", 0)], [("q", 1), ("p", 0)], [("p", 1)], [("p", True), ("p", 0)]])
def test_impossible_holds_fail(record, holds):
    with pytest.raises(ngspice.BenchError):
        bench.make_plan(record, 1.8, holds, 1)


def _level_at(sources, name, time_ns):
    line = next(line for line in sources.splitlines() if line.startswith(f"v{name} "))
    words = line[line.index("pwl(") + 4:-1].split()
    points = [(float(words[index][:-1]), float(words[index + 1])) for index in range(0, len(words), 2)]
    return [value for time, value in points if time <= time_ns][-1]


def test_each_hold_grounds_the_groups_of_its_code_on_its_side_alone(record, plan):
    sources = bench.sources(record, 1.8, plan)
    ends = bench.probes(plan["times"], plan["holds"])[1:]
    for (side, code), end in zip(plan["holds"], ends):
        for position in range(6):
            for bit_side in "pn":
                grounded = bit_side == side and code >> position & 1
                assert _level_at(sources, f"bit{position}_{bit_side}", end) == (0.0 if grounded else 1.8)


def test_holds_sit_between_redistribution_and_the_opening_of_s4(record, plan):
    sources = bench.sources(record, 1.8, plan)
    first = plan["times"][0]
    for time in bench.probes(plan["times"], plan["holds"]):
        assert first["after"] < time < first["s4_off"]
        assert _level_at(sources, "s3", time) == 1.8 and _level_at(sources, "s4", time) == 1.8
        assert _level_at(sources, "s1", time) == 0.0 and _level_at(sources, "sample", time) == 0.0


def test_stimulus_keeps_the_top_near_its_base_and_spreads_the_residue(record):
    gains = network.coefficients(6, record["b"], record["c"], **network.in_units(record))
    for vdd in (1.62, 1.98):
        cycles = bench.stimulus(record, vdd, bench.CYCLES)
        residue = 0.0
        residues = []
        for cycle in cycles:
            x, code = cycle["p"]["x"], cycle["p"]["code"]
            top = gains["top_input_gain"] * x + gains["top_residue_gain"] * residue
            assert abs(top / vdd - bench.BASE_TOP) < 0.03 and 0 < x <= vdd
            residue = gains["input_gain"] * x + gains["residue_gain"] * residue + code * gains["g_step"] * vdd
            residues.append(residue)
        assert max(residues) - min(residues) > 0.05


def test_figures_carry_their_prefixes_and_no_worst_reads_negative(plan):
    measured = bench.measure(log(plan, lambda node, side, index: ideal_level(plan, side, index)), plan)
    result = bench.weights(measured, plan, 6)
    fits = {side: {"zero": 0.87, "attenuation": 7.9, "residual": 1e-6} for side in "pn"}
    lines = bench.figures(result, fits, measured, 6, 1.8)
    figures = printed("\n".join(lines))
    assert len(figures) == len(lines)
    assert figures["unit_step_g_mv"] == pytest.approx(1.0)
    assert figures["step_g_mv_bit5_p"] == pytest.approx(32.0)
    assert figures["residual_uv_p"] == pytest.approx(1.0)
    assert figures["weight_bit0_n"] == pytest.approx(1.0)
    for name in ("weight_error_pct", "dnl_lsb", "inl_lsb", "crosstalk_pct", "step_against_carry_pct"):
        assert figures[name] >= 0
    assert not any(line.split(" = ")[1].startswith("-0.0") and float(line.split(" = ")[1]) == 0 for line in lines)


@pytest.mark.parametrize("large", ["p", "n"])
def test_weight_error_is_the_largest_magnitude_of_either_side_in_either_order(plan, large):
    measured = bench.measure(log(plan, lambda node, side, index: ideal_level(plan, side, index)), plan)
    result = bench.weights(measured, plan, 6)
    small = "n" if large == "p" else "p"
    result["errors_pct"][large][3] = -0.3
    result["errors_pct"][small][0] = 0.2
    fits = {side: {"zero": 0.87, "attenuation": 7.9, "residual": 1e-6} for side in "pn"}
    figures = printed("\n".join(bench.figures(result, fits, measured, 6, 1.8)))
    assert figures["weight_error_pct"] == pytest.approx(0.3)
    assert figures[f"weight_error_pct_bit2_{large}"] == pytest.approx(-0.3)


@pytest.fixture
def kit_units(ideal_core, tmp_path):
    """The ideal core with every DAC unit a kit cap_mim_m3_1 of 3 um, whose mismatch ngspice draws."""
    lines = []
    for line in ideal_core.read_text().splitlines():
        words = line.split()
        if words and (words[0].startswith("cu") or words[0].startswith("cspare")):
            line = f"x{words[0]} {words[1]} {words[2]} sky130_fd_pr__cap_mim_m3_1 w=3 l=3"
        lines.append(line)
    path = tmp_path / "kit_units.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# The kit's typical models with mismatch on, included file by file as the sign-off's header
# does. Through .lib, ngspice reads them eight times slower.
KIT_FILES = ("continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
             "continuous/models_global", "continuous/models_fet", "continuous/models_bjt",
             "continuous/models_diodes", "continuous/models_resistors", "continuous/models_capacitors",
             "corners/tt", "corners/tt/specialized_cells", "rescap/res_typical__cap_typical",
             "rescap/res_typical__cap_typical__lin")


def mismatch_header(folder, seed):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    combined = f"{root}/sky130A/libs.tech/combined"
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/{name}.spice" for name in KIT_FILES]
    lines += [f".option seed={seed}", ".temp 27"]
    path = folder / f"header_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_each_mismatch_seed_measures_its_own_weights(tmp_path, record, kit_units):
    measured = {}
    for run, seed in (("first", 1), ("again", 1), ("other", 2)):
        folder = tmp_path / run
        folder.mkdir()
        result, plan = bench.run(record, mismatch_header(folder, seed), kit_units, 1.8, folder)
        weights = bench.weights(result, plan, 6)["weights"]
        measured[run] = weights["p"] + weights["n"]
    assert measured["again"] == measured["first"]
    assert max(abs(one - other) for one, other in zip(measured["first"], measured["other"])) > 1e-3
