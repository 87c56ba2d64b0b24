import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.fit import fit_line, gain_error_pct  # noqa: E402


def test_exact_line():
    x = np.arange(-200.0, 201.0, 25.0)
    line = fit_line(x, 0.9 - 2.0e-3 * x)
    assert line.slope == pytest.approx(-2.0e-3, rel=1e-12)
    assert line.intercept == pytest.approx(0.9, rel=1e-12)
    assert line.inl == pytest.approx(0.0, abs=1e-12)


def test_one_bent_point_gives_its_share_of_the_residual():
    x = np.arange(-200.0, 201.0, 25.0)
    y = 0.903 - 2.02e-3 * x
    y[4] += 1.2e-3

    line = fit_line(x, y)

    # The fit absorbs the bent point's leverage, 1/17 + 100^2/255000.
    leverage = 1 / 17 + 100.0**2 / 255000.0
    assert line.inl == pytest.approx(1.2e-3 * (1 - leverage), rel=1e-9)
    assert line.inl_index == 4
    assert line.residuals[4] > 0
    assert line.slope == pytest.approx(-2.02e-3 - 1.2e-3 * 100 / 255000, rel=1e-9)
    assert line.intercept == pytest.approx(0.903 + 1.2e-3 / 17, rel=1e-9)


def test_gain_error_is_a_magnitude_in_percent():
    assert gain_error_pct(-2.02e-3, -2.0e-3) == pytest.approx(1.0)
    assert gain_error_pct(-1.98e-3, -2.0e-3) == pytest.approx(1.0)
    assert gain_error_pct(2.0e-3, -2.0e-3) == pytest.approx(200.0)


def test_line_at():
    line = fit_line([0, 1, 2], [1, 3, 5])
    assert line.at([3, -1]) == pytest.approx([7, -1])


@pytest.mark.parametrize("x, y", [
    ([0, 1], [0, 1]),
    ([1, 1, 1], [0, 1, 2]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, float("nan"), 2]),
])
def test_unfit_inputs_fail(x, y):
    with pytest.raises(ValueError):
        fit_line(x, y)


def test_zero_ideal_slope_fails():
    with pytest.raises(ValueError):
        gain_error_pct(1.0, 0.0)
