"""Step 2: RLC ladder prototype, leapfrog equations and denormalisation."""

import dataclasses
import math
from collections.abc import Mapping

import numpy as np
import sympy

MAX_ORDER = 10
REALISED = ("butterworth", "chebyshev")
ALL_POLE_ONLY = ("elliptic",)
TERMINATIONS = ("equal", "voltage-source")

# Impedance level of the SI ladder in the record. The SC ratios do not depend on it.
LOAD_OHM = 1000.0

# A record's omega_n may come from another rounding of the same formula
OMEGA_N_TOLERANCE = 1e-9


class LadderError(ValueError):
    """A prototype the ladder code can't build."""


# Checks
def check_order(order):
    if isinstance(order, bool) or not isinstance(order, int):
        raise LadderError(f"order: expected an integer, got {order!r}")
    if not 1 <= order <= MAX_ORDER:
        raise LadderError(f"order: the ladder code builds orders 1 to {MAX_ORDER}, got {order}")


def check_response(response):
    if response in ALL_POLE_ONLY:
        raise LadderError(f"response: the ladder code can't realise {response!r}, it builds all-pole "
                          f"ladders only ({', '.join(REALISED)})")
    if response not in REALISED:
        raise LadderError(f"response: unknown type {response!r}, expected one of {', '.join(REALISED)}")


def check_positive(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise LadderError(f"{key}: expected a positive finite number, got {value!r}")
    return float(value)


# Passband ripple
def epsilon(a_pb_db):
    check_positive(a_pb_db, "a_pb_db")
    return math.sqrt(math.expm1(a_pb_db * math.log(10) / 10))


def normalising_frequency(response, order, a_pb_db, omega_pb):
    """Omega_n in rad/s: the frequency that maps to 1 rad/s of the prototype."""
    check_response(response)
    check_order(order)
    check_positive(omega_pb, "omega_pb")
    if response == "butterworth":
        return omega_pb / epsilon(a_pb_db) ** (1 / order)
    return omega_pb


# Element values, source end first
def butterworth_g(order):
    """Equal terminations, g_k = 2 sin((2k-1) pi / 2n)"""
    check_order(order)
    return [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]


def butterworth_g_voltage_source(order):
    """Zero source resistance, unit load."""
    check_order(order)
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]

    # recursion runs from the load end
    from_load = [a[0]]
    for k in range(1, order):
        product = a[k - 1] * a[k] / math.cos(k * math.pi / (2 * order)) ** 2
        from_load.append(product / from_load[-1])
    return from_load[::-1]


def chebyshev_g(order, a_pb_db):
    """Equal terminations, ripple a_pb_db up to 1 rad/s; odd orders only."""
    check_order(order)
    if order % 2 == 0:
        raise LadderError(f"order: an equally terminated Chebyshev ladder exists only for odd orders, "
                          f"got {order}")
    beta = math.log(1 / math.tanh(a_pb_db * math.log(10) / 40))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma**2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[-1]))
    return g


@dataclasses.dataclass(frozen=True)
class Prototype:
    """Normalised ladder: series element first, unit load."""
    response: str
    order: int
    a_pb_db: float
    termination: str
    g: tuple
    source: float
    load: float = 1.0

    @property
    def kinds(self):
        return element_kinds(self.order)


def element_kinds(order):
    return ["inductor" if k % 2 else "capacitor" for k in range(1, order + 1)]


def prototype(response, order, a_pb_db, termination="equal"):
    check_response(response)
    check_order(order)
    check_positive(a_pb_db, "a_pb_db")
    if termination not in TERMINATIONS:
        raise LadderError(f"termination: unknown {termination!r}, expected one of {', '.join(TERMINATIONS)}")

    if response == "butterworth":
        if termination == "equal":
            return Prototype(response, order, a_pb_db, termination, tuple(butterworth_g(order)), 1.0)
        return Prototype(response, order, a_pb_db, termination,
                         tuple(butterworth_g_voltage_source(order)), 0.0)

    if termination != "equal":
        raise LadderError("termination: the Chebyshev ladder is built with equal terminations only")
    return Prototype(response, order, a_pb_db, termination, tuple(chebyshev_g(order, a_pb_db)), 1.0)


# Chain matrix response
def chain_response(g, source, load, omega):
    """Vout/Vin of the ladder driven through the source resistance, at omega in the prototype's rad/s."""
    omega = np.asarray(omega, dtype=float)
    s = 1j * omega
    a = np.ones_like(s)
    b = np.full_like(s, source)
    c = np.zeros_like(s)
    d = np.ones_like(s)
    for kind, value in zip(element_kinds(len(g)), g):
        if kind == "inductor":
            b, d = a * s * value + b, c * s * value + d
        else:
            a, c = a + b * s * value, c + d * s * value
    return 1 / (a + b / load)


# Frequency and impedance denormalisation, Table 8.4-2
def denormalise(proto, omega_n, load_ohm=LOAD_OHM):
    check_positive(omega_n, "omega_n")
    check_positive(load_ohm, "load_ohm")
    impedance = load_ohm / proto.load
    elements = []
    for index, (kind, value) in enumerate(zip(proto.kinds, proto.g), start=1):
        if kind == "inductor":
            elements.append({"name": f"L{index}", "kind": kind, "normalised": value,
                             "value": impedance * value / omega_n, "unit": "H"})
        else:
            elements.append({"name": f"C{index}", "kind": kind, "normalised": value,
                             "value": value / (omega_n * impedance), "unit": "F"})
    return {
        "omega_n": omega_n,
        "impedance_scale": impedance,
        "source_ohm": impedance * proto.source,
        "load_ohm": impedance * proto.load,
        "elements": elements,
    }


# Leapfrog equations
def state_name(index, order):
    if index == order:
        return "Vout"
    return f"V{index}'" if index % 2 else f"V{index}"


@dataclasses.dataclass(frozen=True)
class Leapfrog:
    order: int
    s: sympy.Symbol
    scale: sympy.Symbol
    source: sympy.Symbol
    load: sympy.Symbol
    elements: tuple
    vin: sympy.Symbol
    states: tuple
    laws: tuple
    equations: tuple


def leapfrog(order):
    """Loop and node equations of the ladder, each solved in integrator form for its state."""
    check_order(order)
    s = sympy.Symbol("s")
    scale = sympy.Symbol("R", positive=True)
    source = sympy.Symbol("R0n", nonnegative=True)
    load = sympy.Symbol(f"R{order + 1}n", positive=True)
    kinds = element_kinds(order)
    elements = tuple(sympy.Symbol(f"{'L' if kind == 'inductor' else 'C'}{k}n", positive=True)
                     for k, kind in enumerate(kinds, start=1))
    vin = sympy.Symbol("Vin")
    states = tuple(sympy.Symbol(state_name(k, order)) for k in range(1, order + 1))

    # branch currents and node voltages in terms of the states
    current = {}
    voltage = {}
    for k, kind in enumerate(kinds, start=1):
        if kind == "inductor":
            current[k] = states[k - 1] / scale
        else:
            voltage[k] = states[k - 1]
    if kinds[-1] == "inductor":
        current[order] = states[-1] / load

    # loop equation for a series inductor, node equation for a shunt capacitor
    laws = []
    for k, kind in enumerate(kinds, start=1):
        if kind == "inductor":
            left = vin - source * current[k] if k == 1 else voltage[k - 1]
            right = load * current[k] if k == order else voltage[k + 1]
            laws.append(left - s * elements[k - 1] * current[k] - right)
        else:
            left = current[k - 1]
            right = voltage[k] / load if k == order else current[k + 1]
            laws.append(left - s * elements[k - 1] * voltage[k] - right)

    # law = a s + rest with a = -X state, so state = rest / (s X)
    equations = []
    for state, law in zip(states, laws):
        law = sympy.expand(law)
        rate = law.coeff(s)
        rest = law.subs(s, 0)
        constant = sympy.simplify(-rate / state)
        equations.append(sympy.Eq(state, rest / (s * constant)))
    return Leapfrog(order, s, scale, source, load, elements, vin, states, tuple(laws), tuple(equations))


def gain_constants(system, proto):
    """Integrator gain constants in prototype rad/s: {state: {source: constant}}, with R = 1."""
    if proto.order != system.order:
        raise LadderError(f"order: prototype has {proto.order} elements, equations have {system.order}")
    values = {system.scale: 1, system.source: proto.source, system.load: proto.load}
    values.update(zip(system.elements, proto.g))

    result = {}
    for equation in system.equations:
        rate = sympy.expand(equation.rhs * system.s)
        inputs = {}
        for variable in (system.vin, *system.states):
            constant = float(rate.coeff(variable).subs(values))
            if constant != 0:
                inputs[str(variable)] = constant
        result[str(equation.lhs)] = inputs
    return result


def state_space(constants, states):
    """A, b, c of d(states)/dt = A states + b Vin in prototype time, output the last state."""
    index = {name: k for k, name in enumerate(states)}
    size = len(states)
    a = np.zeros((size, size))
    b = np.zeros((size, 1))
    for name, inputs in constants.items():
        for source, constant in inputs.items():
            if source == "Vin":
                b[index[name], 0] = constant
            else:
                a[index[name], index[source]] = constant
    c = np.zeros((1, size))
    c[0, -1] = 1.0
    return a, b, c


# Record stage
def values_of(spec):
    if dataclasses.is_dataclass(spec):
        return dataclasses.asdict(spec)
    if isinstance(spec, Mapping):
        return dict(spec)
    raise LadderError(f"spec: expected a mapping or a Spec, got {type(spec).__name__}")


def approximation_of(record):
    try:
        approximation = record["approximation"]
    except (KeyError, TypeError):
        raise LadderError("record: no approximation object; the approximation stage runs first") from None
    for key in ("response", "order", "a_pb_db"):
        if key not in approximation:
            raise LadderError(f"approximation.{key}: missing from the record")
    return approximation


def ladder_stage(record, spec, load_ohm=LOAD_OHM):
    """The ladder object of the design record."""
    approximation = approximation_of(record)
    values = values_of(spec)
    response = approximation["response"]
    order = approximation["order"]
    a_pb_db = approximation["a_pb_db"]
    omega_pb = approximation.get("omega_pb", values.get("omega_pb"))
    if omega_pb is None:
        raise LadderError("omega_pb: missing from both the record and the spec")

    proto = prototype(response, order, a_pb_db)
    omega_n = normalising_frequency(response, order, a_pb_db, omega_pb)
    recorded = approximation.get("omega_n")
    if recorded is not None and abs(recorded - omega_n) > OMEGA_N_TOLERANCE * omega_n:
        raise LadderError(f"approximation.omega_n: record holds {recorded:.9g} rad/s, the {response} "
                          f"ladder with A_PB = {a_pb_db:g} dB needs {omega_n:.9g} rad/s")

    system = leapfrog(order)
    ladder = {
        "response": response,
        "order": order,
        "a_pb_db": a_pb_db,
        "termination": proto.termination,
        "g": list(proto.g),
        "source_normalised": proto.source,
        "load_normalised": proto.load,
        "dc_gain": proto.load / (proto.source + proto.load),
        "equations": [f"{equation.lhs} = {equation.rhs}" for equation in system.equations],
        "gain_constants": gain_constants(system, proto),
    }
    ladder.update(denormalise(proto, omega_n, load_ohm))
    return ladder


def prototype_of(ladder):
    """Rebuild the Prototype from a record's ladder object."""
    try:
        return Prototype(ladder["response"], ladder["order"], ladder["a_pb_db"], ladder["termination"],
                         tuple(ladder["g"]), ladder["source_normalised"], ladder["load_normalised"])
    except KeyError as error:
        raise LadderError(f"ladder.{error.args[0]}: missing from the record") from None
