#!/usr/bin/env python3
import copy
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import click
import numpy
import yaml

from bazshapesizer import extracted

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("layout", "xschem", "signoff")
C_COLUMNS = 8
B_COLUMNS = 4
FIT_WIDTHS = (2, 3, 4, 5, 6)
FIT_SIZES = ((8, 48), (16, 48), (16, 96), (32, 96))
GRID_CASES = tuple((unit, b, c) for unit in FIT_WIDTHS for b, c in FIT_SIZES)

# toward the ends of the b and c that size searches, so that the count terms are fitted beyond the grid
EDGE_CASES = ((2, 8, 16), (4, 8, 16), (6, 8, 16), (2, 16, 256), (4, 16, 256), (6, 16, 256), (4, 4, 48), (4, 64, 48))
FIT_CASES = GRID_CASES + EDGE_CASES

# 8 um stays in the table but out of the fits, because the g wiring per cC0
# unit steps up between 7 and 8 um for a reason not yet found. The reference
# sizing is drawn too, so that its extraction stands beside the fit.
EXTRA_CASES = ((8, 16, 48), (8, 16, 96), (3, 12, 56))
CASES = FIT_CASES + EXTRA_CASES
MOST_JOBS = 3

ARRAYS = {"CB": "b", "CC": "c"}
SIDES = "pn"
NODES = tuple(extracted.NETS)
MODEL_NODES = NODES + ("coupling",)
COUNTS = {"top": "b", "plate_a": "b", "plate_b": "b", "g": "c", "coupling": "b"}
TERMS = ("fixed", "slope", "alpha", "beta", "gamma")
FORMS = {"quadratic": TERMS, "linear": TERMS[:4], "uncounted": TERMS[:2]}
GAMMA_GAIN_FF = 0.1
MODEL = ROOT / "bazshapesizer" / "wiring.yaml"
MODEL_KEYS = {"fixed": "fixed_ff", "slope": "per_um_ff", "alpha": "count_ff", "beta": "count_um_ff",
              "gamma": "count_um2_ff"}
EXTRACT = "signoff extract signoff/nssar.toml nssar_ns"
REFUSAL = re.compile(r"^nssar_ns: (.+)$", re.M)
DRC_RULE = re.compile(r"^\{([^{}]+)\} \{\{", re.M)


class GWiringError(ValueError):
    pass


def check_case(unit, b, c):
    """Refuse a size that the layout scripts cannot place in their column pairs."""
    if isinstance(unit, bool) or not isinstance(unit, int) or unit < 1:
        raise GWiringError(f"unit must be a whole number of micrometres: {unit!r}")
    if isinstance(b, bool) or not isinstance(b, int) or b < 1 or b % B_COLUMNS:
        raise GWiringError(f"b must be a positive multiple of {B_COLUMNS}: {b!r}")
    if isinstance(c, bool) or not isinstance(c, int) or c < 1 or c % C_COLUMNS:
        raise GWiringError(f"c must be a positive multiple of {C_COLUMNS}: {c!r}")


def case_name(unit, b, c):
    return f"w{unit}_b{b}_c{c}"


def unit_ff(width):
    """A square cap_mim_m3_1 unit at tt, from the model's area capacitance of 2 fF/um2 and edge bias of 0.15 um."""
    return round(2 * (width + 0.15) ** 2, 1)


def sized_record(record, unit, b, c):
    check_case(unit, b, c)
    data = copy.deepcopy(record)
    data.update(b=b, c=c)
    data["unit"].update(w_um=unit, l_um=unit, c_ff=unit_ff(unit))
    return data


def _set_property(properties, key, value, name):
    pattern = re.compile(rf"(?<!\S){key}=\S+")
    if len(pattern.findall(properties)) != 1:
        raise GWiringError(f"{name} has no single {key} property")
    return pattern.sub(f"{key}={value}", properties)


def sized_schematic(text, unit, b, c):
    """The schematic with W, L and MF of both sides' bC0 and cC0 set to the case."""
    check_case(unit, b, c)
    counts = {"b": b, "c": c}
    for prefix, array in ARRAYS.items():
        for side in SIDES:
            name = f"{prefix}_{side}"
            pattern = re.compile(rf"^(C \{{[^}}]*\}} \S+ \S+ \S+ \S+ \{{)([^}}]*(?<![^\s{{])name={name}(?!\S)[^}}]*)(\}})$",
                                 re.M)
            matches = pattern.findall(text)
            if len(matches) != 1:
                raise GWiringError(f"the schematic has no single instance {name}")
            head, properties, tail = matches[0]
            for key, value in (("W", unit), ("L", unit), ("MF", counts[array])):
                properties = _set_property(properties, key, value, name)
            text = pattern.sub(lambda match: head + properties + tail, text)
    return text


def _run(command, folder, log, env):
    try:
        with open(folder / log, "w") as handle:
            return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=handle,
                                  stderr=subprocess.STDOUT, env=env).returncode
    except FileNotFoundError:
        raise GWiringError(f"no {command[0]} to run") from None


def _require(status, command, folder, log):
    if status != 0:
        raise GWiringError(f"{folder.name}: {command} ended with status {status}, see {folder / log}")


def refusal(log):
    """Why the layout script refused a size, with the DRC rules that Magic listed, or None."""
    found = REFUSAL.search(log)
    if not found:
        return None
    rules = list(dict.fromkeys(rule.strip() for rule in DRC_RULE.findall(log)))
    return found.group(1).strip() + (f", {'; '.join(rules)}" if rules else "")


def check_units(text, unit, b, c):
    """Refuse an extracted netlist whose MIM units differ from the case in size or count on either side."""
    found = {}
    for line in text.splitlines():
        words = line.lower().split()
        if len(words) < 4 or words[0][0] != "x" or words[3] != "sky130_fd_pr__cap_mim_m3_1":
            continue
        sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise GWiringError(f"a MIM unit without a size: {line.strip()!r}") from None
        if width != unit or length != unit:
            raise GWiringError(f"a MIM unit of {width:g} by {length:g} um in a case of {unit} um")
        found[(words[1], words[2])] = found.get((words[1], words[2]), 0) + 1
    for side in SIDES:
        for plates, count in (((f"b_{side}", f"a_{side}"), b), ((f"g_{side}", "vss"), c)):
            if found.get(plates, 0) != count:
                raise GWiringError(f"{found.get(plates, 0)} MIM units from {plates[0]} to {plates[1]}, "
                                   f"the case has {count}")


def draw_and_extract(unit, b, c, work, pdk):
    """Draw and extract nssar_ns at one size in a private copy, and give its row of the table."""
    name = case_name(unit, b, c)
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    for source in SOURCES:
        shutil.copytree(ROOT / source, folder / source)
    for part in ("design", "build/layout", "build/xschem", "home/.xschem"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    record = json.loads((ROOT / "design" / "sizing.json").read_text())
    (folder / "design" / "sizing.json").write_text(json.dumps(sized_record(record, unit, b, c), indent=2) + "\n")
    schematic = folder / "xschem" / "nssar_ns.sch"
    schematic.write_text(sized_schematic(schematic.read_text(), unit, b, c))
    row = {"case": name, "unit": unit, "b": b, "c": c, "c_ff": unit_ff(unit), "sides": None, "refused": None}

    env = dict(os.environ, OMP_NUM_THREADS="1")
    kit = Path(os.environ["PDK_ROOT"]) / pdk / "libs.tech"
    started = time.monotonic()
    command = [str(Path(sys.executable).parent / "bazshapesizer"), "record", "design/sizing.json",
               "--out", "build/layout/sizing.tcl"]
    _require(_run(command, folder, "record.log", env), "bazshapesizer record", folder, "record.log")

    # xschem writes its preferences into HOME, so each case has its own
    command = ["xschem", "--rcfile", str(kit / "xschem" / "xschemrc"), "-n", "-s", "-q", "-x",
               "--tcl", "set top_subckt 1; set lvs_netlist 1", "-o", "build/xschem", "-N", "nssar_ns.spice",
               "xschem/nssar_ns.sch"]
    _require(_run(command, folder, "xschem.log", dict(env, HOME=str(folder / "home"))), "xschem", folder,
             "xschem.log")
    if not (folder / "build" / "xschem" / "nssar_ns.spice").is_file():
        raise GWiringError(f"{name}: xschem wrote no netlist, see {folder / 'xschem.log'}")

    log = "build/layout/nssar_ns.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "magic" / f"{pdk}.magicrc"),
               "layout/nssar_ns.tcl"]
    status = _run(command, folder, log, env)
    if status == 1:
        row["refused"] = refusal((folder / log).read_text())
        if row["refused"]:
            return row
    _require(status, "magic", folder, log)

    # the layout's own DRC check, which reruns Magic when it crashes
    check = "build/layout/check_nssar_ns.log"
    status = _run(["bash", "layout/check.sh", str(kit / "magic" / f"{pdk}.magicrc"), "nssar_ns"], folder,
                  "check.out", env)
    if status == 1:
        row["refused"] = refusal((folder / check).read_text())
        if row["refused"]:
            return row
    _require(status, "the DRC check", folder, "check.out")
    gds = folder / "build" / "layout" / "nssar_ns.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise GWiringError(f"{name}: magic wrote no layout, see {folder / log}")

    command = EXTRACT.split()
    _require(_run(command, folder, "extract.log", env), "signoff extract", folder, "extract.log")
    netlist = folder / "build" / "extracted" / "nssar_ns.spice"
    if not netlist.is_file():
        raise GWiringError(f"{name}: signoff extract wrote no netlist")
    text = netlist.read_text()
    check_units(text, unit, b, c)
    row["sides"] = {side: extracted.wiring(text, side) for side in SIDES}
    for side, (lumps, _) in row["sides"].items():
        for node, value in lumps.items():
            if not value > 0:
                raise GWiringError(f"{name}: no wiring found on {extracted.NETS[node].format(side=side)}")
    row["seconds"] = time.monotonic() - started
    return row


def mean_value(row, node):
    if node == "coupling":
        return sum(row["sides"][side][1] for side in SIDES) / len(SIDES)
    return sum(row["sides"][side][0][node] for side in SIDES) / len(SIDES)


def _columns(width, count):
    return {"fixed": 1.0, "slope": width, "alpha": count, "beta": count * width, "gamma": count * width ** 2}


def fit(points, form):
    """Least-squares fit of (name, width, count, fF) points to fixed + slope * width
    + count * (alpha + beta * width + gamma * width^2), with the terms that the form names.

    The terms that the form leaves out are zero. The result carries the largest residual and its case.
    """
    if form not in FORMS:
        raise GWiringError(f"no fit form {form!r}")
    terms = FORMS[form]
    if len(points) <= len(terms):
        raise GWiringError(f"the {form} fit needs more than {len(terms)} cases, it has {len(points)}")
    matrix = numpy.array([[_columns(width, count)[term] for term in terms] for _, width, count, _ in points])
    if numpy.linalg.matrix_rank(matrix) < len(terms):
        raise GWiringError(f"the cases do not separate the {len(terms)} terms of the {form} fit")
    values = numpy.array([value for *_, value in points], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise GWiringError("a case of the fit has no finite value")
    solution = numpy.linalg.lstsq(matrix, values, rcond=None)[0]
    residuals = values - matrix @ solution
    worst = int(numpy.argmax(numpy.abs(residuals)))
    found = dict.fromkeys(TERMS, 0.0)
    found.update(zip(terms, (float(value) for value in solution)))
    found.update(form=form, largest_residual=float(residuals[worst]), worst_case=points[worst][0],
                 cases=len(points), widths=sorted({width for _, width, _, _ in points}))
    return found


def keeps_gamma(quadratic, linear):
    """Whether gamma lowers the largest residual by more than GAMMA_GAIN_FF."""
    return abs(linear["largest_residual"]) - abs(quadratic["largest_residual"]) > GAMMA_GAIN_FF


def node_fits(points, counted):
    """Every fit tried for one node, the one that the model takes marked as used."""
    if not counted:
        return [dict(fit(points, "uncounted"), used=True)]
    quadratic, linear = fit(points, "quadratic"), fit(points, "linear")
    kept = keeps_gamma(quadratic, linear)
    return [dict(quadratic, used=kept), dict(linear, used=not kept)]


def _in_group(row, group):
    return (row["unit"], row["b"], row["c"]) in group


def fitted_rows(rows):
    return [row for row in rows if row["sides"] and _in_group(row, FIT_CASES)]


def fits(rows):
    fitted = fitted_rows(rows)
    found = []
    for node in MODEL_NODES:
        count = COUNTS[node]
        points = [(row["case"], row["unit"], row[count] if count else 0, mean_value(row, node)) for row in fitted]
        for item in node_fits(points, count is not None):
            found.append(dict(item, node=node, count=count or "none"))
    return found


def _listed(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def source(rows):
    """One sentence that names the grid and then the edge cases behind the fits, and how they were made."""
    if not fitted_rows(rows):
        raise GWiringError("no case of the fits was drawn")
    parts = []

    # grid cases, named by width and size
    grid = [row for row in rows if _in_group(row, GRID_CASES)]
    if grid:
        widths = sorted({row["unit"] for row in grid})
        sizes = sorted({(row["b"], row["c"]) for row in grid})
        drawn = {(row["unit"], row["b"], row["c"]) for row in grid if row["sides"]}
        missing = [case_name(unit, b, c) for unit in widths for b, c in sizes if (unit, b, c) not in drawn]
        parts.append(f"at unit widths {_listed(widths)} um, each at (b, c) of "
                     f"{_listed(f'({b}, {c})' for b, c in sizes)}" + (f" except {_listed(missing)}" if missing else ""))

    # edge cases, named by size with their widths
    edges = [row for row in rows if _in_group(row, EDGE_CASES)]
    if edges:
        groups = {}
        for row in edges:
            groups.setdefault((row["b"], row["c"]), set()).add(row["unit"])
        named = [f"({b}, {c}) at {_listed(sorted(groups[b, c]))} um" for b, c in sorted(groups)]
        missing = [row["case"] for row in edges if not row["sides"]]
        parts.append(("then " if grid else "") + f"at the edge cases {_listed(named)}"
                     + (f" except {_listed(missing)}" if missing else ""))
    return (f"Mean of both sides of nssar_ns, drawn with layout/nssar_ns.tcl {', '.join(parts)}, "
            f"and extracted with {EXTRACT}.")


def significant(value):
    return float(f"{value:.4g}")


def model(found, text):
    """The wiring model as YAML: the used fit of every node, rounded to 4 significant digits."""
    data = {}
    for node in MODEL_NODES:
        used = [item for item in found if item["node"] == node and item["used"]]
        if len(used) != 1:
            raise GWiringError(f"{len(used)} fits of {node} are marked as used, the model needs one")
        item = used[0]
        values = [item[term] for term in TERMS] + [item["largest_residual"]]
        if not all(numpy.isfinite(values)):
            raise GWiringError(f"the fit of {node} has a value that is not finite")
        entry = {MODEL_KEYS[term]: significant(item[term]) for term in ("fixed", "slope")}
        entry["count"] = item["count"]
        entry.update({MODEL_KEYS[term]: significant(item[term]) for term in ("alpha", "beta", "gamma")})
        entry.update(residual_ff=significant(abs(item["largest_residual"])), widths_um=list(item["widths"]),
                     source=text)
        data[node] = entry
    return ("# Generated by make g-wiring (design/g_wiring.py). Do not edit by hand.\n"
            + yaml.safe_dump(data, sort_keys=False, default_flow_style=None, width=1000))


def table(rows, found):
    heads = ["case", "unit_um", "b", "c", "c_ff"]
    for side in SIDES:
        heads += [f"{node}_{side}" for node in NODES] + [f"ab_{side}"]
    lines = ["Generated by make g-wiring (design/g_wiring.py). Wiring capacitance in fF, extracted from nssar_ns,",
             "each node to ground as bazshapesizer.extracted.wiring counts it, and ab the plate A to plate B coupling.",
             "", "  ".join(f"{head:>9}" if i else f"{head:<12}" for i, head in enumerate(heads))]
    for row in rows:
        cells = [f"{row['case']:<12}", f"{row['unit']:>9}", f"{row['b']:>9}", f"{row['c']:>9}", f"{row['c_ff']:>9.1f}"]
        if row["sides"]:
            for side in SIDES:
                lumps, coupling = row["sides"][side]
                cells += [f"{lumps[node]:>9.2f}" for node in NODES] + [f"{coupling:>9.2f}"]
        else:
            cells.append(f"not drawn: {row['refused']}")
        lines.append("  ".join(cells))

    lines += ["", "Fits of the mean of both sides over the grid and the edge cases, at unit widths "
              f"{_listed(FIT_WIDTHS)} um,",
              "to fixed + slope * w + count * (alpha + beta * w + gamma * w^2), in fF with w in um. The model takes",
              f"the linear form unless gamma lowers the largest residual by more than {GAMMA_GAIN_FF:g} fF.", "",
              "  ".join(f"{head:>9}" for head in ("node", "count", "form", "fixed", "slope", "alpha", "beta", "gamma",
                                                  "residual", "used")) + "  worst case"]
    for item in found:
        lines.append("  ".join([f"{item['node']:>9}", f"{item['count']:>9}", f"{item['form']:>9}",
                                f"{item['fixed']:>9.3f}", f"{item['slope']:>9.4f}", f"{item['alpha']:>9.4f}",
                                f"{item['beta']:>9.5f}", f"{item['gamma']:>9.6f}",
                                f"{item['largest_residual']:>9.2f}", f"{'yes' if item['used'] else 'no':>9}",
                                item["worst_case"]]))
    return "\n".join(lines) + "\n"


@click.command()
@click.option("--pdk", default="sky130A", show_default=True, help="kit folder under PDK_ROOT")
@click.option("--work", type=click.Path(file_okay=False), default="build/g_wiring", show_default=True,
              help="run folder, one private copy of the sources a case")
@click.option("--jobs", type=click.IntRange(1, MOST_JOBS), default=MOST_JOBS, show_default=True,
              help="cases at a time")
@click.option("--out", type=click.Path(dir_okay=False), required=True, help="table to write")
@click.option("--model", "model_path", type=click.Path(dir_okay=False), default=str(MODEL), show_default=True,
              help="wiring model to write")
def main(pdk, work, jobs, out, model_path):
    """Draw and extract nssar_ns over a grid of unit sizes, b and c, and fit the wiring of every node."""
    if not os.environ.get("PDK_ROOT"):
        click.echo("error: PDK_ROOT is not set", err=True)
        sys.exit(1)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(draw_and_extract, *case, work, pdk) for case in CASES]
    rows, errors = [], []
    for future in futures:
        try:
            rows.append(future.result())
        except (GWiringError, extracted.ExtractionError, OSError) as error:
            errors.append(str(error))
    for row in rows:
        done = f"extracted in {row['seconds']:.1f} s" if row["sides"] else f"not drawn: {row['refused']}"
        click.echo(f"{row['case']}: {done}")
    try:
        if errors:
            raise GWiringError("; ".join(errors))
        found = fits(rows)
        text = table(rows, found)
        wiring = model(found, source(rows))
        Path(out).write_text(text)
        Path(model_path).write_text(wiring)
    except (GWiringError, OSError) as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    click.echo(text, nl=False)
    click.echo(f"{len(CASES)} cases in {time.monotonic() - started:.0f} s, wrote {out} and {model_path}")


if __name__ == "__main__":
    main()
