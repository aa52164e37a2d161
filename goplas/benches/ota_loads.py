"""Output loads of the integrators' OTAs, from the design record and the extracted arrays."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from goplas.calibration import NOMINAL_CODE
from goplas.extracted_network import ExtractedError, array_descriptions, extract_hint, read_array_netlist

PHASES = ("phi1", "phi2")
HALVES = ("p", "n")
CAP_CORNERS = ("typ", "bcs", "wcs")


class LoadError(ValueError):
    """A record or an extracted array that gives no load."""


@dataclass(frozen=True)
class Load:
    """Capacitance on each output of integrator k's OTA in one phase, in F, and its parts."""
    integrator: int
    phase: str
    sampling: float
    feedback: float
    wiring: float
    output: float

    @property
    def value(self):
        return self.sampling + self.feedback + self.wiring + self.output

    def describe(self):
        return (f"integrator {self.integrator} on {self.phase}: {self.value * 1e12:.3f} pF "
                f"(sampling {self.sampling * 1e12:.3f}, feedback {self.feedback * 1e12:.3f}, "
                f"wiring {self.wiring * 1e12:.3f}, output {self.output * 1e12:.3f})")


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no such record (make design)")
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LoadError(f"{path}: not a JSON record ({error})") from None


def net_wiring(netlist):
    """Every wiring capacitance of each net of an array, summed; the other side counts as ground."""
    totals = {}
    for item in netlist.wiring:
        if item.first == item.second:
            continue
        for net in (item.first, item.second):
            totals[net] = totals.get(net, 0.0) + item.value
    return totals


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LoadError(f"{where} is {value!r}, expected a capacitance above 0")
    return float(value)


def sized_values(record, corner, code=NOMINAL_CODE):
    """Value at the capacitor corner of each integrator's capacitors at a trim code.

    Each integrator gives (integrating, [branches], clear, [set bits]): the main integrating
    capacitor with the bits that code sets, the branches, the sum of the clear bits, which hang
    from the virtual ground, and the numbers of the set bits.
    """
    try:
        integrators = record["sizing"]["integrators"]
    except (KeyError, TypeError):
        raise LoadError("record: no sizing.integrators; the sizing stage of goplas design writes them") from None
    if not isinstance(integrators, list) or not integrators:
        raise LoadError("record: sizing.integrators is not a list of integrators")
    result = []
    for k, item in enumerate(integrators, start=1):
        capacitors = item.get("capacitors") if isinstance(item, dict) else None
        if not isinstance(capacitors, list):
            raise LoadError(f"record: sizing.integrators[{k - 1}] has no capacitors list")
        integrating, branches, clear, set_bits = [], [], 0.0, []
        for capacitor in capacitors:
            where = f"record: integrator {k} capacitor {capacitor.get('name') if isinstance(capacitor, dict) else capacitor!r}"
            values = capacitor.get("value_f") if isinstance(capacitor, dict) else None
            if not isinstance(values, dict):
                raise LoadError(f"{where}: no value_f")
            value = positive(values.get(corner), f"{where}: value_f.{corner}")
            role = capacitor.get("role")
            if role == "integrating":
                integrating.append(value)
            elif role == "branch":
                branches.append(value)
            elif role == "trim":
                bit = capacitor.get("bit")
                if isinstance(bit, bool) or not isinstance(bit, int) or bit < 0:
                    raise LoadError(f"{where}: bit {bit!r}")
                if code >> bit & 1:
                    set_bits.append(bit)
                    integrating.append(value)
                else:
                    clear += value
            else:
                raise LoadError(f"{where}: role {role!r}")
        if sum(1 for capacitor in capacitors if capacitor.get("role") == "integrating") != 1:
            raise LoadError(f"record: integrator {k} has {len(integrating) - len(set_bits)} integrating capacitors, "
                            f"expected 1")
        result.append((sum(integrating), branches, clear, set_bits))
    return result


def integrator_loads(record, netlists, corner, output_load):
    """Load on each output of every integrator's OTA in each phase, at a capacitor corner.

    The OTA of integrator k carries, in phase phi:
    - sampling: every branch capacitor of any integrator that samples int k on phi, with the wiring
      of its plate on that side;
    - feedback: its integrating capacitor in series with the virtual ground, which holds the
      integrator's own branch capacitors and their shared plate on its transfer phase and only
      its wiring on the other phase;
    - wiring: every wiring capacitance of the array's output net;
    - output: the filter's load on the last integrator.
    Each part is the mean of the two halves. netlists maps an array cell to its ArrayNetlist.
    The trim banks are at the nominal code: a set bit is part of the integrating capacitor and
    its plate's wiring loads the output, and a clear bit and its plate hang from the virtual
    ground and vcm.
    """
    if corner not in CAP_CORNERS:
        raise LoadError(f"capacitor corner {corner!r}, expected one of {', '.join(CAP_CORNERS)}")
    output_load = positive(output_load, "output load")
    try:
        descriptions = array_descriptions(record)
        integrators = record["integrators"]["integrators"]
    except ExtractedError as error:
        raise LoadError(str(error)) from None
    values = sized_values(record, corner)
    if len(values) != len(integrators):
        raise LoadError(f"record: {len(values)} sized integrators for {len(integrators)} integrators")

    wiring = {}
    for description, (_, branches, _, set_bits) in zip(descriptions, values):
        k, cell = description["integrator"], description["cell"]
        if cell not in netlists:
            raise LoadError(f"no extracted netlist of {cell}")
        if len(branches) != len(integrators[k - 1]["branches"]):
            raise LoadError(f"record: integrator {k} has {len(branches)} sized branch capacitors for "
                            f"{len(integrators[k - 1]['branches'])} branches")
        totals = net_wiring(netlists[cell])
        nets = [f"{name}{half}" for half in HALVES
                for name in ("out", "vg", "sh", *(f"a{m}" for m in range(1, len(branches) + 1)),
                             *(f"t{bit}" for bit in set_bits))]
        missing = [net for net in nets if net not in totals]
        if missing:
            raise LoadError(f"{netlists[cell].path}: no wiring on {', '.join(missing)}")
        wiring[k] = totals

    def mean(function):
        return sum(function(half) for half in HALVES) / len(HALVES)

    loads = []
    order = len(integrators)
    for k, integrator in enumerate(integrators, start=1):
        integrating, own, clear, set_bits = values[k - 1]
        transfer = integrator.get("transfer_phase")
        if transfer not in PHASES:
            raise LoadError(f"record: integrator {k} transfer phase {transfer!r}")
        for phase in PHASES:
            samplers = []
            for j, other in enumerate(integrators, start=1):
                for m, branch in enumerate(other["branches"], start=1):
                    if branch.get("sample_phase") not in PHASES:
                        raise LoadError(f"record: integrator {j} branch {m} sample phase "
                                        f"{branch.get('sample_phase')!r}")
                    if branch.get("source") == f"int{k}" and branch["sample_phase"] == phase:
                        samplers.append((j, m))

            def sampling(half):
                return sum(values[j - 1][1][m - 1] + wiring[j][f"a{m}{half}"] for j, m in samplers)

            def feedback(half):
                ground = wiring[k][f"vg{half}"] + clear
                if phase == transfer:
                    ground += sum(own) + wiring[k][f"sh{half}"]
                return integrating * ground / (integrating + ground)

            loads.append(Load(k, phase, mean(sampling), mean(feedback),
                              mean(lambda half: wiring[k][f"out{half}"]
                                   + sum(wiring[k][f"t{bit}{half}"] for bit in set_bits)),
                              output_load if k == order else 0.0))
    return loads


def lightest(loads):
    if not loads:
        raise LoadError("no load to choose from")
    return min(loads, key=lambda load: load.value)


def heaviest(loads):
    if not loads:
        raise LoadError("no load to choose from")
    return max(loads, key=lambda load: load.value)


def real_loads(record_path, extracted_folder, corner):
    """Loads of every integrator's OTA from the record and the arrays that signoff extracted."""
    record = read_json(record_path)
    try:
        descriptions = array_descriptions(record)
        netlists = {description["cell"]: read_array_netlist(Path(extracted_folder) / f"{description['cell']}.spice",
                                                            description["cell"], extract_hint(description["cell"]))
                    for description in descriptions}
        output_load = record["specification"]["values"]["load_capacitance"]
    except ExtractedError as error:
        raise LoadError(str(error)) from None
    except (KeyError, TypeError):
        raise LoadError("record: no specification.values.load_capacitance") from None
    return integrator_loads(record, netlists, corner, output_load)
