import cmath
import copy
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from goplas import approximation
from goplas.charge_equations import Analysis, ZdomainError, dc_gain, loss_db, loss_frequency, scale_integrating
from goplas.ideal_switch import Clock, ideal_switch_comparison, ideal_switch_run, render_ideal_deck
from goplas.integrators import integrators_stage, output_response
from goplas.ladder import ladder_stage
from goplas.netlist_reader import Capacitor, NetlistError, Switch, read_netlist, write_netlist
from goplas.record import encode
from goplas.record_network import network_from_integrators
from goplas.spec import load_spec
from goplas.zdomain import butterworth_difference, dropped_unit_shifts, misses, zdomain_stage
from goplas.zdomain import main as zdomain_main

CASES = Path(__file__).parent / "cases"
LPF5 = Path(__file__).parents[1] / "designs" / "lpf5.toml"
T = 1e-5
A_3DB = 10 * math.log10(2)


def case(name):
    return read_netlist(CASES / f"zdomain_{name}.sp")


def unit_circle(frequency):
    return cmath.exp(2j * math.pi * frequency * T)


def design(a_pb_db=A_3DB, damping="split"):
    spec = {"clock_period": T}
    record = {"approximation": {"response": "butterworth", "order": 5, "a_pb_db": a_pb_db, "a_stop_db": 30.0,
                                "omega_pb": 2 * math.pi * 1000, "omega_sb": 2 * math.pi * 2000}}
    record["ladder"] = ladder_stage(record, spec)
    record["integrators"] = integrators_stage(record, spec, damping=damping)
    return record, spec


@pytest.fixture(scope="module")
def lpf5():
    spec, _ = load_spec(LPF5)
    record = {"approximation": approximation.stage({}, spec)}
    record["ladder"] = ladder_stage(record, spec)
    record["integrators"] = integrators_stage(record, spec)
    corrected, result = zdomain_stage(record, spec)
    return record, corrected, result


@pytest.fixture(scope="module")
def lpf5_network(lpf5):
    _, corrected, _ = lpf5
    return network_from_integrators(corrected["integrators"], "ratio_corrected")


# Single integrators against the filter reference text
def test_eq_8_5_59_hand_calculation():
    # hand calculation at f = fs/8 = 12.5 kHz, so z = exp(j pi/4) and C1/C2 = 1 pF / 10 pF = 0.1:
    # 1 - z^-1 = 1 - 0.70711 + j 0.70711 = 0.29289 + j 0.70711, |1 - z^-1| = 0.76537
    # H = -0.1 / (0.29289 + j 0.70711) = -0.05 + j 0.12071, |H| = 0.1 / 0.76537 = 0.130656,
    # arg H = 180 - 67.5 = 112.5 degrees
    # Eq. 8.5-50 agrees: (w0/w) (wT/2)/sin(wT/2) = (0.1/0.785398) (0.392699/0.382683) = 0.130656
    response = Analysis(case("inverting"), T).response([12500.0])[0]
    assert abs(response) == pytest.approx(0.130656, rel=1e-5)
    assert math.degrees(cmath.phase(response)) == pytest.approx(112.5, abs=1e-6)
    assert response == pytest.approx(complex(-0.05, 0.120711), abs=1e-6)


def test_ota_noise_hand_calculation():
    # a sample e at the + input in phi2 only: in phi2 the input sits at e, so
    # C2 (e - out2(n)) + C1 (e - 0) = -C2 out1(n), and in phi1 it returns to 0,
    # so out1(n) = out2(n-1) - e(n-1).
    # H = ((1 + 0.1) - z^-1) / (1 - z^-1). At z = exp(j pi/4):
    # |1.1 - 0.70711 + j 0.70711| = |0.39289 + j 0.70711| = 0.80893, over 0.76537 gives 1.05692
    transfers = Analysis(case("inverting"), T).noise_transfers([12500.0])
    assert abs(transfers["phi2 ota x1"][0]) == pytest.approx(1.05692, rel=1e-5)
    assert abs(transfers["phi1 ota x1"][0]) == 0


def test_capacitor_noise_split_between_the_phases():
    # a sample e in series with a capacitor, q = C (v_plus - v_minus - e), held through one phase.
    # C2 with e in phi1: ink floats alone, so out1(n) = out2(n-1) - e(n), and phi2 takes back the
    # same charge, so out2 does not see e. C2 with e in phi2: out2(n) = out1(n) - e(n) - a vin, and
    # phi1 of the next period gives out1(n+1) = out2(n) + e(n), so out2 = -e at every frequency.
    # C1 with e in either phase acts as the input: 0.1 / |1 - z^-1|, 0.130656 at fs/8
    frequencies = [100.0, 12500.0, 40000.0]
    transfers = Analysis(case("inverting"), T).noise_transfers(frequencies)
    assert np.abs(transfers["phi1 capacitor c2"]) == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    assert np.abs(transfers["phi2 capacitor c2"]) == pytest.approx([1.0, 1.0, 1.0], rel=1e-9)
    expected = [0.1 / abs(1 - unit_circle(frequency) ** -1) for frequency in frequencies]
    for phase in ("phi1", "phi2"):
        assert np.abs(transfers[f"{phase} capacitor c1"]) == pytest.approx(expected, rel=1e-9)
    assert expected[1] == pytest.approx(0.130656, rel=1e-5)


@pytest.mark.parametrize("name, sign", [("noninverting", 1), ("parallel", -1)])
def test_eq_8_5_47(name, sign):
    # both read at the end of phi1, a whole period after the input was sampled
    analysis = Analysis(case(name), T)
    frequencies = [100.0, 1000.0, 12500.0, 40000.0]
    for frequency, response in zip(frequencies, analysis.response(frequencies)):
        z = unit_circle(frequency)
        assert response == pytest.approx(sign * 0.1 * z**-1 / (1 - z**-1), rel=1e-9)


def test_parallel_integrator_takes_its_stray():
    # the text's stray sensitivity: 0.5 pF at the switched node adds half of C1 to the coefficient
    network = case("parallel")
    network = network.with_capacitors(network.capacitors + (Capacitor("cstray", "x", "0", 0.5e-12),))
    z = unit_circle(1000.0)
    response = Analysis(network, T).response([1000.0])[0]
    assert response == pytest.approx(-0.15 * z**-1 / (1 - z**-1), rel=1e-9)


def test_damped_fully_differential_integrator():
    # y(n) = (1 - d) y(n-1) + a x, a = 2/10, d = 1/10, input half a period before the output
    analysis = Analysis(case("damped_fd"), T)
    assert dc_gain(analysis) == pytest.approx(2.0, rel=1e-12)
    frequencies = [0.0, 500.0, 1000.0, 20000.0]
    for frequency, response in zip(frequencies, analysis.response(frequencies)):
        z = unit_circle(frequency)
        assert response == pytest.approx(0.2 * z**-0.5 / (1 - 0.9 / z), rel=1e-9)


def test_strays_leave_the_damped_integrator_alone():
    network = case("damped_fd")
    bare = network.with_capacitors(item for item in network.capacitors if not item.name.startswith("cs"))
    frequencies = [0.0, 1000.0, 30000.0]
    assert Analysis(bare, T).response(frequencies) == pytest.approx(
        Analysis(network, T).response(frequencies), rel=1e-12)


def test_finite_gain_lowers_the_coefficient():
    # gain A: the summing node sits at -out/A, so C1 loses C1/A and C2 sees (1 + 1/A) of the step
    network = case("inverting")
    network = dataclasses.replace(network, otas=(dataclasses.replace(network.otas[0], gain=1000.0),))
    ideal = Analysis(case("inverting"), T).response([12500.0])[0]
    finite = Analysis(network, T).response([12500.0])[0]
    assert 0.99 < abs(finite / ideal) < 0.999


# The design record's network
def test_record_network_reads_the_output_after_its_transfer():
    # one inverting integrator with a delay-free input branch of 0.1, transfer in phi2, output read
    # at the end of phi1: H = -0.1 z^-1/2 / (1 - z^-1) = j 0.1 / (2 sin(wT/2)), a quarter turn at
    # every frequency (read in phi2 it would be Eq. 8.5-59, 112.5 degrees at fs/8)
    integrators = [{"index": 1, "kind": "inverting", "transfer_phase": "phi2", "branches": [
        {"source": "vin", "role": "input", "type": "delay-free", "sign": -1, "ratio_scaled": 0.1,
         "sample_phase": "phi2"}]}]
    network = network_from_integrators(integrators)
    assert network.output.phase == "phi1"
    frequencies = [100.0, 1000.0, 12500.0, 40000.0]
    for frequency, response in zip(frequencies, Analysis(network, T).response(frequencies)):
        assert response == pytest.approx(0.1j / (2 * math.sin(math.pi * frequency * T)), rel=1e-9)
        assert math.degrees(cmath.phase(response)) == pytest.approx(90.0, abs=1e-6)


def test_record_network_phase_against_the_integrator_model(lpf5):
    # the integrator model reads the last output at the end of its transfer phase, and the network
    # half a period later, so the two differ by exactly z^-1/2
    record, _, _ = lpf5
    integrators = record["integrators"]["integrators"]
    network = network_from_integrators(integrators, "ratio_scaled")
    frequencies = np.array([0.0, 250.0, 1000.0, 2000.0, 20000.0, 49000.0])
    ours = Analysis(network, T).response(frequencies)
    theirs = output_response(integrators, T, frequencies, "ratio_scaled") * np.exp(-1j * np.pi * frequencies * T)
    assert ours == pytest.approx(theirs, rel=1e-9, abs=1e-12)


def test_record_network_matches_the_integrator_model(lpf5):
    record, _, _ = lpf5
    integrators = record["integrators"]["integrators"]
    network = network_from_integrators(integrators, "ratio_scaled")
    frequencies = [0.0, 250.0, 1000.0, 2000.0, 20000.0, 49000.0]
    ours = np.abs(Analysis(network, T).response(frequencies))
    theirs = np.abs(output_response(integrators, T, frequencies, "ratio_scaled"))
    assert ours == pytest.approx(theirs, rel=1e-9)


def test_half_power_edge_means_one_thing(lpf5):
    # both stages read edge_3db_hz at 10 log10(2) dB, so on the uncorrected network they agree,
    # and lpf5's A_PB is that same loss (3.000 dB would read 999.986 Hz against 1000.461 Hz)
    record, _, _ = lpf5
    response = record["integrators"]["response"]
    network = network_from_integrators(record["integrators"]["integrators"], "ratio_scaled")
    edge = loss_frequency(Analysis(network, T), A_3DB, 1000.0)
    assert response["edge_3db_hz"] == pytest.approx(edge, rel=1e-9)
    assert response["edge_3db_hz"] == pytest.approx(response["passband_edge_hz"], rel=1e-9)
    assert response["edge_3db_hz"] == pytest.approx(1000.461, abs=1e-3)


def test_lpf5_figures(lpf5):
    _, corrected, result = lpf5
    assert result["edge_hz"] == pytest.approx(1000.0, rel=5e-4)
    assert result["edge_3db_hz"] == pytest.approx(1000.0, rel=5e-4)
    assert result["dc_gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert result["dc_gain_sign"] == 1
    assert 30.0 < result["atten_2k_db"] < 30.2
    assert result["correction"]["applied"]
    assert corrected["correction_factor"] == pytest.approx(1.00046, rel=1e-4)
    assert result["correction"]["edge_before_hz"] == pytest.approx(1000.46, abs=0.01)
    assert encode({"zdomain": result})


def test_sensitivities_add_up_to_minus_one(lpf5):
    # one common factor f on every C_int divides every coefficient by f, and the LDI ladder's
    # edge follows 1/f but for the warping, so the sensitivities sum to about -1
    _, _, result = lpf5
    values = result["sensitivities"]
    assert len(values) == 5
    assert sum(values) == pytest.approx(-1.0, abs=0.01)
    assert values[0] == pytest.approx(values[4], abs=1e-6)
    assert values[1] == pytest.approx(values[3], abs=1e-6)
    assert min(values) == values[2]


def test_sensitivity_against_a_one_percent_step(lpf5, lpf5_network):
    _, _, result = lpf5
    network = lpf5_network
    third = [k for k, item in enumerate(network.capacitors) if item.name.startswith("ci3")]
    changed = network.with_capacitors(
        dataclasses.replace(item, value=item.value * 1.01) if k in third else item
        for k, item in enumerate(network.capacitors))
    edge = loss_frequency(Analysis(changed, T), A_3DB)
    assert math.log(edge / result["edge_hz"]) / math.log(1.01) == pytest.approx(
        result["sensitivities"][2], abs=0.005)


def test_input_capacitor_noise_at_dc(lpf5):
    # a sample in series with the input capacitor's + half acts as that half's input, which
    # alone gives half of the differential 0.5: 0.5 * 0.5 / 0.5 = 0.5, in either phase
    _, _, result = lpf5
    transfers = result["noise_transfer"]
    for phase in ("phi1", "phi2"):
        assert transfers[f"{phase} capacitor c1_1p"]["dc"] == pytest.approx(0.5, rel=1e-9)
    assert len(transfers) == 2 * (36 + 5)


def test_noise_band_is_dc_to_the_edge(lpf5):
    # the input capacitor's sample has the filter's own magnitude, Butterworth within 0.002 dB up to
    # the edge, so its rms from DC to the edge is 0.5 sqrt(integral of 1 / (1 + x^10) from 0 to 1),
    # 0.5 sqrt(0.938094) = 0.484276. The stage averages 101 points, ends included, which reads 0.1% low.
    _, _, result = lpf5
    integral, _ = quad(lambda x: 1 / (1 + x**10), 0.0, 1.0)
    assert integral == pytest.approx(0.938094, abs=1e-6)
    for phase in ("phi1", "phi2"):
        band_rms = result["noise_transfer"][f"{phase} capacitor c1_1p"]["band_rms"]
        assert band_rms == pytest.approx(0.5 * math.sqrt(integral), rel=2e-3)


# Checks of the analysis
def test_against_the_butterworth_magnitude(lpf5_network):
    # normalised to the DC gain of -6.02 dB; 10 log10(1 + 2^10) = 30.107 dB at 2 kHz
    analysis = Analysis(lpf5_network, T)
    assert 20 * math.log10(dc_gain(analysis)) == pytest.approx(-6.0206, abs=1e-3)
    passband, at_2k = butterworth_difference(lpf5_network, T, 5, 1000.0, 2000.0)
    assert passband < 0.05
    assert abs(at_2k) < 0.3
    assert loss_db(analysis, [2000.0])[0] == pytest.approx(30.107 + at_2k, abs=1e-3)


def test_against_ideal_switch_ngspice(lpf5_network, tmp_path):
    # ideal switches (ron 1 kohm) and E amplifiers of gain 1e6, the same gain in both models
    rows = ideal_switch_comparison(lpf5_network, folder=tmp_path)
    assert [row["tone_hz"] for row in rows] == [500.0, 1000.0, 2000.0]
    for row in rows:
        assert abs(row["difference_db"]) < 0.05, rows
        assert abs(row["phase_difference_deg"]) < 0.5, rows
    assert rows[1]["zdomain_db"] == pytest.approx(-6.0206 - 3.0103, abs=0.01)


def test_ngspice_missing_fails(lpf5_network, tmp_path):
    with pytest.raises(ZdomainError, match="not found"):
        ideal_switch_run(lpf5_network, [1000.0], 10, 10, folder=tmp_path, ngspice="ngspice-not-here")


def test_bench_node_names_are_refused():
    text = (CASES / "zdomain_inverting.sp").read_text().replace(" in ", " phi1 ")
    with pytest.raises(ZdomainError, match="the bench uses this name"):
        render_ideal_deck(read_netlist(text), Clock(), [(1000.0, 1.0)], 10, "output.txt")


def test_ngspice_error_fails(lpf5_network, tmp_path):
    with pytest.raises(ZdomainError, match="ngspice failed"):
        ideal_switch_run(lpf5_network, [1000.0], 10, 10, folder=tmp_path, ngspice="false")


# Correction
@pytest.mark.parametrize("damping, low, high", [("delay-free", 1003.0, 1010.0), ("delayed", 990.0, 997.0)])
def test_correction_of_one_phase_damping(damping, low, high):
    record, spec = design(damping=damping)
    _, result = zdomain_stage(record, spec)
    assert low < result["correction"]["edge_before_hz"] < high
    assert result["correction"]["applied"]
    assert result["edge_hz"] == pytest.approx(1000.0, rel=5e-4)


def test_one_db_passband_aims_at_one_db():
    # review case S1: 1 dB at 1 kHz, so the half-power edge sits at 1000 / 0.5088^(1/5) = 1144.8 Hz
    record, spec = design(a_pb_db=1.0)
    _, result = zdomain_stage(record, spec)
    assert result["target"]["loss_db"] == 1.0
    assert result["edge_hz"] == pytest.approx(1000.0, rel=5e-4)
    assert result["edge_3db_hz"] == pytest.approx(1144.8, rel=2e-3)


def test_a_large_correction_is_refused(lpf5):
    record, _, _ = lpf5
    record = copy.deepcopy(record)
    for integrator in record["integrators"]["integrators"]:
        for item in integrator["branches"]:
            item["ratio_scaled"] /= 2 * math.pi
    _, result = zdomain_stage(record, {"clock_period": T})
    assert not result["correction"]["applied"]
    assert result["correction"]["factor"] == 1.0
    assert result["correction"]["needed_factor"] == pytest.approx(1 / (2 * math.pi), rel=0.01)
    assert result["edge_hz"] == pytest.approx(159.2, rel=0.01)
    flags = {row["figure"]: row["pass"] for row in result["checks"]}
    assert flags == {"atten_stopband_db": True, "edge_hz": False, "correction.needed_factor": False}
    assert {row["key"] for row in misses(result)} == {"clock.period"}


def test_a_correction_just_inside_the_limit_is_applied(lpf5):
    record, _, _ = lpf5
    record = copy.deepcopy(record)
    for integrator in record["integrators"]["integrators"]:
        for item in integrator["branches"]:
            item["ratio_scaled"] *= 1.045
    _, result = zdomain_stage(record, {"clock_period": T})
    assert result["correction"]["applied"]
    assert result["edge_hz"] == pytest.approx(1000.0, rel=5e-4)


def scaled_to_need(lpf5, needed):
    """zdomain object of lpf5 with its ratios scaled so that the edge needs this correction factor.

    The response depends on the ratios alone, so ratios times s need s times the clean factor.
    """
    record, corrected, _ = lpf5
    record = copy.deepcopy(record)
    scale = needed / corrected["correction_factor"]
    for integrator in record["integrators"]["integrators"]:
        for item in integrator["branches"]:
            item["ratio_scaled"] *= scale
    return zdomain_stage(record, {"clock_period": T})


@pytest.mark.parametrize("needed, applied", [
    (1.05 * (1 + 1e-4), False), (1.05 * (1 - 1e-4), True),
    (1 / (1.05 * (1 + 1e-4)), False), (1 / (1.05 * (1 - 1e-4)), True),
    (1.06, False), (1 / 1.06, False),
])
def test_correction_limit(lpf5, needed, applied):
    # 5% either way: a factor from 1/1.05 to 1.05 is applied, and a 6% one is refused
    corrected, result = scaled_to_need(lpf5, needed)
    assert result["correction"]["needed_factor"] == pytest.approx(needed, rel=1e-6)
    assert result["correction"]["applied"] == applied
    row = next(row for row in result["checks"] if row["figure"] == "correction.needed_factor")
    assert row["pass"] == applied
    assert row["key"] == "clock.period"
    if applied:
        assert corrected["correction_factor"] == result["correction"]["needed_factor"]
        assert result["edge_hz"] == pytest.approx(1000.0, rel=5e-4)
    else:
        assert corrected["correction_factor"] == 1.0
        assert abs(result["edge_hz"] / 1000.0 - 1) > 0.04
        assert not next(row for row in result["checks"] if row["figure"] == "edge_hz")["pass"]


# Review finding R4: one unit of a four-unit branch dropped
def test_dropped_unit_clearance(lpf5):
    _, corrected, result = lpf5
    rows = dropped_unit_shifts(corrected["integrators"], T, A_3DB, result["edge_hz"])
    shift = {(row["integrator"], row["source"]): row["shift"] for row in rows}
    assert shift[2, "int1"] == pytest.approx(-0.015, abs=0.001)
    assert shift[3, "int2"] == pytest.approx(-0.07, abs=0.001)
    assert shift[3, "int4"] == pytest.approx(-0.07, abs=0.001)
    assert len(rows) == 13


# Netlists
def test_netlist_round_trip(lpf5_network, tmp_path):
    path = tmp_path / "lpf5.sp"
    path.write_text(write_netlist(lpf5_network, ["lpf5 corrected network"]))
    network = read_netlist(path)
    assert len(network.capacitors) == len(lpf5_network.capacitors) == 36
    assert len(network.switches) == 4 * 26
    frequencies = [0.0, 1000.0, 2000.0]
    assert Analysis(network, T).response(frequencies) == pytest.approx(
        Analysis(lpf5_network, T).response(frequencies), rel=1e-9)


def test_scaled_network_moves_the_edge(lpf5_network):
    edge = loss_frequency(Analysis(scale_integrating(lpf5_network, 2.0), T), A_3DB)
    assert edge == pytest.approx(500.0, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("bad_no_value", "no value"),
    ("bad_negative", "negative value"),
    ("bad_no_phase", "no phase"),
    ("bad_no_output", "no output"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(NetlistError, match=message):
        case(name)


@pytest.mark.parametrize("line, message", [
    ("C3 x y 1q", "not a number"),
    ("C3 x y nan", "not a number"),
    ("C3 x y 20x", "not a number"),
    ("C3 x y 1_000p", "not a number"),
    ("C3 x y 1pFarad", "not a number"),
    ("C3 x y 1e999", "not a finite number"),
    ("X2 a b c ota_se gain=1kf", "not a number"),
    ("V2 n 0 input=0.5pf", "not a number"),
    ("S9 a b phase=phi3", "expected phi1 or phi2"),
    ("R1 a b 1k", "unknown element"),
    ("C1 a b 1p", "given twice"),
    ("X2 a b c d ota_xx", "expected model"),
    ("X2 a b c d ota_se", "takes 3 nodes"),
    ("V2 n 0 input=0", "zero input weight"),
    (".tran 1n 1u", "unknown control line"),
])
def test_garbled_lines_fail(line, message):
    text = (CASES / "zdomain_inverting.sp").read_text().replace(".end", line + "\n.end")
    with pytest.raises(NetlistError, match=message):
        read_netlist(text)


@pytest.mark.parametrize("value, farads", [("1p", 1e-12), ("1pF", 1e-12), ("1e-12", 1e-12), ("1ff", 1e-15),
                                           ("1f", 1e-15), ("0.001n", 1e-12)])
def test_capacitor_values_take_a_scale_and_farads(value, farads):
    text = (CASES / "zdomain_inverting.sp").read_text().replace("C1 a b 1p", f"C1 a b {value}")
    assert read_netlist(text).capacitors[0].value == pytest.approx(farads, rel=1e-12)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="can't read"):
        read_netlist(tmp_path / "nothing.sp")


def test_unconnected_output_fails():
    text = (CASES / "zdomain_inverting.sp").read_text().replace(".output out", ".output nowhere")
    with pytest.raises(ZdomainError, match="connects to nothing"):
        Analysis(read_netlist(text), T)


def test_shorted_drivers_fail():
    network = case("inverting")
    network = dataclasses.replace(network, switches=network.switches + (Switch("s9", "out", "0", "phi1"),))
    with pytest.raises(ZdomainError, match="shorted together"):
        Analysis(network, T)


def test_node_that_never_meets_a_driver_fails():
    network = case("inverting")
    network = network.with_capacitors(network.capacitors + (Capacitor("c9", "out", "lost", 1e-12),))
    with pytest.raises(ZdomainError, match="charge is undefined"):
        Analysis(network, T)


def test_integrator_without_damping_has_no_dc_gain():
    with pytest.raises(ZdomainError, match="singular"):
        dc_gain(Analysis(case("inverting"), T))


def test_garbled_record_fails(lpf5):
    record, _, _ = lpf5
    with pytest.raises(ZdomainError, match="integrator stage runs first"):
        zdomain_stage({"approximation": record["approximation"]}, {"clock_period": T})
    integrators = copy.deepcopy(record["integrators"]["integrators"])
    integrators[1]["branches"][0]["ratio_scaled"] = float("nan")
    with pytest.raises(ZdomainError, match="ratio_scaled"):
        network_from_integrators(integrators)
    integrators = copy.deepcopy(record["integrators"]["integrators"])
    integrators[0]["branches"][0]["sample_phase"] = "phi2"
    with pytest.raises(ZdomainError, match="samples in phi1"):
        network_from_integrators(integrators)


# Command


def test_written_netlist_reads_back(tmp_path, capsys):
    target = tmp_path / "lpf5.sp"
    assert zdomain_main([str(LPF5), "--write-netlist", str(target)]) == 0
    assert len(read_netlist(target).capacitors) == 36


@pytest.mark.parametrize("target", ["missing/x.sp", "."])
def test_netlist_that_can_not_be_written_fails(tmp_path, capsys, target):
    # a folder under a missing path, and a folder in place of the file
    path = tmp_path / target
    assert zdomain_main([str(LPF5), "--write-netlist", str(path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("error: --write-netlist: can't write")
    assert not (tmp_path / "missing").exists()
