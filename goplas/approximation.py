"""Step 1: filter order and the Butterworth transfer function."""

import math

from scipy.special import ellipk, ellipkm1

from goplas.spec import RESPONSES, SpecError, check_limits

MAX_TABLE_ORDER = 10

# An attenuation placed exactly on an order comes out a few ulp above the integer
# through the logarithms, so we take a value within this of an integer as that integer.
ORDER_TOLERANCE = 1e-9

# Nomograph readings, the filter reference text, Examples 8.4-1 to 8.4-3
EXAMPLES = {
    "8.4-1": {"a_pb_db": 3.0, "a_stop_db": 40.0, "omega_ratio": 2.0,
              "readings": {"butterworth": 7}, "figures": {"butterworth": "Fig. 8.4-7"}},
    "8.4-2": {"a_pb_db": 3.0, "a_stop_db": 40.0, "omega_ratio": 2.0,
              "readings": {"chebyshev": 4, "elliptic": 3},
              "figures": {"chebyshev": "Fig. 8.4-9", "elliptic": "Fig. 8.4-10"}},
    "8.4-3": {"a_pb_db": 3.0, "a_stop_db": 30.0, "omega_ratio": 2.0,
              "readings": {"butterworth": 5}, "figures": {"butterworth": "Fig. 8.4-7"}},
}


# Attenuation ratios
def power_excess(a_db):
    """10^(A/10) - 1, exact for small A."""
    return math.expm1(a_db * math.log(10) / 10)


def epsilon(a_pb_db):
    return math.sqrt(power_excess(a_pb_db))


def discrimination(a_pb_db, a_stop_db):
    """(10^(A_stop/10) - 1) / (10^(A_PB/10) - 1)"""
    return power_excess(a_stop_db) / power_excess(a_pb_db)


# Orders in closed form
def butterworth_order_exact(a_pb_db, a_stop_db, omega_ratio):
    return math.log10(discrimination(a_pb_db, a_stop_db)) / (2 * math.log10(omega_ratio))


def chebyshev_order_exact(a_pb_db, a_stop_db, omega_ratio):
    return math.acosh(math.sqrt(discrimination(a_pb_db, a_stop_db))) / math.acosh(omega_ratio)


def elliptic_order_exact(a_pb_db, a_stop_db, omega_ratio):
    # scipy's ellipk takes the parameter m = k^2, and ellipkm1(m) is K'(k) = K(1 - m)
    selectivity_m = 1 / omega_ratio**2
    discrimination_m = 1 / discrimination(a_pb_db, a_stop_db)
    return (ellipk(selectivity_m) * ellipkm1(discrimination_m)
            / (ellipkm1(selectivity_m) * ellipk(discrimination_m)))


ORDER_FORMULAS = {
    "butterworth": butterworth_order_exact,
    "chebyshev": chebyshev_order_exact,
    "elliptic": elliptic_order_exact,
}


def order_exact(response, a_pb_db, a_stop_db, omega_ratio):
    if response not in ORDER_FORMULAS:
        raise SpecError(f"response: unknown type {response!r}, expected one of {', '.join(RESPONSES)}")
    check_limits(a_pb_db, a_stop_db, omega_ratio)
    return float(ORDER_FORMULAS[response](a_pb_db, a_stop_db, omega_ratio))


def integer_order(exact):
    return max(1, math.ceil(exact - ORDER_TOLERANCE))


def orders(a_pb_db, a_stop_db, omega_ratio):
    """Exact and integer order of each response type."""
    result = {}
    for response in RESPONSES:
        exact = order_exact(response, a_pb_db, a_stop_db, omega_ratio)
        result[response] = {"exact": exact, "order": integer_order(exact)}
    return result


# Stopband attenuation of an order
def elliptic_modulus_from_nome(nome):
    """k = 4 sqrt(q) prod ((1 + q^2m) / (1 + q^(2m-1)))^4"""
    product = 1.0
    for m in range(1, 100000):
        factor = ((1 + nome ** (2 * m)) / (1 + nome ** (2 * m - 1))) ** 4
        product *= factor
        if abs(factor - 1) < 1e-17:
            return 4 * math.sqrt(nome) * product
    raise ArithmeticError(f"nome series did not converge for q = {nome}")


def stopband_attenuation(response, order, a_pb_db, omega_ratio):
    """Attenuation in dB at omega_ratio of an order-n filter with A_PB at 1."""
    eps_squared = power_excess(a_pb_db)
    if response == "butterworth":
        excess = eps_squared * omega_ratio ** (2 * order)
    elif response == "chebyshev":
        excess = eps_squared * math.cosh(order * math.acosh(omega_ratio)) ** 2
    elif response == "elliptic":
        # degree equation in nomes, q1 = q^n
        selectivity_m = 1 / omega_ratio**2
        nome = math.exp(-math.pi * ellipkm1(selectivity_m) / ellipk(selectivity_m))
        discrimination_k = elliptic_modulus_from_nome(nome**order)
        excess = eps_squared / discrimination_k**2
    else:
        raise SpecError(f"response: unknown type {response!r}, expected one of {', '.join(RESPONSES)}")
    return 10 * math.log10(1 + excess)


# Butterworth tables
def check_table_order(order):
    if not (isinstance(order, int) and 1 <= order <= MAX_TABLE_ORDER):
        raise SpecError(f"order: {order!r} is outside the Butterworth tables (1 to {MAX_TABLE_ORDER})")


def butterworth_coefficients(order):
    """b1 to b(n-1) of s^n + ... + b1 s + 1, 3 dB at 1 rad/s"""
    check_table_order(order)
    gamma = math.pi / (2 * order)
    coefficients = []
    value = 1.0
    for k in range(1, order):
        value *= math.cos((k - 1) * gamma) / math.sin(k * gamma)
        coefficients.append(value)
    return coefficients


def butterworth_poles(order):
    """Left-half-plane poles, each complex pair upper first, the real pole last."""
    check_table_order(order)
    poles = []
    for k in range(1, order // 2 + 1):
        angle = (2 * k - 1) * math.pi / (2 * order)
        real, imaginary = -math.sin(angle), math.cos(angle)
        poles += [complex(real, imaginary), complex(real, -imaginary)]
    if order % 2:
        poles.append(complex(-1.0, 0.0))
    return poles


def butterworth_quadratic_factors(order):
    """b1 of each s^2 + b1 s + 1, lowest damping first"""
    check_table_order(order)
    return [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order // 2 + 1)]


# Design stage
def approximate(spec):
    """The approximation object of the design record."""
    if spec.response != "butterworth":
        raise SpecError(f"approximation.response: only butterworth coefficients are built, "
                        f"not {spec.response!r}")

    ratio = spec.omega_ratio
    exact = order_exact(spec.response, spec.a_pb_db, spec.a_stop_db, ratio)
    order = integer_order(exact)
    if order > MAX_TABLE_ORDER:
        # order n reaches A_Omega where omega_ratio^2n = discrimination
        reached = stopband_attenuation(spec.response, MAX_TABLE_ORDER, spec.a_pb_db, ratio)
        needed = spec.omega_pb * discrimination(spec.a_pb_db, spec.a_stop_db) ** (1 / (2 * MAX_TABLE_ORDER))
        raise SpecError(f"approximation.a_stop_db: order {order} ({exact:.3f}) from a_pb_db, a_stop_db "
                        f"and omega_sb/omega_pb is past the Butterworth tables (n <= {MAX_TABLE_ORDER}); "
                        f"order {MAX_TABLE_ORDER} reaches {reached:.2f} dB at omega_sb, and {spec.a_stop_db:g} dB "
                        f"needs approximation.omega_sb of at least {needed:.6g} rad/s")

    eps = epsilon(spec.a_pb_db)
    return {
        "response": spec.response,
        "a_pb_db": spec.a_pb_db,
        "a_stop_db": spec.a_stop_db,
        "omega_pb": spec.omega_pb,
        "omega_sb": spec.omega_sb,
        "omega_ratio": ratio,
        "order_exact": exact,
        "order": order,
        "stopband_attenuation_db": stopband_attenuation(spec.response, order, spec.a_pb_db, ratio),
        "epsilon": eps,
        "omega_n": spec.omega_pb / eps ** (1 / order),
        "coefficients": butterworth_coefficients(order),
        "poles": [[pole.real, pole.imag] for pole in butterworth_poles(order)],
        "quadratic_factors": butterworth_quadratic_factors(order),
    }


def stage(record, spec):
    return approximate(spec)
