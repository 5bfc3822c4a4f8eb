import copy
import os
import shutil
import subprocess

import pytest

from bazshapesizer import record as sizing

SCRIPTS = ("nssar_boot.tcl", "draw.tcl", "capacitors.tcl")


def magic():
    found = shutil.which("magic")
    assert found, "magic is not on PATH: the sampler layout cannot be tested"
    return found


def magicrc():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the sampler layout cannot be tested"
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    assert os.path.exists(path), f"{path} is missing: the sampler layout cannot be tested"
    return path


def draw(root, project, tcl):
    """Run nssar_boot.tcl in a copy of the project whose sizing.tcl holds the given text."""
    (project / "layout").mkdir()
    for name in SCRIPTS:
        shutil.copy(root / "layout" / name, project / "layout" / name)
    (project / "build" / "layout").mkdir(parents=True)
    if tcl is not None:
        (project / "build" / "layout" / "sizing.tcl").write_text(tcl)
    done = subprocess.run([magic(), "-dnull", "-noconsole", "-rcfile", magicrc(), "layout/nssar_boot.tcl"],
                          cwd=project, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    gds = project / "build" / "layout" / "nssar_boot.gds"
    return done.returncode, done.stdout + done.stderr, gds.exists() and gds.stat().st_size > 0


def sized(record, changes):
    changed = copy.deepcopy(record)
    for (name, key), value in changes.items():
        section = changed["sampler"]["capacitor"] if name == "capacitor" else changed["sampler"]["devices"][name]
        section[key] = value
    return sizing.tcl(changed)


def test_reference_sizes_draw(root, record, tmp_path):
    status, output, written = draw(root, tmp_path, sizing.tcl(record))
    assert (status, written) == (0, True), output
    assert "nssar_boot: " in output and " um by " in output


@pytest.mark.parametrize("changes", [
    {("main", "w_um"): 0.84, ("main", "fingers"): 2},
    {("main", "w_um"): 20.0, ("main", "fingers"): 1},
    {("main", "w_um"): 3.36, ("main", "fingers"): 8},
    {("track", "l_um"): 2.0},
    {("capacitor", "w_um"): 2.0, ("capacitor", "l_um"): 2.0},
    {("capacitor", "w_um"): 30.0, ("capacitor", "l_um"): 30.0},
], ids=["least_finger", "widest_finger", "most_fingers", "longest", "least_capacitor", "largest_capacitor"])
def test_sizes_at_the_limits_draw(root, record, tmp_path, changes):
    status, output, written = draw(root, tmp_path, sized(record, changes))
    assert (status, written) == (0, True), output


@pytest.mark.parametrize("changes, message", [
    ({("main", "w_um"): 0.83, ("main", "fingers"): 2}, "sampler main has fingers of 0.415 um"),
    ({("main", "w_um"): 20.01, ("main", "fingers"): 1}, "sampler main has fingers of 20.010 um"),
    ({("main", "w_um"): 4.5, ("main", "fingers"): 9}, "sampler main has 9 fingers"),
    ({("main", "fingers"): 0}, "sampler main has 0 fingers"),
    ({("main", "fingers"): 2.5}, "sampler main has 2.5 fingers"),
    ({("track", "l_um"): 2.01}, "sampler track has a length of 2.01 um"),
    ({("input", "l_um"): 0.14}, "sampler input has a length of 0.14 um"),
    ({("capacitor", "w_um"): 1.99}, "the sampler capacitor's w is 1.99 um"),
    ({("capacitor", "l_um"): 30.01}, "the sampler capacitor's l is 30.01 um"),
    ({("charge", "device"): "sky130_fd_pr__nfet_01v8"},
     "sampler charge is sky130_fd_pr__nfet_01v8, the script draws it as a PMOS"),
    ({("off", "device"): "sky130_fd_pr__pfet_01v8"},
     "sampler off is sky130_fd_pr__pfet_01v8, the script draws it as an NMOS"),
    ({("main", "device"): "nokit_fd_pr__nfet_01v8"}, "sampler main is nokit_fd_pr__nfet_01v8"),
    ({("main", "w_um"): "four"}, "sampler main w is four, not a number"),
], ids=["finger_too_narrow", "finger_too_wide", "too_many_fingers", "no_fingers", "fractional_fingers",
        "too_long", "too_short", "capacitor_too_narrow", "capacitor_too_long", "nfet_for_pfet", "pfet_for_nfet",
        "other_kit", "garbled_width"])
def test_sizes_past_the_limits_fail(root, record, tmp_path, changes, message):
    status, output, written = draw(root, tmp_path, sized(record, changes))
    assert (status, written) == (1, False), output
    assert f"nssar_boot: {message}" in output


def test_missing_size_fails(root, record, tmp_path):
    tcl = "\n".join(line for line in sizing.tcl(record).splitlines() if not line.startswith("set sampler_off_w "))
    status, output, written = draw(root, tmp_path, tcl + "\n")
    assert (status, written) == (1, False), output
    assert "nssar_boot: sizing.tcl holds no sampler_off_w" in output


def test_missing_sizing_file_fails(root, tmp_path):
    status, output, written = draw(root, tmp_path, None)
    assert (status, written) == (1, False), output
    assert "nssar_boot: couldn't read file" in output
