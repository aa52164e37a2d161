import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from goplas.integrators import (IntegratorError, check_kind, integrators_stage, loss_frequency, main,
                                node_responses, output_response, peak_gains, search_grid)
from goplas.ladder import chain_response, gain_constants, ladder_stage, leapfrog, prototype, state_space

A_3DB = 10 * math.log10(2)
CLOCK_PERIOD = 1e-5
SPEC = {"clock_period": CLOCK_PERIOD}


def design(order=5, a_pb_db=A_3DB, response="butterworth", spec=SPEC, **options):
    approximation = {"response": response, "order": order, "a_pb_db": a_pb_db,
                     "omega_pb": 2 * math.pi * 1000, "omega_sb": 2 * math.pi * 2000}
    record = {"approximation": approximation}
    record["ladder"] = ladder_stage(record, spec)
    return record, integrators_stage(record, spec, **options)


@pytest.fixture(scope="module")
def lpf5():
    return design()


def ratios(integrator, role, key="ratio_unscaled"):
    return [item[key] for item in integrator["branches"] if item["role"] == role]


# Coefficients, Eqs. 8.5-79 and 8.5-80
def test_lpf5_unscaled_coefficients(lpf5):
    # hand calculation: alpha11 = Omega_n T / L1n = 2 pi 1000 * 10 us / 0.618034 = 0.0628319 / 0.618034 = 0.101664
    _, result = lpf5
    integrators = result["integrators"]
    expected = [0.1017, 0.0388, 0.0314, 0.0388, 0.1017]
    for integrator, value in zip(integrators, expected):
        for ratio in ratios(integrator, "coupling"):
            assert ratio == pytest.approx(value, rel=1e-3)
    assert ratios(integrators[0], "coupling")[0] == pytest.approx(0.101664, rel=1e-5)

    # alpha11 = alpha21, and alpha31 split in two halves
    assert ratios(integrators[0], "input") == pytest.approx(ratios(integrators[0], "coupling"))
    for integrator in (integrators[0], integrators[-1]):
        halves = ratios(integrator, "damping")
        assert halves == pytest.approx([0.101664 / 2] * 2, rel=1e-5)


def test_third_order_coefficients():
    _, result = design(order=3)
    step = 2 * math.pi * 1000 * CLOCK_PERIOD
    expected = [step / 1.0, step / 2.0, step / 1.0]
    for integrator, value in zip(result["integrators"], expected):
        for ratio in ratios(integrator, "coupling"):
            assert ratio == pytest.approx(value, rel=1e-9)
    assert result["response"]["gain_sign"] == 1
    assert result["response"]["dc_gain"] == pytest.approx(0.5, abs=1e-9)


# Kinds, phases and LDI pairs
def test_lpf5_kinds_and_phases(lpf5):
    _, result = lpf5
    integrators = result["integrators"]
    assert [item["kind"] for item in integrators] == ["inverting", "non-inverting", "inverting",
                                                      "non-inverting", "inverting"]
    assert [item["transfer_phase"] for item in integrators] == ["phi2", "phi1", "phi2", "phi1", "phi2"]
    assert [item["output_sign"] for item in integrators] == [1, 1, -1, -1, 1]
    for integrator in integrators:
        for item in integrator["branches"]:
            if item["role"] == "coupling":
                expected = ("delay-free", -1) if integrator["kind"] == "inverting" else ("delayed", 1)
                assert (item["type"], item["sign"]) == expected
                assert item["delay_periods"] == 0.5
                assert item["sample_phase"] == "phi2"


def test_every_loop_is_an_ldi_pair(lpf5):
    # a two-integrator loop holds one delay-free and one delayed branch, one period in all
    _, result = lpf5
    integrators = result["integrators"]
    for k in range(len(integrators) - 1):
        forward = [item for item in integrators[k + 1]["branches"] if item["source"] == f"int{k + 1}"]
        back = [item for item in integrators[k]["branches"] if item["source"] == f"int{k + 2}"]
        assert len(forward) == len(back) == 1
        assert {forward[0]["type"], back[0]["type"]} == {"delay-free", "delayed"}
        assert forward[0]["delay_periods"] + back[0]["delay_periods"] == 1.0
        assert forward[0]["sign"] * back[0]["sign"] == -1


def test_split_damping_delays(lpf5):
    _, result = lpf5
    for integrator in (result["integrators"][0], result["integrators"][-1]):
        damping = [(item["type"], item["delay_periods"], item["sign"])
                   for item in integrator["branches"] if item["role"] == "damping"]
        assert damping == [("delay-free", 0.0, -1), ("delayed", 1.0, -1)]


# Response, z-domain with ideal amplifiers
def test_lpf5_dc_gain_and_sign(lpf5):
    _, result = lpf5
    response = result["response"]
    assert response["dc_gain"] == pytest.approx(0.5, abs=1e-9)
    assert response["dc_gain_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert response["gain_sign"] == 1


@pytest.mark.parametrize("damping, edge_hz, loss_db", [
    ("delay-free", 1006.4, 30.60),
    ("delayed", 993.8, 29.52),
    ("split", 1000.46, 30.06),
])
def test_damping_placement(damping, edge_hz, loss_db):
    # design review R7: damping in one phase moves the edge by about 0.6%
    _, result = design(damping=damping)
    response = result["response"]
    assert response["passband_edge_hz"] == pytest.approx(edge_hz, abs=0.1)
    assert response["loss_at_stopband_db"] == pytest.approx(loss_db, abs=0.01)


def test_z_domain_against_continuous_ladder(lpf5):
    # second calculation: the RLC ladder's chain matrix at the same frequencies
    record, result = lpf5
    proto = prototype("butterworth", 5, A_3DB)
    frequencies = np.array([50.0, 200.0, 500.0, 800.0, 1000.0, 1500.0])
    z_domain = output_response(result["integrators"], CLOCK_PERIOD, frequencies, "ratio_scaled")
    ladder = chain_response(proto.g, proto.source, proto.load,
                            2 * math.pi * frequencies / record["ladder"]["omega_n"])
    assert z_domain[:5] == pytest.approx(ladder[:5], rel=2e-3)

    # LDI warping and the cos(wT/2) of split damping add 0.37% at 1.5 kHz
    assert z_domain[5] == pytest.approx(ladder[5], rel=5e-3)


def test_internal_nodes_against_leapfrog(lpf5):
    # each integrator output is its ladder state times output_sign; LDI integrators add no delay
    record, result = lpf5
    integrators = result["integrators"]
    proto = prototype("butterworth", 5, A_3DB)
    system = leapfrog(5)
    states = [str(state) for state in system.states]
    a, b, _ = state_space(gain_constants(system, proto), states)
    frequency = 300.0
    omega = 2 * math.pi * frequency / record["ladder"]["omega_n"]
    continuous = np.linalg.solve(1j * omega * np.eye(5) - a, b)[:, 0]
    nodes = node_responses(integrators, CLOCK_PERIOD, [frequency])[:, 0]
    signs = np.array([item["output_sign"] for item in integrators])
    assert nodes == pytest.approx(signs * continuous, rel=1e-3)


# Dynamic-range scaling
def test_scaling_keeps_the_output(lpf5):
    _, result = lpf5
    integrators = result["integrators"]
    frequencies = np.linspace(0, 50e3, 101)
    scaled = output_response(integrators, CLOCK_PERIOD, frequencies, "ratio_scaled")
    unscaled = output_response(integrators, CLOCK_PERIOD, frequencies, "ratio_unscaled")
    assert scaled == pytest.approx(unscaled, rel=1e-9, abs=1e-12)

    # each internal node moves by its own scale factor
    nodes_scaled = node_responses(integrators, CLOCK_PERIOD, [700.0], "ratio_scaled")[:, 0]
    nodes_unscaled = node_responses(integrators, CLOCK_PERIOD, [700.0], "ratio_unscaled")[:, 0]
    factors = np.array([item["scale"] for item in integrators])
    assert nodes_scaled == pytest.approx(factors * nodes_unscaled, rel=1e-9)
    assert factors[-1] == 1.0


def test_scaling_equalises_peaks(lpf5):
    _, result = lpf5
    unscaled = [item["peak_unscaled"] for item in result["integrators"]]
    assert len(set(np.round(unscaled, 3))) == 5
    scaled = result["response"]["peak_gains_scaled"]
    assert scaled == pytest.approx([scaled[-1]] * 5, rel=1e-6)

    # split damping leaves 0.0004 dB of peaking above the DC gain of 1/2
    assert scaled[-1] == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("arguments", [{}, {"a_pb_db": 1.0}, {"response": "chebyshev", "a_pb_db": 0.5}])
def test_peak_search_against_dense_grid(arguments):
    _, result = design(**arguments)
    integrators = result["integrators"]
    dense = np.linspace(0, 0.5 / CLOCK_PERIOD, 200001)
    brute = np.abs(node_responses(integrators, CLOCK_PERIOD, dense)).max(axis=1)
    found = np.array([peak for peak, _ in peak_gains(integrators, CLOCK_PERIOD)])
    assert np.all(found >= brute - 1e-12)
    assert found == pytest.approx(brute, rel=1e-6)


def test_chebyshev_edge_is_the_last_crossing():
    # 0.5 dB ripple touches A_PB inside the passband; the edge is where the loss leaves it
    _, result = design(response="chebyshev", a_pb_db=0.5)
    assert result["response"]["passband_edge_hz"] == pytest.approx(1000, rel=2e-3)


# S1, 1 dB Butterworth
def test_one_db_butterworth():
    record, result = design(a_pb_db=1.0)
    response = result["response"]
    assert record["ladder"]["omega_n"] / (2 * math.pi) == pytest.approx(1144.68, abs=0.01)
    assert response["edge_3db_hz"] == pytest.approx(1145, abs=1)
    assert response["passband_edge_hz"] == pytest.approx(1000, rel=1e-3)
    gain = abs(output_response(result["integrators"], CLOCK_PERIOD, [1000.0], "ratio_scaled")[0])
    assert 20 * math.log10(0.5 / gain) == pytest.approx(1.0, abs=0.01)


# Record
def test_record_is_json(lpf5):
    _, result = lpf5
    text = json.dumps(result, allow_nan=False)
    assert json.loads(text)["integrators"][0]["branches"][0]["source"] == "vin"


def test_spec_dataclass():
    @dataclasses.dataclass(frozen=True)
    class Spec:
        clock_period: float
        omega_pb: float

    _, result = design(spec=Spec(CLOCK_PERIOD, 2 * math.pi * 1000))
    assert result["clock_hz"] == pytest.approx(1e5)


def test_kinds_starting_non_inverting():
    _, result = design(kinds=["non-inverting", "inverting", "non-inverting", "inverting", "non-inverting"])
    assert result["response"]["gain_sign"] == 1
    assert result["response"]["dc_gain"] == pytest.approx(0.5, abs=1e-9)
    assert result["response"]["passband_edge_hz"] == pytest.approx(1000.46, abs=0.1)


# Clock limit, both orders of omega_n and omega_PB
@pytest.mark.parametrize("a_pb_db, edge_hz", [(A_3DB, 1000.0), (1.0, 1144.68), (5.0, 1000.0)])
def test_clock_limit(a_pb_db, edge_hz):
    limit = 10 * edge_hz
    with pytest.raises(IntegratorError, match="below 10 times the filter edge"):
        design(a_pb_db=a_pb_db, spec={"clock_hz": limit * 0.9999})
    _, result = design(a_pb_db=a_pb_db, spec={"clock_hz": limit * 1.0001})
    assert math.isfinite(result["response"]["passband_edge_hz"])


# Bad input
def test_unknown_kind():
    with pytest.raises(IntegratorError, match="unknown 'lossy'"):
        check_kind("lossy")
    with pytest.raises(IntegratorError, match="unknown 'lossy'"):
        design(kinds=["inverting", "lossy", "inverting", "non-inverting", "inverting"])


def test_adjacent_kinds_must_alternate():
    with pytest.raises(IntegratorError, match="integrators 2 and 3 are both non-inverting"):
        design(kinds=["inverting", "non-inverting", "non-inverting", "inverting", "non-inverting"])
    with pytest.raises(IntegratorError, match="4 given for 5"):
        design(kinds=["inverting", "non-inverting", "inverting", "non-inverting"])


def test_unknown_damping():
    with pytest.raises(IntegratorError, match="damping"):
        design(damping="half")


def test_garbled_integrators_fail(lpf5):
    _, result = lpf5
    integrators = copy.deepcopy(result["integrators"])
    integrators[1]["branches"][0]["type"] = "bilinear"
    with pytest.raises(IntegratorError, match="bilinear"):
        node_responses(integrators, CLOCK_PERIOD, [100.0])

    integrators = copy.deepcopy(result["integrators"])
    integrators[1]["branches"][0]["source"] = "int9"
    with pytest.raises(IntegratorError, match="int9"):
        node_responses(integrators, CLOCK_PERIOD, [100.0])

    integrators = copy.deepcopy(result["integrators"])
    integrators[2]["kind"] = "bilinear"
    with pytest.raises(IntegratorError, match="bilinear"):
        node_responses(integrators, CLOCK_PERIOD, [100.0])


def test_unreached_loss_fails(lpf5):
    _, result = lpf5
    with pytest.raises(IntegratorError, match="never falls"):
        loss_frequency(result["integrators"], CLOCK_PERIOD, 400.0)


def test_missing_record_parts():
    record = {"approximation": {"response": "butterworth", "order": 5, "a_pb_db": A_3DB,
                                "omega_pb": 2 * math.pi * 1000}}
    with pytest.raises(IntegratorError, match="no ladder"):
        integrators_stage(record, SPEC)
    record["ladder"] = ladder_stage(record, SPEC)
    with pytest.raises(IntegratorError, match="no clock_period or clock_hz"):
        integrators_stage(record, {})
    with pytest.raises(IntegratorError, match="positive frequency"):
        integrators_stage(record, {"clock_hz": float("nan")})


def test_search_grid_reaches_nyquist():
    grid = search_grid(CLOCK_PERIOD)
    assert grid[0] == 0.0
    assert grid[-1] == pytest.approx(50e3)


# Printed summary
def test_main_on_lpf5(capsys):
    root = Path(__file__).parent.parent
    assert main([str(root / "designs" / "lpf5.toml")]) == 0
    printed = capsys.readouterr().out
    assert "DC gain +0.50000 (-6.021 dB)" in printed
    assert "loss at 2000.0 Hz 30.06 dB" in printed


def test_main_fails_on_missing_spec(capsys, tmp_path):
    assert main([str(tmp_path / "missing.toml")]) == 1
    assert "can't read the specification" in capsys.readouterr().err
