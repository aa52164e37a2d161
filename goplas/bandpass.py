"""Low-pass to band-pass transform of Eq. 8.4-12 on a transfer function."""

import math

import numpy as np
from numpy.polynomial import polynomial


def coefficients(values, name):
    array = np.atleast_1d(np.asarray(values, dtype=float))
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: expected a non-empty list of finite coefficients, got {values!r}")
    array = np.trim_zeros(array, "f")
    if array.size == 0:
        raise ValueError(f"{name}: all coefficients are zero")
    return array


def lowpass_to_bandpass(num, den, centre, bandwidth):
    """Band-pass (num, den) from a low-pass with its passband edge at 1 rad/s.

    Coefficients run from the highest power down, as in scipy.signal. The low-pass is first
    denormalised to the bandwidth (Eq. 8.4-8 with Omega_n = bandwidth), then s = p + centre^2/p
    (Eq. 8.4-12) gives a band-pass of twice the order, with its passband from omega_T1 to omega_T2,
    sqrt(omega_T1 omega_T2) = centre and omega_T2 - omega_T1 = bandwidth, all in rad/s.
    """
    num = coefficients(num, "num")
    den = coefficients(den, "den")
    for value, name in ((centre, "centre"), (bandwidth, "bandwidth")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name}: expected a positive frequency in rad/s, got {value!r}")
    if num.size > den.size:
        raise ValueError(f"num: degree {num.size - 1} is above the denominator's {den.size - 1}, "
                         f"not a low-pass")

    # s -> (p^2 + centre^2) / (bandwidth p), cleared with (bandwidth p)^n
    order = den.size - 1
    resonator = [centre**2, 0.0, 1.0]
    scaled_p = [0.0, bandwidth]

    def substitute(values):
        total = np.zeros(2 * order + 1)
        for power, value in enumerate(values[::-1]):
            term = polynomial.polymul(polynomial.polypow(resonator, power),
                                      polynomial.polypow(scaled_p, order - power))
            total[:term.size] += value * term
        return total[::-1]

    band_num = np.trim_zeros(substitute(num), "f")
    band_den = substitute(den)
    lead = band_den[0]
    return band_num / lead, band_den / lead
