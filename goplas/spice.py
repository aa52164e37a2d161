"""SPICE netlist text: numbers with scale letters, and lines with continuations joined."""

import math
import re
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?"
SCALE = r"meg|[fpnumkgt]"


class SpiceError(ValueError):
    """A netlist that can't be read, with its file and line where they are known."""


# ngspice prints and writes decimals with an optional exponent. Python's float() also takes
# "1_000", "infinity" and digits of other scripts, so the text is matched first.
PRINTED = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


def ngspice_number(text):
    """A value as ngspice prints it (1.650136e+00, -9.99170e-06, 1106); anything else raises ValueError."""
    if not PRINTED.fullmatch(text):
        raise ValueError(f"unparsed value {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"NaN or infinite value {text!r}")
    return value


def spice_number(text, unit=""):
    """A SPICE value such as 2u, 0.45e-6 or 1meg as a float; anything else raises ValueError.

    Only a scale letter may follow the number, and after the scale only the unit letter that
    the caller names (2um for a length with unit "m", 10pF for a capacitance with unit "f").
    SPICE itself skips any letters after a number, so 20x would be 20; we refuse it instead.
    """
    tail = f"(?:({SCALE}){re.escape(unit)}?)?" if unit else f"({SCALE})?"
    match = re.fullmatch(f"({NUMBER}){tail}", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def read_netlist_text(path):
    """The text of a netlist file; a missing, unreadable, non-UTF-8 or empty file raises SpiceError."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"{path}: no such netlist") from None
    except OSError as error:
        raise SpiceError(f"{path}: can't read the netlist ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise SpiceError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None
    if not text.strip():
        raise SpiceError(f"{path}: empty netlist")
    return text


def parameters(words, units):
    """key=value words as {key: float}; units maps each key that may be given to its unit letter."""
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise ValueError(f"cannot read parameter {word!r}")
        if key not in units:
            raise ValueError(f"parameter {key} is not one of {', '.join(units)}")
        if key in found:
            raise ValueError(f"{key} given twice")
        try:
            found[key] = spice_number(value, units[key])
        except ValueError:
            raise ValueError(f"{key}={value} is no number") from None
    return found


def whole(value, name, least=1):
    """value as an int, raising unless it is a whole number of at least least."""
    if value != int(value) or value < least:
        raise ValueError(f"{name}={value:g} is not a whole number of at least {least}")
    return int(value)


def nanometres(metres):
    """A length in metres as nanometres, rounded to a thousandth so that 10e-6 gives exactly 10000."""
    return round(metres * 1e9, 3)


def joined_lines(text, path):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{path}:{number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines
