import os
import re
import subprocess
from pathlib import Path

_VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.I)
_ERROR = re.compile(r"(^\s*error\b|^\s*fatal\b|timestep too small|simulation\(s\) aborted|"
                    r"undefined parameter|unable to open|could not find|unknown subckt|no such)", re.I)


class BenchError(RuntimeError):
    pass


def simulate(path, minutes=20):
    """Run one deck in its own folder with one thread, and fail on any ngspice error."""
    path = Path(path)
    log = path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                                timeout=minutes * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {path.name}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {path.name}: {shown}")
    return text


def values(text):
    """Every "name = value" line of a log, the value still as text."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def number(name, text):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} reads {text!r}, not a number") from None


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def read(found, name):
    """A value of a log's "name = value" lines as a number, which must be there."""
    if name not in found:
        raise BenchError(f"no value for {name}")
    return number(name, found[name])


def fixed(value, digits):
    # adding zero turns a rounded -0.0 into 0.0, so no figure reads as a negative zero
    return f"{round(value, digits) + 0.0:.{digits}f}"


def fill(template, fields):
    """A deck template with each @FIELD@ replaced, and none left over."""
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z_]+@", text):
        raise BenchError("the template has a field that nothing fills")
    return text

