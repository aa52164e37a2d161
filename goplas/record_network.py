"""Fully differential network of the design record's integrators."""

import math
import re

from goplas.charge_equations import ZdomainError
from goplas.integrators import check_branch, check_kind, other_phase
from goplas.ladder import LadderError
from goplas.netlist_reader import GROUND, Capacitor, Input, Network, Ota, Output, Switch

# Normalised network: every integrating capacitor is one unit of this value
INTEGRATING = 1e-12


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
                             parasitics=None, title="integrators"):
    """Fully differential network of the integrator list, each integrating capacitor one unit.

    parasitics: capacitance to ground at every OTA input and output ("ota_input", "ota_output",
    in F) and at every branch plate ("plate", a fraction of the branch capacitor).
    """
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
