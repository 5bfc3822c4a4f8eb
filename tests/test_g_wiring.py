import importlib.util
import re

import pytest
import yaml
from click.testing import CliRunner


@pytest.fixture(scope="module")
def study(request):
    path = request.config.rootpath / "design" / "g_wiring.py"
    spec = importlib.util.spec_from_file_location("g_wiring", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def schematic(root):
    return (root / "xschem" / "nssar_ns.sch").read_text()


def netlist(unit=4, b=16, c=96):
    lines = []
    for side in "pn":
        lines += [f"X{side}b{i} b_{side} a_{side} sky130_fd_pr__cap_mim_m3_1 l={unit} w={unit}" for i in range(b)]
        lines += [f"X{side}c{i} g_{side} vss sky130_fd_pr__cap_mim_m3_1 l={unit} w={unit}" for i in range(c)]
    return "\n".join(lines) + "\n"


def test_grid_passes_the_case_check(study):
    for case in study.CASES:
        study.check_case(*case)


@pytest.mark.parametrize("unit, b, c", [(1, 16, 96), (4, 4, 96), (4, 16, 8), (4, 12, 104)])
def test_sizes_at_the_limits_pass(study, unit, b, c):
    study.check_case(unit, b, c)


@pytest.mark.parametrize("unit, b, c, key", [
    (0, 16, 96, "unit"), (4.5, 16, 96, "unit"), (True, 16, 96, "unit"),
    (4, 0, 96, "b"), (4, 18, 96, "b"), (4, 16.0, 96, "b"),
    (4, 16, 0, "c"), (4, 16, 100, "c"), (4, 16, 92, "c"),
])
def test_sizes_past_the_limits_fail(study, unit, b, c, key):
    with pytest.raises(study.GWiringError, match=f"^{key} "):
        study.check_case(unit, b, c)


def test_unit_capacitance_matches_the_record(study, record):
    assert study.unit_ff(record["unit"]["w_um"]) == pytest.approx(record["unit"]["c_ff"], abs=0.05)
    assert study.unit_ff(2) == pytest.approx(9.2)


def test_sized_record_leaves_the_reference_alone(study, record):
    before = (record["b"], record["unit"]["w_um"])
    data = study.sized_record(record, 6, 32, 48)
    assert (data["b"], data["c"]) == (32, 48)
    assert data["unit"] == dict(record["unit"], w_um=6, l_um=6, c_ff=75.6)
    assert data["switches"] == record["switches"]
    assert (record["b"], record["unit"]["w_um"]) == before


def test_sized_schematic_changes_only_the_arrays(study, schematic):
    text = study.sized_schematic(schematic, 6, 32, 48)
    changed = [new for old, new in zip(schematic.splitlines(), text.splitlines()) if old != new]
    assert len(changed) == 4
    for side in "pn":
        assert re.search(rf"name=CB_{side} model=cap_mim_m3_1 W=6 L=6 MF=32 ", text)
        assert re.search(rf"name=CC_{side} model=cap_mim_m3_1 W=6 L=6 MF=48 ", text)


def test_schematic_without_an_array_fails(study, schematic):
    with pytest.raises(study.GWiringError, match="CC_n"):
        study.sized_schematic(schematic.replace("name=CC_n", "name=CD_n"), 4, 16, 96)


def test_schematic_with_a_doubled_size_fails(study, schematic):
    with pytest.raises(study.GWiringError, match="CB_p has no single MF"):
        study.sized_schematic(schematic.replace("MF=12 ", "MF=12 MF=12 ", 1), 3, 8, 48)


def test_units_of_the_case_pass(study):
    study.check_units(netlist(), 4, 16, 96)


@pytest.mark.parametrize("text, message", [
    (netlist(b=12), "12 MIM units from b_p"),
    (netlist(c=88), "88 MIM units from g_p"),
    (netlist(unit=3), "3 by 3 um"),
    (netlist().replace(" w=4\n", "\n", 1), "without a size"),
    ("", "0 MIM units"),
])
def test_units_other_than_the_case_fail(study, text, message):
    with pytest.raises(study.GWiringError, match=message):
        study.check_units(text, 4, 16, 96)


def test_refusal_carries_the_drc_rules(study):
    log = ("Loading DRC CIF style.\n{Metal3 minimum area < 9600 (met3.6)} {{1 2 3 4} {5 6 7 8}}\n"
           "{Metal3 minimum area < 9600 (met3.6)} {{9 9 9 9}}\nnssar_ns: Magic finds 4 DRC errors\n")
    assert study.refusal(log) == "Magic finds 4 DRC errors, Metal3 minimum area < 9600 (met3.6)"
    assert study.refusal("nssar_ns: bC0 runs into S3P\n") == "bC0 runs into S3P"
    assert study.refusal("Loading DRC CIF style.\n") is None


def points(fixed, slope, alpha, beta, gamma, cases):
    return [(f"w{width}_n{count}", width, count,
             fixed + slope * width + count * (alpha + beta * width + gamma * width ** 2)) for width, count in cases]


GRID = [(width, count) for width in (2, 3, 4, 5, 6) for count in (8, 16, 32)]


def test_quadratic_fit_recovers_its_terms(study):
    found = study.fit(points(3.4, 0.49, 0.045, 0.047, 0.0127, GRID), "quadratic")
    assert [found[term] for term in study.TERMS] == pytest.approx([3.4, 0.49, 0.045, 0.047, 0.0127])
    assert found["largest_residual"] == pytest.approx(0, abs=1e-9)
    assert (found["cases"], found["widths"]) == (15, [2, 3, 4, 5, 6])


def test_linear_fit_recovers_its_terms(study):
    found = study.fit(points(3.8, 0.35, 0.19, 0.046, 0, [(2, 48), (2, 96), (4, 96), (5, 48), (6, 48)]), "linear")
    assert [found[term] for term in study.TERMS] == pytest.approx([3.8, 0.35, 0.19, 0.046, 0])


def test_uncounted_fit_recovers_its_terms(study):
    found = study.fit(points(1.3, 0.34, 0, 0, 0, [(2, 0), (4, 0), (6, 0)]), "uncounted")
    assert [found[term] for term in study.TERMS] == pytest.approx([1.3, 0.34, 0, 0, 0])


@pytest.mark.parametrize("order", [1, -1])
def test_fit_names_the_largest_residual_in_either_order(study, order):
    data = points(5.0, 0.2, 0, 0, 0, [(2, 0), (3, 0), (4, 0), (5, 0), (6, 0)])
    data[1] = (data[1][0], 3, 0, data[1][3] + 0.5)
    data[3] = (data[3][0], 5, 0, data[3][3] - 2.0)
    found = study.fit(data[::order], "uncounted")
    assert found["worst_case"] == "w5_n0"
    assert found["largest_residual"] < -1


@pytest.mark.parametrize("form, cases", [("quadratic", 4), ("quadratic", 5), ("linear", 3), ("linear", 4),
                                         ("uncounted", 2)])
def test_fit_without_a_spare_case_fails(study, form, cases):
    data = points(5.0, 0.3, 0.14, 0.06, 0.01, [(2, 8), (3, 16), (4, 32), (5, 8), (6, 16)])[:cases]
    with pytest.raises(study.GWiringError, match=f"more than {len(study.FORMS[form])} cases, it has {cases}"):
        study.fit(data, form)


def test_fit_with_one_spare_case_passes(study):
    data = points(5.0, 0.3, 0.14, 0.06, 0.01, [(2, 8), (3, 16), (4, 32), (5, 8), (6, 16), (6, 32)])
    assert study.fit(data, "quadratic")["gamma"] == pytest.approx(0.01)


def test_fit_of_one_width_fails(study):
    with pytest.raises(study.GWiringError, match="do not separate"):
        study.fit(points(5.0, 0.3, 0.14, 0.06, 0, [(4, 48), (4, 96), (4, 8), (4, 16), (4, 24)]), "linear")


def test_fit_of_a_value_that_is_not_a_number_fails(study):
    data = points(5.0, 0.3, 0.14, 0.06, 0, GRID)
    data[4] = data[4][:3] + (float("nan"),)
    with pytest.raises(study.GWiringError, match="no finite value"):
        study.fit(data, "linear")


def test_unknown_fit_form_fails(study):
    with pytest.raises(study.GWiringError, match="cubic"):
        study.fit(points(5.0, 0.3, 0.14, 0, 0, GRID), "cubic")


@pytest.mark.parametrize("quadratic, linear, kept", [
    (0.501, 0.600, False), (0.499, 0.600, True),
    (-0.501, 0.600, False), (0.499, -0.600, True),
    (0.600, 0.501, False), (-0.600, -0.499, False),
])
def test_gamma_is_kept_only_past_its_gain(study, quadratic, linear, kept):
    assert study.keeps_gamma({"largest_residual": quadratic}, {"largest_residual": linear}) is kept


@pytest.mark.parametrize("gain, kept", [(0.099, False), (0.101, True)])
def test_node_fit_keeps_gamma_only_past_its_gain(study, gain, kept):
    # the linear fit leaves a residual in proportion to gamma, so gamma is scaled to the gain
    scale = abs(study.fit(points(0, 0, 0, 0, 1, GRID), "linear")["largest_residual"])
    data = points(3.4, 0.49, 0.045, 0.047, gain / scale, GRID)
    quadratic, linear = study.node_fits(data, counted=True)
    assert (quadratic["form"], linear["form"]) == ("quadratic", "linear")
    assert (quadratic["used"], linear["used"]) == (kept, not kept)
    assert abs(linear["largest_residual"]) - abs(quadratic["largest_residual"]) == pytest.approx(gain)


def test_uncounted_node_has_one_fit(study):
    found = study.node_fits(points(1.3, 0.34, 0, 0, 0, [(2, 0), (4, 0), (6, 0)]), counted=False)
    assert [(item["form"], item["used"]) for item in found] == [("uncounted", True)]


def made_up_row(unit, b, c, shift=0.0):
    lumps = {"top": 1.3 + 0.34 * unit, "plate_a": 3.4 + 0.49 * unit + b * (0.045 + 0.047 * unit + 0.0127 * unit ** 2),
             "plate_b": 2.6 + 0.35 * unit + b * 0.05 * unit, "g": 3.8 + 0.35 * unit + c * (0.19 + 0.046 * unit) + shift}
    return {"case": f"w{unit}_b{b}_c{c}", "unit": unit, "b": b, "c": c, "c_ff": 0.0, "refused": None,
            "sides": {side: (lumps, 0.48 + 0.35 * unit + b * (0.14 + 0.032 * unit)) for side in "pn"}}


@pytest.fixture
def rows(study):
    found = [made_up_row(unit, b, c, shift=100.0 if unit not in study.FIT_WIDTHS else 0.0)
             for unit, b, c in study.CASES]
    found[0] = dict(found[0], sides=None, refused="Magic finds 4 DRC errors")
    return found


def test_grid_covers_every_fitted_width_and_keeps_8_um_apart(study):
    for unit in study.FIT_WIDTHS:
        assert {(b, c) for u, b, c in study.GRID_CASES if u == unit} == set(study.FIT_SIZES)
    assert study.CASES == study.GRID_CASES + study.EDGE_CASES + study.EXTRA_CASES
    assert study.FIT_CASES == study.GRID_CASES + study.EDGE_CASES
    assert {case for case in study.CASES if case[0] not in study.FIT_WIDTHS} == {(8, 16, 48), (8, 16, 96)}


def test_edge_cases_reach_past_the_grid_at_fitted_widths(study):
    assert set(study.EDGE_CASES) == {(2, 8, 16), (4, 8, 16), (6, 8, 16), (2, 16, 256), (4, 16, 256), (6, 16, 256),
                                     (4, 4, 48), (4, 64, 48)}
    assert len(study.EDGE_CASES) == 8 and not set(study.EDGE_CASES) & set(study.GRID_CASES)
    assert {unit for unit, _, _ in study.EDGE_CASES} <= set(study.FIT_WIDTHS)
    assert min(b for _, b, _ in study.EDGE_CASES) == 4 and max(b for _, b, _ in study.EDGE_CASES) == 64
    assert min(c for _, _, c in study.EDGE_CASES) == 16 and max(c for _, _, c in study.EDGE_CASES) == 256


def test_fits_cover_the_fitted_widths_of_the_drawn_cases(study, rows):
    found = {(item["node"], item["form"]): item for item in study.fits(rows)}
    assert {node for node, _ in found} == set(study.MODEL_NODES)
    g = found[("g", "linear")]
    assert (g["count"], g["cases"], g["widths"]) == ("c", 27, [2, 3, 4, 5, 6])
    assert [g[term] for term in study.TERMS] == pytest.approx([3.8, 0.35, 0.19, 0.046, 0])
    assert found[("top", "linear")]["count"] == "b" and found[("top", "linear")]["used"]
    assert found[("plate_a", "quadratic")]["used"] and found[("plate_a", "quadratic")]["gamma"] == pytest.approx(0.0127)
    assert found[("coupling", "linear")]["beta"] == pytest.approx(0.032)


@pytest.mark.parametrize("order", [1, -1])
def test_fits_take_in_the_edge_cases(study, rows, order):
    shifted = [made_up_row(row["unit"], row["b"], row["c"], shift=2.0 if row["case"] == "w4_b16_c256" else 0.0)
               if row["sides"] and row["unit"] in study.FIT_WIDTHS else row for row in rows]
    found = {(item["node"], item["form"]): item for item in study.fits(shifted[::order])}
    assert found[("g", "linear")]["worst_case"] == "w4_b16_c256"
    assert found[("g", "linear")]["largest_residual"] > 1
    assert found[("top", "linear")]["largest_residual"] == pytest.approx(0, abs=1e-9)


def test_model_loads_with_every_key(study, rows):
    text = study.model(study.fits(rows), study.source(rows))
    assert text.splitlines()[0] == "# Generated by make g-wiring (design/g_wiring.py). Do not edit by hand."
    data = yaml.safe_load(text)
    assert list(data) == ["top", "plate_a", "plate_b", "g", "coupling"]
    keys = {"fixed_ff", "per_um_ff", "count", "count_ff", "count_um_ff", "count_um2_ff", "residual_ff", "widths_um",
            "source"}
    for node, entry in data.items():
        assert set(entry) == keys
        assert entry["count"] == {"g": "c"}.get(node, "b")
        assert entry["widths_um"] == [2, 3, 4, 5, 6]
        assert all(isinstance(entry[key], float) for key in keys - {"count", "widths_um", "source"})
        assert entry["source"].startswith("Mean of both sides") and "signoff extract" in entry["source"]
    assert data["g"]["count_ff"] == 0.19 and data["g"]["count_um2_ff"] == 0.0
    assert data["top"]["count_ff"] == pytest.approx(0.0, abs=1e-9) and data["top"]["per_um_ff"] == 0.34


def test_model_rounds_to_four_digits(study, rows):
    found = study.fits(rows)
    for item in found:
        if item["node"] == "g":
            item.update(fixed=1234.5678, slope=0.000123456, largest_residual=-0.0456789)
    data = yaml.safe_load(study.model(found, "made up"))
    assert (data["g"]["fixed_ff"], data["g"]["per_um_ff"], data["g"]["residual_ff"]) == (1235.0, 0.0001235, 0.04568)


def test_model_without_a_node_fails(study, rows):
    found = [item for item in study.fits(rows) if item["node"] != "coupling"]
    with pytest.raises(study.GWiringError, match="0 fits of coupling"):
        study.model(found, "made up")


def test_model_with_two_used_fits_fails(study, rows):
    found = [dict(item, used=True) for item in study.fits(rows)]
    with pytest.raises(study.GWiringError, match="2 fits of top"):
        study.model(found, "made up")


def test_model_with_a_value_that_is_not_a_number_fails(study, rows):
    found = study.fits(rows)
    next(item for item in found if item["node"] == "top" and item["used"])["slope"] = float("inf")
    with pytest.raises(study.GWiringError, match="top has a value that is not finite"):
        study.model(found, "made up")


EDGE_TEXT = ("then at the edge cases (4, 48) at 4 um, (8, 16) at 2, 4 and 6 um, (16, 256) at 2, 4 and 6 um and "
             "(64, 48) at 4 um")


def test_source_names_the_grid_case_not_drawn(study, rows):
    text = study.source(rows)
    assert text.startswith("Mean of both sides of nssar_ns, drawn with layout/nssar_ns.tcl at unit widths "
                           "2, 3, 4, 5 and 6 um, each at (b, c) of (8, 48), (16, 48), (16, 96) and (32, 96) "
                           f"except w2_b8_c48, {EDGE_TEXT}, and extracted with ")
    assert text.endswith("signoff extract signoff/nssar.toml nssar_ns.") and ". " not in text


@pytest.mark.parametrize("order", [1, -1])
def test_source_names_the_edge_case_not_drawn(study, rows, order):
    rows = [dict(row, sides=None, refused="Magic finds 2 DRC errors") if row["case"] == "w4_b64_c48"
            else made_up_row(row["unit"], row["b"], row["c"]) for row in rows]
    text = study.source(rows[::order])
    assert f"(16, 96) and (32, 96), {EDGE_TEXT} except w4_b64_c48, and extracted with " in text
    assert text.count("except") == 1


def test_source_without_a_drawn_case_fails(study, rows):
    with pytest.raises(study.GWiringError, match="no case of the fits was drawn"):
        study.source([dict(row, sides=None) for row in rows])


def test_source_with_only_the_8_um_cases_fails(study, rows):
    with pytest.raises(study.GWiringError, match="no case of the fits was drawn"):
        study.source([row for row in rows if row["unit"] not in study.FIT_WIDTHS])


def test_table_names_its_command_and_the_refused_case(study):
    lumps = {"top": 2.5, "plate_a": 12.4, "plate_b": 6.1, "g": 40.6}
    drawn = {"case": "w4_b16_c96", "unit": 4, "b": 16, "c": 96, "c_ff": 34.4,
             "sides": {side: (lumps, 6.2) for side in "pn"}, "refused": None}
    refused = {"case": "w4_b8_c96", "unit": 4, "b": 8, "c": 96, "c_ff": 34.4, "sides": None,
               "refused": "Magic finds 4 DRC errors"}
    text = study.table([drawn, refused], [])
    assert text.startswith("Generated by make g-wiring")
    assert "40.60" in text and "not drawn: Magic finds 4 DRC errors" in text


def test_missing_kit_root_fails(study, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = CliRunner().invoke(study.main, ["--work", str(tmp_path), "--out", str(tmp_path / "table.txt")])
    assert result.exit_code == 1
    assert not (tmp_path / "table.txt").exists()


def test_missing_tool_fails(study, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(study.GWiringError, match="no xschem to run"):
        study.draw_and_extract(4, 16, 96, tmp_path / "work", "nokit")


def test_more_than_three_jobs_fail(study, tmp_path):
    result = CliRunner().invoke(study.main, ["--jobs", "4", "--work", str(tmp_path), "--out",
                                             str(tmp_path / "table.txt")])
    assert result.exit_code == 2 and "--jobs" in result.output
    assert not (tmp_path / "table.txt").exists()
