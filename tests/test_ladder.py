import json
import math

import numpy as np
import pytest
import sympy
from numpy.polynomial import chebyshev
from scipy import signal
from scipy.integrate import solve_ivp

from goplas.ladder import (LadderError, Prototype, butterworth_g, chain_response, chebyshev_g,
                           denormalise, gain_constants, ladder_stage, leapfrog, normalising_frequency,
                           prototype, state_space)

LPF5_OMEGA = 2 * math.pi * 1000
A_3DB = 10 * math.log10(2)


def record_of(order=5, a_pb_db=A_3DB, edge_hz=1000.0, response="butterworth", **extra):
    approximation = {"response": response, "order": order, "a_pb_db": a_pb_db,
                     "omega_pb": 2 * math.pi * edge_hz}
    approximation.update(extra)
    return {"approximation": approximation}


# Element values
@pytest.mark.parametrize("order", [3, 5])
def test_butterworth_g_formula(order):
    expected = [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    assert butterworth_g(order) == pytest.approx(expected, rel=1e-12)


def test_butterworth_g_printed_values():
    assert butterworth_g(3) == pytest.approx([1.0, 2.0, 1.0])
    assert butterworth_g(5) == pytest.approx([0.618034, 1.618034, 2.0, 1.618034, 0.618034], abs=1e-6)


@pytest.mark.parametrize("order", range(1, 11))
def test_equal_termination_magnitude(order):
    proto = prototype("butterworth", order, A_3DB)
    omega = np.array([0.0, 0.3, 0.8, 1.0, 1.25, 2.0, 5.0])
    expected = 1 / np.sqrt(1 + omega ** (2 * order)) / 2
    assert np.abs(chain_response(proto.g, proto.source, proto.load, omega)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", [1, 2, 5, 8])
def test_voltage_source_magnitude(order):
    proto = prototype("butterworth", order, A_3DB, termination="voltage-source")
    omega = np.array([0.0, 0.5, 1.0, 2.0])
    expected = 1 / np.sqrt(1 + omega ** (2 * order))
    assert np.abs(chain_response(proto.g, proto.source, proto.load, omega)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order, ripple", [(3, 0.5), (5, 1.0), (7, 0.1)])
def test_chebyshev_magnitude(order, ripple):
    proto = prototype("chebyshev", order, ripple)
    eps_squared = 10 ** (ripple / 10) - 1
    omega = np.array([0.0, 0.4, 0.9, 1.0, 1.5, 3.0])
    t_n = chebyshev.chebval(omega, [0] * order + [1])
    expected = 1 / np.sqrt(1 + eps_squared * t_n**2) / 2
    assert np.abs(chain_response(proto.g, proto.source, proto.load, omega)) == pytest.approx(expected, rel=1e-9)


def test_chebyshev_half_db_third_order():
    assert chebyshev_g(3, 0.5) == pytest.approx([1.5963, 1.0967, 1.5963], abs=1e-4)


# Denormalisation, Table 8.4-2
def test_example_8_4_4_denormalised():
    # zero-resistance source, 1000 ohm load, omega_PB = 2000 pi
    proto = prototype("butterworth", 5, A_3DB, termination="voltage-source")
    assert proto.g == pytest.approx((1.5451, 1.6944, 1.3820, 0.8944, 0.3090), abs=1e-4)
    result = denormalise(proto, 2000 * math.pi, load_ohm=1000)
    assert result["source_ohm"] == 0
    assert result["load_ohm"] == 1000

    # hand calculation: L1 = z_n L1n / Omega_n = 1000 * 1.5451 / 6283.19 = 0.24591 H
    # C2 = C2n / (Omega_n z_n) = 1.6944 / (6283.19 * 1000) = 269.68 nF
    elements = {item["name"]: item for item in result["elements"]}
    assert elements["L1"]["value"] == pytest.approx(0.24591, rel=1e-4)
    assert elements["L1"]["unit"] == "H"
    assert elements["C2"]["value"] == pytest.approx(269.68e-9, rel=1e-4)
    assert elements["C2"]["unit"] == "F"
    assert [item["name"] for item in result["elements"]] == ["L1", "C2", "L3", "C4", "L5"]


def test_denormalised_ladder_keeps_its_response():
    proto = prototype("butterworth", 5, A_3DB)
    result = denormalise(proto, LPF5_OMEGA, load_ohm=1000)
    g = [item["value"] for item in result["elements"]]
    omega = 2 * math.pi * np.array([300.0, 1000.0, 2000.0])

    # SI ladder evaluated at SI frequency: scale back only the impedances' common level
    s = 1j * omega
    a, b, c, d = np.ones_like(s), np.full_like(s, result["source_ohm"]), np.zeros_like(s), np.ones_like(s)
    for item, value in zip(result["elements"], g):
        if item["kind"] == "inductor":
            b, d = a * s * value + b, c * s * value + d
        else:
            a, c = a + b * s * value, c + d * s * value
    si = 1 / (a + b / result["load_ohm"])
    normalised = chain_response(proto.g, proto.source, proto.load, omega / LPF5_OMEGA)
    assert si == pytest.approx(normalised, rel=1e-9)


# Leapfrog equations
def test_fifth_order_matches_the_text():
    system = leapfrog(5)
    s, r = system.s, system.scale
    vin, v1, v2, v3, v4, vout = system.vin, *system.states
    l1, c2, l3, c4, l5 = system.elements
    r0, r6 = system.source, system.load
    assert [str(state) for state in system.states] == ["V1'", "V2", "V3'", "V4", "Vout"]

    v5 = r / r6 * vout
    text = [
        r / (s * l1) * (vin - v2 - r0 / r * v1),   # Eq. 8.5-64
        1 / (s * r * c2) * (v1 - v3),               # Eq. 8.5-66
        r / (s * l3) * (v2 - v4),                   # Eq. 8.5-68
        1 / (s * r * c4) * (v3 - v5),               # Eq. 8.5-70
        r6 / (s * l5) * (v4 - vout),                # Eq. 8.5-73
    ]
    for equation, expected in zip(system.equations, text):
        assert sympy.simplify(equation.rhs - expected) == 0


def test_third_order_from_the_same_code():
    system = leapfrog(3)
    assert [str(state) for state in system.states] == ["V1'", "V2", "Vout"]
    constants = gain_constants(system, prototype("butterworth", 3, A_3DB))
    assert constants["V1'"] == pytest.approx({"Vin": 1.0, "V1'": -1.0, "V2": -1.0})
    assert constants["V2"] == pytest.approx({"V1'": 0.5, "Vout": -0.5})
    assert constants["Vout"] == pytest.approx({"V2": 1.0, "Vout": -1.0})


@pytest.mark.parametrize("order", [1, 2, 3, 4, 5, 6, 10])
def test_leapfrog_state_space_matches_ladder(order):
    proto = prototype("butterworth", order, A_3DB)
    system = leapfrog(order)
    states = [str(state) for state in system.states]
    a, b, c = state_space(gain_constants(system, proto), states)
    omega = np.array([0.0, 0.5, 1.0, 1.7])
    response = [(c @ np.linalg.solve(1j * w * np.eye(order) - a, b))[0, 0] for w in omega]
    assert response == pytest.approx(chain_response(proto.g, proto.source, proto.load, omega), rel=1e-9)


@pytest.mark.parametrize("order, omega", [(5, 0.7), (5, 1.3), (3, 1.0)])
def test_leapfrog_simulation_matches_ladder(order, omega):
    # time simulation of the leapfrog equations driven by sin(omega t), prototype time
    proto = prototype("butterworth", order, A_3DB)
    system = leapfrog(order)
    a, b, c = state_space(gain_constants(system, proto), [str(state) for state in system.states])
    period = 2 * math.pi / omega
    end = 30 * period
    times = np.linspace(end - 4 * period, end, 801)
    result = solve_ivp(lambda t, x: a @ x + b[:, 0] * math.sin(omega * t), (0, end), np.zeros(order),
                       t_eval=times, rtol=1e-10, atol=1e-12, method="DOP853")
    assert result.success
    output = c[0] @ result.y

    # amplitude and phase from a sine and cosine fit over the last four periods
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times)])
    (in_phase, quadrature), *_ = np.linalg.lstsq(basis, output, rcond=None)
    simulated = complex(in_phase, quadrature)
    expected = chain_response(proto.g, proto.source, proto.load, omega)
    assert abs(simulated) == pytest.approx(abs(expected), rel=1e-5)
    assert simulated == pytest.approx(complex(expected), rel=1e-4)


def test_leapfrog_step_settles_at_half():
    proto = prototype("butterworth", 5, A_3DB)
    system = leapfrog(5)
    a, b, c = state_space(gain_constants(system, proto), [str(state) for state in system.states])
    times, output = signal.step(signal.StateSpace(a, b, c, np.zeros((1, 1))), T=np.linspace(0, 80, 4001))
    assert output[-1] == pytest.approx(0.5, abs=1e-6)


# Record stage
def test_lpf5_stage():
    ladder = ladder_stage(record_of(), {"clock_period": 1e-5})
    assert ladder["omega_n"] == pytest.approx(LPF5_OMEGA, rel=1e-7)
    assert ladder["g"] == pytest.approx(butterworth_g(5))
    assert ladder["dc_gain"] == 0.5
    assert ladder["source_ohm"] == ladder["load_ohm"] == 1000
    assert ladder["equations"][0] == "V1' = R*(-V2 + Vin - R0n*V1'/R)/(L1n*s)"
    json.dumps(ladder, allow_nan=False)


def test_one_db_butterworth():
    # S1: A_PB = 1 dB at 1 kHz, epsilon = 0.508847, Omega_n = 2 pi 1000 / 0.873609 = 2 pi 1144.68
    epsilon = math.sqrt(10**0.1 - 1)
    omega_n = LPF5_OMEGA / epsilon ** (1 / 5)
    ladder = ladder_stage(record_of(a_pb_db=1.0, omega_n=omega_n), {})
    assert ladder["omega_n"] / (2 * math.pi) == pytest.approx(1144.68, abs=0.01)

    # prototype: 1 dB of loss at omega_PB and 3.01 dB at Omega_n
    proto = prototype("butterworth", 5, 1.0)
    at_edge = abs(chain_response(proto.g, proto.source, proto.load, LPF5_OMEGA / ladder["omega_n"]))
    assert 20 * math.log10(0.5 / at_edge) == pytest.approx(1.0, abs=1e-9)
    at_omega_n = abs(chain_response(proto.g, proto.source, proto.load, 1.0))
    assert 20 * math.log10(0.5 / at_omega_n) == pytest.approx(A_3DB, abs=1e-9)


def test_record_omega_n_must_agree():
    # the 3 dB-normalised Omega_n = omega_PB is wrong for a 1 dB passband
    with pytest.raises(LadderError, match="approximation.omega_n"):
        ladder_stage(record_of(a_pb_db=1.0, omega_n=LPF5_OMEGA), {})


def test_chebyshev_stage():
    ladder = ladder_stage(record_of(order=5, a_pb_db=0.5, response="chebyshev"), {})
    assert ladder["omega_n"] == pytest.approx(LPF5_OMEGA)
    assert ladder["g"] == pytest.approx(chebyshev_g(5, 0.5))


# Bad input
@pytest.mark.parametrize("order", [0, 11, 2.5, True, "5"])
def test_bad_order(order):
    with pytest.raises(LadderError, match="order"):
        prototype("butterworth", order, A_3DB)


def test_order_limits_just_inside():
    assert len(prototype("butterworth", 1, A_3DB).g) == 1
    assert len(prototype("butterworth", 10, A_3DB).g) == 10


def test_even_chebyshev_fails():
    with pytest.raises(LadderError, match="only for odd orders"):
        prototype("chebyshev", 4, 0.5)


def test_unknown_response():
    with pytest.raises(LadderError, match="unknown type 'bessel'"):
        ladder_stage(record_of(response="bessel"), {})


def test_elliptic_is_refused():
    with pytest.raises(LadderError, match="can't realise 'elliptic'"):
        ladder_stage(record_of(response="elliptic"), {})


def test_missing_approximation():
    with pytest.raises(LadderError, match="no approximation"):
        ladder_stage({}, {})
    record = record_of()
    del record["approximation"]["a_pb_db"]
    with pytest.raises(LadderError, match="a_pb_db"):
        ladder_stage(record, {})


def test_missing_omega_pb():
    record = record_of()
    del record["approximation"]["omega_pb"]
    with pytest.raises(LadderError, match="omega_pb"):
        ladder_stage(record, {})
    assert ladder_stage(record, {"omega_pb": LPF5_OMEGA})["omega_n"] == pytest.approx(LPF5_OMEGA, rel=1e-7)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_bad_passband(value):
    with pytest.raises(LadderError, match="a_pb_db"):
        prototype("butterworth", 5, value)
    with pytest.raises(LadderError, match="omega_pb"):
        normalising_frequency("butterworth", 5, A_3DB, value)


def test_unknown_termination():
    with pytest.raises(LadderError, match="termination"):
        prototype("butterworth", 5, A_3DB, termination="open")


def test_prototype_of_record_must_match_order():
    system = leapfrog(3)
    with pytest.raises(LadderError, match="order"):
        gain_constants(system, Prototype("butterworth", 5, A_3DB, "equal", tuple(butterworth_g(5)), 1.0))
