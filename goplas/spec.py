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
# the name starts cell names and folders, so it starts with a letter
NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_-]*")

# The name becomes the top cell, and classic GDSII holds 32 characters in a cell name
NAME_MAX = 32

# Attenuation limits. A_PB below 0.01 dB is lost in the 0.009 dB gain error of a 0.1% capacitor ratio,
# and above 10 dB the passband edge lies in the transition band. A_Omega above 150 dB is past the
# dynamic range of any switched-capacitor filter.
A_PB_MIN_DB = 0.01
A_PB_MAX_DB = 10.0
A_STOP_MAX_DB = 150.0

# A transition band under 1% of the passband edge, or over three decades, is no filter we build, and the
# bounds keep the order formulas finite.
OMEGA_RATIO_MIN = 1.01
OMEGA_RATIO_MAX = 1000.0

# Passband edge in Hz. Below 1 Hz the held charge leaks away through the switches between samples,
# and above 1 MHz a clock of ten times the edge leaves the amplifiers less than 50 ns to settle.
EDGE_MIN_HZ = 1.0
EDGE_MAX_HZ = 1e6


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
    for value, key in zip((a_pb_db, a_stop_db, omega_ratio), keys):
        if not math.isfinite(value):
            raise SpecError(f"{key}: expected a finite number, got {value!r}")

    if a_pb_db < A_PB_MIN_DB:
        raise SpecError(f"{pb_key}: passband attenuation must be at least {A_PB_MIN_DB:g} dB, about the gain "
                        f"error of a 0.1% capacitor ratio, got {a_pb_db:g}")
    if a_pb_db > A_PB_MAX_DB:
        raise SpecError(f"{pb_key}: passband attenuation must be at most {A_PB_MAX_DB:g} dB, past which the "
                        f"passband edge lies in the transition band, got {a_pb_db:g}")
    if a_stop_db <= 0:
        raise SpecError(f"{stop_key}: stopband attenuation must be above 0 dB, got {a_stop_db:g}")
    if a_stop_db > A_STOP_MAX_DB:
        raise SpecError(f"{stop_key}: stopband attenuation must be at most {A_STOP_MAX_DB:g} dB, past the "
                        f"dynamic range of any switched-capacitor filter, got {a_stop_db:g}")
    if a_stop_db <= a_pb_db:
        raise SpecError(f"{stop_key}: stopband attenuation {a_stop_db:g} dB must be above "
                        f"the passband attenuation {a_pb_db:g} dB")
    if not OMEGA_RATIO_MIN <= omega_ratio <= OMEGA_RATIO_MAX:
        raise SpecError(f"{ratio_key}: stopband edge over passband edge must be from {OMEGA_RATIO_MIN:g} "
                        f"to {OMEGA_RATIO_MAX:g}, got {omega_ratio:.9g}")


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
        raise SpecError(f"name: expected a letter, then letters, digits, '_' or '-', got {name!r}")
    if len(name) > NAME_MAX:
        raise SpecError(f"name: at most {NAME_MAX} characters, the GDSII limit on a cell name, "
                        f"got {len(name)}")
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

    # Passband edge before the ratio, so that an absurd edge is blamed on itself
    low, high = 2 * math.pi * EDGE_MIN_HZ, 2 * math.pi * EDGE_MAX_HZ
    if not low <= values["omega_pb"] <= high:
        raise SpecError(f"approximation.omega_pb: passband edge must be from {low:.6g} to {high:.6g} rad/s "
                        f"({EDGE_MIN_HZ:g} Hz to {EDGE_MAX_HZ / 1e6:g} MHz), got {values['omega_pb']:g} rad/s")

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
