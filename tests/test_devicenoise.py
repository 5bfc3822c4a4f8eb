import os
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from bazshapesizer import devicenoise
from bazshapesizer.devicenoise import NoiseError

CELL = """* extracted
.subckt cell a b
+ vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X1 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2
+ as=0.2 ps=2 w=1 l=0.15
Cw0 a b 1e-16
.ends
"""

RAW = """Title: * drain current noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise.m.xc0.msky130_fd_pr__nfet_01v8	voltage-density
	2	onoise.m.xc1.msky130_fd_pr__nfet_01v8	voltage-density
Values:
 0	1e8
	2e-12
	1e-12
 1	1e9
	2e-12
	3e-12
"""


def test_transistors_join_continued_lines():
    ports, body, devices = devicenoise.transistors(CELL, "cell")
    assert ports == ["a", "b", "vdd", "vss"]
    assert [device["name"] for device in devices] == ["X0", "X1"]
    assert devices[1]["nets"] == ["a", "b", "vdd", "vdd"]
    assert devices[1]["parameters"].endswith("w=1 l=0.15")
    assert any(line.startswith("Cw0") for line in body)


@pytest.mark.parametrize("text, message", [
    (CELL.replace(".subckt cell", ".subckt other"), "no subcircuit"),
    (CELL.replace(".ends", ""), "no .ends"),
    (CELL.replace("X0 a b vss vss sky130_fd_pr__nfet_01v8", "X0 a b vss vss sky130_fd_pr__cap_mim_m3_1"),
     "not a MOSFET"),
])
def test_transistors_refuse(text, message):
    with pytest.raises(NoiseError, match=message):
        devicenoise.transistors(text, "cell")


def test_transistors_need_one():
    with pytest.raises(NoiseError, match="no transistor"):
        devicenoise.transistors(".subckt cell a b\nCw0 a b 1e-16\n.ends\n", "cell")


def test_bias_table_joins_copies_at_one_bias():
    _, _, devices = devicenoise.transistors(CELL, "cell")
    levels = {0: {"a": 0.3001, "b": 1.0, "vss": 0.0, "vdd": 1.8}, 1: {"a": 0.3004, "b": 1.0, "vss": 0.0, "vdd": 1.8}}
    biases, table = devicenoise.bias_table(devices * 2, [0, 1], lambda net, instant: levels[instant][net])
    # the two nfet lines differ in diffusion only, and the two instants by less than the rounding
    assert len(biases) == 2
    assert table.tolist() == [[0, 1, 0, 1], [0, 1, 0, 1]]
    assert biases[0] == ("sky130_fd_pr__nfet_01v8", "w=0.5 l=0.15", (0.3, 1.0, 0.0, 0.0))


def test_bias_table_keeps_apart_what_differs_by_a_millivolt():
    _, _, devices = devicenoise.transistors(CELL, "cell")
    levels = {0: 0.300, 1: 0.302}
    biases, table = devicenoise.bias_table(devices[:1], [0, 1],
                                           lambda net, instant: levels[instant] if net == "a" else 0.0)
    assert len(biases) == 2 and table.tolist() == [[0], [1]]


def test_density_deck_names_each_copy():
    deck, names = devicenoise.density_deck(["* models"], [("sky130_fd_pr__nfet_01v8", "w=1 l=0.15", (0.1, 1.8, 0, 0))],
                                           "out.raw")
    assert names == ["onoise.m.xc0.msky130_fd_pr__nfet_01v8"]
    assert "vc0d c0d 0 0.1000" in deck and "f0 0 out vsense0 1" in deck
    assert "noise v(out) vinput dec 2 1e+08 1e+09 1" in deck


def test_ascii_raw_and_densities(tmp_path):
    (tmp_path / "noise.raw").write_text(RAW)
    raw = devicenoise.ascii_raw(tmp_path / "noise.raw")
    assert raw["frequency"].tolist() == [1e8, 1e9]
    power = devicenoise.densities(raw, ["onoise.m.xc0.msky130_fd_pr__nfet_01v8",
                                        "onoise.m.xc1.msky130_fd_pr__nfet_01v8"])
    assert power == pytest.approx([4e-24, 5e-24])


@pytest.mark.parametrize("text, message", [
    (RAW.replace("\t3e-12", "\tthree"), "not a number"),
    (RAW.replace("No. Points: 2", "No. Points: 3"), "values, not"),
    (RAW.replace("Values:\n", ""), "not an ngspice ASCII raw file"),
    (RAW.replace("No. Variables: 3", "No. Variables: 4"), "variables, not"),
    (RAW.replace("\t3e-12", "\tnan"), "not finite"),
])
def test_ascii_raw_refuses_garbled_data(tmp_path, text, message):
    (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(NoiseError, match=message):
        devicenoise.ascii_raw(tmp_path / "noise.raw")


def test_ascii_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="no data"):
        devicenoise.ascii_raw(tmp_path / "none.raw")


def test_spectra_keep_each_frequency_and_refuse_a_missing_copy(tmp_path):
    (tmp_path / "noise.raw").write_text(RAW)
    raw = devicenoise.ascii_raw(tmp_path / "noise.raw")
    power = devicenoise.spectra(raw, ["onoise.m.xc1.msky130_fd_pr__nfet_01v8",
                                      "onoise.m.xc0.msky130_fd_pr__nfet_01v8"])
    assert power.ravel().tolist() == pytest.approx([1e-24, 9e-24, 4e-24, 4e-24])
    with pytest.raises(NoiseError, match="no contribution of onoise.m.xc2"):
        devicenoise.spectra(raw, ["onoise.m.xc0.msky130_fd_pr__nfet_01v8", "onoise.m.xc2.msky130_fd_pr__nfet_01v8"])


def test_densities_refuse_a_missing_or_silent_copy(tmp_path):
    (tmp_path / "noise.raw").write_text(RAW.replace("\t1e-12\n", "\t0\n").replace("\t3e-12\n", "\t0\n"))
    raw = devicenoise.ascii_raw(tmp_path / "noise.raw")
    with pytest.raises(NoiseError, match="no contribution"):
        devicenoise.densities(raw, ["onoise.m.xc2.msky130_fd_pr__nfet_01v8"])
    with pytest.raises(NoiseError, match="no noise"):
        devicenoise.densities(raw, ["onoise.m.xc1.msky130_fd_pr__nfet_01v8"])


@pytest.fixture(scope="module")
def triode(tmp_path_factory):
    """The kit model's channel density of an nfet at zero drain voltage, and its conductance there."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    folder = tmp_path_factory.mktemp("triode")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"
    models = [f".lib {library} tt"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    (folder / "op.spice").write_text("\n".join(["* triode", *models, "vd d 0 0.001", "vg g 0 1.8",
                                                "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".control", "op",
                                                "let current = -i(vd)", "print current", ".endc", ".end"]) + "\n")
    log = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder, env=environment, capture_output=True,
                         text=True, timeout=120).stdout
    conductance = float(log.split("current = ")[1].split()[0]) / 0.001
    deck, names = devicenoise.density_deck(models, [("sky130_fd_pr__nfet_01v8", "w=1 l=0.15", (0.0, 1.8, 0.0, 0.0))],
                                           "copy.raw")
    (folder / "copy.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "copy.spice"], cwd=folder, env=environment, capture_output=True, timeout=120)
    return devicenoise.densities(devicenoise.ascii_raw(folder / "copy.raw"), names)[0], conductance


@pytest.mark.parametrize("scale, holds", [(1.0, True), (2.0, False), (0.5, False)])
def test_channel_noise_in_deep_triode_by_hand(triode, scale, holds):
    """An nfet at zero drain voltage is a resistor of conductance g, whose channel noise is near 4 k T g.

    The kit model gives about 0.8 of it at 27 C. A density doubled or halved falls outside the bound.
    """
    density, conductance = triode
    ratio = scale * density / (4 * 1.380649e-23 * 300.15 * conductance)
    assert (0.6 <= ratio <= 1.25) == holds, ratio
