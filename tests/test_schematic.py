import re

import pytest

from bazshapesizer import comparator, placement
from bazshapesizer import record as records

SWITCH_OF = {"S1": "s1", "S2": "s2", "S3N": "s3_n", "S3P": "s3_p", "S4": "s4"}


def instances(text):
    """Each instance of an xschem schematic as its symbol and its properties."""
    found = {}
    for match in re.finditer(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}$", text, re.M | re.S):
        properties = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", match.group(2)))
        found[properties["name"]] = (match.group(1), properties)
    return found


@pytest.fixture
def schematic(root):
    return instances((root / "xschem" / "nssar_ns.sch").read_text())


@pytest.mark.parametrize("side", "pn")
def test_switches_carry_the_record_sizes(schematic, record, side):
    for prefix, name in SWITCH_OF.items():
        symbol, properties = schematic[f"{prefix}_{side}"]
        switch = record["switches"][name]
        assert symbol == f"sky130_fd_pr/{switch['device'].removeprefix('sky130_fd_pr__')}.sym"
        assert float(properties["W"]) == switch["w_um"]
        assert float(properties["L"]) == switch["l_um"]
        assert int(properties["nf"]) == switch["fingers"]


@pytest.mark.parametrize("side", "pn")
def test_capacitors_carry_the_record_sizes(schematic, record, side):
    for prefix, units in (("CB", record["b"]), ("CC", record["c"])):
        symbol, properties = schematic[f"{prefix}_{side}"]
        assert symbol == "sky130_fd_pr/cap_mim_m3_1.sym"
        assert float(properties["W"]) == record["unit"]["w_um"]
        assert float(properties["L"]) == record["unit"]["l_um"]
        assert int(properties["MF"]) == units


def test_parser_reads_multiline_properties():
    text = 'C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=S4_p\nW=2\nL=0.15\nnf=1\n}\n'
    assert instances(text)["S4_p"][1]["W"] == "2"


@pytest.fixture
def dac_schematic(root):
    return instances((root / "xschem" / "nssar_dac.sch").read_text())


@pytest.mark.parametrize("side", "pn")
def test_dac_groups_carry_the_placement_counts(dac_schematic, record, side):
    for net, units in placement.groups(record["bits"]):
        name = f"CS_{side}" if net == placement.SPARE else f"C{net.removeprefix('bit')}_{side}"
        symbol, properties = dac_schematic[name]
        assert symbol == "sky130_fd_pr/cap_mim_m3_1.sym"
        assert float(properties["W"]) == record["unit"]["w_um"]
        assert float(properties["L"]) == record["unit"]["l_um"]
        assert int(properties["MF"]) == units


def test_dac_dummies_fill_the_ring(dac_schematic, record):
    assert int(dac_schematic["CD"][1]["MF"]) == len(placement.dummies(record["bits"]))


@pytest.fixture
def comparator_schematic(root):
    return instances((root / "xschem" / "nssar_comp.sch").read_text())


def test_comparator_carries_the_record_sizes(comparator_schematic, record):
    devices = record["comparator"]["devices"]
    drawn = sorted(name for name, (symbol, _) in comparator_schematic.items() if symbol.startswith("sky130_fd_pr/"))
    assert drawn == sorted(instance.removeprefix("X") for instance, _, _ in comparator.INSTANCES)
    for instance, _, role in comparator.INSTANCES:
        symbol, properties = comparator_schematic[instance.removeprefix("X")]
        device = devices[role]
        halves = comparator.HALVES.get(role, 1)
        assert symbol == f"sky130_fd_pr/{device['device'].removeprefix('sky130_fd_pr__')}.sym", instance
        assert float(properties["W"]) == pytest.approx(device["w_um"] / halves), instance
        assert float(properties["L"]) == device["l_um"], instance
        assert int(properties["nf"]) == device["fingers"] // halves, instance
        assert "MF" not in properties and properties.get("mult", "1") == "1", instance


def test_comparator_netlist_wires_the_model_topology(root):
    path = root / "build" / "xschem" / "nssar_comp.spice"
    assert path.is_file(), "no netlist of nssar_comp: make netlist writes it"
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith("X")]
    wired = {fields[0]: " ".join(fields[1:5]) for fields in lines}
    assert wired == {instance: nets for instance, nets, _ in comparator.INSTANCES}


BOOT_NAMES = {"MAIN": "main", "INPUT": "input", "ASSIST": "assist", "GROUND": "ground", "CHARGE": "charge",
              "PASS": "pass", "DOWN": "down", "TRACK": "track", "UP": "up", "OFF": "off", "INVP": "inverter_p",
              "INVN": "inverter_n"}


def test_sampler_carries_the_record_sizes(root, record):
    drawn = instances((root / "xschem" / "nssar_boot.sch").read_text())
    for name, key in BOOT_NAMES.items():
        symbol, properties = drawn[name]
        device = record["sampler"]["devices"][key]
        assert symbol == f"sky130_fd_pr/{device['device'].removeprefix('sky130_fd_pr__')}.sym", name
        assert float(properties["W"]) == device["w_um"], name
        assert float(properties["L"]) == device["l_um"], name
        assert int(properties["nf"]) == device["fingers"], name
    symbol, properties = drawn["CB"]
    capacitor = record["sampler"]["capacitor"]
    assert symbol == "sky130_fd_pr/cap_mim_m3_1.sym"
    assert (float(properties["W"]), float(properties["L"]), int(properties["MF"])) == (
        capacitor["w_um"], capacitor["l_um"], 1)
