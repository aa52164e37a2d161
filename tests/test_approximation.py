import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from goplas import __version__, approximation
from goplas.cli import main
from goplas.record import encode, run_stages
from goplas.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures"
LPF5 = ROOT / "designs" / "lpf5.toml"


def read_case(name, columns):
    """Rows of a fixture file; a row with the wrong column count fails."""
    rows = []
    for number, line in enumerate((FIXTURES / name).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) not in columns:
            raise ValueError(f"{name}:{number}: expected {columns} columns, got {len(fields)}")
        rows.append(fields)
    if not rows:
        raise ValueError(f"{name}: no rows")
    return rows


def printed_decimals(text):
    return len(text.split(".")[1])


def agrees_to_printed_digits(value, text):
    return round(value, printed_decimals(text)) == float(text)


# Reference text examples
EXAMPLE_ROWS = read_case("approximation_examples.txt", {6})

# The closed form gives 4.025 for Example 8.4-2, and scipy.signal.cheb1ord agrees on 5.
CHEBYSHEV_NOMOGRAPH = pytest.mark.xfail(
    strict=True, reason="the filter reference text reads 4 from Fig. 8.4-9, the closed form needs 4.025")


@pytest.mark.parametrize("row", [
    pytest.param(row, id=f"{row[0]}-{row[4]}",
                 marks=CHEBYSHEV_NOMOGRAPH if row[:1] + row[4:5] == ["8.4-2", "chebyshev"] else ())
    for row in EXAMPLE_ROWS])
def test_example_order_matches_nomograph(row):
    example, a_pb, a_stop, omega, response, reading = row
    exact = approximation.order_exact(response, float(a_pb), float(a_stop), float(omega))
    assert approximation.integer_order(exact) == int(reading)


def test_example_8_4_1_gives_order_7():
    exact = approximation.butterworth_order_exact(3, 40, 2)
    assert exact == pytest.approx(6.647, abs=1e-3)
    assert approximation.integer_order(exact) == 7


@pytest.mark.parametrize("a_pb_db", [3.0, 10 * math.log10(2)])
def test_example_8_4_3_gives_order_5(a_pb_db):
    assert approximation.integer_order(approximation.butterworth_order_exact(a_pb_db, 30, 2)) == 5


def test_example_8_4_2_differs_from_nomograph_by_a_small_fraction():
    exact = approximation.chebyshev_order_exact(3, 40, 2)
    assert exact == pytest.approx(4.025, abs=1e-3)
    assert approximation.integer_order(exact) == 5
    assert approximation.stopband_attenuation("chebyshev", 4, 3, 2) < 40


def test_order_5_hand_calculation():
    # Example 8.4-3 with A_PB = 3 dB, A_Omega = 30 dB, Omega = 2:
    #   10^(30/10) - 1 = 999
    #   10^(3/10) - 1  = 0.995262
    #   999 / 0.995262 = 1003.755
    #   log10(1003.755) = 3.001628
    #   2 log10(2)      = 0.602060
    #   n = 3.001628 / 0.602060 = 4.98560, so n = 5
    assert approximation.butterworth_order_exact(3, 30, 2) == pytest.approx(4.98560, abs=1e-5)


# Second path for the orders
@pytest.mark.parametrize("a_pb_db, a_stop_db, omega_ratio", [
    (3, 40, 2), (3, 30, 2), (1, 24, 2), (0.5, 60, 1.5), (0.1, 50, 3), (2, 20, 1.2)])
def test_orders_match_scipy_order_functions(a_pb_db, a_stop_db, omega_ratio):
    result = approximation.orders(a_pb_db, a_stop_db, omega_ratio)
    expected = {
        "butterworth": signal.buttord(1, omega_ratio, a_pb_db, a_stop_db, analog=True)[0],
        "chebyshev": signal.cheb1ord(1, omega_ratio, a_pb_db, a_stop_db, analog=True)[0],
        "elliptic": signal.ellipord(1, omega_ratio, a_pb_db, a_stop_db, analog=True)[0],
    }
    assert {response: result[response]["order"] for response in expected} == expected


@pytest.mark.parametrize("response", ["butterworth", "chebyshev", "elliptic"])
def test_attenuation_at_exact_order_returns_a_stop(response):
    exact = approximation.order_exact(response, 0.5, 45, 1.6)
    assert approximation.stopband_attenuation(response, exact, 0.5, 1.6) == pytest.approx(45, abs=1e-9)


def test_elliptic_attenuation_against_scipy_design():
    reached = approximation.stopband_attenuation("elliptic", 3, 3, 2)
    zeros, poles, gain = signal.ellipap(3, 3, reached)
    numerator, denominator = signal.zpk2tf(zeros, poles, gain)
    _, response = signal.freqs(numerator, denominator, [2.0])
    assert -20 * math.log10(abs(response[0])) == pytest.approx(reached, abs=1e-3)


def test_order_on_an_integer_is_not_rounded_up():
    a_pb_db = 10 * math.log10(2)
    on_order_5 = 10 * math.log10(1 + 2**10)
    assert approximation.integer_order(approximation.butterworth_order_exact(a_pb_db, on_order_5, 2)) == 5
    assert approximation.integer_order(approximation.butterworth_order_exact(a_pb_db, on_order_5 + 1e-6, 2)) == 6


# Table 8.4-1a
TABLE_A = read_case("approximation_table_8.4-1a.txt", {2, 3, 4, 5, 6})


@pytest.mark.parametrize("row", TABLE_A, ids=lambda row: f"n{row[0]}")
def test_table_8_4_1a_coefficients(row):
    order = int(row[0])
    coefficients = approximation.butterworth_coefficients(order)
    assert len(coefficients) == order - 1
    for value, text in zip(coefficients, row[1:], strict=False):
        assert agrees_to_printed_digits(value, text), (value, text)
    assert coefficients == pytest.approx(coefficients[::-1], rel=1e-12)


def test_table_8_4_1a_holds_every_order():
    assert [int(row[0]) for row in TABLE_A] == list(range(2, 11))


# Table 8.4-1b
TABLE_B = read_case("approximation_table_8.4-1b.txt", {4})
TABLE_B_ORDERS = sorted({int(row[0]) for row in TABLE_B})


def table_b_rows(order):
    return [row[1:] for row in TABLE_B if int(row[0]) == order]


@pytest.mark.parametrize("order", TABLE_B_ORDERS, ids=lambda order: f"n{order}")
def test_table_8_4_1b_poles(order):
    poles = approximation.butterworth_poles(order)
    upper = [pole for pole in poles if pole.imag > 0]
    rows = table_b_rows(order)
    assert len(upper) == len(rows) == order // 2
    for pole, (real, imaginary, _) in zip(upper, rows):
        assert agrees_to_printed_digits(pole.real, real), (pole, real)
        assert agrees_to_printed_digits(pole.imag, imaginary), (pole, imaginary)
    if order % 2:
        assert poles[-1] == complex(-1, 0)
    assert len(poles) == order


# The table's b1 is twice its rounded pole, so its last digit is off by one at these orders.
ROUNDED_TWICE = {4, 5, 6, 8, 9, 10}


@pytest.mark.parametrize("order", [
    pytest.param(order, id=f"n{order}", marks=pytest.mark.xfail(
        strict=True, reason="the table prints twice the rounded pole, last digit off by one"))
    if order in ROUNDED_TWICE else pytest.param(order, id=f"n{order}")
    for order in TABLE_B_ORDERS])
def test_table_8_4_1b_quadratic_factors_to_printed_digits(order):
    factors = approximation.butterworth_quadratic_factors(order)
    printed = [row[2] for row in table_b_rows(order)]
    assert len(factors) == len(printed)
    assert all(agrees_to_printed_digits(value, text) for value, text in zip(factors, printed)), (factors, printed)


@pytest.mark.parametrize("order", TABLE_B_ORDERS, ids=lambda order: f"n{order}")
def test_table_8_4_1b_quadratic_factors_within_one_last_digit(order):
    factors = approximation.butterworth_quadratic_factors(order)
    printed = [float(row[2]) for row in table_b_rows(order)]
    assert len(factors) == len(printed)
    assert factors == pytest.approx(printed, abs=1.0000001e-5)


def test_table_8_4_1b_differences_are_twice_the_rounded_pole():
    differences = 0
    for row in TABLE_B:
        order, real, factor = int(row[0]), row[1], row[3]
        exact = min(approximation.butterworth_quadratic_factors(order), key=lambda value: abs(value - float(factor)))
        if not agrees_to_printed_digits(exact, factor):
            differences += 1
            assert order in ROUNDED_TWICE
            assert float(factor) == pytest.approx(-2 * float(real), abs=1e-12)
    assert differences == 9


def test_table_8_4_1b_holds_every_order():
    assert TABLE_B_ORDERS == list(range(2, 11))


# Second path for the transfer function
@pytest.mark.parametrize("order", range(1, 11))
def test_magnitude_against_scipy_butter(order):
    denominator = [1.0, *approximation.butterworth_coefficients(order)[::-1], 1.0]
    frequencies = np.array([0.1, 0.5, 0.9, 1.0, 1.1, 2.0, 5.0])
    _, ours = signal.freqs([1.0], denominator, frequencies)
    _, theirs = signal.freqs(*signal.butter(order, 1, analog=True), frequencies)
    assert np.abs(ours) == pytest.approx(np.abs(theirs), rel=1e-9)
    assert abs(ours[3]) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("order", range(1, 11))
def test_poles_and_factors_give_the_coefficients(order):
    expected = [1.0, *approximation.butterworth_coefficients(order), 1.0]
    from_poles = np.poly(approximation.butterworth_poles(order)).real[::-1]
    product = np.array([1.0, 1.0]) if order % 2 else np.array([1.0])
    for factor in approximation.butterworth_quadratic_factors(order):
        product = np.convolve(product, [1.0, factor, 1.0])
    assert from_poles == pytest.approx(expected, rel=1e-12)
    assert product == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", [0, 11, 5.0])
def test_order_outside_tables_raises(order):
    with pytest.raises(SpecError, match="order"):
        approximation.butterworth_coefficients(order)


# A_PB other than 3 dB
def one_db_spec():
    text = LPF5.read_text().replace("a_pb_db = 3.010299956639812", "a_pb_db = 1")
    text = text.replace("a_stop_db = 30", "a_stop_db = 24")
    return text


def test_one_db_butterworth_moves_omega_n(tmp_path):
    path = tmp_path / "one_db.toml"
    path.write_text(one_db_spec())
    spec, _ = load_spec(path)
    result = approximation.approximate(spec)
    assert result["order_exact"] == pytest.approx(4.96, abs=5e-3)
    assert result["order"] == 5
    assert result["response"] == "butterworth"
    assert result["a_pb_db"] == 1
    assert result["epsilon"] == pytest.approx(0.509, abs=5e-4)
    assert result["omega_n"] == pytest.approx(spec.omega_pb / 0.50885 ** (1 / 5), rel=1e-5)
    assert result["omega_n"] / (2 * math.pi) == pytest.approx(1145, abs=0.5)

    # the normalised filter loses A_PB at omega_pb and reaches A_Omega at omega_sb
    def loss(omega):
        return 10 * math.log10(1 + (omega / result["omega_n"]) ** (2 * result["order"]))
    assert loss(spec.omega_pb) == pytest.approx(1.0, abs=1e-9)
    assert loss(spec.omega_sb) == pytest.approx(result["stopband_attenuation_db"], abs=1e-9)
    assert loss(spec.omega_sb) >= 24


# Design record
def test_design_writes_lpf5_record(tmp_path, capsys):
    assert main(["design", str(LPF5), "--build", str(tmp_path)]) == 0
    path = tmp_path / "lpf5" / "design.json"
    text = path.read_text()
    record = json.loads(text)
    assert text == encode(record)

    assert record["tool"] == {"name": "goplas", "version": __version__}
    assert record["specification"]["path"] == str(LPF5)
    assert record["specification"]["sha256"] == hashlib.sha256(LPF5.read_bytes()).hexdigest()

    result = record["approximation"]
    assert result["order"] == 5
    assert result["response"] == "butterworth"
    assert result["epsilon"] == pytest.approx(1, abs=1e-12)
    assert result["omega_n"] == pytest.approx(2000 * math.pi, rel=1e-12)
    assert result["coefficients"] == pytest.approx([3.236068, 5.236068, 5.236068, 3.236068], abs=5e-7)
    assert result["quadratic_factors"] == pytest.approx([0.618034, 1.618034], abs=5e-7)
    assert len(result["poles"]) == 5 and all(len(pole) == 2 for pole in result["poles"])
    assert result["stopband_attenuation_db"] >= 30
    assert "1000.00 Hz" in capsys.readouterr().out


def test_later_stage_sees_earlier_ones(tmp_path):
    spec, sha256 = load_spec(LPF5)
    seen = []
    stages = [("approximation", approximation.stage),
              ("next", lambda record, spec: seen.append(record["approximation"]["order"]) or {"done": True})]
    record = run_stages({"design": spec.name}, spec, stages)
    assert seen == [5] and record["next"] == {"done": True}
    with pytest.raises(ValueError, match="already holds"):
        run_stages(record, spec, stages[:1])


def test_record_refuses_nan():
    with pytest.raises(ValueError):
        encode({"approximation": {"omega_n": float("nan")}})


# goplas orders
def test_orders_example_8_4_2_output(capsys):
    assert main(["orders", "--example", "8.4-2"]) == 0
    out = capsys.readouterr().out
    assert "Example 8.4-2" in out
    assert re.search(r"^chebyshev +4\.025 +5 +51\.15 dB +4 +39\.72 dB$", out, re.MULTILINE)
    assert "Fig. 8.4-9 reads 4" in out
    assert "short of 40 dB" in out
    assert "We expect this difference" in out
    assert "elliptic: the closed form and Fig. 8.4-10 agree on order 3." in out


def test_orders_arguments(capsys):
    assert main(["orders", "--apb", "1", "--astop", "24", "--omega", "2"]) == 0
    assert re.search(r"^butterworth +4\.958 +5 ", capsys.readouterr().out, re.MULTILINE)


@pytest.mark.parametrize("arguments, key", [
    (["--apb", "3", "--astop", "40", "--omega", "1"], "--omega"),
    (["--apb", "3", "--astop", "3", "--omega", "2"], "--astop"),
    (["--apb", "0", "--astop", "40", "--omega", "2"], "--apb"),
    (["--apb", "3", "--omega", "2"], "--astop"),
    (["--example", "8.4-2", "--apb", "1"], "--example"),
])
def test_orders_bad_arguments_fail(arguments, key, capsys):
    assert main(["orders", *arguments]) != 0
    assert key in capsys.readouterr().err
