import importlib.util

import pytest
from click.testing import CliRunner

from bazshapesizer.benches import ngspice
from bazshapesizer.benches import weights as bench

IDEAL = [32, 16, 8, 4, 2, 1]
UNIT_V = 0.025


@pytest.fixture(scope="module")
def carry(request):
    path = request.config.rootpath / "design" / "major_carry.py"
    spec = importlib.util.spec_from_file_location("major_carry", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drops(weights, unit_v=UNIT_V, extra=None):
    """How far each carry code takes the top plate down with these weights, and an extra drop in units."""
    extra = extra or {}
    result = {}
    for side in "pn":
        result[side] = {}
        for below, above in ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)):
            for code in (below, above):
                if code:
                    units = sum(w for position, w in zip(range(5, -1, -1), weights[side]) if code >> position & 1)
                    result[side][code] = (units + extra.get((side, code), 0.0)) * unit_v
    return result


def test_weights_that_match_pass(carry):
    weights = {"p": IDEAL, "n": IDEAL}
    rows, worst, passed = carry.compare(drops(weights), weights, {"p": UNIT_V, "n": UNIT_V}, 6)
    assert passed and len(rows) == 12
    assert abs(worst["miss"]) < 1e-9 and all(row["step_expected"] == 1 for row in rows)


@pytest.mark.parametrize("extra, passed", [(0.24, True), (0.26, False), (-0.26, False)])
def test_carry_just_inside_or_past_the_tolerance(carry, extra, passed):
    weights = {"p": IDEAL, "n": IDEAL}
    measured = drops(weights, extra={("n", 16): extra})
    rows, worst, result = carry.compare(measured, weights, {"p": UNIT_V, "n": UNIT_V}, 6)
    assert result is passed
    assert worst["side"] == "n" and worst["bit"] == 4 and worst["miss"] == pytest.approx(extra)


@pytest.mark.parametrize("large", ["p", "n"])
def test_worst_miss_is_the_larger_of_the_two_sides_in_either_order(carry, large):
    small = "n" if large == "p" else "p"
    weights = {"p": IDEAL, "n": IDEAL}
    measured = drops(weights, extra={(large, 8): -0.4, (small, 2): 0.3})
    _, worst, passed = carry.compare(measured, weights, {"p": UNIT_V, "n": UNIT_V}, 6)
    assert not passed and worst["side"] == large and worst["bit"] == 3
    assert worst["miss"] == pytest.approx(-0.4)


def test_group_a_unit_large_in_the_circuit_misses_its_carry(carry):
    drawn = {"p": [33] + IDEAL[1:], "n": IDEAL}
    _, worst, passed = carry.compare(drops(drawn), {"p": IDEAL, "n": IDEAL}, {"p": UNIT_V, "n": UNIT_V}, 6)
    assert not passed and worst["bit"] == 5 and worst["miss"] == pytest.approx(1.0)


def test_holds_visit_every_carry_code_once_a_side_from_the_base(carry):
    sequence, where = carry.holds(6)
    assert sequence[-1][1] == 0
    for side in "pn":
        visited = sorted(code for hold_side, code in sequence if hold_side == side and code)
        assert visited == [1, 2, 3, 4, 7, 8, 15, 16, 31, 32]
    for (side, code), (first, middle, last) in where.items():
        assert sequence[middle - 1] == (side, code) and sequence[last - 1] == (side, 0)
        assert first == 0 or sequence[first - 1][1] == 0


def log(weights=None, unit_mv=25.0, supply="1.8000"):
    lines = [f"supply_v = {supply}"] if supply is not None else []
    for side in "pn":
        for position, weight in zip(range(5, -1, -1), weights or IDEAL):
            lines.append(f"weight_bit{position}_{side} = {weight}")
        lines.append(f"unit_step_top_mv_{side} = {unit_mv}")
    return "\n".join(lines)


def test_weights_log_is_read(carry):
    given = carry.read_weights(log(), 6)
    assert given["weights"]["n"] == IDEAL and given["unit_top_v"]["p"] == pytest.approx(0.025)
    assert given["supply_v"] == 1.8


@pytest.mark.parametrize("text, error", [
    (log().replace("weight_bit2_n = 4\n", ""), "no weight_bit2_n"),
    (log().replace("weight_bit2_n = 4", "weight_bit2_n = 4.0.1"), "not a number"),
    (log(unit_mv=0), "moves 0.0 V"),
    (log(supply=None), "no supply_v"),
    ("", "no weight_bit5_p"),
])
def test_missing_or_garbled_weights_log_fails(carry, text, error):
    with pytest.raises((carry.CarryError, ngspice.BenchError), match=error):
        carry.read_weights(text, 6)


@pytest.mark.parametrize("header, error", [(".temp 27\n", "no .param vdd"), (".param vdd=1.8V\n", "not a number")])
def test_header_without_a_supply_fails(carry, header, error):
    with pytest.raises((carry.CarryError, ngspice.BenchError), match=error):
        carry.supply(header)


def test_header_supply_is_read(carry):
    assert carry.supply("* tt\n.option seed=1\n.temp 27\n.param vdd=1.62\n") == 1.62


@pytest.fixture
def files(tmp_path, root, monkeypatch, capsys):
    """A header, the ideal core, a copy with its p MSB a unit too large, and the weights log of the ideal core."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    core = root / "tests" / "cases" / "ideal_core.spice"
    last = "cu5_31_p top_p bit5_p 20f\n"
    large = tmp_path / "msb_unit_large.spice"
    large.write_text(core.read_text().replace(last, last + "cu5_32_p top_p bit5_p 20f\n"))
    run = tmp_path / "weights"
    run.mkdir()
    for name, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", core),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert bench.main() == 0
    weights = tmp_path / "weights.log"
    weights.write_text(capsys.readouterr().out)
    return {"header": header, "core": core, "large": large, "weights": weights, "work": tmp_path / "carry"}


def invoke(carry, files, netlist, *more):
    arguments = ["--netlist", str(netlist), "--header", str(files["header"]), "--weights", str(files["weights"]),
                 "--work", str(files["work"]), *more]
    return CliRunner().invoke(carry.main, arguments)


def test_ideal_core_passes_against_its_own_weights(carry, files):
    result = invoke(carry, files, files["core"])
    assert result.exit_code == 0, result.output
    figures = ngspice.values(result.output)
    assert float(figures["carry_miss_units"]) < 1e-3


def test_msb_a_unit_large_fails_against_the_weights_of_the_ideal_core(carry, files):
    result = invoke(carry, files, files["large"])
    assert result.exit_code == 1
    assert float(ngspice.values(result.output)["carry_miss_units"]) > 0.9
    assert "bit 5 of side p" in result.output


def test_supply_that_differs_from_the_weights_fails(carry, files):
    files["header"].write_text(".temp 27\n.param vdd=1.62\n")
    result = invoke(carry, files, files["core"])
    assert result.exit_code == 1 and "measured at 1.8 V" in result.output


def test_missing_netlist_fails(carry, files, tmp_path):
    result = invoke(carry, files, tmp_path / "absent.spice")
    assert result.exit_code != 0
