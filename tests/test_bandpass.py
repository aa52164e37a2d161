import math

import numpy as np
import pytest
from scipy import signal

from goplas.bandpass import lowpass_to_bandpass

CENTRE = 2 * math.pi * 1000
BANDWIDTH = 2 * math.pi * 200

LOWPASSES = {
    "butterworth5": signal.butter(5, 1, analog=True),
    "chebyshev3": signal.cheby1(3, 0.5, 1, analog=True),
    "elliptic4": signal.ellip(4, 1, 40, 1, analog=True),
    "first_order": ([2.0], [1.0, 1.0]),
}


@pytest.mark.parametrize("name", LOWPASSES)
def test_against_scipy(name):
    num, den = LOWPASSES[name]
    band_num, band_den = lowpass_to_bandpass(num, den, CENTRE, BANDWIDTH)
    want_num, want_den = signal.lp2bp(num, den, CENTRE, BANDWIDTH)
    assert band_den == pytest.approx(want_den / want_den[0], rel=1e-9)
    assert band_num == pytest.approx(want_num / want_den[0], rel=1e-9, abs=1e-12 * abs(want_num).max())
    assert len(band_den) == 2 * (len(den) - 1) + 1

    frequencies = np.geomspace(CENTRE / 20, CENTRE * 20, 200)
    _, got = signal.freqs(band_num, band_den, frequencies)
    _, want = signal.freqs(want_num, want_den, frequencies)
    assert got == pytest.approx(want, rel=1e-8)


def test_eq_8_4_15():
    # H0 (w1/Q) / (s + w1/Q) with w1/Q = bandwidth gives H0 (w1/Q) p / (p^2 + (w1/Q) p + wr^2)
    gain = 3.0
    band_num, band_den = lowpass_to_bandpass([gain], [1.0, 1.0], CENTRE, BANDWIDTH)
    assert band_num == pytest.approx([gain * BANDWIDTH, 0.0])
    assert band_den == pytest.approx([1.0, BANDWIDTH, CENTRE**2])


def test_band_edges():
    # 3 dB low-pass edge lands on w_T1 and w_T2, with sqrt(w_T1 w_T2) = centre and w_T2 - w_T1 = bandwidth
    band_num, band_den = lowpass_to_bandpass(*LOWPASSES["butterworth5"], CENTRE, BANDWIDTH)
    upper = BANDWIDTH / 2 + math.sqrt(BANDWIDTH**2 / 4 + CENTRE**2)
    lower = upper - BANDWIDTH
    _, response = signal.freqs(band_num, band_den, [lower, CENTRE, upper])
    assert np.abs(response) == pytest.approx([1 / math.sqrt(2), 1.0, 1 / math.sqrt(2)], rel=1e-9)


@pytest.mark.parametrize("centre, bandwidth, match", [
    (0.0, BANDWIDTH, "centre"),
    (-CENTRE, BANDWIDTH, "centre"),
    (CENTRE, 0.0, "bandwidth"),
    (CENTRE, float("nan"), "bandwidth"),
])
def test_bad_frequencies(centre, bandwidth, match):
    with pytest.raises(ValueError, match=match):
        lowpass_to_bandpass([1.0], [1.0, 1.0], centre, bandwidth)


def test_bad_polynomials():
    with pytest.raises(ValueError, match="not a low-pass"):
        lowpass_to_bandpass([1.0, 0.0, 0.0], [1.0, 1.0], CENTRE, BANDWIDTH)
    with pytest.raises(ValueError, match="den"):
        lowpass_to_bandpass([1.0], [], CENTRE, BANDWIDTH)
    with pytest.raises(ValueError, match="num"):
        lowpass_to_bandpass([float("nan")], [1.0, 1.0], CENTRE, BANDWIDTH)
    with pytest.raises(ValueError, match="all coefficients are zero"):
        lowpass_to_bandpass([1.0], [0.0, 0.0], CENTRE, BANDWIDTH)
