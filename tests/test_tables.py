import copy
import json
import math

import pytest

from bazshapesizer import kit, tables

NFET = "sky130_fd_pr__nfet_01v8"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_lvt")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PAST = 1e-6


@pytest.fixture(scope="module")
def committed():
    return tables.load()


@pytest.fixture
def small_path(root):
    return root / "tests" / "cases" / "device_tables_small.json"


@pytest.fixture
def small(small_path):
    return tables.load(small_path)


def test_committed_table_loads(committed):
    assert committed.corners == CORNERS
    assert committed.devices == DEVICES
    for device in DEVICES:
        for corner in CORNERS:
            assert committed.ron_ohm(device, corner, 1.8, 0.0, 1.0) > 0
            assert committed.gate_ff(device, corner, 1.0, True) > committed.gate_ff(device, corner, 1.0, False)
            assert committed.junction_ff(device, corner, 1.0, 0.0) > committed.junction_ff(device, corner, 1.0, 2.0)
            assert committed.off_na(device, corner, 1.0, 1.98) > committed.off_na(device, corner, 1.0, 1.62)


def test_committed_table_names_its_generator(root):
    data = json.loads((root / "bazshapesizer" / "tables" / "device_tables.json").read_text())
    assert next(iter(data)) == "generated_by"
    assert "make device-tables" in data["generated_by"] and "design/device_tables.py" in data["generated_by"]


# The small table holds ron = G(vgs) S(vsb) W(w) with G = 4, 2, 1 at 1.0, 1.4 and 2.0 V,
# S = 1, 3 at 0 and 1 V and W = 1000, 500, 62.5 ohm at 1, 2 and 16 um, and ss_cold holds
# twice the values of tt.
@pytest.mark.parametrize("method, arguments, expected", [
    # vgs 1.55 V is a quarter of the step from 1.4 V, 1000 ohm, to 2.0 V, 500 ohm
    ("ron_ohm", ("tt", 1.55, 0.0, 2.0), 1000 * 0.5 ** 0.25),
    # vsb 0.25 V is a quarter of the step from 1000 ohm to 3000 ohm
    ("ron_ohm", ("tt", 1.4, 0.25, 2.0), 1000 * 3 ** 0.25),
    # 4 um is a third of the way from 2 um to 16 um in log(w), 1000 ohm to 125 ohm
    ("ron_ohm", ("tt", 1.4, 0.0, 4.0), 1000 * (125 / 1000) ** (1 / 3)),
    ("ron_ohm", ("ss_cold", 1.4, 0.0, 2.0), 2000.0),
    # 2 fF at 2 um and 54 fF at 16 um, a third of the way in log(w)
    ("gate_ff", ("tt", 4.0, True), 2.0 * 27 ** (1 / 3)),
    ("gate_ff", ("tt", 2.0, False), 1.0),
    # a quarter of the step from 2 fF at 0 V to 1 fF at 2 V
    ("junction_ff", ("tt", 2.0, 0.5), 1.75),
    # a quarter of the step from 0.002 nA at 1.6 V to 0.006 nA at 2.0 V
    ("off_na", ("tt", 2.0, 1.7), 0.003),
])
def test_interpolation_by_hand(small, method, arguments, expected):
    assert getattr(small, method)(NFET, *arguments) == pytest.approx(expected, rel=1e-12)


def test_interpolation_is_linear_in_the_voltage_before_log_log_in_width(small):
    # 1.75 fF at 2 um and 14 fF at 16 um, at 0.5 V, then a third of the way in log(w)
    assert small.junction_ff(NFET, "tt", 4.0, 0.5) == pytest.approx(1.75 * 8 ** (1 / 3), rel=1e-12)


EDGES = [
    ("ron_ohm", ("tt", 1.0, 0.0, 2.0), 1, -1, "vgs"),
    ("ron_ohm", ("tt", 2.0, 0.0, 2.0), 1, 1, "vgs"),
    ("ron_ohm", ("tt", 1.4, 0.0, 2.0), 2, -1, "vsb"),
    ("ron_ohm", ("tt", 1.4, 1.0, 2.0), 2, 1, "vsb"),
    ("ron_ohm", ("tt", 1.4, 0.0, 1.0), 3, -1, "w_um"),
    ("ron_ohm", ("tt", 1.4, 0.0, 16.0), 3, 1, "w_um"),
    ("gate_ff", ("tt", 1.0, True), 1, -1, "w_um"),
    ("gate_ff", ("tt", 16.0, True), 1, 1, "w_um"),
    ("junction_ff", ("tt", 1.0, 0.5), 1, -1, "w_um"),
    ("junction_ff", ("tt", 16.0, 0.5), 1, 1, "w_um"),
    ("junction_ff", ("tt", 2.0, 0.0), 2, -1, "reverse_v"),
    ("junction_ff", ("tt", 2.0, 2.0), 2, 1, "reverse_v"),
    ("off_na", ("tt", 1.0, 1.8), 1, -1, "w_um"),
    ("off_na", ("tt", 16.0, 1.8), 1, 1, "w_um"),
    ("off_na", ("tt", 2.0, 1.6), 2, -1, "vds"),
    ("off_na", ("tt", 2.0, 2.0), 2, 1, "vds"),
]


@pytest.mark.parametrize("method, arguments, position, side, name", EDGES)
def test_each_edge_is_in_the_table(small, method, arguments, position, side, name):
    assert getattr(small, method)(NFET, *arguments) > 0


@pytest.mark.parametrize("method, arguments, position, side, name", EDGES)
def test_just_past_each_edge_is_refused(small, method, arguments, position, side, name):
    arguments = list(arguments)
    arguments[position] += side * PAST
    with pytest.raises(tables.TableError, match=f"^{name} = .* lies outside the table's"):
        getattr(small, method)(NFET, *arguments)


@pytest.mark.parametrize("device, corner, message", [
    ("sky130_fd_pr__nfet_01v8_lvt", "tt", "no device"),
    ("nfet_01v8", "tt", "no device"),
    (NFET, "ff_hot", "no corner"),
    (NFET, "TT", "no corner"),
])
def test_unknown_device_or_corner_is_refused(small, device, corner, message):
    for query in (lambda: small.ron_ohm(device, corner, 1.4, 0.0, 2.0), lambda: small.gate_ff(device, corner, 2.0, True),
                  lambda: small.junction_ff(device, corner, 2.0, 1.0), lambda: small.off_na(device, corner, 2.0, 1.8)):
        with pytest.raises(tables.TableError, match=message):
            query()


@pytest.mark.parametrize("value", [float("nan"), math.inf, "1.4", None, True])
def test_a_query_that_is_not_a_number_is_refused(small, value):
    with pytest.raises(tables.TableError, match="not a number"):
        small.ron_ohm(NFET, "tt", value, 0.0, 2.0)
    with pytest.raises(tables.TableError, match="not a number"):
        small.junction_ff(NFET, "tt", value, 1.0)


@pytest.mark.parametrize("on", [1, 0, "on", None])
def test_gate_state_must_be_true_or_false(small, on):
    with pytest.raises(tables.TableError, match="on is not True or False"):
        small.gate_ff(NFET, "tt", 2.0, on)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="no device table at"):
        tables.load(tmp_path / "device_tables.json")


@pytest.mark.parametrize("text, message", [
    ("", "is not JSON"),
    ('{"generated_by": "x", "axes": ', "is not JSON"),
    ("[1, 2, 3]", "does not hold a mapping at the top"),
])
def test_text_that_is_not_a_table_is_refused(tmp_path, text, message):
    path = tmp_path / "device_tables.json"
    path.write_text(text)
    with pytest.raises(tables.TableError, match=message):
        tables.load(path)


def _delete(*keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        del data[keys[-1]]
    return change


def _set(value, *keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        data[keys[-1]] = value
    return change


TT = ("devices", NFET, "corners", "tt")
GARBLED = {
    "no generator": (_delete("generated_by"), "has no generated_by"),
    "generator not named": (_set(None, "generated_by"), "does not say which generator"),
    "no axes": (_delete("axes"), "has no axes"),
    "no width axis": (_delete("axes", "w_um"), "axes has no w_um"),
    "no shapes": (_delete("shapes"), "has no shapes"),
    "no corners": (_delete("corners"), "has no corners"),
    "empty corners": (_set({}, "corners"), "names no corners"),
    "no devices": (_delete("devices"), "has no devices"),
    "device without corners": (_delete("devices", NFET, "corners"), "has no corners"),
    "device without a corner": (_delete("devices", NFET, "corners", "ss_cold"), "does not hold exactly the corners"),
    "device with an extra corner": (_set({}, "devices", NFET, "corners", "ff_hot"), "does not hold exactly"),
    "no off current": (_delete(*TT, "off_na"), "has no off_na"),
    "no on-resistance": (_delete(*TT, "ron_ohm"), "has no ron_ohm"),
    "axis not rising": (_set([1.0, 2.0, 1.4], "axes", "vgs_v"), "does not rise"),
    "axis of one point": (_set([1.6], "axes", "vds_v"), "at least two points"),
    "axis with a word": (_set([0.0, "2.0"], "axes", "reverse_v"), "not a number"),
    "width axis from zero": (_set([0.0, 2.0, 16.0], "axes", "w_um"), "below its least magnitude"),
    "negative voltage axis": (_set([-1.0, 1.0], "axes", "vsb_v"), "below its least magnitude"),
    "axis longer than its table": (_set([1.0, 1.4, 1.8, 2.0], "axes", "vgs_v"), "holds 3 rows where its axis has 4"),
    "shape in another order": (_set(["w_um", "gate_v"], "shapes", "gate_ff"), "shapes.gate_ff is not"),
    "short row": (_set([4000, 2000], *TT, "ron_ohm", 0, 0), r"ron_ohm\[0\]\[0\] holds 2 rows"),
    "long row": (_set([0.5, 1.0, 8.0, 9.0], *TT, "gate_ff", 0), r"gate_ff\[0\] holds 4 rows"),
    "missing state": (_set([[1.0, 2.0, 54.0]], *TT, "gate_ff"), "gate_ff holds 1 rows"),
    "number for a row": (_set(1.0, *TT, "junction_ff", 1), r"junction_ff\[1\] holds no rows"),
    "row for a number": (_set([1.0], *TT, "off_na", 0, 2), r"off_na\[0\]\[2\] is not a number"),
    "not a number": (_set(float("nan"), *TT, "ron_ohm", 1, 1, 1), "is not finite"),
    "infinite": (_set(math.inf, *TT, "junction_ff", 0, 0), "is not finite"),
    "zero": (_set(0.0, *TT, "off_na", 1, 0), "is not positive"),
    "negative": (_set(-2.0, *TT, "gate_ff", 1, 2), "is not positive"),
    "text": (_set("2.0", *TT, "ron_ohm", 2, 0, 1), "is not a number"),
    "true": (_set(True, *TT, "gate_ff", 0, 0), "is not a number"),
    "null": (_set(None, *TT, "off_na", 0, 0), "is not a number"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_table_is_refused(small_path, tmp_path, name):
    change, message = GARBLED[name]
    data = json.loads(small_path.read_text())
    change(data)
    path = tmp_path / "device_tables.json"
    path.write_text(json.dumps(data))
    with pytest.raises(tables.TableError, match=message):
        tables.load(path)


def test_garbled_tables_start_from_a_good_one(small_path):
    data = json.loads(small_path.read_text())
    tables.Tables(copy.deepcopy(data))
    assert tables.Tables(data).devices == (NFET,)


def _steps(committed, device, axis):
    """Every pair of neighbours along one axis of the on-resistance, at every corner."""
    lengths = {name: len(committed.axes[name]) for name in ("vgs_v", "vsb_v", "w_um")}
    pairs = []
    for corner in CORNERS:
        for gate in range(lengths["vgs_v"]):
            for source in range(lengths["vsb_v"]):
                for width in range(lengths["w_um"]):
                    point = [gate, source, width]
                    if point[axis] + 1 == lengths[("vgs_v", "vsb_v", "w_um")[axis]]:
                        continue
                    after = list(point)
                    after[axis] += 1
                    values = [committed.ron_ohm(device, corner, committed.axes["vgs_v"][g],
                                                committed.axes["vsb_v"][s], committed.axes["w_um"][w])
                              for g, s, w in (point, after)]
                    pairs.append((corner, point, *values))
    return pairs


def _trend(device, xfails):
    if device in xfails:
        return pytest.param(device, marks=pytest.mark.xfail(strict=True, reason=xfails[device]))
    return device


GATE_MISSES = {
    "sky130_fd_pr__nfet_01v8": "the model's nfet_01v8 of 8 um at ff_cold rises by up to 0.6 % from 1.9 V to "
                               "2.0 V of |Vgs| at |Vsb| of 1.6 V and more",
}
SOURCE_MISSES = {
    "sky130_fd_pr__nfet_01v8": "the model's nfet_01v8 holds or falls by up to 0.3 % between 1.6 V and 2.0 V of "
                               "|Vsb| at ss_hot and ff_hot with |Vgs| of 1.7 V and more",
    "sky130_fd_pr__nfet_01v8_lvt": "the model's nfet_01v8_lvt falls by up to 0.13 % between 1.6 V and 2.0 V of "
                                   "|Vsb| at ff_cold with |Vgs| of 1.5 V and more",
    "sky130_fd_pr__pfet_01v8": "the model's pfet_01v8 falls by up to 0.5 % between 1.6 V and 2.0 V of |Vsb| at "
                               "tt, ss_cold and ff_hot with |Vgs| of 1.2 V and more, and by up to 13 % above "
                               "1.0 V of |Vsb| at ff_cold",
}
WIDTH_MISSES = {
    "sky130_fd_pr__pfet_01v8": "the model's pfet_01v8 rises by up to 63 % from 0.42 um or 0.7 um to the next "
                               "width at |Vgs| of 1.0 V and less at tt, ss_cold and ff_cold",
}


@pytest.mark.parametrize("device", [_trend(device, GATE_MISSES) for device in DEVICES])
def test_ron_falls_with_gate_drive(committed, device):
    rising = [pair for pair in _steps(committed, device, 0) if not pair[3] < pair[2]]
    assert not rising, rising[:3]


@pytest.mark.parametrize("device", [_trend(device, SOURCE_MISSES) for device in DEVICES])
def test_ron_rises_with_source_voltage(committed, device):
    falling = [pair for pair in _steps(committed, device, 1) if not pair[3] > pair[2]]
    assert not falling, falling[:3]


@pytest.mark.parametrize("device", [_trend(device, WIDTH_MISSES) for device in DEVICES])
def test_ron_falls_with_width(committed, device):
    rising = [pair for pair in _steps(committed, device, 2) if not pair[3] < pair[2]]
    assert not rising, rising[:3]


SECOND = """* second calculation of the device tables at tt
.lib {library} tt
.temp 27

vgate gate 0 1.8
vbulk bulk 0 -0.4
vplus plus 0 0.005
vminus minus 0 -0.005
xplus plus gate 0 bulk sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminus minus gate 0 bulk sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vpgate pgate 0 -1.8
xgate 0 pgate 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
op
let ron_ohm = 0.01 / (i(vminus) - i(vplus))
let gate_ff = ({gate}[cgg] + {gate}[cgso] + {gate}[cgdo] + {gate}[cgbo]) * 1e15
print ron_ohm gate_ff
.endc
.end
"""


def test_table_against_a_fresh_operating_point(committed, tmp_path):
    """An nfet_01v8 of 3 um at |Vgs| = 1.8 V and |Vsb| = 0.4 V, and the Cgg of a pfet_01v8_lvt of 3 um
    at |Vgs| = 1.8 V as the sum of the operating point's intrinsic and overlap parts, against the table,
    whose gate capacitance comes from an AC current. 3 um lies between the table's widths."""
    library = kit.library("sky130A", AssertionError)
    (tmp_path / "second.spice").write_text(SECOND.format(library=library,
                                                         gate="@m.xgate.msky130_fd_pr__pfet_01v8_lvt"))
    log = kit.run(tmp_path, "second.spice", "second calculation", AssertionError)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("ron_ohm", "gate_ff"):
            found[words[0]] = float(words[2])
    assert set(found) == {"ron_ohm", "gate_ff"}, log[-2000:]
    ron = committed.ron_ohm(NFET, "tt", 1.8, 0.4, 3.0)
    gate = committed.gate_ff("sky130_fd_pr__pfet_01v8_lvt", "tt", 3.0, True)
    assert ron == pytest.approx(found["ron_ohm"], rel=0.01)
    assert gate == pytest.approx(found["gate_ff"], rel=0.02)
