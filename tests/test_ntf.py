import json
import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest
from click.testing import CliRunner

from bazshapesizer import ntf
from bazshapesizer.benches import network as bench
from bazshapesizer.cli import main


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ntf")
    return {(b, c): ntf.deck(6, b, c, 1.8, folder / f"b{b}_c{c}") for b, c in ((2, 16), (16, 96), (96, 16))}


def test_hand_values_b2_c16():
    figures = ntf.equations(6, 2, 16, 1.8)
    assert figures["zero"] == pytest.approx(0.8919, abs=5e-5)
    assert figures["attenuation"] == pytest.approx(9.25, abs=1e-9)
    assert figures["resolution_bits"] == pytest.approx(6 + math.log2(9.25))
    # 3.6 V over 64 codes over 9.25
    assert figures["lsb_mv"] == pytest.approx(6.0811, abs=1e-4)


def test_hand_values_b16_c96():
    figures = ntf.equations(6, 16, 96, 1.62)
    assert figures["zero"] == pytest.approx(0.8824, abs=5e-5)
    assert figures["attenuation"] == pytest.approx(8.5, abs=1e-9)
    # 3.24 V over 64 codes over 8.5
    assert figures["lsb_mv"] == pytest.approx(5.9559, abs=1e-4)


@pytest.mark.parametrize("b, c", [(2, 16), (16, 96), (96, 16)])
def test_deck_lands_on_the_charge_equations(decks, b, c):
    predicted = ntf.equations(6, b, c, 1.8)
    for side in "pn":
        measured = decks[(b, c)][side]
        assert measured["zero"] == pytest.approx(predicted["zero"], abs=1e-4)
        assert measured["attenuation"] == pytest.approx(predicted["attenuation"], rel=5e-4)
        assert measured["lsb_mv"] == pytest.approx(predicted["lsb_mv"], rel=5e-4)
    assert ntf.agreement(decks[(b, c)], predicted)["agrees"]


def test_swapped_b_and_c_show_in_both_the_equations_and_the_deck(decks):
    forward, swapped = ntf.equations(6, 16, 96, 1.8), ntf.equations(6, 96, 16, 1.8)
    assert forward["zero"] - swapped["zero"] > 0.5
    assert decks[(16, 96)]["p"]["zero"] - decks[(96, 16)]["p"]["zero"] > 0.5


def test_suppression_closed_form_by_hand():
    assert ntf.suppression_db(0.8824, 10) == pytest.approx(-13.69, abs=0.01)
    assert ntf.suppression_db(0.0, 10) == pytest.approx(0.0, abs=1e-12)


def test_suppression_against_numeric_integration():
    edge = math.pi / 10
    frequency = numpy.linspace(0, edge, 200001)
    power = numpy.abs(1 - 0.8824 * numpy.exp(-1j * frequency)) ** 2
    area = numpy.sum(power[1:] + power[:-1]) / 2 * (frequency[1] - frequency[0])
    numeric = 10 * math.log10(area / edge)
    assert ntf.suppression_db(0.8824, 10) == pytest.approx(numeric, abs=1e-6)


def _sides(zero_p, zero_n, attenuation_p, attenuation_n):
    return {"p": {"zero": zero_p, "attenuation": attenuation_p}, "n": {"zero": zero_n, "attenuation": attenuation_n}}


PREDICTED = {"zero": 0.88, "attenuation": 8.5}


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_just_inside_both_limits_on_either_side(order):
    zeros = (0.88 + 0.99e-4, 0.88)[::order]
    attenuations = (8.5, 8.5 * (1 + 0.000499))[::order]
    worst = ntf.agreement(_sides(*zeros, *attenuations), PREDICTED)
    assert worst["agrees"]
    assert worst["zero_error"] == pytest.approx(0.99e-4)
    assert worst["attenuation_error_pct"] == pytest.approx(0.0499)


@pytest.mark.parametrize("order", [1, -1])
def test_zero_just_past_its_limit_on_either_side(order):
    zeros = (0.88 - 1.01e-4, 0.88)[::order]
    assert not ntf.agreement(_sides(*zeros, 8.5, 8.5), PREDICTED)["agrees"]


@pytest.mark.parametrize("order", [1, -1])
def test_attenuation_just_past_its_limit_on_either_side(order):
    attenuations = (8.5 * (1 - 0.000501), 8.5)[::order]
    assert not ntf.agreement(_sides(0.88, 0.88, *attenuations), PREDICTED)["agrees"]


@pytest.mark.parametrize("bits", [1, 4, 6])
def test_ideal_core_holds_two_to_the_bits_units_with_bit_k_on_two_to_the_k(bits):
    units = [line.split() for line in ntf.ideal_core(bits).splitlines() if line.startswith("cu")]
    for side in "pn":
        bottoms = [unit[2] for unit in units if unit[1] == f"top_{side}"]
        assert len(bottoms) == 2 ** bits and bottoms[0] == f"bit{bits - 1}_{side}" and bottoms[-1] == "vdd"
        for position in range(bits):
            assert bottoms.count(f"bit{position}_{side}") == 2 ** position


def test_ideal_core_has_the_ports_that_the_bench_drives():
    text, _ = bench.deck(bench.TEMPLATE.read_text(), ntf.ideal_record(6, 16, 96), "h", "n", 1.8, "full_scale")
    driven = next(line for line in text.splitlines() if line.startswith("xdut "))
    assert ntf.ideal_core(6).splitlines()[0].split()[2:] == driven.split()[1:-1]


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ntf.NtfError, match="not on the path"):
        ntf.deck(6, 2, 16, 1.8, tmp_path / "run")


def test_failing_run_is_an_error(tmp_path, monkeypatch):
    broken = tmp_path / "broken.spice"
    broken.write_text("* no nssar_ns here\n")
    monkeypatch.setattr(ntf, "IDEAL_NETWORK", broken)
    with pytest.raises(ntf.NtfError, match="ngspice failed"):
        ntf.deck(6, 2, 16, 1.8, tmp_path / "run")


def test_unreadable_figure_is_an_error(tmp_path, monkeypatch):
    lines = [f"{column}_{side}_{index} = 0.1" for column in ("x", "residue", "after") for side in "pn"
             for index in range(bench.CYCLES)]
    lines[4] = lines[4].replace("0.1", "0.1.2")
    monkeypatch.setattr(bench, "simulate", lambda path: "\n".join(lines))
    with pytest.raises(ntf.NtfError, match="not a number"):
        ntf.deck(6, 2, 16, 1.8, tmp_path / "run")


def test_log_without_figures_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda path: "Circuit: network bench\n")
    with pytest.raises(ntf.NtfError, match="no value"):
        ntf.deck(6, 2, 16, 1.8, tmp_path / "run")


def test_command_prints_both_columns_the_comparison_and_the_verdict(tmp_path):
    out, data, picture = tmp_path / "run", tmp_path / "ntf.json", tmp_path / "ntf.png"
    result = CliRunner().invoke(main, ["ntf", "--bits", "6", "--b", "2", "--c", "16", "--out", str(out),
                                       "--json", str(data), "--plot", str(picture)])
    assert result.exit_code == 0, result.output
    assert "charge equations" in result.output and "deck, p side" in result.output
    assert "0.891892" in result.output
    assert "NTF zero 0.943, input attenuation 17.5, comparator resolution 10.13 bits" in result.output
    assert "verdict               stable" in result.output
    assert (out / "network_full_scale.spice").exists() and (out / "network_full_scale.log").exists()
    written = json.loads(data.read_text())
    assert written["equations"]["zero"] == pytest.approx(0.8918919, abs=1e-7)
    assert written["stability"]["sum"] == pytest.approx(1.8918919, abs=1e-7)
    assert set(written["deck"]) == {"p", "n"}
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_into_a_missing_folder_fails_the_command(tmp_path):
    picture = tmp_path / "missing" / "ntf.png"
    result = CliRunner().invoke(main, ["ntf", "--bits", "6", "--b", "2", "--c", "16", "--out", str(tmp_path / "run"),
                                       "--plot", str(picture)])
    assert result.exit_code == 1
    assert "error:" in result.output
    assert not picture.exists()


def test_input_that_does_not_fit_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = CliRunner().invoke(main, ["ntf", "--bits", "2", "--b", "16", "--c", "96", "--out", "relative/run"])
    assert result.exit_code == 1
    assert "DOES NOT FIT" in result.output
    assert "verdict               FAILS" in result.output


def test_failed_deck_prints_no_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    data = tmp_path / "ntf.json"
    result = CliRunner().invoke(main, ["ntf", "--bits", "6", "--b", "2", "--c", "16", "--out", str(tmp_path),
                                       "--json", str(data)])
    assert result.exit_code == 1
    assert "ngspice is not on the path" in result.output
    assert "deck, p side" not in result.output
    assert not data.exists()


@pytest.mark.parametrize("arguments, name", [
    (["--bits", "0", "--b", "2", "--c", "16"], "--bits"),
    (["--bits", "13", "--b", "2", "--c", "16"], "--bits"),
    (["--bits", "30", "--b", "2", "--c", "16"], "--bits"),
    (["--bits", "six", "--b", "2", "--c", "16"], "--bits"),
    (["--b", "2", "--c", "16"], "--bits"),
    (["--bits", "6", "--b", "0", "--c", "16"], "--b"),
    (["--bits", "6", "--b", "-2", "--c", "16"], "--b"),
    (["--bits", "6", "--b", "two", "--c", "16"], "--b"),
    (["--bits", "6", "--b", "nan", "--c", "16"], "--b"),
    (["--bits", "6", "--c", "16"], "--b"),
    (["--bits", "6", "--b", "2", "--c", "0"], "--c"),
    (["--bits", "6", "--b", "2", "--c", "-16"], "--c"),
    (["--bits", "6", "--b", "2", "--c", "sixteen"], "--c"),
    (["--bits", "6", "--b", "2", "--c", "inf"], "--c"),
    (["--bits", "6", "--b", "2"], "--c"),
    (["--bits", "6", "--b", "2", "--c", "16", "--osr", "1"], "--osr"),
    (["--bits", "6", "--b", "2", "--c", "16", "--osr", "0.5"], "--osr"),
    (["--bits", "6", "--b", "2", "--c", "16", "--osr", "1.0"], "--osr"),
    (["--bits", "6", "--b", "2", "--c", "16", "--input-dbfs", "0.01"], "--input-dbfs"),
    (["--bits", "6", "--b", "2", "--c", "16", "--input-dbfs", "0.5"], "--input-dbfs"),
    (["--bits", "6", "--b", "2", "--c", "16", "--vdd", "0"], "--vdd"),
])
def test_bad_arguments_name_the_argument(tmp_path, arguments, name):
    result = CliRunner().invoke(main, ["ntf", "--out", str(tmp_path), *arguments])
    assert result.exit_code == 2
    assert f"'{name}'" in result.output
    assert not any(tmp_path.iterdir())


def test_input_level_of_zero_dbfs_is_judged_and_does_not_fit(tmp_path):
    result = CliRunner().invoke(main, ["ntf", "--bits", "6", "--b", "2", "--c", "16", "--out", str(tmp_path),
                                       "--input-dbfs", "0"])
    assert result.exit_code == 1
    assert "input at 0 dBFS       DOES NOT FIT" in result.output


def test_b_and_c_swapped_in_the_equations_fail_the_command(root, tmp_path):
    copy = tmp_path / "copy"
    for folder in ("bazshapesizer", "benches"):
        shutil.copytree(root / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(root / "tests" / "faults" / "b_c_swapped.patch")], cwd=copy,
                   check=True)
    result = subprocess.run([sys.executable, "-c", "from bazshapesizer.cli import main; main()", "ntf", "--bits", "6",
                             "--b", "16", "--c", "96", "--out", str(tmp_path / "run")],
                            cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "deck against the charge equations: DISAGREES" in result.stdout
    assert "0.294118" in result.stdout
