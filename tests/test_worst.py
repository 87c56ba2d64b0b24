import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.worst import largest, largest_magnitude, smallest  # noqa: E402


@pytest.mark.parametrize("values, expected", [
    ({"tt": 0.4, "slow": -1.7, "fast": 1.2}, (-1.7, "slow")),
    ({"fast": 1.2, "slow": -1.7, "tt": 0.4}, (-1.7, "slow")),
    ({"tt": -0.4, "slow": 1.7, "fast": -1.2}, (1.7, "slow")),
    ([0.3, -0.9], (-0.9, 1)),
    ([-0.9, 0.3], (-0.9, 0)),
])
def test_largest_magnitude_keeps_sign_and_key(values, expected):
    assert largest_magnitude(values) == expected


@pytest.mark.parametrize("values, expected", [
    ([140.5, 210.0], (140.5, 0)),
    ([210.0, 140.5], (140.5, 1)),
    ([-3.0, 2.0], (-3.0, 0)),
    ([2.0, -3.0], (-3.0, 1)),
])
def test_smallest_in_both_orders(values, expected):
    assert smallest(values) == expected


@pytest.mark.parametrize("values, expected", [
    ([150.2, 171.5], (171.5, 1)),
    ([171.5, 150.2], (171.5, 0)),
    ([-5.0, -2.0], (-2.0, 1)),
    ([-2.0, -5.0], (-2.0, 0)),
])
def test_largest_in_both_orders(values, expected):
    assert largest(values) == expected


def test_tie_keeps_the_first_key():
    assert largest_magnitude({"a": -1.0, "b": 1.0}) == (-1.0, "a")
    assert largest_magnitude({"b": 1.0, "a": -1.0}) == (1.0, "b")


def test_numpy_values_are_accepted():
    assert largest_magnitude(np.array([0.1, -0.3])) == (-0.3, 1)


@pytest.mark.parametrize("values", [[], {}, [1.0, float("nan")], [1.0, "2"], [True, 0.5]])
def test_bad_inputs_fail(values):
    for pick in (largest_magnitude, largest, smallest):
        with pytest.raises(ValueError):
            pick(values)
