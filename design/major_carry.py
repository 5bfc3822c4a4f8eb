#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import click

# the project's own package first, so that a copy of the project runs its own code
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bazshapesizer import record as records  # noqa: E402
from bazshapesizer.benches import weights as bench  # noqa: E402
from bazshapesizer.benches.ngspice import BenchError, number, values  # noqa: E402

# A carry step a quarter of a unit away from the weights' prediction is a miss. A group drawn
# a unit off moves its own carry and every carry above it by a whole unit, while on the
# schematic at tt the carries meet their weights within 0.001 units.
TOLERANCE_UNITS = 0.25
SUPPLY = re.compile(r"^\s*\.param\s+vdd\s*=\s*([^\s]+)", re.I | re.M)


class CarryError(ValueError):
    pass


def codes(bits):
    """The major-carry pairs of each bit k, 0111..1 below bit k and 1000..0."""
    return [((1 << position) - 1, 1 << position) for position in range(bits)]


def holds(bits):
    """Every carry code of each side from the all-high state and back, and where each sits among the levels."""
    sequence = []
    where = {}
    for side in bench.SIDES:
        for below, above in codes(bits):
            for code in (below, above):
                if code and (side, code) not in where:
                    where[side, code] = (len(sequence), len(sequence) + 1, len(sequence) + 2)
                    sequence += [(side, code), (side, 0)]
    return sequence, where


def supply(header_text):
    match = SUPPLY.search(header_text)
    if not match:
        raise CarryError("the header sets no .param vdd")
    return number("vdd", match.group(1))


def read_weights(text, bits):
    """The weights and the top-plate step of a unit of each side, from a weights bench log."""
    found = values(text)
    result = {"weights": {}, "unit_top_v": {}}
    for side in bench.SIDES:
        names = [f"weight_bit{position}_{side}" for position in reversed(range(bits))]
        missing = [name for name in names + [f"unit_step_top_mv_{side}"] if name not in found]
        if missing:
            raise CarryError(f"the weights log has no {', '.join(missing)}")
        result["weights"][side] = [number(name, found[name]) for name in names]
        result["unit_top_v"][side] = 1e-3 * number(f"unit_step_top_mv_{side}", found[f"unit_step_top_mv_{side}"])
        if not result["unit_top_v"][side] > 0:
            raise CarryError(f"the top plate of side {side} moves {result['unit_top_v'][side]} V a unit")
    if "supply_v" not in found:
        raise CarryError("the weights log has no supply_v")
    result["supply_v"] = number("supply_v", found["supply_v"])
    return result


def predicted(weights, code):
    """Units that a code grounds on one side, with the weights MSB first."""
    bits = len(weights)
    return sum(weight for position, weight in zip(reversed(range(bits)), weights) if code >> position & 1)


def compare(drops, weights, unit_top_v, bits, tolerance=TOLERANCE_UNITS):
    """Each carry step on the top plate against the weights, in units of the side's top-plate step.

    drops[side][code] is how far the code takes the top plate down from its base, in V. The
    step of a carry is the drop of 1000..0 less that of 0111..1. The levels of the two codes
    are compared too and printed, but they carry the bend of the junction capacitance on the
    top plate over a swing of up to half the supply, which linear weights leave out, so only
    the carry step is held to the tolerance.
    """
    rows = []
    for side in bench.SIDES:
        unit = unit_top_v[side]
        for position, (below, above) in enumerate(codes(bits)):
            measured = {code: (drops[side][code] if code else 0.0) / unit for code in (below, above)}
            expected = {code: predicted(weights[side], code) for code in (below, above)}
            step = measured[above] - measured[below]
            step_expected = expected[above] - expected[below]
            rows.append({"side": side, "bit": position, "below": below, "above": above,
                         "step": step, "step_expected": step_expected, "miss": step - step_expected,
                         "level_miss": max(abs(measured[code] - expected[code]) for code in (below, above))})
    worst = max(rows, key=lambda row: abs(row["miss"]))
    return rows, worst, abs(worst["miss"]) <= tolerance


def _fixed(value):
    return f"{round(value, 4) + 0.0:.4f}"


def report(rows, worst, tolerance):
    lines = [f"{'side':<5}{'bit':>4}{'codes':>10}{'step':>12}{'weights':>12}{'miss':>10}{'level miss':>12}"]
    for row in rows:
        numbers = "".join(f"{_fixed(row[key]):>{width}}" for key, width in
                          (("step", 12), ("step_expected", 12), ("miss", 10), ("level_miss", 12)))
        lines.append(f"{row['side']:<5}{row['bit']:>4}{row['below']:>5}-{row['above']:<4}{numbers}")
    lines.append(f"carry_miss_units = {abs(worst['miss']):.4f}")
    lines.append(f"carry_miss_bit = {worst['bit']}")
    lines.append(f"carry_tolerance_units = {tolerance:.4f}")
    lines.append(f"level_miss_units = {max(row['level_miss'] for row in rows):.4f}")
    return "\n".join(lines)


@click.command()
@click.option("--netlist", required=True, type=click.Path(exists=True, dir_okay=False), help="nssar_core netlist")
@click.option("--header", required=True, type=click.Path(exists=True, dir_okay=False),
              help="models, temperature and .param vdd, as the sign-off writes them")
@click.option("--weights", "weights_log", required=True, type=click.Path(exists=True, dir_okay=False),
              help="log of the weights bench whose weights are checked")
@click.option("--work", default="build/major_carry", show_default=True, type=click.Path(file_okay=False))
def main(netlist, header, weights_log, work):
    """Run the major-carry codes of nssar_core at transistor level and hold them to the weights."""
    try:
        record = records.load(ROOT / "design" / "sizing.json")
        bits = record["bits"]
        vdd = supply(Path(header).read_text())
        given = read_weights(Path(weights_log).read_text(), bits)
        if abs(given["supply_v"] - vdd) > 1e-6:
            raise CarryError(f"the weights were measured at {given['supply_v']} V and the header sets {vdd} V")
        sequence, where = holds(bits)
        Path(work).mkdir(parents=True, exist_ok=True)
        measured, _ = bench.run(record, header, netlist, vdd, work, holds=sequence, cycles=1, name="major_carry")
        drops = {side: {code: bench.drop(measured["levels"]["top"][side], where[side, code])
                        for (hold_side, code) in where if hold_side == side} for side in bench.SIDES}
        rows, worst, passed = compare(drops, given["weights"], given["unit_top_v"], bits, TOLERANCE_UNITS)
    except (CarryError, BenchError, records.RecordError, OSError) as error:
        click.echo(f"major carry check failed: {error}", err=True)
        sys.exit(1)
    click.echo(report(rows, worst, TOLERANCE_UNITS))
    if not passed:
        click.echo(f"major carry check failed: bit {worst['bit']} of side {worst['side']} misses the weights by "
                   f"{worst['miss']:+.4f} units, beyond {TOLERANCE_UNITS} units", err=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
