import re
from pathlib import Path

import pytest

from goplas.tables import integrator_error_rows, integrator_error_table, integrator_errors

FIXTURES = Path(__file__).parent / "fixtures"
ROW = re.compile(r"(\d\.\d\d)\s+(\d+\.\d\d)%\s+(\d+)°")


def table_rows(text):
    """(f/fc, gain error, phase error) strings of each row; any other line fails."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.fullmatch(line.strip())
        if not match:
            raise ValueError(f"not a table row: {line!r}")
        rows.append(match.groups())
    if not rows:
        raise ValueError("no table rows")
    return rows


def test_printed_table():
    printed = table_rows((FIXTURES / "table_8_5_1.txt").read_text())
    generated = table_rows("\n".join(integrator_error_table().splitlines()[2:]))
    assert generated == printed
    assert len(printed) == 11


def test_rows_at_printed_precision():
    printed = table_rows((FIXTURES / "table_8_5_1.txt").read_text())
    for (ratio, gain, phase), (want_ratio, want_gain, want_phase) in zip(integrator_error_rows(), printed):
        assert f"{ratio:.2f}" == want_ratio
        assert f"{gain:.2f}" == want_gain
        assert f"{phase:.0f}" == want_phase


def test_hand_calculation_at_quarter_clock():
    # f/fc = 0.25: wT/2 = pi/4 = 0.785398, sin = 0.707107, ratio 1.110721, so 11.07% and 45 deg
    gain, phase = integrator_errors(0.25)
    assert gain == pytest.approx(11.0721, abs=1e-4)
    assert phase == pytest.approx(45.0)


def test_outside_the_table_fails():
    with pytest.raises(ValueError, match="f/fc"):
        integrator_errors(0.5001)
    with pytest.raises(ValueError, match="f/fc"):
        integrator_errors(-0.01)


def test_garbled_row_fails():
    with pytest.raises(ValueError, match="not a table row"):
        table_rows("0.05 0.41 9")
    with pytest.raises(ValueError, match="no table rows"):
        table_rows("# header only\n")
