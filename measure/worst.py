"""Worst-case picking over named or indexed results."""

import math
from collections.abc import Mapping
from numbers import Real


def _items(values):
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("nothing to pick from")
    for key, value in items:
        if not isinstance(value, Real) or isinstance(value, bool):
            raise ValueError(f"{key}: {value!r} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{key}: {value!r} is not finite")
    return items


# The first key wins a tie, so a pick never depends on the order of a sort.
def _pick(values, rank):
    items = _items(values)
    best_key, best_value = items[0]
    for key, value in items[1:]:
        if rank(value) > rank(best_value):
            best_key, best_value = key, value
    return float(best_value), best_key


def largest_magnitude(values):
    """Signed value of largest magnitude, and its key."""
    return _pick(values, abs)


def largest(values):
    return _pick(values, lambda value: value)


def smallest(values):
    return _pick(values, lambda value: -value)
