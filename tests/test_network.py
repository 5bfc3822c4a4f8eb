import pytest

from bazshapesizer import network


def test_hand_values_b2_c16():
    result = network.predict(6, 2, 16)
    assert result["zero"] == pytest.approx(0.8919, abs=5e-5)
    assert result["attenuation"] == pytest.approx(9.25, abs=1e-9)


def test_hand_values_b2_c32():
    result = network.predict(6, 2, 32)
    assert result["zero"] == pytest.approx(0.9429, abs=5e-5)
    assert result["attenuation"] == pytest.approx(17.5, abs=1e-9)
    assert result["resolution_bits"] == pytest.approx(10.13, abs=5e-3)


def test_reference_sizing():
    result = network.predict(6, 16, 96)
    assert result["attenuation"] == pytest.approx(8.5)
    assert result["zero"] == pytest.approx(1 - 1 / 8.5)


def test_unequal_b_and_c_in_both_orders():
    forward = network.predict(6, 16, 96)
    swapped = network.predict(6, 96, 16)
    assert swapped["attenuation"] == pytest.approx(16 / 64 + 16 / 96 + 1)
    assert swapped["zero"] == pytest.approx(1 - 1 / swapped["attenuation"])
    assert forward["zero"] - swapped["zero"] > 0.5


def test_parasitics_move_the_network_the_expected_way():
    bare = network.predict(6, 16, 96)
    assert network.predict(6, 16, 96, g=1.5)["attenuation"] == pytest.approx(8.5 + 1.5 * 80 / 1024)
    assert network.predict(6, 16, 96, plate_a=1)["attenuation"] > bare["attenuation"]
    assert network.predict(6, 16, 96, plate_b=1)["attenuation"] > bare["attenuation"]
    assert network.predict(6, 16, 96, top=1)["attenuation"] < bare["attenuation"]
    assert network.predict(6, 16, 96, g=1)["zero"] > bare["zero"]


def test_conversion_step_is_one_unit_through_the_network():
    gains = network.coefficients(6, 16, 96)
    # a unit grounded moves the top by Vref over the whole top capacitance, less what bC0 returns
    top_capacitance = 64 + 16 - 16 * 16 / (16 + 96)
    assert gains["top_step"] == pytest.approx(-1 / top_capacitance)
    assert gains["g_step"] == pytest.approx(gains["top_step"] * 16 / 112)


@pytest.mark.parametrize("arguments", [
    (0, 16, 96), (6.5, 16, 96), (True, 16, 96), (6, 0, 96), (6, 16, -1), (6, "16", 96),
    (6, float("nan"), 96), (6, 16, None), (6, 16, 0),
])
def test_garbled_arguments_fail(arguments):
    with pytest.raises(network.NetworkError):
        network.predict(*arguments)


@pytest.mark.parametrize("lumps", [{"g": -0.1}, {"top": float("inf")}, {"plate_a": "1"}, {"plate_b": None}])
def test_garbled_parasitics_fail(lumps):
    with pytest.raises(network.NetworkError):
        network.predict(6, 16, 96, **lumps)


def test_missing_parasitic_fails(record):
    lumps = {"top": 1.0, "plate_a": 1.0, "plate_b": 1.0}
    with pytest.raises(network.NetworkError, match="g"):
        network.predict_from_record(record, lumps)


def test_record_prediction_adds_the_plate_coupling_to_b(record):
    units = network.in_units(record)
    coupling = record["parasitics_ff"]["plate_a_to_plate_b"]
    expected = network.predict(record["bits"], record["b"] + coupling / record["unit"]["c_ff"], record["c"], **units)
    assert network.predict_from_record(record) == expected
    without = dict(record, parasitics_ff=dict(record["parasitics_ff"], plate_a_to_plate_b=0.0))
    assert network.predict_from_record(without)["attenuation"] > expected["attenuation"]
