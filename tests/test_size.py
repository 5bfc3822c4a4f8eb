import copy
import json
import math
import re
import subprocess

import numpy as np
import pytest
import yaml
from click.testing import CliRunner

from bazshapesizer import cli, loop, size, spec as specs, spectrum
from bazshapesizer import comparator as comparators

REFERENCE = "specs/audio_band_4ms.yaml"


@pytest.fixture(scope="module")
def reference(root, tmp_path_factory):
    out = tmp_path_factory.mktemp("size") / "nssar"
    result = CliRunner().invoke(cli.main, ["size", str(root / REFERENCE), "--out", str(out)])
    assert result.exit_code == 0, result.output
    return {"out": out, "output": result.output, "record": json.loads((out / "sizing.json").read_text())}


@pytest.fixture
def spec(root):
    return specs.load(root / REFERENCE)


def figures(sndr, gain, seeds=30, runs=size.RUNS):
    return {"seeds": seeds, "runs": sorted(runs), "sndr_db": {"mean": sndr, "worst": sndr},
            "gain_edge_db": {"mean": gain, "worst": gain}}


def entry(noise, sndr=60.0, levels=size.LEVELS):
    return {"levels": list(levels), "noise": [float(value) for value in noise], "sndr_db": [sndr] * len(noise)}


def measured(unplugged, plugged, sndr=None, seeds=(0,), levels=None):
    """Edge runs of every seed from noise powers a level, and the plugged SNDR of each tone."""
    sndr = sndr or {"edge": 60.0}
    levels = range(len(plugged)) if levels is None else levels
    runs = {"edge_unplugged": {seed: entry(unplugged, levels=levels) for seed in seeds}}
    for tone, value in sndr.items():
        noise = plugged if tone == "edge" else [1.0] * len(plugged)
        runs[f"{tone}_plugged"] = {seed: entry(noise, value, levels=levels) for seed in seeds}
    return runs


def candidate(width, b, c, unit_ff):
    return {"width_um": width, "b": b, "c": c, "unit_ff": unit_ff, "total_pf": unit_ff * (64 + b + c) / 1000}


def test_reference_choice_is_the_committed_record(reference, record):
    chosen = reference["record"]
    assert (chosen["unit"]["w_um"], chosen["b"], chosen["c"]) == (record["unit"]["w_um"], record["b"], record["c"])
    assert chosen["unit"]["c_ff"] == pytest.approx(record["unit"]["c_ff"], abs=0.05)
    for part in ("devices", "wiring"):
        for node, value in chosen["parasitics_ff"][part].items():
            assert record["parasitics_ff"][part][node] == pytest.approx(value, abs=0.05), (part, node)
    assert record["parasitics_ff"]["plate_a_to_plate_b"] == pytest.approx(
        chosen["parasitics_ff"]["plate_a_to_plate_b"], abs=0.05)
    assert chosen["comparator"]["devices"] == record["comparator"]["devices"]
    assert chosen["comparator"]["reset_ns"] == record["comparator"]["reset_ns"]
    for corner, figures in chosen["comparator"]["predicted"].items():
        assert record["comparator"]["predicted"][corner]["noise_uv"] == pytest.approx(figures["noise_uv"], abs=0.2)


def test_reference_sizes_the_sampler_of_the_committed_record(reference, record):
    assert reference["record"]["sampler"] == record["sampler"]
    assert reference["record"]["loop"] == record["loop"]
    assert "sampler" not in reference["record"]["unsized"]


def test_reference_writes_its_sections(reference):
    out = reference["out"]
    assert sorted(path.name for path in out.iterdir()) == ["candidates.csv", "size_report.txt", "sizing.json",
                                                           "spectrum.png"]
    record = reference["record"]
    assert record["name"] == "audio_band_4ms"
    assert record["unsized"] == list(size.UNSIZED)
    assert record["timing_ns"] == {"period": 250.0, "sample": 60.0, "redistribute": 20.0, "convert": 170.0}
    model = record["parasitics_ff"]["model"]
    for part in ("wiring", "devices"):
        for node, term in model[part].items():
            assert term["source"], (part, node)
    assert (out / "spectrum.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    rows = (out / "candidates.csv").read_text().splitlines()
    assert rows[0].startswith("unit_um,b,c,total_pf,stage,seeds,tones")
    chosen = (str(record["unit"]["w_um"]), str(record["b"]), str(record["c"]))
    assert tuple(next(row for row in rows if row.endswith(",yes")).split(",")[:3]) == chosen


def test_reference_meets_the_rows_with_margin(reference, spec):
    report = (reference["out"] / "size_report.txt").read_text()
    sndr = re.search(r"SNDR, worst level and tone\s+(\S+)\s+(\S+)", report)
    gain = re.search(r"shaping gain over the levels\s+(\S+)\s+(\S+)", report)
    assert float(sndr.group(2)) >= spec["figures"]["sndr_db"] + size.MARGIN_DB
    assert float(gain.group(2)) >= spec["figures"]["shaping_gain_db"] + size.MARGIN_DB
    assert "gates nothing" in report


def test_reference_records_the_comparator_scale_and_its_noise(reference, spec):
    section = reference["record"]["comparator"]
    assert section["scale"] in size.SCALES
    aim = size.NOISE_AIM * spec["figures"]["comparator_noise_uv"]
    assert section["noise_aim_uv"] == pytest.approx(aim, abs=0.05)
    for corner, figures in section["predicted"].items():
        common_modes = figures["common_modes"]
        assert sorted(common_modes) == ["0", "0.1"]
        assert figures["noise_uv"] == max(entry["noise_uv"] for entry in common_modes.values())
        assert figures["noise_uv"] <= section["noise_aim_uv"]
        for entry in common_modes.values():
            assert list(entry["shares"]) == list(comparators.GROUPS)
            assert sum(entry["shares"].values()) == pytest.approx(1.0, abs=1e-3)
    report = (reference["out"] / "size_report.txt").read_text()
    assert f"core scale {section['scale']:g}" in report
    assert "shares of the variance in % at the noisier common mode" in report


def sized_comparator(spec):
    figures = {"gm": 2.5e-4, "current": 1.7e-5, "integration_s": 3e-9, "input_ff": 9.0, "decision_ns": 4.5,
               "noise_uv": 231.04, "common_modes": [
                   {"common_mode_v": 0.0, "noise_uv": 231.04, "shares": dict.fromkeys(comparators.GROUPS, 1 / 7)},
                   {"common_mode_v": 0.1, "noise_uv": 219.96, "shares": dict.fromkeys(comparators.GROUPS, 1 / 7)}]}
    return {"devices": size.comparator_devices(1.75, 0.5), "scale": 1.75, "aim_uv": 240.0, "allowed_ff": 45.7,
            "decision_budget_ns": 7.083, "decision_aim_ns": 6.021, "tried": [],
            "predicted": {corner: figures for corner in comparators.corners(spec)}}


def test_comparator_record_keeps_the_scale_each_common_mode_and_the_shares(record, spec):
    section = size.comparator_record(sized_comparator(spec), record, spec)
    assert section["scale"] == 1.75
    assert section["devices"]["input"]["fingers"] == 14
    tt = section["predicted"]["tt"]
    assert tt["noise_uv"] == 231.0
    assert tt["common_modes"]["0"]["noise_uv"] == 231.0 and tt["common_modes"]["0.1"]["noise_uv"] == 220.0
    assert tt["common_modes"]["0.1"]["shares"]["reset_o"] == pytest.approx(0.1429)
    assert (tt["gm_us"], tt["integration_ns"], tt["decision_ns"]) == (250.0, 3.0, 4.5)
    assert section["model"]["noise_common_modes_v"] == [0.0, 0.1]
    json.dumps(section)


def _extracted_g(root, width, b, c):
    lines = (root / "design" / "g_wiring.txt").read_text().splitlines()
    header = next(line.split() for line in lines if line.startswith("case"))
    for line in lines:
        words = line.split()
        if words and words[0] == f"w{width}_b{b}_c{c}" and "not" not in words:
            return (float(words[header.index("g_p")]) + float(words[header.index("g_n")])) / 2
    raise AssertionError(f"no extracted row for unit {width} um, b = {b}, c = {c}")


def test_chosen_sizing_with_the_extracted_c_p(root, record, spec):
    # the extraction replaces the model's wiring on g
    width = record["unit"]["w_um"]
    unit_ff = record["unit"]["c_ff"]
    model = size.load_parasitics()
    item = size.design(spec["bits"], width, unit_ff, record["b"], record["c"], model)
    extracted = _extracted_g(root, width, record["b"], record["c"])
    item["units"]["g"] += (extracted - item["lumps_ff"]["g"]["wiring"]) / unit_ff
    result = size.evaluate(spec, spec["bits"], [item], size.SEEDS)[0][0]
    c_p = size.c_p_ff(item) - item["lumps_ff"]["g"]["wiring"] + extracted
    print(f"\nunit {width} um, b = {record['b']}, c = {record['c']}, extracted c_p {c_p:.1f} fF "
          f"({c_p / unit_ff:.2f} units): worst of 30 SNDR {result['sndr_db']['worst']:.2f} dB, "
          f"shaping gain {result['gain_edge_db']['worst']:.2f} dB "
          f"(mean {result['sndr_db']['mean']:.2f} and {result['gain_edge_db']['mean']:.2f} dB)")
    assert size.meets(result, spec)


def test_screen_draws_what_the_full_run_draws(spec):
    model = size.load_parasitics()
    item = size.design(6, 3, 19.845, 8, 48, model)
    screened = size.evaluate(spec, 6, [item], size.SEEDS[:1], runs=size.RUNS[:2])[0][0]
    edge = size.evaluate(spec, 6, [item], size.SEEDS[:3], runs=size.RUNS[:2])[0][0]
    full = size.evaluate(spec, 6, [item], size.SEEDS[:3])[0][0]
    # the FFT of a larger batch may round in another order
    assert screened["gain_edge_db"]["seeds"][0] == pytest.approx(edge["gain_edge_db"]["seeds"][0], rel=1e-12)
    assert screened["sndr_db"]["seeds"][0] == pytest.approx(edge["sndr_db"]["seeds"][0], rel=1e-12)
    assert full["gain_edge_db"]["seeds"] == pytest.approx(edge["gain_edge_db"]["seeds"], rel=1e-12)
    assert full["sndr_db"]["worst"] <= edge["sndr_db"]["worst"]


def test_stages_drop_no_candidate_that_meets_the_rows(spec):
    # b = 12, c = 56 meets the rows and b = 8, c = 48 misses on the band edge's gain
    model = size.load_parasitics()
    items = [size.design(6, 3, 19.845, b, c, model) for b, c in ((12, 56), (8, 48))]
    outcome, _ = size.staged(spec, items)
    full = size.evaluate(spec, 6, items, size.SEEDS)[0]
    for (result, stage, met), whole in zip(outcome, full):
        assert met is size.meets(whole, spec)
        if met:
            assert stage == len(size.STAGES) - 1
            assert result["gain_edge_db"]["worst"] == pytest.approx(whole["gain_edge_db"]["worst"], rel=1e-12)
            assert result["sndr_db"]["worst"] == pytest.approx(whole["sndr_db"]["worst"], rel=1e-12)
        assert result["gain_edge_db"]["worst"] >= whole["gain_edge_db"]["worst"] - 1e-12
        assert result["sndr_db"]["worst"] >= whole["sndr_db"]["worst"] - 1e-12
    assert [met for _, _, met in outcome] == [True, False]


def test_stages_only_widen_the_seeds_and_runs():
    for (seeds, runs), (later_seeds, later_runs) in zip(size.STAGES, size.STAGES[1:]):
        assert set(seeds) <= set(later_seeds) and set(runs) <= set(later_runs)
    assert size.STAGES[-1] == (size.SEEDS, size.RUNS)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_least_total_that_meets(spec, order):
    small_failing = (candidate(2, 8, 40, 9.245), figures(56.0, 10.5))
    small = (candidate(3, 8, 48, 19.845), figures(59.0, 11.2))
    large = (candidate(4, 16, 96, 34.445), figures(60.0, 12.0))
    pool = [small_failing, large, small][::order]
    assert size.choose(pool, spec) == small
    assert size.choose([small_failing], spec) is None


def test_choose_needs_every_seed(spec):
    screened_only = (candidate(3, 8, 48, 19.845), figures(59.0, 11.2, seeds=1))
    assert size.choose([screened_only], spec) is None


@pytest.mark.parametrize("sndr, gain, expected", [
    (55.0, 11.0, True), (55.0 - 1e-9, 11.0, False), (55.0, 11.0 - 1e-9, False), (70.0, 10.99, False),
])
def test_meets_the_rows_with_margin(spec, sndr, gain, expected):
    assert size.meets(figures(sndr, gain), spec) is expected


@pytest.mark.parametrize("order", [1, -1])
def test_best_candidate_is_the_nearest_miss(spec, order):
    near = (candidate(3, 8, 48, 19.845), figures(54.5, 10.9), 3, {})
    far = (candidate(2, 8, 40, 9.245), figures(50.0, 11.5), 3, {})
    assert size.best_candidate([near, far][::order], [], spec) == near[:2]


def test_candidates_run_least_total_first():
    model = size.load_parasitics()
    forward = size.candidates(6, {2: 9.245, 3: 19.845}, model)
    backward = size.candidates(6, {3: 19.845, 2: 9.245}, model)
    assert [(c["width_um"], c["b"], c["c"]) for c in forward] == [(c["width_um"], c["b"], c["c"]) for c in backward]
    totals = [c["total_pf"] for c in forward]
    assert totals == sorted(totals)
    assert forward[0]["total_pf"] == pytest.approx(9.245 * (64 + 4 + 8) / 1000)
    assert all(c["b"] % size.B_STEP == 0 and c["c"] % size.C_STEP == 0 for c in forward)


def test_wiring_term_by_hand():
    term = {"fixed_ff": 1.0, "per_um_ff": 0.5, "count": "c", "count_ff": 0.1, "count_um_ff": 0.02,
            "count_um2_ff": 0.001}
    assert size.wiring_ff(term, 3, 8, 48) == pytest.approx(1 + 1.5 + 48 * (0.1 + 0.06 + 0.009))
    assert size.wiring_ff(dict(term, count="b"), 3, 8, 48) == pytest.approx(1 + 1.5 + 8 * (0.1 + 0.06 + 0.009))
    assert size.wiring_ff(dict(term, count="none"), 3, 8, 48) == pytest.approx(2.5)


def test_c_p_holds_s4_wiring_and_comparator():
    model = size.load_parasitics()
    item = size.design(6, 3, 19.845, 8, 48, model)
    lumps = item["lumps_ff"]
    assert size.c_p_ff(item) == pytest.approx(lumps["g"]["device"] + lumps["g"]["wiring"]
                                              + model["devices"]["comparator"]["ff"])
    assert item["units"]["g"] == pytest.approx(size.c_p_ff(item) / 19.845)


def test_timing_follows_the_rate(spec):
    assert size.timing(spec) == pytest.approx({"period": 250, "sample": 60, "redistribute": 20, "convert": 170})
    limit = (1 - size.SAMPLE_SHARE) / (size.REDISTRIBUTE_NS * 1e-9)
    size.timing(dict(spec, rate_hz=limit * 0.999))
    with pytest.raises(size.SizeError, match="rate_hz"):
        size.timing(dict(spec, rate_hz=limit * 1.001))


def test_unit_capacitance_by_hand(tmp_path):
    # the kit model: 2 fF/um2 over the drawn side plus 0.15 um
    found = size.unit_capacitances([3, 4], "sky130A", tmp_path)
    assert found[3] == pytest.approx(2 * 3.15 ** 2, rel=5e-4)
    assert found[4] == pytest.approx(2 * 4.15 ** 2, rel=5e-4)


def test_unit_capacitance_needs_its_kit_and_tool(tmp_path, monkeypatch):
    with pytest.raises(size.SizeError, match="no model library"):
        size.unit_capacitances([4], "nokit", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(size.SizeError, match="ngspice is not installed"):
        size.unit_capacitances([4], "sky130A", tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(size.SizeError, match="PDK_ROOT"):
        size.unit_capacitances([4], "sky130A", tmp_path)


@pytest.mark.parametrize("printed, message", [
    ("unit4 = garbage\n", "printed 'garbage'"), ("nothing\n", "no capacitance"), ("unit4 = -1e-15\n", "measured"),
])
def test_unit_capacitance_refuses_a_garbled_log(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, printed, ""))
    with pytest.raises(size.SizeError, match=message):
        size.unit_capacitances([4], "sky130A", tmp_path)


def test_unit_capacitance_refuses_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 1, "", "error"))
    with pytest.raises(size.SizeError, match="failed"):
        size.unit_capacitances([4], "sky130A", tmp_path)


@pytest.mark.parametrize("part, change, message", [
    ("wiring", lambda data: data.pop("g"), "g is missing"),
    ("wiring", lambda data: data["top"].update(fixed_ff="1"), "fixed_ff is not a number"),
    ("wiring", lambda data: data["g"].update(count="d"), "count"),
    ("wiring", lambda data: data["g"].pop("source"), "no source"),
    ("devices", lambda data: data.pop("comparator"), "comparator"),
    ("devices", lambda data: data["g"].update(ff=-1.0), "negative"),
    ("devices", lambda data: data["g"].update(ff=float("nan")), "not a number"),
    ("core", lambda data: data.pop("top"), "top is missing"),
    ("core", lambda data: data["top"].update(per_unit_ff=-0.5), "negative"),
    ("core", lambda data: data["plate_a"].update(fixed_ff="0.08"), "not a number"),
    ("core", lambda data: data["plate_a"].pop("source"), "no source"),
])
def test_garbled_parasitic_model_fails(tmp_path, part, change, message):
    paths = {"wiring": size.WIRING, "devices": size.DEVICES, "core": size.CORE}
    copies = {}
    for name, path in paths.items():
        data = yaml.safe_load(path.read_text())
        if name == part:
            change(data)
        copies[name] = tmp_path / f"{name}.yaml"
        copies[name].write_text(yaml.safe_dump(data))
    with pytest.raises(size.SizeError, match=message):
        size.load_parasitics(copies["wiring"], copies["devices"], copies["core"])


def test_missing_parasitic_model_fails(tmp_path):
    with pytest.raises(size.SizeError, match="cannot read"):
        size.load_parasitics(tmp_path / "wiring.yaml", size.DEVICES)
    with pytest.raises(size.SizeError, match="cannot read"):
        size.load_parasitics(size.WIRING, size.DEVICES, tmp_path / "core.yaml")


def test_core_wiring_scales_with_the_array(record):
    # the DAC part of the top plate grows with the 2^N units of a side, plate A's part does not
    model = size.load_parasitics()
    four = size.parasitics_ff(model, 4, 3, record["b"], record["c"])
    six = size.parasitics_ff(model, 6, 3, record["b"], record["c"])
    per_unit = model["core"]["top"]["per_unit_ff"]
    assert six["top"]["wiring"] - four["top"]["wiring"] == pytest.approx(per_unit * (64 - 16))
    assert six["plate_a"]["wiring"] == pytest.approx(four["plate_a"]["wiring"])
    assert six["top"]["wiring"] == pytest.approx(record["parasitics_ff"]["wiring"]["top"], abs=0.05)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("osr"),
    lambda data: data.update(kit="nokit"),
    lambda data: data["supply_v"].update(min=2.0),
    lambda data: data.update(band_hz=250e3),
])
def test_a_bad_spec_writes_nothing(root, tmp_path, change):
    data = yaml.safe_load((root / REFERENCE).read_text())
    change(data)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    out = tmp_path / "out"
    result = CliRunner().invoke(cli.main, ["size", str(path), "--out", str(out)])
    assert result.exit_code == 2
    assert "error:" in result.output
    assert not out.exists()


def test_a_spec_that_no_candidate_meets_writes_nothing(root, tmp_path, monkeypatch):
    monkeypatch.setattr(size, "B_MOST", 8)
    monkeypatch.setattr(size, "C_MOST", 16)
    data = yaml.safe_load((root / REFERENCE).read_text())
    data["figures"]["sndr_db"] = 70
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    out = tmp_path / "out"
    result = CliRunner().invoke(cli.main, ["size", str(path), "--out", str(out)])
    assert result.exit_code == 1
    assert "no candidate meets" in result.output and "the best, unit" in result.output
    assert not out.exists()


@pytest.mark.parametrize("sndr, gain, held, missed", [(30.0, 1.0, 2.0, None), (70.0, 10.0, None, 0.0),
                                                     (54.0, 10.0, 0.0, 1.0)])
def test_headroom_ladder_ends_where_a_row_is_missed(spec, record, sndr, gain, held, missed):
    item = size.design(6, record["unit"]["w_um"], record["unit"]["c_ff"], record["b"], record["c"],
                       size.load_parasitics())
    c_p = size.c_p_ff(item)
    easy = copy.deepcopy(spec)
    easy["figures"].update(sndr_db=sndr, shaping_gain_db=gain)
    room = size.headroom(easy, item, steps=2)
    assert room["c_p_ff"] == pytest.approx(c_p)
    assert room["step_ff"] == pytest.approx(c_p)
    assert room["held_ff"] == (None if held is None else pytest.approx(held * c_p))
    assert room["missed_ff"] == (None if missed is None else pytest.approx(missed * c_p))


def test_levels_span_plus_and_minus_one_and_a_half_percent():
    assert len(size.LEVELS) == 13
    assert size.LEVELS[0] == pytest.approx(0.985) and size.LEVELS[-1] == pytest.approx(1.015)
    assert size.LEVELS[6] == 1.0
    nominal = size.stimulus(1.0, 393 * 4e6 / 8192, 4e6, 7)
    assert abs(nominal).max() == pytest.approx(1.0, abs=1e-4)
    assert size.stimulus(1.0, 393 * 4e6 / 8192, 4e6, 7, 0.985) == pytest.approx(0.985 * nominal, rel=1e-12)


def test_averaged_gain_is_the_ratio_of_the_mean_powers():
    # the mean of the powers gives 10 log10(505) = 27.03 dB where the mean of the decibels gives 20 dB
    assert size.averaged_gain_db([10.0, 1000.0], [1.0, 1.0]) == pytest.approx(27.0329, abs=1e-4)
    result = size.summary(measured([10.0, 1000.0], [1.0, 1.0]), levels=range(2))
    assert result["gain_edge_db"]["worst"] == pytest.approx(27.0329, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_two_unequal_levels_in_both_orders(order):
    unplugged, plugged = [40.0, 1000.0][::order], [2.0, 4.0][::order]
    result = size.summary(measured(unplugged, plugged), levels=range(2))
    assert result["gain_edge_db"]["worst"] == pytest.approx(10 * math.log10(1040 / 6), abs=1e-9)
    assert result["level_gain_edge_db"]["worst"] == pytest.approx(10 * math.log10(20), abs=1e-9)


@pytest.mark.parametrize("edge, low, tone", [(58.0, 57.5, "low"), (57.5, 58.0, "edge")])
def test_sndr_is_the_lowest_tone_in_both_orders(edge, low, tone):
    result = size.summary(measured([10.0, 10.0], [1.0, 1.0], sndr={"edge": edge, "low": low}), levels=range(2))
    assert result["sndr_db"]["worst"] == 57.5 and result["sndr_db"]["tone"] == tone


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_of_two_in_both_orders(order):
    runs = measured([100.0, 100.0], [1.0, 1.0], seeds=(0, 1))
    seeds = [0, 1][::order]
    runs["edge_unplugged"][seeds[0]] = entry([10.0, 10.0], levels=range(2))
    result = size.summary(runs, levels=range(2))
    assert result["gain_edge_db"]["worst"] == pytest.approx(10.0)
    assert result["gain_edge_db"]["mean"] == pytest.approx(15.0)


def test_a_missing_level_fails():
    runs = measured([10.0] * 13, [1.0] * 13, levels=size.LEVELS)
    assert size.summary(runs)["gain_edge_db"]["worst"] == pytest.approx(10.0)
    runs["edge_unplugged"][0] = entry([10.0] * 12, levels=size.LEVELS[:-1])
    with pytest.raises(size.SizeError, match="levels"):
        size.summary(runs)


@pytest.mark.parametrize("garble", [
    lambda runs: runs["edge_plugged"][0]["noise"].__setitem__(1, math.nan),
    lambda runs: runs["edge_plugged"][0]["noise"].__setitem__(0, 0.0),
    lambda runs: runs["edge_plugged"][0]["sndr_db"].pop(),
    lambda runs: runs["edge_unplugged"].update({1: runs["edge_unplugged"][0]}),
    lambda runs: runs.pop("edge_plugged"),
])
def test_a_garbled_measurement_fails(garble):
    runs = measured([10.0, 10.0], [1.0, 1.0])
    garble(runs)
    with pytest.raises(size.SizeError):
        size.summary(runs, levels=range(2))


@pytest.mark.parametrize("gain, expected", [(11.0 + 1e-9, True), (11.0 - 1e-9, False)])
def test_averaged_gain_just_past_the_margin(spec, gain, expected):
    # levels at half and one and a half times a mean power that sits the gain above the plugged array's
    mean = 10 ** (gain / 10)
    result = size.summary(measured([0.5 * mean, 1.5 * mean], [1.0, 1.0]), levels=range(2))
    assert result["gain_edge_db"]["worst"] == pytest.approx(gain, abs=1e-9)
    assert size.meets(result, spec) is expected


@pytest.mark.xfail(strict=True, reason="the unplugged 6-bit array is barely dithered, and at the worst single one "
                                       "of the thirteen levels the chosen sizing's worst-of-30 gain reads 9.60 dB, "
                                       "below the 10 dB row, where the gain over the levels reads 11.11 dB")
def test_chosen_sizing_holds_its_gain_at_every_level(reference, spec):
    report = (reference["out"] / "size_report.txt").read_text()
    gain = re.search(r"gain at the worst single level\s+(\S+)\s+(\S+)", report)
    print(f"\nworst-of-30 shaping gain at the worst single level: {gain.group(2)} dB, mean {gain.group(1)} dB")
    assert float(gain.group(2)) >= spec["figures"]["shaping_gain_db"]


def test_unplugged_reference_swings_with_the_level(record, spec):
    # the chosen sizing at -1 dBFS and with the level 1 % lower and 0.5 % higher
    item = size.design(6, record["unit"]["w_um"], record["unit"]["c_ff"], record["b"], record["c"],
                       size.load_parasitics())
    where = size.conditions(spec)
    frequency = size.tones(spec)["edge"]
    worst = {}
    for scale in (0.99, 1.0, 1.005):
        noise = {}
        for plugged in (True, False):
            converter = loop.converter(6, item["b_effective"], item["c"], item["units"], item["unit_ff"],
                                       plugged=plugged)
            batch = loop.Batch(6)
            for seed in range(10):
                batch.add(converter, scale * size.stimulus(where["amplitude_v"], frequency, spec["rate_hz"], seed),
                          where["vdd"], where["temperature_c"], where["noise_v"], 0.0, where["kickback_v"], seed)
            noise[plugged] = spectrum.analyse(batch.run(), spec["rate_hz"], frequency, spec["band_hz"])["noise_power"]
        worst[scale] = float(np.min(10 * np.log10(noise[False] / noise[True])))
    print("\nworst-of-10 shaping gain of the chosen sizing against the level: "
          + ", ".join(f"{scale:g} of -1 dBFS {gain:.2f} dB" for scale, gain in worst.items()))
    assert worst[1.0] - min(worst[0.99], worst[1.005]) > 1.5
