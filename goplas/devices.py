"""MOS device count of every cell's schematic netlist, and the filter's total against its budget."""

import json
import math
from pathlib import Path

from goplas.spice import SpiceError, joined_lines, parameters, read_netlist_text

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
OTHER_KIT_DEVICES = ("cap_cmim", "rppd")
BUDGET = 250

# Parts that are not drawn yet, at the minimal count of the plan's CI budget (Goplas architecture,
# Build and CI): at least 30 in the clock generator.
NOT_BUILT = (
    ("clock generator", 30),
)


class DeviceCountError(ValueError):
    """A netlist or record the count can't read."""


def subcircuits(path):
    """{name: [(line number, instance line), ...]} of every .subckt in a netlist file."""
    try:
        text = read_netlist_text(path)
    except SpiceError as error:
        raise DeviceCountError(str(error)) from None
    found, current = {}, None
    for number, line in joined_lines(text, path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DeviceCountError(f"{path}:{number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise DeviceCountError(f"{path}:{number}: .subckt without a name")
            current = words[1]
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise DeviceCountError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current].append((number, line))
    if current is not None:
        raise DeviceCountError(f"{path}: .subckt {current} has no .ends")
    if not found:
        raise DeviceCountError(f"{path}: no .subckt")
    return found


def multiplier(words, where):
    """The instance's m, a whole number of at least 1 (1 when it is not given)."""
    given = [word for word in words if word.lower().startswith("m=")]
    if not given:
        return 1
    try:
        value = parameters(given, {"m": ""})["m"]
    except ValueError as error:
        raise DeviceCountError(f"{where}: {error}") from None
    if value != math.floor(value) or value < 1:
        raise DeviceCountError(f"{where}: m={value:g} is not a whole number of at least 1")
    return int(value)


def model_of(words):
    """The model or subcircuit name: the last word before the first key=value word."""
    positional = [word for word in words if "=" not in word]
    return positional[-1] if len(positional) > 1 else None


def count_cell(path, cell):
    """MOS instances in cell's subcircuit, own subcircuits expanded, m of kit devices counted."""
    definitions = subcircuits(path)
    if cell not in definitions:
        raise DeviceCountError(f"{path}: no .subckt {cell}")

    def count(name, stack):
        if name in stack:
            raise DeviceCountError(f"{path}: subcircuit {name} instantiates itself")
        total = 0
        for number, line in definitions[name]:
            where = f"{path}:{number}"
            words = line.split()
            letter = words[0][0].upper()
            model = model_of(words)
            if letter in "CRL" and model not in MOS:
                continue
            if letter not in "MX" or model is None:
                raise DeviceCountError(f"{where}: can't read instance {words[0]}")
            times = multiplier(words, where)
            if model.lower() in MOS:
                total += times
            elif model in definitions:
                if any(word.lower().startswith("m=") for word in words):
                    raise DeviceCountError(f"{where}: {words[0]} puts m= on the subcircuit {model}, which ngspice "
                                           "can drop; repeat the instance")
                total += count(model, stack + (name,))
            elif model.lower() not in OTHER_KIT_DEVICES:
                raise DeviceCountError(f"{where}: {words[0]} is a {model}, neither a kit device nor a subcircuit here")
        return total

    return count(cell, ())


def record_entry(holder, key, where, kind):
    value = holder.get(key) if isinstance(holder, dict) else None
    if not isinstance(value, kind):
        raise DeviceCountError(f"record: {where} is missing or is no {kind.__name__}")
    return value


def switch_count(record):
    """MOS of the integrators' own switches (both sides), as the switch stage sized them."""
    switches = record_entry(record, "switches", "switches", dict)
    total = 0
    for integrator in record_entry(switches, "integrators", "switches.integrators", list):
        for switch in record_entry(integrator, "switches", "switches.integrators[].switches", list):
            count = switch.get("count") if isinstance(switch, dict) else None
            devices = switch.get("devices") if isinstance(switch, dict) else None
            if not isinstance(count, int) or isinstance(count, bool) or count < 1 or not isinstance(devices, list) \
                    or not devices:
                raise DeviceCountError(f"record: switch {switch!r} has no count or devices")
            total += count * len(devices)
    return total


def integrator_count(record):
    integrators = record_entry(record, "integrators", "integrators", dict)
    stages = record_entry(integrators, "integrators", "integrators.integrators", list)
    if not stages:
        raise DeviceCountError("record: integrators.integrators is empty")
    return len(stages)


def trim_cell_count(record):
    """lpf5_trim cells in the filter, one for each trimmed integrator as the switch stage sized them."""
    switches = record_entry(record, "switches", "switches", dict)
    banks = record_entry(record_entry(switches, "trim", "switches.trim", dict), "banks", "switches.trim.banks", list)
    if not banks:
        raise DeviceCountError("record: switches.trim.banks is empty")
    return len(banks)


def filter_estimate(record, cells):
    """Parts of the filter's MOS total: (part, count, how it was counted)."""
    otas = integrator_count(record)
    parts = [
        ("OTAs with their common-mode loops", otas * cells["ota"], f"{otas} x {cells['ota']} from the ota netlist"),
        ("integrator switches", switch_count(record), "the switch stage's devices in the record, both sides"),
        ("bias generator", cells["lpf5_bias"], "the lpf5_bias netlist"),
    ]
    trims = trim_cell_count(record)
    parts.append(("trim switches and inverters", trims * cells["lpf5_trim"],
                  f"{trims} x {cells['lpf5_trim']} from the lpf5_trim netlist"))
    for part, count in NOT_BUILT:
        parts.append((part, count, "not drawn yet, the plan's minimal count"))
    return parts


def report(record_path, netlist_folder, cells):
    try:
        record = json.loads(Path(record_path).read_text())
    except FileNotFoundError:
        raise DeviceCountError(f"{record_path}: no such record") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeviceCountError(f"{record_path}: can't read the record ({error})") from None

    counts = {cell: count_cell(Path(netlist_folder) / f"{cell}.spice", cell) for cell in cells}
    for needed in ("ota", "lpf5_bias", "lpf5_trim"):
        if needed not in counts:
            raise DeviceCountError(f"the filter's estimate needs the {needed} netlist; cells given: {', '.join(cells)}")
    parts = filter_estimate(record, counts)
    total = sum(count for _, count, _ in parts)

    lines = ["MOS devices in each cell's schematic netlist:"]
    lines += [f"  {cell:<12} {count:>4}" for cell, count in counts.items()]
    lines.append("Filter estimate:")
    lines += [f"  {part:<36} {count:>4}  ({how})" for part, count, how in parts]
    verdict = "within" if total <= BUDGET else f"over by {total - BUDGET}"
    lines.append(f"  {'total':<36} {total:>4}  against the budget of {BUDGET} MOS: {verdict}")
    return "\n".join(lines), total
