import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from bazshapesizer.benches import guard_ring as bench

CELL = "comp"
RINGS = ("nwell_ring", "substrate_ring")


def klayout():
    found = shutil.which("klayout")
    assert found, "klayout is not on PATH: the guard ring check cannot be tested"
    return found


def minimal_environment(home):
    home.mkdir(exist_ok=True)
    return {"PATH": os.environ["PATH"], "HOME": str(home)}


class Result:
    def __init__(self, done):
        self.status = done.returncode
        self.stdout = done.stdout
        self.stderr = done.stderr
        self.lines = [line for line in done.stdout.splitlines() if line.strip()]
        self.rings = {}
        self.breaks = None
        for line in self.lines:
            match = re.fullmatch(r"(\w+_ring): (pass|broken), (.+)", line)
            if match:
                self.rings[match[1]] = (match[2], match[3])
            match = re.fullmatch(r"guard_ring_breaks = (\d+)", line)
            if match:
                self.breaks = int(match[1])

    def __repr__(self):
        return f"status {self.status}\n{self.stdout}{self.stderr}"


def check(root, home, *defines):
    command = [klayout(), "-b", "-r", str(root / "layout" / "guard_ring.py")]
    for define in defines:
        command += ["-rd", define]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=minimal_environment(home), timeout=300)
    return Result(done)


@pytest.fixture(scope="session")
def cases(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    done = subprocess.run([klayout(), "-b", "-r", str(root / "tests" / "cases" / "guard_ring_cases.py"),
                           "-rd", f"out={folder}"], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="session")
def inputs(cases, tmp_path_factory):
    """The -rd definitions of each run of the check: every drawn case, and inputs that are wrong."""
    folder = tmp_path_factory.mktemp("guard_ring_inputs")
    runs = {path.stem: [f"gds={path}", f"cell={CELL}"] for path in sorted(cases.glob("*.gds"))}
    (folder / "text.gds").write_text("this is not a layout\n")
    (folder / "empty.gds").write_bytes(b"")
    whole = (cases / "whole.gds").read_bytes()
    for cut in (4, 200):
        (folder / f"truncated_{cut}.gds").write_bytes(whole[:-cut])
    runs.update({
        "input_missing_file": [f"gds={folder / 'absent.gds'}", f"cell={CELL}"],
        "input_folder": [f"gds={folder}", f"cell={CELL}"],
        "input_text_file": [f"gds={folder / 'text.gds'}", f"cell={CELL}"],
        "input_empty_file": [f"gds={folder / 'empty.gds'}", f"cell={CELL}"],
        "input_truncated_4": [f"gds={folder / 'truncated_4.gds'}", f"cell={CELL}"],
        "input_truncated_200": [f"gds={folder / 'truncated_200.gds'}", f"cell={CELL}"],
        "input_missing_cell": [f"gds={cases / 'whole.gds'}", "cell=nssar_comp"],
        "input_no_arguments": [],
        "input_no_cell": [f"gds={cases / 'whole.gds'}"],
    })
    return runs


@pytest.fixture(scope="session")
def results(root, inputs, tmp_path_factory):
    home = tmp_path_factory.mktemp("empty_home")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        found = pool.map(lambda defines: check(root, home, *defines), inputs.values())
        return dict(zip(inputs, found))


@pytest.fixture
def home(tmp_path):
    return tmp_path / "home"


def decided(result):
    assert result.status == 0, result
    assert set(result.rings) == set(RINGS), result
    assert result.lines[-1].startswith("guard_ring_breaks = "), result
    assert result.breaks == sum(verdict == "broken" for verdict, _ in result.rings.values()), result
    return result


def undecided(result):
    assert result.status == 2, result
    assert result.rings == {} and result.breaks is None, result
    assert "guard_ring_breaks" not in result.stdout, result
    assert result.lines and result.lines[-1].startswith("guard_ring: cannot decide: "), result
    return result.lines[-1]


# passes: whole rings, drawn each way
WHOLE = [
    "whole",
    "whole_substrate_first",
    "whole_hierarchical",
    "whole_pin_texts",
    "whole_li_labels",
    "vdd_on_two_nets",
    # a via that reaches one database unit into its metal joins it
    "substrate_mcon_overlap_1dbu",
    # of two n-tap loops around the PMOS, one whole one is enough, whichever is drawn first
    "double_inner_bad_outer_first",
    "double_inner_bad_inner_first",
    "double_outer_bad_outer_first",
    "double_outer_bad_inner_first",
]


@pytest.mark.parametrize("name", WHOLE)
def test_whole_rings_pass(results, name):
    result = decided(results[name])
    assert result.breaks == 0, result
    assert all(verdict == "pass" for verdict, _ in result.rings.values()), result


def test_a_ring_that_passes_says_what_it_found(results):
    result = decided(results["whole"])
    assert result.rings["nwell_ring"][1].startswith("a closed n-tap loop around all 2 PMOS")
    assert result.rings["nwell_ring"][1].endswith("tied to vdd")
    assert result.rings["substrate_ring"][1].endswith("tied to vss")
    assert "one of 2 separate nets labelled vdd" in results["vdd_on_two_nets"].rings["nwell_ring"][1]


# one ring broken: the case, the broken ring and a part of its reason
ONE_BREAK = {
    "nwell_gap_1dbu": ("nwell_ring", "forms no closed loop"),
    "substrate_gap_1dbu": ("substrate_ring", "forms no closed loop"),
    "nwell_gap_200nm": ("nwell_ring", "forms no closed loop"),
    "substrate_gap_200nm": ("substrate_ring", "forms no closed loop"),
    "nwell_corner_touch": ("nwell_ring", "forms no closed loop"),
    "nwell_side_removed": ("nwell_ring", "forms no closed loop"),
    "substrate_side_removed": ("substrate_ring", "forms no closed loop"),
    "pmos_outside_ring": ("nwell_ring", "1 of 3 PMOS lie outside the hole of every closed n-tap loop"),
    "nmos_outside_ring": ("substrate_ring", "1 of 3 NMOS lie outside the hole of every closed p-tap loop"),
    # the loop with the fewer PMOS outside it gives the reason, whichever is drawn first
    "pmos_split_main_first": ("nwell_ring", "1 of 3 PMOS lie outside the hole of every closed n-tap loop, "
                                            "the first at (13.875, 11.250) um"),
    "pmos_split_small_first": ("nwell_ring", "1 of 3 PMOS lie outside the hole of every closed n-tap loop, "
                                             "the first at (13.875, 11.250) um"),
    "pmos_second_well": ("nwell_ring", "the 3 PMOS lie in 2 separate n-well regions"),
    "ring_in_other_well": ("nwell_ring", "no n-tap in the n-well of the PMOS"),
    "nmos_in_nwell": ("substrate_ring", "2 of 2 NMOS lie in the n-well"),
    "nwell_no_li": ("nwell_ring", "carries no li"),
    "nwell_li_gap_1dbu": ("nwell_ring", "the li on the closed n-tap loop"),
    "substrate_li_gap_1dbu": ("substrate_ring", "the li on the closed p-tap loop"),
    "nwell_li_no_contacts_west": ("nwell_ring", "has no licon contact on its west side"),
    "substrate_li_no_contacts_east": ("substrate_ring", "has no licon contact on its east side"),
    "nwell_contact_in_corner_only": ("nwell_ring", "has no licon contact on its west side"),
    "nwell_not_tied": ("nwell_ring", "is not connected to vdd: it is tied to no labelled net"),
    "substrate_not_tied": ("substrate_ring", "is not connected to vss: it is tied to no labelled net"),
    "substrate_mcon_touching": ("substrate_ring", "is not connected to vss: it is tied to no labelled net"),
    "substrate_strap_corner_touch": ("substrate_ring", "is not connected to vss: it is tied to no labelled net"),
    "double_both_bad_outer_first": ("nwell_ring", "has no licon contact on its west side"),
    "double_both_bad_inner_first": ("nwell_ring", "has no licon contact on its west side"),
}


@pytest.mark.parametrize("name", sorted(ONE_BREAK))
def test_one_broken_ring(results, name):
    ring, reason = ONE_BREAK[name]
    result = decided(results[name])
    assert result.breaks == 1, result
    assert result.rings[ring][0] == "broken", result
    assert reason in result.rings[ring][1], result
    other = next(each for each in RINGS if each != ring)
    assert result.rings[other][0] == "pass", result


# Known weakness: the sides of a loop are the four strips between the bounding boxes of the loop
# and of its holes. A ring of more than four sides is judged on those strips alone, so sides
# that lie inside the hole's bounding box, like the two of a notch, need no contact.
WEAK = {
    "nwell_l_shape_notch_without_contacts": ("nwell_ring", "has no licon contact"),
}


@pytest.mark.xfail(strict=True, reason="a ring of more than four sides is judged on four bounding-box strips, "
                                       "so the sides of a notch may lack contacts")
@pytest.mark.parametrize("name", sorted(WEAK))
def test_weakness_sides_of_a_notch(results, name):
    ring, reason = WEAK[name]
    result = decided(results[name])
    assert result.rings[ring][0] == "broken", result
    assert reason in result.rings[ring][1], result


def test_the_smaller_of_two_broken_loops_gives_the_reason_in_either_order(results):
    reasons = {results[name].rings["nwell_ring"] for name in ("double_both_bad_outer_first", "double_both_bad_inner_first")}
    assert len(reasons) == 1, reasons


# both rings broken, with unequal defects each way round, each drawn in both orders
BOTH = {
    "both_broken_a_nwell_first": ("forms no closed loop", "has no licon contact on its west side"),
    "both_broken_a_substrate_first": ("forms no closed loop", "has no licon contact on its west side"),
    "both_broken_b_nwell_first": ("has no licon contact on its west side", "forms no closed loop"),
    "both_broken_b_substrate_first": ("has no licon contact on its west side", "forms no closed loop"),
    "supplies_swapped": ("is not connected to vdd: it is tied to vss", "is not connected to vss: it is tied to vdd"),
    "supplies_shorted": ("is tied to vss as well as vdd", "is tied to vdd as well as vss"),
    "supplies_shorted_through_poly": ("is tied to vss as well as vdd", "is tied to vdd as well as vss"),
}


@pytest.mark.parametrize("name", sorted(BOTH))
def test_both_rings_broken(results, name):
    result = decided(results[name])
    assert result.breaks == 2, result
    for ring, reason in zip(RINGS, BOTH[name]):
        assert result.rings[ring][0] == "broken", result
        assert reason in result.rings[ring][1], result


def test_order_of_drawing_does_not_change_the_verdicts(results):
    for pair in (("whole", "whole_substrate_first"),
                 ("pmos_split_main_first", "pmos_split_small_first"),
                 ("double_both_bad_outer_first", "double_both_bad_inner_first"),
                 ("both_broken_a_nwell_first", "both_broken_a_substrate_first"),
                 ("both_broken_b_nwell_first", "both_broken_b_substrate_first")):
        first, second = (results[name] for name in pair)
        assert first.stdout == second.stdout, pair


UNDECIDED = {
    "no_pmos": "the cell holds no PMOS",
    "no_nmos": "the cell holds no NMOS",
    "no_vdd_label": "has no vdd label",
    "no_vss_label": "has no vss label",
    "vdd_label_in_subcell": "has no vdd label",
    "vdd_label_off_metal": "the vdd label at (20.000, 20.000) um lies on no met1 shape",
    "unclassified_transistor": "1 of 5 transistors lie under neither psdm nor nsdm alone",
    "undefined_subcell": "uses cells that",
    "input_missing_file": "no layout file",
    "input_folder": "no layout file",
    "input_text_file": "is not a GDS file",
    "input_empty_file": "is not a GDS file",
    "input_truncated_4": "Unexpected end-of-file",
    "input_truncated_200": "Unexpected end-of-file",
    "input_missing_cell": "has no cell nssar_comp",
    "input_no_arguments": "no layout given",
    "input_no_cell": "no cell given",
}


@pytest.mark.parametrize("name", sorted(UNDECIDED))
def test_undecided_cases_exit_2(results, name):
    assert UNDECIDED[name] in undecided(results[name])


def test_every_run_is_tested(inputs):
    tested = set(WHOLE) | set(ONE_BREAK) | set(BOTH) | set(UNDECIDED) | set(WEAK)
    assert set(inputs) == tested


# the bench

def run_bench(root, *arguments, env=None):
    return subprocess.run([sys.executable, "benches/guard_ring.py", *arguments], cwd=root, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=env, timeout=300)


def bench_environment(home, **more):
    return dict(minimal_environment(home), **more)


def test_bench_defaults_to_the_comparator():
    assert bench.LAYOUT == bench.ROOT / "build" / "layout" / "nssar_comp.gds"
    assert bench.CELL == "nssar_comp"
    assert bench.command("klayout", "x.gds", "c") == ["klayout", "-b", "-r", str(bench.SCRIPT), "-rd", "gds=x.gds",
                                                      "-rd", "cell=c"]


def test_bench_prints_its_figure(root, cases, home):
    done = run_bench(root, "--gds", str(cases / "whole.gds"), "--cell", CELL, env=bench_environment(home))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == "breaks = 0"
    # the sign-off reads every "name = number" line as a figure: there is only the one
    assert [line for line in lines if "=" in line] == ["breaks = 0"]


def test_bench_counts_breaks(root, cases, home):
    done = run_bench(root, "--gds", str(cases / "both_broken_a_nwell_first.gds"), "--cell", CELL,
                     env=bench_environment(home))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "breaks = 2"


def test_bench_reads_a_relative_path_from_where_it_was_started(root, cases, home):
    done = subprocess.run([sys.executable, str(root / "benches" / "guard_ring.py"), "--gds", "whole.gds", "--cell", CELL],
                          cwd=cases, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=bench_environment(home), timeout=300)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "breaks = 0"


def test_bench_fails_on_a_missing_layout(root, tmp_path, home):
    done = run_bench(root, "--gds", str(tmp_path / "absent.gds"), env=bench_environment(home))
    assert done.returncode == 1
    assert "breaks" not in done.stdout
    assert "no layout file" in done.stderr


def test_bench_fails_without_klayout(root, cases, home, tmp_path):
    environment = bench_environment(home, PATH=str(tmp_path))
    done = run_bench(root, "--gds", str(cases / "whole.gds"), "--cell", CELL, env=environment)
    assert done.returncode == 1
    assert "breaks" not in done.stdout
    assert "klayout is not on PATH" in done.stderr


def test_bench_under_signoff_reads_the_cell_netlist(root, cases, home, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench guard_ring\n.subckt comp vdd vss\n.ends\n")
    done = run_bench(root, "--gds", str(cases / "whole.gds"), "--cell", CELL,
                     env=bench_environment(home, SIGNOFF_NETLIST=str(netlist)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "breaks = 0"


@pytest.mark.parametrize("text", [None, "* The cells of bench guard_ring\n.subckt comparator vdd vss\n.ends\n"])
def test_bench_under_signoff_fails_without_the_cell_netlist(root, cases, home, tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    done = run_bench(root, "--gds", str(cases / "whole.gds"), "--cell", CELL,
                     env=bench_environment(home, SIGNOFF_NETLIST=str(netlist)))
    assert done.returncode == 1
    assert "breaks" not in done.stdout
    assert "SIGNOFF_NETLIST" in done.stderr


PASS_LINE = "nwell_ring: pass, a closed n-tap loop"
BROKEN_LINE = "substrate_ring: broken, the p-tap outside the n-well forms no closed loop (1 open piece)"


def test_parse_reads_a_whole_report():
    lines, breaks = bench.parse(0, f"{PASS_LINE}\n{BROKEN_LINE}\nguard_ring_breaks = 1\n")
    assert (lines, breaks) == ([PASS_LINE, BROKEN_LINE], 1)


@pytest.mark.parametrize("status, stdout, stderr, message", [
    (2, "guard_ring: cannot decide: no layout file x.gds\n", "", "could not decide"),
    (2, "", "", "could not decide"),
    (0, "guard_ring: cannot decide: no cell c\n", "", "could not decide"),
    (1, "", "ERROR: RuntimeError: boom", "exited with status 1"),
    (0, f"{PASS_LINE}\n{BROKEN_LINE}\nguard_ring_breaks = 1\n", "ERROR: something", "klayout reported"),
    (0, "", "", "did not print its figure"),
    (0, f"{PASS_LINE}\n{BROKEN_LINE}\n", "", "did not print its figure"),
    (0, f"{PASS_LINE}\n{BROKEN_LINE}\nguard_ring_breaks = one\n", "", "did not print its figure"),
    (0, f"{PASS_LINE}\nguard_ring_breaks = 1\n{BROKEN_LINE}\n", "", "did not print its figure"),
    (0, f"{PASS_LINE}\nguard_ring_breaks = 0\n", "", "no verdict for substrate_ring"),
    (0, f"{PASS_LINE}\n{PASS_LINE}\n{BROKEN_LINE}\nguard_ring_breaks = 1\n", "", "judged nwell_ring twice"),
    (0, f"{PASS_LINE}\n{BROKEN_LINE}\nsomething else\nguard_ring_breaks = 1\n", "", "unparsed line"),
    (0, f"{PASS_LINE}\n{BROKEN_LINE}\nguard_ring_breaks = 0\n", "", "counts 0 breaks but judged 1"),
    (0, f"{PASS_LINE}\n{BROKEN_LINE}\nguard_ring_breaks = 2\n", "", "counts 2 breaks but judged 1"),
    (0, f"{PASS_LINE} = 3\n{BROKEN_LINE}\nguard_ring_breaks = 1\n", "", "holds '='"),
])
def test_parse_refuses_an_incomplete_report(status, stdout, stderr, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.parse(status, stdout, stderr)


def test_signoff_configuration_runs_the_bench(root):
    text = (root / "signoff" / "nssar.toml").read_text()
    entry = re.search(r'\[\[bench\]\]\nname = "guard_ring"\n((?:[a-z_]+ = .*\n)+)', text)
    assert entry, "no [[bench]] guard_ring in signoff/nssar.toml"
    assert 'cell = "nssar_comp"' in entry[1]
    assert 'command = "build/venv/bin/python benches/guard_ring.py"' in entry[1]
    assert "no_corners = " in entry[1]
    row = re.search(r'\[\[spec\]\]\nname = "guard_ring"\n((?:[a-z_]+ = .*\n)+)', text)
    assert row, "no [[spec]] guard_ring in signoff/nssar.toml"
    assert 'figure = "guard_ring.breaks"' in row[1] and "max = 0\n" in row[1]
