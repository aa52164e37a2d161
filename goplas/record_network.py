"""Fully differential network of the design record's integrators."""

import math
import re

from goplas.charge_equations import ZdomainError
from goplas.integrators import check_branch, check_kind, other_phase
from goplas.ladder import LadderError
from goplas.netlist_reader import GROUND, Capacitor, Input, Network, Ota, Output, Switch

# Normalised network: every integrating capacitor is one unit of this value
INTEGRATING = 1e-12


class TrimError(ZdomainError):
    """A trim code or bank the network can't take."""


def natural_sign(branch_type):
    return -1 if branch_type == "delay-free" else 1


def source_nodes(source, order):
    if source == "vin":
        return "vinp", "vinn"
    match = re.fullmatch(r"int(\d+)", source)
    if not match or not 1 <= int(match.group(1)) <= order:
        raise ZdomainError(f"branch source: unknown node {source!r}")
    j = int(match.group(1))
    return f"o{j}p", f"o{j}n"


def network_from_integrators(integrators, ratio_key="ratio_scaled", integrating=INTEGRATING, gain=None,
                             parasitics=None, title="integrators", banks=None):
    """Fully differential network of the integrator list, each integrating capacitor one unit.

    parasitics: capacitance to ground at every OTA input and output ("ota_input", "ota_output",
    in F) and at every branch plate ("plate", a fraction of the branch capacitor).
    banks: trim bits of integrator k as (bit, ratio to the integrating capacitor, set) triples.
    A set bit is in parallel with the integrating capacitor, and a clear one ties its bottom plate
    to vcm, so it hangs from the virtual ground.
    """
    banks = banks or {}
    parasitics = parasitics or {}
    order = len(integrators)
    if order == 0:
        raise ZdomainError("integrators: the list is empty")
    capacitors, switches, otas = [], [], []
    inputs = [Input("vinp", "vinp", 0.5), Input("vinn", "vinn", -0.5)]

    def to_ground(name, node, value):
        if value:
            capacitors.append(Capacitor(name, node, GROUND, value))

    for k, integrator in enumerate(integrators, start=1):
        try:
            check_kind(integrator["kind"])
            transfer = integrator["transfer_phase"]
            hold = other_phase(transfer)
            branches = integrator["branches"]
        except KeyError as error:
            raise ZdomainError(f"integrator {k}: {error.args[0]} missing") from None
        except LadderError as error:
            raise ZdomainError(f"integrator {k}: {error}") from None
        plus, minus, out_plus, out_minus = f"i{k}p", f"i{k}n", f"o{k}p", f"o{k}n"
        otas.append(Ota(f"x{k}", plus, minus, (out_plus, out_minus), gain))
        capacitors.append(Capacitor(f"ci{k}p", minus, out_plus, integrating))
        capacitors.append(Capacitor(f"ci{k}n", plus, out_minus, integrating))
        for node in (plus, minus):
            to_ground(f"cp{node}", node, parasitics.get("ota_input", 0.0))
        for node in (out_plus, out_minus):
            to_ground(f"cp{node}", node, parasitics.get("ota_output", 0.0))
        for bit, ratio, is_set in banks.get(k, ()):
            capacitors.append(Capacitor(f"ct{k}_{bit}p", minus, out_plus if is_set else GROUND, ratio * integrating))
            capacitors.append(Capacitor(f"ct{k}_{bit}n", plus, out_minus if is_set else GROUND, ratio * integrating))

        for m, item in enumerate(branches, start=1):
            try:
                branch_type, sign, ratio = item["type"], item["sign"], item[ratio_key]
                sample_phase, source = item["sample_phase"], item["source"]
            except KeyError as error:
                raise ZdomainError(f"integrator {k} branch {m}: {error.args[0]} missing") from None
            try:
                check_branch(branch_type)
            except LadderError as error:
                raise ZdomainError(f"integrator {k} branch {m}: {error}") from None
            if sign not in (1, -1):
                raise ZdomainError(f"integrator {k} branch {m}: sign {sign!r}")
            if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
                raise ZdomainError(f"integrator {k} branch {m}: {ratio_key} {ratio!r}")
            expected = transfer if branch_type == "delay-free" else hold
            if sample_phase != expected:
                raise ZdomainError(f"integrator {k} branch {m}: a {branch_type} branch of a {transfer} "
                                   f"integrator samples in {expected}, record says {sample_phase}")

            feeds = source_nodes(source, order)
            if sign != natural_sign(branch_type):
                feeds = feeds[::-1]
            for half, feed, summing in (("p", feeds[0], minus), ("n", feeds[1], plus)):
                name = f"{k}_{m}{half}"
                left, right = f"a{name}", f"b{name}"
                capacitors.append(Capacitor(f"c{name}", left, right, ratio * integrating))
                switches += [Switch(f"s{name}_a1", left, feed, sample_phase),
                             Switch(f"s{name}_a0", left, GROUND, other_phase(sample_phase)),
                             Switch(f"s{name}_b1", right, summing, transfer),
                             Switch(f"s{name}_b0", right, GROUND, hold)]
                for node in (left, right):
                    to_ground(f"cp{node}", node, parasitics.get("plate", 0.0) * ratio * integrating)

    output = Output(f"o{order}p", f"o{order}n", other_phase(integrators[-1]["transfer_phase"]))
    return Network(title, tuple(capacitors), tuple(switches), tuple(otas), tuple(inputs), output)


# Trim banks at a code
def check_code(code, codes):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < codes:
        raise TrimError(f"trim code: expected a whole number from 0 to {codes - 1}, got {code!r}")
    return code


def positive_value(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TrimError(f"{where}: expected a positive capacitance, got {value!r}")
    return float(value)


def bank_bits(values, k):
    """Trim bits of integrator k in values: ct0, ct1, ... with no gap."""
    bits = sorted(int(name[2:]) for name in values if re.fullmatch(r"ct\d+", name))
    if bits != list(range(len(bits))):
        raise TrimError(f"integrator {k}: trim bits {bits}, expected ct0 upwards with no gap")
    return len(bits)


def trimmed_network(integrators, values, code, gain=None, parasitics=None, title=None):
    """Network of the integrators with capacitor values in F and the trim banks at code.

    values[k - 1] maps "ci" (the main integrating capacitor), "c1", "c2", ... (the branches in record
    order) and, for a trimmed integrator, "ct0" upwards to capacitances. Every bank must have the
    same number of bits, and code runs from 0 to 2 ** bits - 1.
    """
    if not isinstance(values, (list, tuple)) or len(values) != len(integrators):
        raise TrimError(f"capacitor values: expected one mapping for each of {len(integrators)} integrators")
    widths = set()
    changed, banks = [], {}
    for k, (integrator, named) in enumerate(zip(integrators, values), start=1):
        if not isinstance(named, dict):
            raise TrimError(f"integrator {k}: capacitor values {named!r}, expected a mapping")
        try:
            branches = integrator["branches"]
        except (KeyError, TypeError):
            raise ZdomainError(f"integrator {k}: branches missing") from None
        main = positive_value(named.get("ci"), f"integrator {k}: ci")
        copied = dict(integrator, branches=[dict(branch) for branch in branches])
        for m, branch in enumerate(copied["branches"], start=1):
            branch["ratio_at_code"] = positive_value(named.get(f"c{m}"), f"integrator {k}: c{m}") / main
        changed.append(copied)
        bits = bank_bits(named, k)
        if bits:
            widths.add(bits)
            banks[k] = [(bit, positive_value(named[f"ct{bit}"], f"integrator {k}: ct{bit}") / main, None)
                        for bit in range(bits)]
    if len(widths) != 1:
        raise TrimError(f"trim banks of {sorted(widths)} bits, expected one width for every bank")
    bits = widths.pop()
    check_code(code, 2 ** bits)
    banks = {k: [(bit, ratio, bool(code >> bit & 1)) for bit, ratio, _ in bank] for k, bank in banks.items()}
    return network_from_integrators(changed, "ratio_at_code", gain=gain, parasitics=parasitics,
                                    title=title or f"trim code {code}", banks=banks)


def capacitor_values(record, corner="typ"):
    """Capacitor values of each integrator in the sizing record at a capacitor corner, by name."""
    try:
        sized = record["sizing"]["integrators"]
    except (KeyError, TypeError):
        raise TrimError("record: no sizing.integrators") from None
    if not isinstance(sized, list) or not sized:
        raise TrimError(f"record: sizing.integrators is {sized!r}, expected a list")
    result = []
    for k, integrator in enumerate(sized, start=1):
        named = {}
        capacitors = integrator.get("capacitors") if isinstance(integrator, dict) else None
        if not isinstance(capacitors, list):
            raise TrimError(f"record: sizing.integrators[{k - 1}].capacitors is {capacitors!r}, expected a list")
        for item in capacitors:
            try:
                name, value = item["name"], item["value_f"][corner]
            except (KeyError, TypeError):
                raise TrimError(f"record: sizing.integrators[{k - 1}] holds {item!r}, expected a name and "
                                f"value_f.{corner}") from None
            named[name] = positive_value(value, f"record: sizing.integrators[{k - 1}] {name} value_f.{corner}")
        result.append(named)
    return result


def network_at_code(record, code, corner="typ", values=None, gain=None, parasitics=None):
    """Network of the design record's quantised capacitors with both trim banks at code.

    values replaces the record's capacitor values (capacitor_values' form), for a perturbed design.
    """
    try:
        integrators = record["integrators"]["integrators"]
        codes = record["sizing"]["trim"]["codes"]
    except (KeyError, TypeError):
        raise TrimError("record: no integrators.integrators or sizing.trim.codes") from None
    if isinstance(codes, bool) or not isinstance(codes, int) or codes < 1:
        raise TrimError(f"record: sizing.trim.codes is {codes!r}, expected a whole number")
    check_code(code, codes)
    values = capacitor_values(record, corner) if values is None else values
    return trimmed_network(integrators, values, code, gain, parasitics, f"record at trim code {code}, cap {corner}")
