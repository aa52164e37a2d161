"""Switched-capacitor networks: reading and writing the netlist form the z-domain analysis takes.

Voltages are signal voltages, so node 0 is the analog ground (vcm in the chip).
"""

import dataclasses
from pathlib import Path

from goplas.spice import spice_number

PHASES = ("phi1", "phi2")
GROUND = "0"
OTA_MODELS = {"ota_se": 3, "ota_fd": 4}


class NetlistError(ValueError):
    """A netlist the z-domain analysis can't use."""


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    value: float


@dataclasses.dataclass(frozen=True)
class Switch:
    name: str
    plus: str
    minus: str
    phase: str


@dataclasses.dataclass(frozen=True)
class Ota:
    """Ideal amplifier. gain None is infinite; a fully differential output has its common mode at 0."""
    name: str
    plus: str
    minus: str
    outputs: tuple
    gain: float | None = None

    @property
    def differential(self):
        return len(self.outputs) == 2


@dataclasses.dataclass(frozen=True)
class Input:
    """Node held at weight times the filter input."""
    name: str
    node: str
    weight: float


@dataclasses.dataclass(frozen=True)
class Output:
    plus: str
    minus: str | None
    phase: str


@dataclasses.dataclass(frozen=True)
class Network:
    title: str
    capacitors: tuple
    switches: tuple
    otas: tuple
    inputs: tuple
    output: Output

    def nodes(self):
        found = {GROUND}
        for item in self.capacitors + self.switches:
            found.update((item.plus, item.minus))
        for ota in self.otas:
            found.update((ota.plus, ota.minus, *ota.outputs))
        found.update(item.node for item in self.inputs)
        found.update(node for node in (self.output.plus, self.output.minus) if node is not None)
        return sorted(found, key=lambda node: (node != GROUND, node))

    def with_capacitors(self, capacitors):
        return dataclasses.replace(self, capacitors=tuple(capacitors))


# Values
def parse_value(text, where="value", unit=""):
    """A number with an optional scale letter, and after the scale the given unit (10pF)."""
    try:
        return spice_number(text, unit)
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from None


def format_value(value):
    return f"{value:.12g}"


# Lines
def logical_lines(text):
    """(line number, fields) of each statement, continuations joined and comments dropped."""
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append((number, line.split()))
    return statements


def split_parameters(fields, where):
    positional, parameters = [], {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: garbled parameter {field!r}")
            if key.lower() in parameters:
                raise NetlistError(f"{where}: parameter {key} given twice")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: {field!r} after a parameter")
        else:
            positional.append(field)
    return positional, parameters


def check_parameters(parameters, allowed, where):
    for key in parameters:
        if key not in allowed:
            raise NetlistError(f"{where}: unknown parameter {key!r}")


def node_name(text):
    name = text.lower()
    return GROUND if name in ("0", "gnd") else name


def phase_of(parameters, where):
    if "phase" not in parameters:
        raise NetlistError(f"{where}: no phase (phase=phi1 or phase=phi2)")
    phase = parameters["phase"].lower()
    if phase not in PHASES:
        raise NetlistError(f"{where}: phase {parameters['phase']!r}, expected phi1 or phi2")
    return phase


def read_capacitor(name, positional, parameters, where):
    check_parameters(parameters, (), where)
    if len(positional) < 3:
        raise NetlistError(f"{where}: capacitor {name} has no value")
    if len(positional) > 3:
        raise NetlistError(f"{where}: capacitor {name}: expected 'C<name> n1 n2 value'")
    value = parse_value(positional[2], f"{where}: capacitor {name}", "f")
    if value < 0:
        raise NetlistError(f"{where}: capacitor {name} has a negative value {positional[2]}")
    return Capacitor(name, node_name(positional[0]), node_name(positional[1]), value)


def read_switch(name, positional, parameters, where):
    check_parameters(parameters, ("phase",), where)
    if len(positional) != 2:
        raise NetlistError(f"{where}: switch {name}: expected 'S<name> n1 n2 phase=phi1|phi2'")
    return Switch(name, node_name(positional[0]), node_name(positional[1]), phase_of(parameters, where))


def read_ota(name, positional, parameters, where):
    check_parameters(parameters, ("gain",), where)
    if not positional or positional[-1].lower() not in OTA_MODELS:
        raise NetlistError(f"{where}: instance {name}: expected model ota_se or ota_fd last")
    model = positional[-1].lower()
    nodes = [node_name(field) for field in positional[:-1]]
    if len(nodes) != OTA_MODELS[model]:
        raise NetlistError(f"{where}: {model} {name} takes {OTA_MODELS[model]} nodes, got {len(nodes)}")
    gain = None
    if "gain" in parameters:
        gain = parse_value(parameters["gain"], f"{where}: gain of {name}")
        if gain <= 0:
            raise NetlistError(f"{where}: gain of {name} must be above 0")
    return Ota(name, nodes[0], nodes[1], tuple(nodes[2:]), gain)


def read_input(name, positional, parameters, where):
    check_parameters(parameters, ("input",), where)
    if len(positional) != 2 or node_name(positional[1]) != GROUND:
        raise NetlistError(f"{where}: source {name}: expected 'V<name> node 0 input=weight'")
    if "input" not in parameters:
        raise NetlistError(f"{where}: source {name} has no input weight")
    weight = parse_value(parameters["input"], f"{where}: input weight of {name}")
    if weight == 0:
        raise NetlistError(f"{where}: source {name} has a zero input weight")
    return Input(name, node_name(positional[0]), weight)


def read_output(positional, parameters, where):
    check_parameters(parameters, ("phase",), where)
    if len(positional) not in (1, 2):
        raise NetlistError(f"{where}: expected '.output node [node] phase=phi1|phi2'")
    nodes = [node_name(field) for field in positional]
    return Output(nodes[0], nodes[1] if len(nodes) == 2 else None, phase_of(parameters, where))


def read_netlist(source, title=None):
    """Network from a netlist file or text (a str with a newline is read as text)."""
    if isinstance(source, Path) or "\n" not in str(source):
        path = Path(source)
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"{path}: can't read the netlist ({error.strerror})") from error
        title = title or path.name
    else:
        text = str(source)
        title = title or "netlist"

    capacitors, switches, otas, inputs, outputs, names = [], [], [], [], [], set()
    for number, fields in logical_lines(text):
        where = f"{title}:{number}"
        head = fields[0]
        positional, parameters = split_parameters(fields[1:], where)
        if head.lower() == ".end":
            break
        if head.lower() == ".output":
            outputs.append(read_output(positional, parameters, where))
            continue
        if head.startswith("."):
            raise NetlistError(f"{where}: unknown control line {head}")

        name = head.lower()
        if name in names:
            raise NetlistError(f"{where}: element {head} given twice")
        names.add(name)
        letter = name[0]
        if letter == "c":
            capacitors.append(read_capacitor(name, positional, parameters, where))
        elif letter == "s":
            switches.append(read_switch(name, positional, parameters, where))
        elif letter == "x":
            otas.append(read_ota(name, positional, parameters, where))
        elif letter == "v":
            inputs.append(read_input(name, positional, parameters, where))
        else:
            raise NetlistError(f"{where}: unknown element {head}")

    if not outputs:
        raise NetlistError(f"{title}: no output (.output node [node] phase=phi1|phi2)")
    if len(outputs) > 1:
        raise NetlistError(f"{title}: more than one .output line")
    if not inputs:
        raise NetlistError(f"{title}: no input source (V<name> node 0 input=weight)")
    if not capacitors:
        raise NetlistError(f"{title}: no capacitors")
    return Network(title, tuple(capacitors), tuple(switches), tuple(otas), tuple(inputs), outputs[0])


# Writing
def write_netlist(network, header=()):
    lines = [f"* {line}" for line in header]
    lines.append("")
    for item in network.inputs:
        lines.append(f"{item.name} {item.node} 0 input={format_value(item.weight)}")
    for ota in network.otas:
        model = "ota_fd" if ota.differential else "ota_se"
        gain = "" if ota.gain is None else f" gain={format_value(ota.gain)}"
        lines.append(f"{ota.name} {ota.plus} {ota.minus} {' '.join(ota.outputs)} {model}{gain}")
    for item in network.capacitors:
        lines.append(f"{item.name} {item.plus} {item.minus} {format_value(item.value)}")
    for item in network.switches:
        lines.append(f"{item.name} {item.plus} {item.minus} phase={item.phase}")
    output = network.output
    nodes = output.plus if output.minus is None else f"{output.plus} {output.minus}"
    lines.append(f".output {nodes} phase={output.phase}")
    lines.append(".end")
    return "\n".join(lines) + "\n"
