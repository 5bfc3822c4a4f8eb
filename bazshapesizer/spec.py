import math
import os
import re
from pathlib import Path

import yaml

from .ntf import MAX_BITS

KITS = {"sky130": "sky130A"}
NUMBERS = ("osr", "rate_hz", "band_hz")
SECTIONS = {
    "supply_v": ("min", "nominal", "max"),
    "temperature_c": ("min", "max"),
    "tone": ("level_dbfs", "band_edge_hz", "middle_hz", "low_hz"),
    "figures": ("sndr_db", "shaping_gain_db", "power_uw", "comparator_noise_uv", "comparator_kickback_uv",
                "area_mm2"),
}
KEYS = ("name", "kit", "bits") + NUMBERS + tuple(SECTIONS)
NAME = re.compile(r"[A-Za-z0-9_]+")
BAND_TOLERANCE = 1e-6
ABSOLUTE_ZERO_C = -273.15


class SpecError(ValueError):
    pass


class _Loader(yaml.SafeLoader):
    pass


def _unique_mapping(loader, node):
    # PyYAML keeps the last of two equal keys without a word, so refuse them here
    keys = [key.value for key, _ in node.value if isinstance(key, yaml.ScalarNode)]
    for key in keys:
        if keys.count(key) > 1:
            raise yaml.constructor.ConstructorError(None, None, f"key {key} appears twice", node.start_mark)
    return loader.construct_mapping(node)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _unique_mapping)


def _dotted(where, key):
    return f"{where}.{key}" if where else str(key)


def _keys(data, expected, where):
    if not isinstance(data, dict):
        raise SpecError(f"{where or 'specification'} is not a mapping: {data!r}")
    for key in expected:
        if key not in data:
            raise SpecError(f"{_dotted(where, key)} is missing")
    for key in data:
        if key not in expected:
            raise SpecError(f"{_dotted(where, key)} is not a known key")


def _number(value, where):
    if isinstance(value, str):
        hint = ""
        try:
            float(value)
            hint = " (write the exponent with a sign, as in 4.0e+6)"
        except ValueError:
            pass
        raise SpecError(f"{where} is a string, not a number: {value!r}{hint}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where} is not a number: {value!r}")
    try:
        number = float(value)
    except OverflowError:
        number = math.inf
    if not math.isfinite(number):
        raise SpecError(f"{where} is not finite: {value!r}")
    return number


def _positive(value, where):
    if not value > 0:
        raise SpecError(f"{where} must be positive: {value!r}")


def _name(value):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise SpecError(f"name is not a string of letters, digits and underscores: {value!r}")
    return value


def _bits(value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(f"bits is not an integer: {value!r}")
    if not 1 <= value <= MAX_BITS:
        raise SpecError(f"bits {value} is outside 1 to {MAX_BITS}")
    return value


def _rate(spec):
    if not spec["osr"] > 1:
        raise SpecError(f"osr must be above 1: {spec['osr']!r}")
    _positive(spec["rate_hz"], "rate_hz")
    expected = spec["rate_hz"] / 2 / spec["osr"]
    if abs(spec["band_hz"] - expected) > BAND_TOLERANCE * expected:
        raise SpecError(f"band_hz {spec['band_hz']:.10g} Hz disagrees with rate_hz / 2 / osr = {expected:.10g} Hz")


def _supply(supply):
    _positive(supply["min"], "supply_v.min")
    if supply["min"] > supply["nominal"]:
        raise SpecError(f"supply_v.min {supply['min']:g} V is above supply_v.nominal {supply['nominal']:g} V")
    if supply["nominal"] > supply["max"]:
        raise SpecError(f"supply_v.nominal {supply['nominal']:g} V is above supply_v.max {supply['max']:g} V")


def _temperature(temperature):
    if not temperature["min"] > ABSOLUTE_ZERO_C:
        raise SpecError(f"temperature_c.min {temperature['min']:g} C is at or below absolute zero")
    if temperature["min"] > temperature["max"]:
        raise SpecError(f"temperature_c.min {temperature['min']:g} C is above "
                        f"temperature_c.max {temperature['max']:g} C")


def _tone(tone, band_hz):
    if tone["level_dbfs"] > 0:
        raise SpecError(f"tone.level_dbfs {tone['level_dbfs']:g} is above full scale")
    for key in ("band_edge_hz", "middle_hz", "low_hz"):
        if not 0 < tone[key] < band_hz:
            raise SpecError(f"tone.{key} {tone[key]:.10g} Hz is not between 0 and band_hz {band_hz:.10g} Hz")
    for lower, upper in (("low_hz", "middle_hz"), ("middle_hz", "band_edge_hz")):
        if not tone[lower] < tone[upper]:
            raise SpecError(f"tone.{lower} {tone[lower]:.10g} Hz is not below tone.{upper} {tone[upper]:.10g} Hz")


def _kit(kit, pdk_root):
    if not isinstance(kit, str):
        raise SpecError(f"kit is not a name: {kit!r}")
    if kit not in KITS:
        raise SpecError(f"kit {kit} is not a known kit, the known kits are {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT") if pdk_root is None else str(pdk_root)
    if not root:
        raise SpecError(f"kit {kit} cannot be found because PDK_ROOT is not set")
    folder = Path(root) / KITS[kit]
    if not folder.is_dir():
        raise SpecError(f"kit {kit} is not on this machine, there is no folder {folder}")


def load(path, pdk_root=None):
    """Read a converter specification, check it and return it as a plain dict."""
    path = Path(path)
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise SpecError(f"no specification at {path}") from None
    except OSError as error:
        raise SpecError(f"{path} cannot be read: {error.strerror}") from None
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        raise SpecError(f"{path} is not YAML: {error}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path} does not hold a mapping at the top")
    return check(data, pdk_root)


def check(data, pdk_root=None):
    """Check a parsed specification and return a copy with numbers as float and bits as int.

    The kit is looked up under pdk_root, or under $PDK_ROOT when pdk_root is None."""
    _keys(data, KEYS, "")
    spec = {"name": _name(data["name"]), "kit": data["kit"], "bits": _bits(data["bits"])}
    for key in NUMBERS:
        spec[key] = _number(data[key], key)
    for section, keys in SECTIONS.items():
        _keys(data[section], keys, section)
        spec[section] = {key: _number(data[section][key], f"{section}.{key}") for key in keys}

    _rate(spec)
    _supply(spec["supply_v"])
    _temperature(spec["temperature_c"])
    _tone(spec["tone"], spec["band_hz"])
    for key, value in spec["figures"].items():
        _positive(value, f"figures.{key}")
    _kit(spec["kit"], pdk_root)
    return spec
