import copy
import math
import re

import pytest
import yaml

from bazshapesizer import spec as specs

REMOVED = type("Removed", (), {"__repr__": lambda self: "removed"})()

EXPECTED = {
    "name": "audio_band_4ms",
    "kit": "sky130",
    "bits": 6,
    "osr": 10.0,
    "rate_hz": 4.0e6,
    "band_hz": 200.0e3,
    "supply_v": {"min": 1.62, "nominal": 1.8, "max": 1.98},
    "temperature_c": {"min": -40.0, "max": 125.0},
    "tone": {"level_dbfs": -1.0, "band_edge_hz": 191.47e3, "middle_hz": 60.06e3, "low_hz": 20.0e3},
    "figures": {"sndr_db": 54.0, "shaping_gain_db": 10.0, "power_uw": 80.0, "comparator_noise_uv": 300.0,
                "comparator_kickback_uv": 100.0, "area_mm2": 0.12},
}


@pytest.fixture
def reference_path(root):
    return root / "specs" / "audio_band_4ms.yaml"


@pytest.fixture
def reference(reference_path):
    return yaml.safe_load(reference_path.read_text())


@pytest.fixture
def pdk_root(tmp_path):
    folder = tmp_path / "pdk"
    (folder / "sky130A").mkdir(parents=True)
    return folder


def changed(reference, changes):
    data = copy.deepcopy(reference)
    for key, value in changes:
        *sections, last = key.split(".")
        target = data
        for section in sections:
            target = target[section]
        if value is REMOVED:
            del target[last]
        else:
            target[last] = value
    return data


def case(key, *changes):
    return pytest.param(key, changes, id=", ".join(f"{name}={value!r}" for name, value in changes))


def refused(key):
    return pytest.raises(specs.SpecError, match=rf"^{re.escape(key)} ")


def test_reference_file_loads(reference_path):
    data = specs.load(reference_path)
    assert data == EXPECTED
    assert type(data["bits"]) is int
    for key in specs.NUMBERS:
        assert type(data[key]) is float
    for section, keys in specs.SECTIONS.items():
        assert list(data[section]) == list(keys)
        assert all(type(value) is float for value in data[section].values())


def test_check_returns_a_copy(reference, pdk_root):
    data = specs.check(reference, pdk_root)
    data["supply_v"]["min"] = 0.0
    assert reference["supply_v"]["min"] == 1.62


# structure and types
@pytest.mark.parametrize("key, changes", [
    case("name", ("name", REMOVED)),
    case("tone", ("tone", REMOVED)),
    case("figures.area_mm2", ("figures.area_mm2", REMOVED)),
    case("temperature_c.max", ("temperature_c.max", REMOVED)),
    case("sample_rate_hz", ("sample_rate_hz", 4e6)),
    case("supply_v.typical", ("supply_v.typical", 1.8)),
    case("figures.gain_db", ("figures.gain_db", 10)),
    case("tone", ("tone", "191.47e3")),
    case("figures", ("figures", [54, 10])),
    case("rate_hz", ("rate_hz", "4e6")),
    case("osr", ("osr", True)),
    case("band_hz", ("band_hz", [200e3])),
    case("supply_v.min", ("supply_v.min", None)),
    case("figures.sndr_db", ("figures.sndr_db", "54 dB")),
    case("bits", ("bits", 6.5)),
    case("bits", ("bits", 6.0)),
    case("bits", ("bits", "6")),
    case("bits", ("bits", True)),
    case("name", ("name", "audio band")),
    case("name", ("name", "")),
    case("name", ("name", 4)),
    case("kit", ("kit", 130)),
    case("rate_hz", ("rate_hz", math.inf)),
    case("tone.level_dbfs", ("tone.level_dbfs", math.nan)),
    case("temperature_c.max", ("temperature_c.max", -math.inf)),
])
def test_garbled_fields_fail(reference, pdk_root, key, changes):
    with refused(key):
        specs.check(changed(reference, changes), pdk_root)


# just past each limit
@pytest.mark.parametrize("key, changes", [
    case("bits", ("bits", 0)),
    case("bits", ("bits", 13)),
    case("osr", ("osr", 1.0), ("band_hz", 2.0e6)),
    case("osr", ("osr", 0.5), ("band_hz", 4.0e6)),
    case("rate_hz", ("rate_hz", 0.0)),
    case("rate_hz", ("rate_hz", -4.0e6)),
    case("band_hz", ("band_hz", 200e3 * (1 + 2e-6))),
    case("band_hz", ("band_hz", 200e3 * (1 - 2e-6))),
    case("supply_v.min", ("supply_v.min", 1.800001)),
    case("supply_v.nominal", ("supply_v.nominal", 1.980001)),
    case("supply_v.nominal", ("supply_v.max", 1.799999)),
    case("supply_v.min", ("supply_v.min", 0.0)),
    case("supply_v.min", ("supply_v.min", -0.1)),
    case("temperature_c.min", ("temperature_c.min", 125.001)),
    case("temperature_c.min", ("temperature_c.max", -40.001)),
    case("temperature_c.min", ("temperature_c.min", -273.15)),
    case("temperature_c.min", ("temperature_c.min", -300)),
    case("tone.level_dbfs", ("tone.level_dbfs", 0.001)),
    case("tone.band_edge_hz", ("tone.band_edge_hz", 200e3)),
    case("tone.band_edge_hz", ("tone.band_edge_hz", 0.0)),
    case("tone.low_hz", ("tone.low_hz", 0.0)),
    case("tone.low_hz", ("tone.low_hz", -20e3)),
    case("tone.low_hz", ("tone.low_hz", 200e3)),
    case("tone.low_hz", ("tone.low_hz", 60.06e3)),
    case("tone.low_hz", ("tone.low_hz", 60.07e3)),
    case("tone.middle_hz", ("tone.middle_hz", 0.0)),
    case("tone.middle_hz", ("tone.middle_hz", 200e3)),
    case("tone.middle_hz", ("tone.middle_hz", 191.47e3)),
    case("tone.middle_hz", ("tone.middle_hz", 191.48e3)),
    case("figures.sndr_db", ("figures.sndr_db", 0)),
    case("figures.shaping_gain_db", ("figures.shaping_gain_db", 0)),
    case("figures.power_uw", ("figures.power_uw", 0)),
    case("figures.power_uw", ("figures.power_uw", -80)),
    case("figures.comparator_noise_uv", ("figures.comparator_noise_uv", 0)),
    case("figures.comparator_kickback_uv", ("figures.comparator_kickback_uv", 0)),
    case("figures.area_mm2", ("figures.area_mm2", 0)),
    case("kit", ("kit", "nokit")),
])
def test_values_past_a_limit_fail(reference, pdk_root, key, changes):
    with refused(key):
        specs.check(changed(reference, changes), pdk_root)


# just inside each limit
@pytest.mark.parametrize("key, changes", [
    case("bits", ("bits", 1)),
    case("bits", ("bits", 12)),
    case("osr", ("osr", 1.0001), ("band_hz", 4.0e6 / 2 / 1.0001)),
    case("rate_hz", ("rate_hz", 1.0), ("band_hz", 0.05), ("tone.band_edge_hz", 0.04), ("tone.middle_hz", 0.02),
         ("tone.low_hz", 0.01)),
    case("band_hz", ("band_hz", 200e3 * (1 + 0.5e-6))),
    case("band_hz", ("band_hz", 200e3 * (1 - 0.5e-6))),
    case("supply_v.min", ("supply_v.min", 1.8)),
    case("supply_v.min", ("supply_v.min", 0.001)),
    case("supply_v.max", ("supply_v.max", 1.8)),
    case("temperature_c.min", ("temperature_c.min", 125)),
    case("temperature_c.min", ("temperature_c.min", -273.14)),
    case("tone.level_dbfs", ("tone.level_dbfs", 0)),
    case("tone.band_edge_hz", ("tone.band_edge_hz", 199.999e3)),
    case("tone.low_hz", ("tone.low_hz", 0.001)),
    case("tone.low_hz", ("tone.low_hz", 60.059e3)),
    case("tone.middle_hz", ("tone.middle_hz", 20.001e3)),
    case("tone.middle_hz", ("tone.middle_hz", 191.469e3)),
    case("figures.area_mm2", ("figures.area_mm2", 1e-6)),
    case("name", ("name", "Audio_Band_2")),
])
def test_values_inside_a_limit_pass(reference, pdk_root, key, changes):
    data = specs.check(changed(reference, changes), pdk_root)
    *sections, last = key.split(".")
    for section in sections:
        data = data[section]
    assert data[last] == dict(changes)[key]


# the kit and the PDK
def test_kit_under_a_pdk_root_passes(reference, pdk_root):
    assert specs.check(reference, pdk_root)["kit"] == "sky130"


def test_kit_found_through_the_environment(reference, pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    assert specs.check(reference)["kit"] == "sky130"


def test_unknown_kit_fails(reference, pdk_root):
    with pytest.raises(specs.SpecError, match="^kit nokit is not a known kit"):
        specs.check(changed(reference, [("kit", "nokit")]), pdk_root)


def test_unset_pdk_root_fails(reference, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(specs.SpecError, match="^kit sky130 cannot be found because PDK_ROOT is not set"):
        specs.check(reference)


def test_empty_pdk_root_fails(reference, tmp_path):
    with pytest.raises(specs.SpecError, match="^kit sky130 is not on this machine"):
        specs.check(reference, tmp_path)


def test_empty_pdk_root_in_the_environment_fails(reference, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(specs.SpecError, match="^kit sky130 is not on this machine"):
        specs.check(reference)


# files
def test_missing_file_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="no specification"):
        specs.load(tmp_path / "spec.yaml")


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="cannot be read"):
        specs.load(tmp_path)


def test_file_that_is_not_yaml_fails(root):
    with pytest.raises(specs.SpecError, match="is not YAML"):
        specs.load(root / "tests" / "cases" / "specs" / "not_yaml.yaml")


def test_top_level_list_fails(root):
    with pytest.raises(specs.SpecError, match="does not hold a mapping at the top"):
        specs.load(root / "tests" / "cases" / "specs" / "top_level_list.yaml")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text("")
    with pytest.raises(specs.SpecError, match="does not hold a mapping at the top"):
        specs.load(path)


def test_check_of_a_list_fails(pdk_root):
    with pytest.raises(specs.SpecError, match="^specification is not a mapping"):
        specs.check([{"name": "audio_band_4ms"}], pdk_root)


def test_repeated_key_fails(reference_path, tmp_path, pdk_root):
    path = tmp_path / "spec.yaml"
    path.write_text(reference_path.read_text() + "bits: 7\n")
    with pytest.raises(specs.SpecError, match="key bits appears twice"):
        specs.load(path, pdk_root)


@pytest.mark.parametrize("written", ["4e6", "4.0e6"])
def test_exponent_without_a_sign_is_a_string(reference_path, tmp_path, pdk_root, written):
    text = reference_path.read_text()
    assert "rate_hz: 4.0e+6\n" in text
    path = tmp_path / "spec.yaml"
    path.write_text(text.replace("rate_hz: 4.0e+6\n", f"rate_hz: {written}\n"))
    with pytest.raises(specs.SpecError, match=r"^rate_hz is a string, not a number.*exponent with a sign"):
        specs.load(path, pdk_root)
