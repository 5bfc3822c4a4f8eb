import copy
import json

import pytest

from bazshapesizer import record as records


def test_reference_record_loads(root):
    data = records.load(root / "design" / "sizing.json")
    assert (data["bits"], data["b"], data["c"]) == (6, 12, 56)


def test_parasitics_add_devices_and_wiring(record):
    lumps = records.parasitics_ff(record)
    for node in records.NODES:
        assert lumps[node] == pytest.approx(record["parasitics_ff"]["devices"][node]
                                            + record["parasitics_ff"]["wiring"][node])


def test_tcl_carries_every_switch(record):
    text = records.tcl(record)
    assert "set b 12\n" in text and "set c 56\n" in text
    assert "set dac_columns 16\n" in text and text.count(" p bit5}") == 32
    for name in records.SWITCHES:
        assert f"set {name}_w " in text and f"set {name}_fingers " in text
    for name in records.COMPARATOR:
        assert f"set comparator_{name}_w " in text and f"set comparator_{name}_device sky130_fd_pr__" in text


def test_load_on_g_by_hand():
    # cC0 10 x 20 = 200, g 1 + 2 = 3, plate B 0.5 + 0.5 = 1, and bC0 2 x 20 = 40 in series with
    # the DAC 4 x 20 = 80, the top plate's 1 + 4 = 5 and plate A's 1 + 1 = 2, together 87
    data = {"bits": 2, "b": 2, "c": 10, "unit": {"c_ff": 20.0},
            "parasitics_ff": {"devices": {"top": 1.0, "plate_a": 1.0, "plate_b": 0.5, "g": 1.0},
                              "wiring": {"top": 4.0, "plate_a": 1.0, "plate_b": 0.5, "g": 2.0}}}
    assert records.load_on_g_ff(data) == pytest.approx(200 + 3 + 40 * 87 / 127 + 1, rel=1e-12)


def test_kickback_charge_is_the_step_on_the_load(record):
    kickback = record["comparator"]["kickback"]
    assert kickback["load_on_g_ff"] == pytest.approx(records.load_on_g_ff(record), abs=0.01)
    # 1347.7 fF times 100 uV is 134.77 aC
    assert kickback["charge_ac"] == pytest.approx(kickback["load_on_g_ff"] * kickback["step_uv"] * 1e-3, abs=0.01)
    assert kickback["step_uv"] == 100


def test_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no sizing record"):
        records.load(tmp_path / "sizing.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"bits": 6, "b": 16,')
    with pytest.raises(records.RecordError, match="not JSON"):
        records.load(path)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c"),
    lambda data: data["switches"].pop("s3_p"),
    lambda data: data["parasitics_ff"]["wiring"].pop("g"),
    lambda data: data["timing_ns"].pop("redistribute"),
    lambda data: data.update(b=16.5),
    lambda data: data.update(bits="6"),
    lambda data: data.update(c=0),
    lambda data: data["unit"].update(c_ff=True),
    lambda data: data["switches"]["s4"].update(w_um=-2),
    lambda data: data["parasitics_ff"]["devices"].update(top=-0.1),
    lambda data: data["switches"]["s1"].update(device=1),
    lambda data: data["parasitics_ff"].pop("plate_a_to_plate_b"),
    lambda data: data["parasitics_ff"].update(plate_a_to_plate_b=-0.1),
    lambda data: data["parasitics_ff"].update(plate_a_to_plate_b="3"),
    lambda data: data.pop("comparator"),
    lambda data: data["comparator"]["devices"].pop("input"),
    lambda data: data["comparator"].pop("kickback"),
    lambda data: data["comparator"]["kickback"].pop("charge_ac"),
    lambda data: data["comparator"]["kickback"].update(load_on_g_ff="1347.7"),
    lambda data: data["comparator"]["kickback"].update(step_uv=0),
    lambda data: data["comparator"]["kickback"].update(charge_ac=-134.77),
    lambda data: data["comparator"]["devices"]["capacitor"].update(l_um=0),
    lambda data: data["comparator"].pop("reset_ns"),
    lambda data: data["comparator"].update(predicted={}),
    lambda data: data["comparator"]["predicted"]["ff_hot"].update(noise_uv="193"),
])
def test_garbled_fields_fail(record, change):
    data = copy.deepcopy(record)
    change(data)
    with pytest.raises(records.RecordError):
        records.check(data)


def test_zero_parasitic_is_allowed(record):
    data = copy.deepcopy(record)
    data["parasitics_ff"]["wiring"]["top"] = 0
    records.check(data)


def test_command_writes_tcl(root, tmp_path):
    from click.testing import CliRunner

    from bazshapesizer.cli import main

    out = tmp_path / "sizing.tcl"
    result = CliRunner().invoke(main, ["record", str(root / "design" / "sizing.json"), "--out", str(out)])
    assert result.exit_code == 0
    assert "set s3_n_w 4" in out.read_text()


def test_command_fails_on_a_garbled_record(tmp_path):
    from click.testing import CliRunner

    from bazshapesizer.cli import main

    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"bits": 6}))
    result = CliRunner().invoke(main, ["record", str(path), "--out", str(tmp_path / "out.tcl")])
    assert result.exit_code == 1
    assert not (tmp_path / "out.tcl").exists()
