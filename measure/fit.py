"""Straight-line fit of a transfer curve and its gain error and INL."""

from dataclasses import dataclass

import numpy as np


@dataclass
class LineFit:
    slope: float
    intercept: float
    residuals: np.ndarray

    def at(self, x):
        return self.slope * np.asarray(x, dtype=float) + self.intercept

    @property
    def inl(self):
        return float(np.max(np.abs(self.residuals)))

    @property
    def inl_index(self):
        return int(np.argmax(np.abs(self.residuals)))


def fit_line(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError(f"x and y must be equal-length vectors, got {x.shape} and {y.shape}")
    if len(x) < 3:
        raise ValueError(f"a line fit needs at least 3 points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("points must be finite")
    if np.ptp(x) == 0:
        raise ValueError("all points share one x, so the slope is undefined")

    design = np.column_stack([x, np.ones_like(x)])
    (slope, intercept), *_ = np.linalg.lstsq(design, y, rcond=None)
    residuals = y - (slope * x + intercept)
    return LineFit(float(slope), float(intercept), residuals)


def gain_error_pct(slope, ideal_slope):
    if ideal_slope == 0:
        raise ValueError("ideal slope is zero")
    return abs(slope / ideal_slope - 1.0) * 100.0
