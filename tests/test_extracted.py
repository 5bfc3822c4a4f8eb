import re

import pytest

from bazshapesizer import extracted, network


@pytest.fixture
def lumps_netlist(root):
    return (root / "tests" / "cases" / "lumps.spice").read_text()


def test_wiring_sums_each_node(lumps_netlist):
    lumps, coupling = extracted.wiring(lumps_netlist, "p")
    assert lumps["g"] == pytest.approx(10 + 2.5 + 1.5 + 0.5)
    assert lumps["plate_a"] == pytest.approx(12 + 0.5)
    assert lumps["plate_b"] == pytest.approx(1)
    assert lumps["top"] == pytest.approx(2)
    assert coupling == pytest.approx(0.8)


def test_sides_are_kept_apart(lumps_netlist):
    lumps, coupling = extracted.wiring(lumps_netlist, "n")
    assert lumps == {"top": 0, "plate_a": 0, "plate_b": 0, "g": pytest.approx(7)}
    assert coupling == 0


def _flattened_core(text):
    return re.sub(r"\b([ab]_[pn])\b", r"xns_\1", text)


def test_flattened_core_holds_the_plates_under_its_ns_instance(lumps_netlist):
    core = _flattened_core(lumps_netlist).replace(".ends", "C11 top_p bit5_p 1.5f\nC12 top_p xns_a_p 2f\n.ends")
    lumps, coupling = extracted.wiring(core, "p")
    assert lumps == dict(extracted.wiring(lumps_netlist, "p")[0], top=pytest.approx(2 + 1.5))
    assert coupling == pytest.approx(0.8)


def test_plates_under_both_names_fail(lumps_netlist):
    with pytest.raises(extracted.ExtractionError, match="both a_p and xns_a_p"):
        extracted.wiring(lumps_netlist + _flattened_core(lumps_netlist), "p")


def test_prediction_uses_the_extracted_wiring(lumps_netlist, record):
    result = extracted.prediction(lumps_netlist, record, "p")
    devices = record["parasitics_ff"]["devices"]
    unit = record["unit"]["c_ff"]
    expected = network.predict(6, record["b"] + 0.8 / unit, record["c"], top=(devices["top"] + 2) / unit,
                               plate_a=(devices["plate_a"] + 12.5) / unit,
                               plate_b=(devices["plate_b"] + 1) / unit, g=(devices["g"] + 14.5) / unit)
    assert result["attenuation"] == pytest.approx(expected["attenuation"])
    assert result["zero"] == pytest.approx(expected["zero"])


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2p", 2e-12), ("3e-15", 3e-15), ("0.5fF", 0.5e-15),
                                          ("1meg", 1e6), ("4", 4.0)])
def test_values(text, value):
    assert extracted.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("card", ["C1 g_p vss 1..5f", "C1 g_p vss", "C1 g_p vss c=1f", "C1 g_p vss 5x"])
def test_garbled_capacitor_fails(card):
    with pytest.raises(extracted.ExtractionError):
        extracted.capacitors(card + "\n")
