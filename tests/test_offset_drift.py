import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from tools import offset_drift  # noqa: E402


def test_known_drift():
    result = offset_drift.drift({-20.0: -1.0, 27.0: 0.2, 85.0: 1.1})
    assert result["slope_uv_per_k"] == pytest.approx(20.0)
    assert result["change_mv"] == pytest.approx(2.1)
    assert result["worst_offset_mv"] == pytest.approx(1.1)
    assert result["worst_offset_temp"] == 85.0


def test_drift_sign_follows_the_hot_end():
    result = offset_drift.drift({-20.0: 1.1, 27.0: 0.2, 85.0: -1.0})
    assert result["slope_uv_per_k"] == pytest.approx(-20.0)
    assert result["change_mv"] == pytest.approx(-2.1)


@pytest.mark.parametrize("held", [
    {-20.0: -0.3, 27.0: 0.0, 85.0: 0.5},
    {85.0: 0.5, 27.0: 0.0, -20.0: -0.3},
])
def test_worst_offset_in_either_order(held):
    result = offset_drift.drift(held)
    assert result["worst_offset_mv"] == pytest.approx(0.5)
    assert result["worst_offset_temp"] == 85.0


@pytest.mark.parametrize("held", [
    {-20.0: 0.3, 27.0: 0.1, 85.0: -0.5},
    {85.0: -0.5, 27.0: 0.1, -20.0: 0.3},
])
def test_worst_negative_offset_in_either_order(held):
    result = offset_drift.drift(held)
    assert result["worst_offset_mv"] == pytest.approx(-0.5)
    assert result["worst_offset_temp"] == 85.0


def test_missing_end_fails():
    with pytest.raises(ValueError, match="85"):
        offset_drift.drift({-20.0: 0.1, 27.0: 0.0})


def test_held_offsets_read_at_the_code():
    text = (CASES / "fixed_code_temps.txt").read_text()
    held = offset_drift.held_by_temperature(text, 52)
    assert held == {-20.0: -1.26, 27.0: -1.2, 85.0: -1.095}
    result = offset_drift.drift(held)
    assert result["slope_uv_per_k"] == pytest.approx(0.165 / 105 * 1e3)
    assert result["worst_offset_mv"] == pytest.approx(-1.26)


def test_missing_temperature_fails():
    lines = (CASES / "fixed_code_temps.txt").read_text().splitlines()
    text = "\n".join(line for line in lines if "temp=-20.0" not in line)
    with pytest.raises(ValueError, match="-20 C"):
        offset_drift.held_by_temperature(text, 52)


def test_garbled_value_fails():
    text = (CASES / "fixed_code_temps.txt").read_text().replace("held_offset_mv=-1.0950", "held_offset_mv=nan")
    with pytest.raises(ValueError, match="85 C"):
        offset_drift.held_by_temperature(text, 52)


def test_other_code_is_not_read():
    with pytest.raises(ValueError):
        offset_drift.held_by_temperature((CASES / "fixed_code_temps.txt").read_text(), 53)


def test_reproduction_limit():
    assert offset_drift.reproduction(-1.25, -1.20) == (pytest.approx(0.05), True)
    assert offset_drift.reproduction(-1.20, -1.50) == (pytest.approx(-0.30), False)
