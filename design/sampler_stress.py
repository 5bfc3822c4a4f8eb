#!/usr/bin/env python3
import sys
from pathlib import Path

import click

from bazshapesizer import comparator, kit
from bazshapesizer import record as records
from bazshapesizer import sampler as samplers
from bazshapesizer import spec as specs
from bazshapesizer import stress as stresses

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "audio_band_4ms.yaml"
RECORD = ROOT / "design" / "sizing.json"
GENERATED_BY = "Written by make sampler-stress (design/sampler_stress.py). Do not edit by hand."

# each attempt: its file, its name, the sample control's edge in ns, and whether the complement is a port
ATTEMPTS = (
    ("inverter_inside_1ns.txt", "the sized sampler as switch runs it, inverter inside, 1 ns edges", 1.0, False),
    ("inverter_inside_5ns.txt", "the same with 5 ns edges", 5.0, False),
    ("complement_port_5ns.txt", "the complement as a port and no inverter, 5 ns edges", 5.0, True),
)

INVERTER_DECK = """lone inverter of the sampler at the highest supply
.lib {library} {process}
.temp {temperature:g}
.options method=gear reltol=1e-4
xp out in vdd vdd {p_device} w={p_w:g} l={p_l:g}
xn out in 0 0 {n_device} w={n_w:g} l={n_l:g}
xload 0 out 0 0 {n_device} w={load_w:g} l={load_l:g}
vdd vdd 0 {vdd:g}
vin in 0 pulse(0 {vdd:g} 10n {edge:g}n {edge:g}n 20n 50n)
.control
set num_threads=1
tran 0.01n 60n 0 0.05n
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata {data} v(in) v(out) v(vdd)
.endc
.end
"""


def inverter(spec, record, kit_folder, folder, corner, edge_ns):
    """Largest pair voltage of the sampler's inverter alone, loaded by the ground device's gate."""
    devices = record["sampler"]["devices"]
    process, _, temperature = comparator.corners(spec)[corner]
    vdd = spec["supply_v"]["max"]
    name = f"inverter_{corner}.spice"
    (Path(folder) / name).write_text(INVERTER_DECK.format(
        library=kit.library(kit_folder, samplers.SamplerError), process=process, temperature=temperature, vdd=vdd,
        edge=edge_ns, data=f"inverter_{corner}.data",
        p_device=devices["inverter_p"]["device"], p_w=devices["inverter_p"]["w_um"], p_l=devices["inverter_p"]["l_um"],
        n_device=devices["inverter_n"]["device"], n_w=devices["inverter_n"]["w_um"], n_l=devices["inverter_n"]["l_um"],
        load_w=devices["ground"]["w_um"], load_l=devices["ground"]["l_um"]))
    kit.run(folder, name, f"lone inverter at {corner}", samplers.SamplerError)
    waveforms = stresses.load(Path(folder) / f"inverter_{corner}.data")
    rows = stresses.stress(waveforms, [
        {"name": "inverter_n", "kind": "nfet", "drain": "v(out)", "gate": "v(in)", "source": "0", "bulk": "0"},
        {"name": "inverter_p", "kind": "pfet", "drain": "v(out)", "gate": "v(in)", "source": "v(vdd)",
         "bulk": "v(vdd)"}])
    return stresses.worst(rows)


def attempt_table(text, table, pair, junction):
    """One attempt's record: every device's largest pair voltage and forward bias with their corners."""
    lines = [GENERATED_BY, "", f"Attempt: {text}.", "",
             f"{'device':<12} {'pair V':>7}  {'pair':<12}  {'corner':<8}  {'forward V':>9}  {'junction':<14}  corner"]
    for name, entry in table.items():
        lines.append(f"{name:<12} {entry['pair_v']:7.4f}  {entry['pair']:<12}  {entry['pair_corner']:<8}  "
                     f"{entry['forward_v']:9.4f}  {entry['junction']:<14}  {entry['junction_corner']}")
    lines += ["", f"largest pair: {table[pair]['pair_v']:.4f} V, {pair} {table[pair]['pair']} at {table[pair]['pair_corner']}",
              f"largest forward bias: {table[junction]['forward_v']:.4f} V, {junction} {table[junction]['junction']} at "
              f"{table[junction]['junction_corner']}"]
    return "\n".join(lines) + "\n"


@click.command()
@click.option("--work", type=click.Path(file_okay=False), default="build/sampler_stress", show_default=True,
              help="run folder for the decks")
@click.option("--out", type=click.Path(file_okay=False), default="design/sampler_stress", show_default=True,
              help="folder for the summary and the table of each attempt")
def main(work, out):
    """Run the stress attempts on the sized sampler and on its inverter alone, and write their table."""
    try:
        spec = specs.load(SPEC)
        record = records.load(RECORD)
        kit_folder = specs.KITS[spec["kit"]]
        Path(work).mkdir(parents=True, exist_ok=True)
        lines = [GENERATED_BY, "",
                 f"Largest voltage between two of the gate, source and drain of any device, and largest forward",
                 f"bias, in a transient at {spec['supply_v']['max']:g} V with the band-edge tone at "
                 f"{spec['tone']['level_dbfs']:g} dBFS, over {', '.join(samplers.STRESS_CORNERS)}.", ""]
        lines.append(f"{'attempt':<68} {'pair V':>7}  {'device and pair':<26} {'corner':<8} {'forward V':>9}")
        attempts = {}
        for name, text, edge_ns, complement in ATTEMPTS:
            found = samplers.stress(spec, record, record["sampler"], kit_folder, work, edge_ns, complement)
            table, pair, junction = samplers.stress_summary(found)
            attempts[name] = attempt_table(text, table, pair, junction)
            entry = table[pair]
            lines.append(f"{text:<68} {entry['pair_v']:7.4f}  {pair + ' ' + entry['pair']:<26} "
                         f"{entry['pair_corner']:<8} {table[junction]['forward_v']:9.4f}")
        lines += ["", f"{'the sampler inverter alone, 1 ns edge, loaded by the ground device':<68} {'pair V':>7}  "
                      f"{'device and pair':<26} corner"]
        for corner in ("ss_cold", "ff_hot"):
            worst = inverter(spec, record, kit_folder, work, corner, samplers.EDGE_NS)
            lines.append(f"{'':<68} {worst['pair']['volts']:7.4f}  "
                         f"{worst['pair']['device'] + ' ' + worst['pair']['pair']:<26} {corner}")
    except (samplers.SamplerError, records.RecordError, specs.SpecError, stresses.StressError, OSError) as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "summary.txt").write_text("\n".join(lines) + "\n")
    for name, text in attempts.items():
        (Path(out) / name).write_text(text)
    click.echo("\n".join(lines))


if __name__ == "__main__":
    main()
