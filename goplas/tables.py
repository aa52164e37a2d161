"""Table 8.5-1 of the filter reference text, recomputed from Eqs. 8.5-50 and 8.5-51."""

import math

TITLE = ("Table 8.5-1  Magnitude and phase (delay) errors in switched capacitor integrators "
         "versus normalized frequency (Eqs. 8.5-50 and 8.5-51)")
HEADER = ("f/fc", "gain error", "phase error")
ROWS = 11


def integrator_errors(ratio):
    """Gain constant error in percent and phase error in degrees at f/fc = ratio."""
    if not 0 <= ratio <= 0.5:
        raise ValueError(f"f/fc: the table runs from 0 to 0.5, got {ratio!r}")
    half_angle = math.pi * ratio
    magnitude = half_angle / math.sin(half_angle) if half_angle else 1.0
    return 100 * (magnitude - 1), math.degrees(half_angle)


def integrator_error_rows():
    """(f/fc, gain error %, phase error deg) at the printed steps of 0.05"""
    rows = []
    for step in range(ROWS):
        ratio = step / 20
        rows.append((ratio, *integrator_errors(ratio)))
    return rows


def integrator_error_table():
    lines = [TITLE, f"{HEADER[0]:<6}{HEADER[1]:>12}{HEADER[2]:>13}"]
    for ratio, gain, phase in integrator_error_rows():
        lines.append(f"{ratio:<6.2f}{gain:>11.2f}%{phase:>12.0f}°")
    return "\n".join(lines) + "\n"
