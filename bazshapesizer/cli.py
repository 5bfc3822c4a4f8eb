import json
import math
import sys
import tempfile
from pathlib import Path

import click

from . import comparator as comparators
from . import loop, network, spectrum
from . import ntf as ntfs
from . import record as records
from . import size as sizes
from . import spec as specs
from . import sampler as samplers
from . import stability
from . import tables as device_tables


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


def _finite(value, above=None, most=None):
    if not math.isfinite(value):
        raise click.BadParameter(f"{value!r} is not a finite number")
    if above is not None and not value > above:
        raise click.BadParameter(f"{value:g} must be above {above:g}")
    if most is not None and value > most:
        raise click.BadParameter(f"{value:g} must be {most:g} or less")
    return value


def _positive(context, parameter, value):
    return _finite(value, above=0)


def _ratio(context, parameter, value):
    return _finite(value, above=1)


def _level(context, parameter, value):
    return _finite(value, most=0)


@main.command()
@click.option("--bits", type=click.IntRange(1, ntfs.MAX_BITS), required=True,
              help=f"SAR bits N, 1 to {ntfs.MAX_BITS}")
@click.option("--b", type=float, required=True, callback=_positive, help="bC0 in units of C0")
@click.option("--c", type=float, required=True, callback=_positive, help="cC0 in units of C0")
@click.option("--vdd", type=float, default=1.8, show_default=True, callback=_positive,
              help="supply and reference in V, differential full scale 2 VDD")
@click.option("--osr", type=float, default=10, show_default=True, callback=_ratio, help="oversampling ratio")
@click.option("--input-dbfs", type=float, default=-1, show_default=True, callback=_level,
              help="input level that the stability check judges")
@click.option("--out", type=click.Path(file_okay=False), default="build/ntf", show_default=True,
              help="run folder for the ideal-switch deck and its log")
@click.option("--json", "json_path", type=click.Path(dir_okay=False), help="write the figures to this JSON file")
@click.option("--plot", "plot_path", type=click.Path(dir_okay=False), help="draw |NTF| into this PNG file")
def ntf(bits, b, c, vdd, osr, input_dbfs, out, json_path, plot_path):
    """NTF zero, attenuation and comparator resolution from the charge equations and an ideal-switch deck."""
    try:
        result = ntfs.analyse(bits, b, c, vdd, osr, input_dbfs, out)
    except (ntfs.NtfError, network.NetworkError, stability.StabilityError, OSError) as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    click.echo(ntfs.report(result), nl=False)
    try:
        if json_path:
            with open(json_path, "w") as handle:
                json.dump(result, handle, indent=2)
                handle.write("\n")
        if plot_path:
            ntfs.plot(result["ntf"]["numerator"], result["ntf"]["denominator"], osr, plot_path)
    except OSError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    sys.exit(0 if ntfs.passed(result) else 1)


@main.command()
@click.argument("spec_path", metavar="SPEC", type=click.Path(dir_okay=False))
@click.option("--out", type=click.Path(file_okay=False), required=True,
              help="folder for the sizing record, the report and the spectrum")
def size(spec_path, out):
    """Choose the unit capacitor, b and c for a specification with the behavioural loop."""
    try:
        spec = specs.load(spec_path)
    except specs.SpecError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(2)
    try:
        result = sizes.size(spec, specs.KITS[spec["kit"]])
    except (sizes.SizeError, loop.LoopError, network.NetworkError, spectrum.SpectrumError,
            comparators.ComparatorError, samplers.SamplerError, device_tables.TableError) as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    if result["chosen"] is None:
        click.echo(f"error: {sizes.failure(result)}", err=True)
        sys.exit(1)
    try:
        written = sizes.write(result, spec_path, out)
    except OSError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    click.echo(sizes.report(result), nl=False)
    click.echo(f"\nwrote {', '.join(written)} into {out}")


def _spec_of(record, folder):
    """The specification that a record was sized from: its own path, else the reference folder's by name."""
    named = record.get("spec")
    places = [Path(named)] if named else []
    places.append(samplers.SPECS / f"{record.get('name')}.yaml")
    for place in places:
        if place.is_file():
            return specs.load(place)
    raise samplers.SamplerError(f"no specification for the record in {folder}: tried "
                                f"{', '.join(str(place) for place in places)}")


@main.command()
@click.argument("folder", metavar="DIR", type=click.Path(file_okay=False))
@click.option("--fin", required=True, help="tone frequency in Hz, with an optional k or M suffix")
@click.option("--fs", required=True, help="sampling rate in Hz, with an optional k or M suffix")
def switch(folder, fin, fs):
    """Size the bootstrapped sampler of DIR/sizing.json for a tone and a rate, and check its stress."""
    path = Path(folder) / "sizing.json"
    try:
        tone = samplers.frequency(fin)
        rate = samplers.frequency(fs)
        if tone >= rate / 2:
            raise samplers.SamplerError(f"the tone {tone / 1e3:g} kHz is not below half the rate, "
                                        f"{rate / 2e3:g} kHz")
        record = records.load_for_sampler(path)
        spec = _spec_of(record, folder)
        samplers.check_inputs(spec, record, rate)
    except (samplers.SamplerError, records.RecordError, specs.SpecError) as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(2)
    try:
        kit_folder = specs.KITS[spec["kit"]]
        tables = device_tables.load()
        with tempfile.TemporaryDirectory(prefix="bazshapesizer_switch_") as work:
            capacitors = samplers.least_capacitor_ff(kit_folder, work)
            sized = samplers.size(spec, record, tables, capacitors, rate, sizes.sampler_tones(spec))
            section = samplers.section(sized)
            found = samplers.stress(spec, record, section, kit_folder, work)
        given = samplers.predict_tone(tables, spec, record, sized["main"], sized["boost_ff"], tone)
    except (samplers.SamplerError, device_tables.TableError) as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    click.echo(samplers.report(spec, sized, found, given, tone), nl=False)
    unmet = [text for text, _, _, _, met in samplers.rules(spec, sized, found) if not met]
    if unmet:
        click.echo(f"error: {path} is left as it was, because a rule is not met: {'; '.join(unmet)}", err=True)
        sys.exit(1)
    if record.get("sampler") == section:
        click.echo(f"\nthe sampler section of {path} is unchanged")
        return
    record["sampler"] = section
    try:
        path.write_text(json.dumps(record, indent=2) + "\n")
    except OSError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    click.echo(f"\nwrote the sampler section into {path}")
