import json
import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from goplas.benches import ota, ota_loads
from goplas.benches.ota import BenchError
from goplas.extracted_network import ArrayNetlist, Wiring

CASES = Path(__file__).parent / "cases"
LIMITS = {row["name"]: row for row in tomllib.loads((Path(__file__).parents[1] / "signoff" / "lpf5.toml").read_text())["spec"]}


def two_pole(frequency, gain_db, first_pole, second_pole):
    s = 1j * np.asarray(frequency)
    return 10 ** (gain_db / 20) / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_expected(gain_db, first_pole, second_pole):
    def excess(log_frequency):
        return abs(two_pole(10 ** log_frequency, gain_db, first_pole, second_pole)) - 1
    ugf = 10 ** brentq(excess, -3, 12, xtol=1e-12)
    margin = 180 - math.degrees(math.atan(ugf / first_pole) + math.atan(ugf / second_pole))
    return ugf, margin


def second_pole_for_margin(margin, gain_db=90.0, first_pole=30.0):
    return brentq(lambda pole: two_pole_expected(gain_db, first_pole, pole)[1] - margin, 1e5, 1e9)


FREQUENCY = np.logspace(-3, 9, 241)


# Output files
def write(path, text):
    path.write_text(text)
    return path


GOOD_AC = " frequency       h               h\n 1.0e-03  4.0e+04 -1.0e+00\n 1.0e+00  3.9e+04 -3.0e+02\n"


def test_read_columns_good(tmp_path):
    frequency, real, imaginary = ota.read_columns(write(tmp_path / "ac.txt", GOOD_AC), ["frequency", "h", "h"])
    assert frequency == pytest.approx([1e-3, 1.0])
    assert imaginary == pytest.approx([-1.0, -300.0])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        ota.read_columns(tmp_path / "absent.txt", ["frequency", "h", "h"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD_AC.replace("frequency", "time"), "columns"),
    (GOOD_AC + " 2.0e+00  garbage  1.0\n", "unparsed"),
    (GOOD_AC + " 2.0e+00  1.0\n", "fields"),
    (GOOD_AC.replace("3.9e+04", "nan"), "NaN"),
    (" frequency       h               h\n 1.0e-03  4.0e+04 -1.0e+00\n", "fewer than two"),
])
def test_read_columns_rejects(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        ota.read_columns(write(tmp_path / "ac.txt", text), ["frequency", "h", "h"])


def test_read_prints():
    text = "v(outp) = 1.650136e+00\ni(vdd) = -9.99170E-06\nTransient timepoints = 1106\n"
    assert ota.read_prints(text, ["v(outp)", "i(vdd)", "Transient timepoints"]) == {
        "v(outp)": 1.650136, "i(vdd)": -9.9917e-06, "Transient timepoints": 1106.0}


@pytest.mark.parametrize("text, message", [
    ("v(outn) = 1.6\n", "no value"),
    ("v(outp) = nan\n", "NaN"),
    ("v(outp) = -inf\n", "NaN"),
    ("v(outp) = 1e999\n", "NaN"),
    ("v(outp) = 1.6.5\n", "unparsed"),
    ("v(outp) =\n0\n", "unparsed"),
    ("v(outp)\n= 0\n", "no value"),
    ("v(outp) = 1_000\n", "unparsed"),
    ("v(outp) = \u0661.6\n", "unparsed"),
    ("v(outp) = 1.6u\n", "unparsed"),
    ("v(outp) = 1.6 V\n", "unparsed"),
    ("v(outp) = 1.6e+00,0.0e+00\n", "unparsed"),
    ("v(outp) = 1.6\nv(outp) = 1.7\n", "2 times"),
])
def test_read_prints_rejects(text, message):
    with pytest.raises(BenchError, match=message):
        ota.read_prints(text, ["v(outp)"])


@pytest.mark.parametrize("field, message", [("1_000", "unparsed"), ("infinity", "NaN"), ("1e999", "NaN"),
                                            ("\u0663.9e+04", "unparsed"), ("3.9e+04V", "unparsed")])
def test_read_columns_refuses_what_ngspice_does_not_write(tmp_path, field, message):
    with pytest.raises(BenchError, match=message):
        ota.read_columns(write(tmp_path / "ac.txt", GOOD_AC.replace("3.9e+04", field)), ["frequency", "h", "h"])


AC_PRINTS = ["v(outp) = 1.650000e+00", "v(outn) = 1.650000e+00", "v(xdut.cmfb) = 8.000000e-01",
             "v(xdut.vbn) = 7.900000e-01", "i(vdd) = -1.000000e-05", "v(srv) = 1.000000e-06",
             "servo = 4.400000e-08", "inoise_total = 1.755474e-05"]


def fake_setting(folder):
    """A setting whose bias generator netlist exists, for runs of a fake ngspice."""
    bias = folder / "lpf5_bias.spice"
    bias.write_text(".subckt lpf5_bias vdd vss ib1 ib2 ib3 ib4 ib5\n.ends\n")
    return ota.Setting(folder, folder / "header.spice", folder / "cells.spice", 3.3, bias=bias)


@pytest.mark.parametrize("bias, says", [(None, "no netlist of the bias generator"), ("none.spice", "no such file")])
def test_run_without_the_bias_generator_fails(tmp_path, monkeypatch, bias, says):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, AC_PRINTS))
    setting = ota.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 3.3,
                          bias=None if bias is None else tmp_path / bias)
    with pytest.raises(BenchError, match=says):
        ota.run_ac(setting, 1e-12)


def fake_ngspice(folder, prints):
    """An ngspice on PATH that prints the given lines and writes the AC data file."""
    (folder / "ota_ac.txt").write_text(GOOD_AC)
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + "\n".join(prints) + "\nEOF\n")
    script.chmod(0o755)
    return f"{script.parent}:{os.environ['PATH']}"


def test_ac_run_reads_the_printed_point(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, AC_PRINTS))
    point, frequency, _ = ota.run_ac(fake_setting(tmp_path),
                                     1e-12)
    assert point["i(vdd)"] == -1e-5
    assert point["inoise_total"] == 1.755474e-05
    assert frequency == pytest.approx([1e-3, 1.0])


def test_ac_run_refuses_a_value_on_the_next_line(tmp_path, monkeypatch):
    prints = [line.replace("i(vdd) = ", "i(vdd) =\n") for line in AC_PRINTS]
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, prints))
    with pytest.raises(BenchError, match=r"i\(vdd\)"):
        ota.run_ac(fake_setting(tmp_path), 1e-12)


def test_ac_run_fails_without_the_noise_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, AC_PRINTS[:-1]))
    with pytest.raises(BenchError, match="inoise_total"):
        ota.run_ac(fake_setting(tmp_path), 1e-12)


# Open-loop response
def test_two_pole_figures():
    response = two_pole(FREQUENCY, 90.0, 30.0, 20e6)
    ugf, margin = two_pole_expected(90.0, 30.0, 20e6)
    figures = ota.open_loop_figures(FREQUENCY, response)
    assert figures["dc_gain_db"] == pytest.approx(90.0, abs=1e-6)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=5e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("gain_db", [69.9, 70.1])
def test_dc_gain_either_side_of_limit(gain_db):
    figures = ota.open_loop_figures(FREQUENCY, two_pole(FREQUENCY, gain_db, 300.0, 50e6))
    assert (figures["dc_gain_db"] >= 70) == (gain_db >= 70)


@pytest.mark.parametrize("margin", [59.8, 60.2])
def test_phase_margin_either_side_of_limit(margin):
    response = two_pole(FREQUENCY, 90.0, 30.0, second_pole_for_margin(margin))
    figures = ota.open_loop_figures(FREQUENCY, response)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert (figures["phase_margin_deg"] >= 60) == (margin >= 60)


def test_never_crosses_unity():
    frequency = np.logspace(-3, 3, 121)
    with pytest.raises(BenchError, match="never crosses"):
        ota.open_loop_figures(frequency, two_pole(frequency, 90.0, 30.0, 20e6))


def test_below_unity_at_dc():
    with pytest.raises(BenchError, match="no amplifier"):
        ota.open_loop_figures(FREQUENCY, two_pole(FREQUENCY, -1.0, 30.0, 20e6))


def test_inverted_response():
    with pytest.raises(BenchError, match="inverted"):
        ota.open_loop_figures(FREQUENCY, -two_pole(FREQUENCY, 90.0, 30.0, 20e6))


@pytest.mark.parametrize("flatness, fails", [(0.09, False), (0.11, True)])
def test_flatness_limit(flatness, fails):
    response = two_pole(FREQUENCY, 90.0, 30.0, 20e6)
    response[0] *= 10 ** (flatness / 20)
    if fails:
        with pytest.raises(BenchError, match="not flat"):
            ota.open_loop_figures(FREQUENCY, response)
    else:
        ota.open_loop_figures(FREQUENCY, response)


@pytest.mark.parametrize("phase, fails", [(9.5, False), (10.5, True)])
def test_dc_phase_limit(phase, fails):
    response = two_pole(FREQUENCY, 90.0, 30.0, 20e6) * np.exp(1j * math.radians(phase))
    if fails:
        with pytest.raises(BenchError, match="inverted"):
            ota.open_loop_figures(FREQUENCY, response)
    else:
        ota.open_loop_figures(FREQUENCY, response)


def test_nan_in_response():
    response = two_pole(FREQUENCY, 90.0, 30.0, 20e6)
    response[100] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        ota.open_loop_figures(FREQUENCY, response)


def peaked(first_phase, later_phase):
    """Gain that crosses 0 dB down, comes back up through it and falls again."""
    frequency = np.logspace(0, 6, 61)
    gain_db = np.interp(np.log10(frequency), [0, 1, 3, 4, 5, 6], [40, 40, -5, 3, -5, -40])
    phase = np.where(np.log10(frequency) < 3.5, first_phase, later_phase)
    phase[:5] = 0.0
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, later_phase", [(-100.0, -150.0), (-150.0, -100.0)])
def test_least_margin_over_crossings(first_phase, later_phase):
    frequency, response = peaked(first_phase, later_phase)
    crossings = ota.unity_crossings(frequency, response)
    assert len(crossings) == 3
    figures = ota.open_loop_figures(frequency, response)
    assert figures["ugf_hz"] == pytest.approx(crossings[0][0])
    assert figures["ugf_hz"] < 1e3
    assert figures["phase_margin_deg"] == pytest.approx(30.0, abs=1e-6)


def test_crossing_interpolation():
    frequency = np.array([1.0, 10.0, 100.0])
    response = np.array([100.0, 10 ** (10 / 20), 10 ** (-30 / 20)]) * np.exp(-1j * np.radians([0.0, 80.0, 120.0]))
    (ugf, phase), = ota.unity_crossings(frequency, response)
    assert ugf == pytest.approx(10 ** 1.25)
    assert phase == pytest.approx(-90.0)


def test_recorded_response(tmp_path):
    # the case file is a wrdata file behind one comment line
    lines = (CASES / "ota_ac_tt.txt").read_text().splitlines()
    assert lines[0].startswith("# generated")
    path = write(tmp_path / "ota_ac.txt", "\n".join(lines[1:]) + "\n")
    frequency, real, imaginary = ota.read_columns(path, ["frequency", "h", "h"])
    figures = ota.open_loop_figures(frequency, real + 1j * imaginary)
    assert figures["dc_gain_db"] == pytest.approx(92.29, abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(9.486e5, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(88.12, abs=0.01)


# DC sweep and swing
def test_dc_slope_gain():
    offset = np.linspace(-50e-6, 50e-6, 101)
    assert ota.dc_slope_gain(offset, 2.0 * np.tanh(1e4 * (offset - 3e-6))) == pytest.approx(2e4, rel=1e-3)


def test_dc_slope_gain_sign():
    offset = np.linspace(-50e-6, 50e-6, 101)
    assert ota.dc_slope_gain(offset[::-1], -1e4 * offset[::-1]) == pytest.approx(-1e4)


def test_dc_slope_two_zeros():
    offset = np.linspace(-1.0, 1.0, 41)
    with pytest.raises(BenchError, match="2 times"):
        ota.dc_slope_gain(offset, offset ** 2 - 0.25)


def sweep(limit, gain_inside_db, gain_outside_db, sign=1, reach=2.8, step=0.01, vcm=1.65):
    differential = sign * np.arange(0, reach + step / 2, step)
    gain = np.where(np.abs(differential[1:]) <= limit + 1e-9, 10 ** (gain_inside_db / 20),
                    10 ** (gain_outside_db / 20))
    input_uv = np.concatenate(([0.0], np.cumsum(np.diff(differential) / gain))) * 1e6
    return vcm + differential / 2, vcm - differential / 2, input_uv


def test_swing_ends():
    low, high = ota.output_swing([sweep(2.2, 90, 60), sweep(2.2, 90, 60, sign=-1)], 70)
    assert low == pytest.approx(1.65 - 1.1)
    assert high == pytest.approx(1.65 + 1.1)


@pytest.mark.parametrize("up, down", [(2.2, 2.0), (2.0, 2.2)])
def test_swing_worse_side(up, down):
    low, high = ota.output_swing([sweep(up, 90, 60), sweep(down, 90, 60, sign=-1)], 70)
    assert low == pytest.approx(1.65 - 1.0)
    assert high == pytest.approx(1.65 + 1.0)


@pytest.mark.parametrize("outside_db, reaches_end", [(69.9, False), (70.1, True)])
def test_swing_floor(outside_db, reaches_end):
    low, high = ota.output_swing([sweep(1.0, 90, outside_db), sweep(1.0, 90, outside_db, sign=-1)], 70)
    assert (high == pytest.approx(1.65 + 1.4)) == reaches_end


def test_swing_low_gain_at_balance():
    with pytest.raises(BenchError, match="at balance"):
        ota.output_swing([sweep(2.0, 60, 60), sweep(2.0, 60, 60, sign=-1)], 70)


def test_swing_nan():
    outp, outn, input_uv = sweep(2.0, 90, 60)
    outp[3] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        ota.output_swing([(outp, outn, input_uv)], 70)


# Common-mode error and averages
def common_mode_wave(error_mv, periods=30, clock=ota.Clock()):
    """Outputs whose common mode is vcm + error at the end of each phi2, and far off elsewhere."""
    time = np.linspace(0, periods * clock.period, periods * 400 + 1)
    middle = np.full_like(time, ota.VCM + 0.1)
    for k in range(periods):
        near = np.abs(time - clock.phi2_end(k)) < 100e-9
        middle[near] = ota.VCM + error_mv * 1e-3
    swing = 0.5 * np.sin(2 * np.pi * time / 7e-6)
    return time, middle + swing, middle - swing


@pytest.mark.parametrize("error_mv", [19.9, 20.1, -20.1])
def test_common_mode_error(error_mv):
    time, outp, outn = common_mode_wave(error_mv)
    measured = ota.common_mode_error_mv(time, outp, outn, ota.Clock(), 30)
    assert measured == pytest.approx(error_mv, abs=1e-9)
    assert (abs(measured) <= 20) == (abs(error_mv) <= 20)


@pytest.mark.parametrize("drift_mv, fails", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_settled_limit(drift_mv, fails):
    samples = [3.0] * 5 + [3.0 + drift_mv] * 5
    if fails:
        with pytest.raises(BenchError, match="not settled"):
            ota.settled_mean(samples, 5, 1.0)
    else:
        assert ota.settled_mean(samples, 5, 1.0) == pytest.approx(3.0 + drift_mv)


def test_settled_too_few_and_nan():
    with pytest.raises(BenchError, match="need 10"):
        ota.settled_mean([1.0] * 9, 5, 1.0)
    with pytest.raises(BenchError, match="NaN"):
        ota.settled_mean([1.0] * 9 + [np.nan], 5, 1.0)


def test_sample_outside_transient():
    time, outp, outn = common_mode_wave(0.0, periods=10)
    with pytest.raises(BenchError, match="outside"):
        ota.common_mode_error_mv(time, outp, outn, ota.Clock(), 30)


def test_window_average():
    time = np.linspace(0, 1e-3, 1001)
    current = -10e-6 + 1e-6 * np.sin(2 * np.pi * time / 1e-4)
    assert ota.window_average(time, current, 2e-4, 6e-4) == pytest.approx(-10e-6, rel=1e-4)
    with pytest.raises(BenchError, match="outside"):
        ota.window_average(time, current, 2e-4, 2e-3)


def test_tone_response():
    frequency = 1e6
    time = np.sort(np.random.default_rng(1).uniform(0, 20e-6, 4000))
    stimulus = 1e-3 * np.sin(2 * np.pi * frequency * time)
    output = 0.9e-3 * np.sin(2 * np.pi * frequency * time - math.radians(92)) + 2e-3 + 50 * time
    ratio = ota.tone_response(time, stimulus, output, frequency, 2e-6, 20e-6)
    assert abs(ratio) == pytest.approx(0.9, rel=1e-3)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-92, abs=0.1)


# Runs
def test_ngspice_error_fails(tmp_path):
    deck = write(tmp_path / "bad.sp", "* bad\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(BenchError):
        ota.run_ngspice(tmp_path, deck)


def test_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert ota.main([]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("vdd, message", [("3_3", "unparsed"), ("nan", "NaN"), ("0", "not a positive supply"),
                                          ("-3.3", "not a positive supply"), ("", "unparsed")])
def test_garbled_supply(tmp_path, monkeypatch, vdd, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(tmp_path / "header.spice", "* tt\n")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path / "cells.spice", "* none\n")))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(BenchError, match=f"SIGNOFF_VDD.*{message}"):
        ota.setting_from_environment()


def test_missing_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path / "cells.spice", "* none\n")))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert ota.main([]) == 1


def signoff_environment(tmp_path, monkeypatch, corner):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(tmp_path / "header.spice", "* tt\n")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path / "cells.spice", "* none\n")))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)


@pytest.mark.parametrize("corner, cap", [("tt", "typ"), ("slow_hot", "bcs"), ("fast_cold", "wcs")])
def test_capacitor_corner_follows_the_locked_corner(tmp_path, monkeypatch, corner, cap):
    signoff_environment(tmp_path, monkeypatch, corner)
    assert ota.setting_from_environment().cap == cap


@pytest.mark.parametrize("corner, message", [(None, "incomplete"), ("nokit_hot", "no corner 'nokit_hot'")])
def test_missing_or_unknown_corner(tmp_path, monkeypatch, corner, message):
    signoff_environment(tmp_path, monkeypatch, corner)
    with pytest.raises(BenchError, match=message):
        ota.setting_from_environment()


# Static state of the common-mode loop
STATIC_POINT = {"v(outp)": 1.6502, "v(outn)": 1.6498, "v(xdut.cmfb)": 0.7882, "v(xdut.vbn)": 0.7882,
                "servo": 44e-9}


def test_static_state_passes():
    ota.check_static_state(STATIC_POINT)


@pytest.mark.parametrize("key, value, passes, message", [
    ("v(xdut.cmfb)", 0.7882 + 0.99e-3, True, ""), ("v(xdut.cmfb)", 0.7882 + 1.01e-3, False, "cmfb"),
    ("v(xdut.cmfb)", 0.7882 - 1.01e-3, False, "cmfb"),
    ("v(outp)", 1.6502 + 1.98e-3, True, ""), ("v(outp)", 1.6502 + 2.02e-3, False, "common mode"),
    ("v(outn)", 1.6498 - 2.02e-3, False, "common mode"),
    ("servo", 0.199e-6, True, ""), ("servo", 0.201e-6, False, "servo"), ("servo", -0.201e-6, False, "servo"),
])
def test_static_state_limits(key, value, passes, message):
    point = dict(STATIC_POINT, **{key: value})
    if passes:
        ota.check_static_state(point)
    else:
        with pytest.raises(BenchError, match=message):
            ota.check_static_state(point)


# Noise
def test_noise_contributions_reads_device_totals_only():
    log = ("inoise_total = 1.7e-05\n"
           "inoise_total_n.xdut.xmmp1.nsg13_hv_pmos = 8.5e-06\n"
           "inoise_total_n.xdut.xmmp1.nsg13_hv_pmos_idid = 2.7e-01\n"
           "inoise_total_n.xdut.xmmns1.nsg13_hv_nmos = 7.3e-06\n"
           "inoise_total_n.xdut.xmmns1.nsg13_hv_nmos_flicker = 7.2e-06\n")
    assert ota.noise_contributions(log) == {"xdut.xmmp1": 8.5e-06, "xdut.xmmns1": 7.3e-06}


@pytest.mark.parametrize("log, message", [
    ("inoise_total = 1.7e-05\n", "no noise contribution"),
    ("inoise_total_n.xdut.xmmp1.nsg13_hv_pmos = nan\n", "xmmp1: NaN"),
    ("inoise_total_n.xdut.xmmp1.nsg13_hv_pmos = 8.5e-06\ninoise_total_n.xdut.xmmp1.nsg13_hv_pmos = 8.5e-06\n",
     "twice"),
])
def test_noise_contributions_refuses(log, message):
    with pytest.raises(BenchError, match=message):
        ota.noise_contributions(log)


def test_hand_noise():
    gm = {"MP1": 30e-6, "MNS1": 15e-6, "MPL1": 6e-6}
    gate = {"MP1": 8e-6, "MNS1": 10e-6, "MPL1": 20e-6}
    expected = math.sqrt(2 * (8e-6 ** 2 + (0.5 * 10e-6) ** 2 + (0.2 * 20e-6) ** 2)) * 1e6
    assert ota.hand_noise_uvrms(gate, gm) == pytest.approx(expected)
    assert expected == pytest.approx(14.49, abs=0.01)


@pytest.mark.parametrize("gate, gm", [
    ({"MP1": 8e-6, "MNS1": 10e-6}, {"MP1": 30e-6, "MNS1": 15e-6, "MPL1": 6e-6}),
    ({"MP1": 8e-6, "MNS1": 10e-6, "MPL1": 20e-6}, {"MP1": 0.0, "MNS1": 15e-6, "MPL1": 6e-6}),
    ({"MP1": 8e-6, "MNS1": -1e-6, "MPL1": 20e-6}, {"MP1": 30e-6, "MNS1": 15e-6, "MPL1": 6e-6}),
])
def test_hand_noise_refuses_missing_or_bad_devices(gate, gm):
    with pytest.raises(BenchError, match="hand noise"):
        ota.hand_noise_uvrms(gate, gm)


@pytest.mark.parametrize("noise_uvrms, passes", [(7.49, True), (7.51, False)])
def test_noise_row_limit(noise_uvrms, passes):
    assert (noise_uvrms <= LIMITS["ota_noise"]["max"]) == passes


# Swing with the switched-capacitor loop running
def staircase_sweep(ends, gain_inside_db, gain_outside_db, sign=1, cm_mv=None, vcm=1.65):
    """Samples of a staircase like the bench's, gain dropping outside |outp - outn| <= ends."""
    differential = sign * np.array([0.0] + ota.swing_levels())
    gain = np.where(np.abs(differential[1:]) <= ends + 1e-9, 10 ** (gain_inside_db / 20), 10 ** (gain_outside_db / 20))
    input_uv = np.concatenate(([0.0], np.cumsum(np.diff(differential) / gain))) * 1e6
    middle = vcm + (np.zeros_like(differential) if cm_mv is None else np.asarray(cm_mv) * 1e-3)
    return middle + differential / 2, middle - differential / 2, input_uv


def test_swing_levels():
    levels = ota.swing_levels()
    assert levels[:2] == pytest.approx([0.1, 0.2])
    assert levels[15:18] == pytest.approx([1.6, 1.62, 1.64])
    assert levels[-1] == pytest.approx(2.8)
    assert len(levels) == 16 + 60
    assert np.all(np.diff(levels) > 0)


@pytest.mark.parametrize("coarse, fine, fine_from", [(0.0, 0.02, 1.6), (0.1, -0.02, 1.6), (0.1, 0.02, 3.0)])
def test_swing_levels_refuse_bad_steps(coarse, fine, fine_from):
    with pytest.raises(BenchError, match="staircase"):
        ota.swing_levels(coarse=coarse, fine=fine, fine_from=fine_from)


def test_staircase_steps_once_a_period_in_phi1():
    clock = ota.Clock()
    points = clock.staircase([0.1, 0.2], 30)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((30 * clock.period + ota.STEP_DELAY, 0.0))
    assert points[2] == pytest.approx((30 * clock.period + ota.STEP_DELAY + ota.STEP_EDGE, 0.1))
    assert points[4] == pytest.approx((31 * clock.period + ota.STEP_DELAY + ota.STEP_EDGE, 0.2))
    assert points[2][0] < clock.phi2_end(30) - 4e-6


def test_loop_swing_ends():
    up, down = staircase_sweep(2.2, 90, 60), staircase_sweep(2.2, 90, 60, sign=-1)
    low, high = ota.output_swing([up, down], 70, cm_limit_mv=20)
    assert low == pytest.approx(1.65 - 1.1)
    assert high == pytest.approx(1.65 + 1.1)


@pytest.mark.parametrize("up, down", [(2.2, 2.0), (2.0, 2.2)])
def test_loop_swing_worse_side(up, down):
    low, high = ota.output_swing([staircase_sweep(up, 90, 60), staircase_sweep(down, 90, 60, sign=-1)], 70,
                                 cm_limit_mv=20)
    assert low == pytest.approx(1.65 - 1.0)
    assert high == pytest.approx(1.65 + 1.0)


@pytest.mark.parametrize("cm_mv, reaches, end_cm_mv", [(19.9, 2.8, 19.9), (20.1, 2.0, 3.0)])
def test_loop_swing_ends_where_the_common_mode_leaves(cm_mv, reaches, end_cm_mv):
    count = 1 + len(ota.swing_levels())
    differential = np.array([0.0] + ota.swing_levels())
    cm = np.where(differential > 2.0 + 1e-9, cm_mv, 3.0)
    sweep = staircase_sweep(3.0, 90, 90, cm_mv=cm)
    assert len(sweep[0]) == count
    low, high = ota.output_swing([sweep], 70, cm_limit_mv=20)
    assert high == pytest.approx(1.65 + end_cm_mv * 1e-3 + reaches / 2)


@pytest.mark.parametrize("cm_mv", [-20.1, 20.1])
def test_loop_swing_refuses_a_common_mode_off_at_balance(cm_mv):
    sweep = staircase_sweep(3.0, 90, 90, cm_mv=np.full(1 + len(ota.swing_levels()), cm_mv))
    with pytest.raises(BenchError, match="at balance"):
        ota.output_swing([sweep], 70, cm_limit_mv=20)


def test_loop_swing_refuses_columns_of_unequal_length():
    outp, outn, input_uv = staircase_sweep(2.0, 90, 60)
    with pytest.raises(BenchError, match="differ in length"):
        ota.output_swing([(outp, outn[:-1], input_uv)], 70, cm_limit_mv=20)


@pytest.mark.parametrize("swing_low, passes", [(0.599, True), (0.601, False)])
def test_swing_low_row_limit(swing_low, passes):
    assert (swing_low <= LIMITS["ota_swing_low"]["max"]) == passes


@pytest.mark.parametrize("swing_high, passes", [(2.701, True), (2.699, False)])
def test_swing_high_row_limit(swing_high, passes):
    assert (swing_high >= LIMITS["ota_swing_high"]["min"]) == passes


@pytest.mark.parametrize("errors, worst", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([6.0, -5.0], 6.0),
                                           ([-5.0, 6.0], 6.0)])
def test_worst_common_mode(errors, worst):
    assert ota.worst_common_mode(errors) == worst


@pytest.mark.parametrize("errors", [[], [1.0, math.nan]])
def test_worst_common_mode_refuses(errors):
    with pytest.raises(BenchError):
        ota.worst_common_mode(errors)


# Second simulations and hand calculations on the schematic at tt; the loads need the extracted arrays
@pytest.fixture(scope="module")
def comparison(tmp_path_factory):
    setting = ota.standalone_setting(tmp_path_factory.mktemp("ota_compare"), "tt")
    pairs, _, _ = ota.compare(setting)
    return pairs


@pytest.mark.extracted
@pytest.mark.parametrize("name, tolerance", [
    ("dc_gain_db", 0.5),
    ("dc_gain_hand_db", 3.0),
    ("dc_gain_sign", 0.0),
    ("ugf_gain_db", 1.0),
    ("phase_margin_deg", 2.0),
    ("cm_shift_mv", 1.0),
    ("swing_low_v", 0.15),
    ("swing_high_v", 0.15),
    ("idd_ua", 0.5),
    ("dc_gain_ideal_loop_db", 0.5),
    ("phase_margin_ideal_loop_deg", 2.0),
    ("swing_low_ideal_loop_v", 0.05),
    ("swing_high_ideal_loop_v", 0.05),
])
def test_second_simulation_agrees(comparison, name, tolerance):
    bench, second = comparison[name]
    assert second == pytest.approx(bench, abs=tolerance)


# A factor of 2 in the noise figure (or of 2 in power, 1.41 in rms) lies outside this
@pytest.mark.extracted
def test_noise_agrees_with_the_devices_own_noise(comparison):
    bench, hand = comparison["noise_uvrms"]
    assert hand == pytest.approx(bench, rel=0.25)


def test_unit_devices(tmp_path):
    table = {row["name"]: row for row in ota.run_devices(ota.standalone_setting(tmp_path, "tt"))}
    assert set(table) == {row.name for row in ota.DEVICE_ROWS}
    for row in ota.DEVICE_ROWS:
        values = table[row.name]
        if row.kind in ota.SWITCHES:
            assert 1 < values["ron_kohm"] < 50
        else:
            assert values["id_ua"] == pytest.approx(row.current * 1e6, rel=0.05)
            assert 2 < values["gm_id"] < 30
            assert values["vdsat"] < values["vgs"]


# Loads of the integrators' OTAs
def synthetic_record():
    """Two integrators: the first transfers on phi2, the second on phi1 and drives the output."""
    def capacitor(name, role, top, bottom, source=None):
        item = {"name": name, "role": role, "top": top, "bottom": bottom, "units": 1, "fraction_l_nm": 0}
        if source:
            item["source"] = source
        return item

    def sized(name, role, value):
        return {"name": name, "role": role, "value_f": {"typ": value, "bcs": 0.9 * value, "wcs": 1.1 * value}}

    return {
        "integrators": {"integrators": [
            {"kind": "inverting", "transfer_phase": "phi2",
             "branches": [{"source": "vin", "sample_phase": "phi1"}, {"source": "int2", "sample_phase": "phi2"}]},
            {"kind": "inverting", "transfer_phase": "phi1", "branches": [{"source": "int1", "sample_phase": "phi2"}]},
        ]},
        "sizing": {
            "arrays": [
                {"integrator": 1, "cell": "caps1", "unit": {"w_nm": 23000, "l_nm": 23000},
                 "capacitors": [capacitor("ci", "integrating", "vg", "out"), capacitor("c1", "branch", "sh", "a1", "vin"),
                                capacitor("c2", "branch", "sh", "a2", "int2")]},
                {"integrator": 2, "cell": "caps2", "unit": {"w_nm": 23000, "l_nm": 23000},
                 "capacitors": [capacitor("ci", "integrating", "vg", "out"), capacitor("c1", "branch", "sh", "a1", "int1")]},
            ],
            "integrators": [
                {"capacitors": [sized("ci", "integrating", 10e-12), sized("c1", "branch", 1e-12),
                                sized("c2", "branch", 2e-12)]},
                {"capacitors": [sized("ci", "integrating", 20e-12), sized("c1", "branch", 3e-12)]},
            ],
        },
        "specification": {"values": {"load_capacitance": 2e-12}},
    }


def synthetic_netlist(cell, wiring):
    items = tuple(Wiring(f"Cw{k}", f"{net}{half}", "vss", value)
                  for k, (net, value, half) in enumerate((net, value, half) for net, value in wiring.items() for half in "pn"))
    return ArrayNetlist(cell, f"{cell}.spice", (), (), items)


SYNTHETIC_WIRING = {
    "caps1": {"out": 0.1e-12, "vg": 0.05e-12, "sh": 0.02e-12, "a1": 0.01e-12, "a2": 0.03e-12},
    "caps2": {"out": 0.2e-12, "vg": 0.04e-12, "sh": 0.01e-12, "a1": 0.06e-12},
}


def synthetic_loads(record=None, wiring=SYNTHETIC_WIRING, corner="typ"):
    netlists = {cell: synthetic_netlist(cell, nets) for cell, nets in wiring.items()}
    return ota_loads.integrator_loads(record or synthetic_record(), netlists, corner, 2e-12)


def series(first, second):
    return first * second / (first + second)


def test_integrator_loads_by_hand():
    loads = {(load.integrator, load.phase): load for load in synthetic_loads()}
    pf = 1e-12
    expected = {
        (1, "phi1"): 0.1 + series(10, 0.05),
        (1, "phi2"): 3 + 0.06 + 0.1 + series(10, 0.05 + 1 + 2 + 0.02),
        (2, "phi1"): 0.2 + 2 + series(20, 0.04 + 3 + 0.01),
        (2, "phi2"): 2 + 0.03 + 0.2 + 2 + series(20, 0.04),
    }
    assert set(loads) == set(expected)
    for key, value in expected.items():
        assert loads[key].value == pytest.approx(value * pf), key
    assert loads[(2, "phi2")].sampling == pytest.approx(2.03 * pf)
    assert ota_loads.lightest(loads.values()).integrator == 1
    assert (ota_loads.heaviest(loads.values()).integrator, ota_loads.heaviest(loads.values()).phase) == (1, "phi2")


def test_integrator_loads_follow_the_capacitor_corner():
    typical = {(load.integrator, load.phase): load for load in synthetic_loads()}
    low = {(load.integrator, load.phase): load for load in synthetic_loads(corner="bcs")}
    assert low[(2, "phi2")].sampling == pytest.approx(0.9 * 2e-12 + 0.03e-12)
    assert low[(2, "phi2")].output == typical[(2, "phi2")].output == 2e-12


def test_a_coupling_counts_on_both_nets():
    netlist = ArrayNetlist("caps1", "caps1.spice", (), (), (Wiring("Cw0", "outp", "vgp", 1e-15),
                                                            Wiring("Cw1", "outp", "vss", 2e-15)))
    assert ota_loads.net_wiring(netlist) == pytest.approx({"outp": 3e-15, "vgp": 1e-15, "vss": 2e-15})


def one_load(integrator, value):
    return ota_loads.Load(integrator, "phi1", value, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_lightest_and_heaviest_in_either_order(order):
    loads = [one_load(k, k * 1e-12) for k in order]
    assert ota_loads.lightest(loads).integrator == 1
    assert ota_loads.heaviest(loads).integrator == 2


def test_no_loads_to_choose_from():
    with pytest.raises(ota_loads.LoadError):
        ota_loads.lightest([])
    with pytest.raises(ota_loads.LoadError):
        ota_loads.heaviest([])


def garbled(change):
    record = synthetic_record()
    change(record)
    return record


@pytest.mark.parametrize("record, message", [
    (garbled(lambda r: r.pop("sizing")), "sizing"),
    (garbled(lambda r: r["sizing"].pop("integrators")), "sizing.integrators"),
    (garbled(lambda r: r["sizing"]["integrators"][0]["capacitors"][1]["value_f"].update(typ=-1e-12)), "value_f.typ"),
    (garbled(lambda r: r["sizing"]["integrators"][0]["capacitors"][1]["value_f"].update(typ="1p")), "value_f.typ"),
    (garbled(lambda r: r["sizing"]["integrators"][1]["capacitors"].pop(1)), "1 sized branch capacitors for 2|branch"),
    (garbled(lambda r: r["integrators"]["integrators"][0].update(transfer_phase="phi3")), "transfer phase"),
    (garbled(lambda r: r["integrators"]["integrators"][1]["branches"][0].update(sample_phase="phi3")), "sample phase"),
])
def test_garbled_record_fails(record, message):
    with pytest.raises(ota_loads.LoadError, match=message):
        synthetic_loads(record)


def test_missing_array_or_net_fails():
    with pytest.raises(ota_loads.LoadError, match="no extracted netlist of caps2"):
        synthetic_loads(wiring={"caps1": SYNTHETIC_WIRING["caps1"]})
    wiring = dict(SYNTHETIC_WIRING, caps2={key: value for key, value in SYNTHETIC_WIRING["caps2"].items() if key != "sh"})
    with pytest.raises(ota_loads.LoadError, match="no wiring on shp, shn"):
        synthetic_loads(wiring=wiring)


@pytest.mark.parametrize("corner", ["nokit", "tt"])
def test_unknown_capacitor_corner_fails(corner):
    with pytest.raises(ota_loads.LoadError, match="capacitor corner"):
        synthetic_loads(corner=corner)


def test_real_loads_fail_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(ota_loads.LoadError, match="no such record"):
        ota_loads.real_loads(tmp_path / "design.json", tmp_path, "typ")
    write(tmp_path / "design.json", "{ not json")
    with pytest.raises(ota_loads.LoadError, match="not a JSON record"):
        ota_loads.real_loads(tmp_path / "design.json", tmp_path, "typ")
    write(tmp_path / "design.json", json.dumps(synthetic_record()))
    with pytest.raises(ota_loads.LoadError, match="caps1.spice: no such netlist; run make, then signoff extract"):
        ota_loads.real_loads(tmp_path / "design.json", tmp_path, "typ")


def test_bench_fails_without_the_loads(tmp_path, monkeypatch):
    monkeypatch.setattr(ota, "RECORD", tmp_path / "design.json")
    with pytest.raises(BenchError, match="integrator loads: .*no such record"):
        ota.bench_loads(fake_setting(tmp_path))


@pytest.mark.extracted
@pytest.mark.parametrize("corner", ota_loads.CAP_CORNERS)
def test_lpf5_loads(corner):
    loads = ota_loads.real_loads(ota.RECORD, ota.EXTRACTED, corner)
    assert len(loads) == 10
    light, heavy = ota_loads.lightest(loads), ota_loads.heaviest(loads)
    # integrator 3's trim bank loads its virtual ground, so integrator 1 on phi1 is the lightest now;
    # integrator 5 carries the 2 pF load and three branches on phi2
    assert (light.integrator, light.phase) == (1, "phi1")
    assert (heavy.integrator, heavy.phase) == (5, "phi2")
    assert 1.2e-12 < light.value < 1.5e-12
    assert heavy.output == 2e-12
    assert 6e-12 < heavy.value < 8e-12


# The first cut's loop, single NMOS switches to the outputs, must fail the swing rows
@pytest.mark.extracted
def test_nmos_switches_fail_the_swing(tmp_path):
    setting = ota.standalone_setting(tmp_path, "tt")
    lines = setting.netlist.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(("XMMPS3", "XMMPS7"))]
    assert len(kept) == len(lines) - 2
    setting.netlist.write_text("\n".join(kept) + "\n")
    ota.write_spiceinit(tmp_path)
    _, heavy = ota.bench_loads(setting)
    swing = ota.run_loop_swing(setting, heavy.value, 0.788)
    assert swing["swing_low_v"] > LIMITS["ota_swing_low"]["max"]
    assert swing["swing_high_v"] < LIMITS["ota_swing_high"]["min"]


# Design current of the idd comparison, from the record
def test_design_current_is_read_from_the_record(tmp_path):
    from goplas.benches.ota import design_current
    good = tmp_path / "good.json"
    good.write_text('{"ota": {"supply_a": 1.8e-05}}')
    assert design_current(good) == 1.8e-05
    for name, text in (("garbled", "{"), ("nokey", '{"ota": {}}'), ("zero", '{"ota": {"supply_a": 0}}'),
                       ("text", '{"ota": {"supply_a": "18u"}}')):
        path = tmp_path / f"{name}.json"
        path.write_text(text)
        with pytest.raises(BenchError):
            design_current(path)
    with pytest.raises(BenchError):
        design_current(tmp_path / "missing.json")
