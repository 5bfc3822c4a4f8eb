import sys

import click

from . import record as records


@click.group()
def main():
    """Size a first-order passive noise-shaping SAR ADC on SKY130 and prove the sizing in simulation."""


@main.command()
@click.argument("path", type=click.Path(dir_okay=False))
@click.option("--out", type=click.Path(dir_okay=False), required=True, help="Tcl file to write")
def record(path, out):
    """Write a sizing record as Tcl variables for the layout scripts."""
    try:
        data = records.load(path)
    except records.RecordError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    with open(out, "w") as handle:
        handle.write(records.tcl(data))
