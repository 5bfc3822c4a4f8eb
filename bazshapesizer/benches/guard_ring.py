import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "guard_ring.py"
LAYOUT = ROOT / "build" / "layout" / "nssar_comp.gds"
CELL = "nssar_comp"
RINGS = ("nwell_ring", "substrate_ring")
TIMEOUT_S = 600

FIGURE = re.compile(r"guard_ring_breaks = (\d+)")
VERDICT = re.compile(r"(\w+): (pass|broken), (\S.*)")


class BenchError(Exception):
    pass


def command(klayout, gds, cell):
    return [klayout, "-b", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"cell={cell}"]


def parse(returncode, stdout, stderr=""):
    """The ring verdict lines and the number of broken rings from a finished run of the check.

    The run must have exited 0, printed one verdict for each ring and the figure last, and
    nothing else; the figure must count the broken verdicts."""
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]
    undecided = [line for line in lines if line.startswith("guard_ring: cannot decide")]
    if returncode == 2 or undecided:
        reason = undecided[0] if undecided else f"no reason given; stderr: {stderr.strip()[-300:]}"
        raise BenchError(f"the check could not decide (status {returncode}): {reason}")
    if returncode != 0:
        raise BenchError(f"klayout exited with status {returncode}: {(stderr.strip() or stdout.strip())[-300:]}")
    errors = [line for line in stderr.splitlines() if line.strip().startswith("ERROR")]
    if errors:
        raise BenchError(f"klayout reported: {errors[0].strip()}")
    if not lines or not FIGURE.fullmatch(lines[-1]):
        raise BenchError("the check did not print its figure guard_ring_breaks last")
    verdicts = {}
    for line in lines[:-1]:
        match = VERDICT.fullmatch(line)
        if not match or match[1] not in RINGS:
            raise BenchError(f"unparsed line from the check: {line[:200]}")
        if match[1] in verdicts:
            raise BenchError(f"the check judged {match[1]} twice")
        if "=" in line:
            raise BenchError(f"a verdict line holds '=', which the sign-off would read as a figure: {line[:200]}")
        verdicts[match[1]] = match[2]
    missing = [ring for ring in RINGS if ring not in verdicts]
    if missing:
        raise BenchError(f"the check printed no verdict for {', '.join(missing)}")
    breaks = int(FIGURE.fullmatch(lines[-1])[1])
    broken = sum(verdict == "broken" for verdict in verdicts.values())
    if breaks != broken:
        raise BenchError(f"the check counts {breaks} breaks but judged {broken} rings broken")
    return lines[:-1], breaks


def check_netlist(cell):
    """Under signoff, the extracted netlist that the bench is given must be the cell's."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path is None:
        print("note: not run by signoff, so no netlist is compared", file=sys.stderr)
        return
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read $SIGNOFF_NETLIST {path}: {error}") from None
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s", text):
        raise BenchError(f"$SIGNOFF_NETLIST {path} holds no subcircuit {cell}, so the layout checked is not the cell signed off")


def run(gds, cell):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise BenchError("klayout is not on PATH")
    if not SCRIPT.is_file():
        raise BenchError(f"no check script at {SCRIPT}")
    # KLayout runs in the project's root, so a relative path is made absolute from where it was given
    gds = Path(gds).resolve()
    try:
        done = subprocess.run(command(klayout, gds, cell), cwd=ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"klayout did not finish in {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"cannot run klayout: {error}") from None
    if done.stderr.strip():
        print(done.stderr.strip(), file=sys.stderr)
    return parse(done.returncode, done.stdout, done.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard ring check of the comparator's layout")
    parser.add_argument("--gds", default=str(LAYOUT), help="the layout (default: %(default)s)")
    parser.add_argument("--cell", default=CELL, help="its top cell (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        check_netlist(arguments.cell)
        verdicts, breaks = run(arguments.gds, arguments.cell)
    except BenchError as error:
        print(f"guard_ring bench failed: {error}", file=sys.stderr)
        return 1
    for line in verdicts:
        print(line)
    print(f"breaks = {breaks}")
    return 0
