import json
import shutil

import pytest
from click.testing import CliRunner

from bazshapesizer import cli
from bazshapesizer import sampler as samplers


@pytest.fixture
def folder(root, tmp_path):
    shutil.copy(root / "design" / "sizing.json", tmp_path / "sizing.json")
    return tmp_path


def run(folder, fin="191.47k", fs="4M"):
    return CliRunner().invoke(cli.main, ["switch", str(folder), "--fin", fin, "--fs", fs])


def passing_stress(spec, record, section, kit_folder, work):
    row = {"device": "main", "kind": "nfet",
           "pairs": {"gate-source": {"volts": 1.5, "time": 0.0}, "gate-drain": {"volts": 1.5, "time": 0.0},
                     "drain-source": {"volts": 1.0, "time": 0.0}},
           "junctions": {"bulk-drain": {"volts": 0.1, "time": 0.0}, "bulk-source": {"volts": 0.1, "time": 0.0}}}
    return {corner: [row] for corner in samplers.STRESS_CORNERS}


def fake_capacitors(kit_folder, work):
    return {side: 2.0 * side * side for side in samplers.CAPACITOR_SIDES_UM}


@pytest.mark.parametrize("fin, fs, message", [("abc", "4M", "not a frequency"), ("191.47k", "4G", "not a frequency"),
                                              ("2M", "4M", "not below half the rate"),
                                              ("191.47k", "5.3M", "no sampling time")])
def test_refusals_of_tone_and_rate_write_nothing(folder, fin, fs, message):
    before = (folder / "sizing.json").read_bytes()
    result = run(folder, fin, fs)
    assert result.exit_code == 2, result.output
    assert message in result.output
    assert (folder / "sizing.json").read_bytes() == before


def test_a_missing_record_is_refused(tmp_path):
    result = run(tmp_path)
    assert result.exit_code == 2
    assert "no sizing record" in result.output


@pytest.mark.parametrize("change, message", [
    (lambda data: "{not json", "not JSON"),
    (lambda data: json.dumps({**data, "bits": 8}), "8 bits"),
    (lambda data: json.dumps({key: value for key, value in data.items() if key != "loop"}), "loop"),
    (lambda data: json.dumps({**data, "name": "nokit_spec"}), "no specification"),
])
def test_a_garbled_record_or_another_bit_count_is_refused(folder, change, message):
    data = json.loads((folder / "sizing.json").read_text())
    (folder / "sizing.json").write_text(change(data))
    before = (folder / "sizing.json").read_bytes()
    result = run(folder)
    assert result.exit_code == 2, result.output
    assert message in result.output
    assert (folder / "sizing.json").read_bytes() == before


def test_writes_a_changed_section_once(folder, monkeypatch):
    monkeypatch.setattr(samplers, "stress", passing_stress)
    monkeypatch.setattr(samplers, "least_capacitor_ff", fake_capacitors)
    first = run(folder)
    assert first.exit_code == 0, first.output
    assert "wrote the sampler section" in first.output
    written = (folder / "sizing.json").read_bytes()
    second = run(folder)
    assert second.exit_code == 0, second.output
    assert "unchanged" in second.output
    assert (folder / "sizing.json").read_bytes() == written


def test_an_unmet_rule_writes_nothing(folder, monkeypatch):
    def failing_stress(*args):
        found = passing_stress(*args)
        found["ss_cold"][0]["pairs"]["gate-source"]["volts"] = 1.9801
        return found
    monkeypatch.setattr(samplers, "stress", failing_stress)
    monkeypatch.setattr(samplers, "least_capacitor_ff", fake_capacitors)
    before = (folder / "sizing.json").read_bytes()
    result = run(folder)
    assert result.exit_code == 1
    assert "stress at 1.98 V (main, gate-source)" in result.output
    assert (folder / "sizing.json").read_bytes() == before


@pytest.fixture(scope="module")
def reference(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    shutil.copy(root / "design" / "sizing.json", folder / "sizing.json")
    before = (folder / "sizing.json").read_bytes()
    return run(folder), before, folder


def test_reference_prints_sizes_transfer_and_stress(reference, record):
    result, before, folder = reference
    for text in ("main switch  nfet_01v8 0.6 um", "boost        cap_mim_m3_1 9 um", "predicted at the given tone, 191.47 kHz",
                 "stress at 1.98 V, largest over ff and ss", "rules"):
        assert text in result.output, text
    assert (folder / "sizing.json").read_bytes() == before


@pytest.mark.xfail(strict=True, reason="the reference sampler misses the stress rule at 1.98 V by about 2 %: the "
                   "main switch's gate-source at ss_cold when the band-edge tone steps ahead of the top plate, "
                   "and the rail-held helpers by about 10 mV on the sample control's edges (design review, R26)")
def test_reference_sampler_meets_every_rule(reference):
    result, _, _ = reference
    assert result.exit_code == 0, result.output
