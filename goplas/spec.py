"""Filter specification: reading and checking the design TOML."""

import dataclasses
import hashlib
import math
import re
import tomllib
from pathlib import Path

RESPONSES = ("butterworth", "chebyshev", "elliptic")


class SpecError(ValueError):
    """A specification value that the tool can't use."""


@dataclasses.dataclass(frozen=True)
class Spec:
    name: str
    response: str
    a_pb_db: float
    a_stop_db: float
    omega_pb: float
    omega_sb: float
    clock_period: float
    vdd: float
    load_capacitance: float
    noise: float
    thd_db: float

    @property
    def omega_ratio(self):
        return self.omega_sb / self.omega_pb


# Key layout: table, key, field, sign rule
NUMBER_KEYS = (
    ("approximation", "a_pb_db", "a_pb_db", "positive"),
    ("approximation", "a_stop_db", "a_stop_db", "positive"),
    ("approximation", "omega_pb", "omega_pb", "positive"),
    ("approximation", "omega_sb", "omega_sb", "positive"),
    ("clock", "period", "clock_period", "positive"),
    ("supply", "vdd", "vdd", "positive"),
    ("load", "capacitance", "load_capacitance", "positive"),
    ("targets", "noise", "noise", "positive"),
    ("targets", "thd_db", "thd_db", "negative"),
)
TABLE_KEYS = {
    "approximation": {"response", "a_pb_db", "a_stop_db", "omega_pb", "omega_sb"},
    "clock": {"period"},
    "supply": {"vdd"},
    "load": {"capacitance"},
    "targets": {"noise", "thd_db"},
}
NAME_PATTERN = re.compile(r"[A-Za-z0-9_-]+")


def number(value, key):
    # TOML booleans arrive as int subclasses, and TOML allows nan and inf
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{key}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SpecError(f"{key}: expected a finite number, got {value!r}")
    return value


def check_limits(a_pb_db, a_stop_db, omega_ratio, keys=("a_pb_db", "a_stop_db", "omega_ratio")):
    """Raise SpecError unless the low-pass attenuation limits make a filter."""
    pb_key, stop_key, ratio_key = keys
    if a_pb_db <= 0:
        raise SpecError(f"{pb_key}: passband attenuation must be above 0 dB, got {a_pb_db:g}")
    if a_stop_db <= 0:
        raise SpecError(f"{stop_key}: stopband attenuation must be above 0 dB, got {a_stop_db:g}")
    if a_stop_db <= a_pb_db:
        raise SpecError(f"{stop_key}: stopband attenuation {a_stop_db:g} dB must be above "
                        f"the passband attenuation {a_pb_db:g} dB")
    if omega_ratio <= 1:
        raise SpecError(f"{ratio_key}: stopband edge over passband edge must be above 1, "
                        f"got {omega_ratio:g}")


def check_spec(data):
    """Check parsed TOML and return a Spec, or raise SpecError naming the key."""
    if not isinstance(data, dict):
        raise SpecError("specification: expected a table")

    # Unknown and missing keys
    for key in data:
        if key != "name" and key not in TABLE_KEYS:
            raise SpecError(f"{key}: unknown key")
    if "name" not in data:
        raise SpecError("name: missing key")
    for table, keys in TABLE_KEYS.items():
        if table not in data:
            raise SpecError(f"{table}: missing table")
        if not isinstance(data[table], dict):
            raise SpecError(f"{table}: expected a table, got {data[table]!r}")
        for key in data[table]:
            if key not in keys:
                raise SpecError(f"{table}.{key}: unknown key")
        for key in sorted(keys):
            if key not in data[table]:
                raise SpecError(f"{table}.{key}: missing key")

    # Name and response
    name = data["name"]
    if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name):
        raise SpecError(f"name: expected letters, digits, '_' or '-', got {name!r}")
    response = data["approximation"]["response"]
    if response not in RESPONSES:
        raise SpecError(f"approximation.response: unknown type {response!r}, "
                        f"expected one of {', '.join(RESPONSES)}")

    # Numbers and their signs
    values = {}
    for table, key, field, sign in NUMBER_KEYS:
        value = number(data[table][key], f"{table}.{key}")
        if sign == "positive" and value <= 0:
            raise SpecError(f"{table}.{key}: must be above 0, got {value:g}")
        if sign == "negative" and value >= 0:
            raise SpecError(f"{table}.{key}: must be below 0, got {value:g}")
        values[field] = value

    check_limits(values["a_pb_db"], values["a_stop_db"], values["omega_sb"] / values["omega_pb"],
                 keys=("approximation.a_pb_db", "approximation.a_stop_db", "approximation.omega_sb"))
    return Spec(name=name, response=response, **values)


def load_spec(path):
    """Read a specification file. Returns the Spec and the sha256 of its bytes."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise SpecError(f"{path}: can't read the specification ({error.strerror})") from error
    try:
        data = tomllib.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from error
    try:
        spec = check_spec(data)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from error
    return spec, hashlib.sha256(raw).hexdigest()
