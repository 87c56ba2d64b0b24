"""Gain error, INL and offset of the channel's capacitance sweep."""

import sys

import numpy as np

from .fit import fit_line, gain_error_pct
from .report import run
from .spicelog import LogError
from .worst import largest_magnitude

FEMTO = 1e-15
MILLI = 1e3


def ideal_slope_v_per_ff(vexc, cf):
    if cf <= 0:
        raise LogError(f"cf_f is {cf:g}, not a positive capacitance")
    return -2.0 * vexc / cf * FEMTO


def paired_points(log, x_prefix, y_prefix):
    x = log.series(x_prefix)
    y = log.series(y_prefix)
    if set(x) != set(y):
        raise LogError(f"{log.source}: '{x_prefix}' has points {sorted(x)} but '{y_prefix}' has {sorted(y)}")
    return np.array(list(x.values())), np.array(list(y.values()))


def measure(log):
    cf, vexc, vcm = log.many("cf_f", "vexc_v", "vcm_v")
    ideal = ideal_slope_v_per_ff(vexc, cf)

    dc_ff, vh = paired_points(log, "dc_ff_", "vh_")
    if len(dc_ff) < 3:
        raise LogError(f"{log.source}: the sweep has {len(dc_ff)} points, at least 3 are needed")
    line = fit_line(dc_ff, vh)

    figures = {
        "gain_error_pct": gain_error_pct(line.slope, ideal),
        "inl_mv": line.inl * MILLI,
        "gain_mv_per_ff": line.slope * MILLI,
        "offset_mv": (line.intercept - vcm) * MILLI,
    }

    # Alternating full-scale conversions
    alt_dc_ff, alt_vh = paired_points(log, "alt_dc_ff_", "alt_vh_")
    if len(alt_dc_ff):
        worst, _ = largest_magnitude(list(alt_vh - line.at(alt_dc_ff)))
        figures["alt_error_mv"] = abs(worst) * MILLI

    return figures


def main(argv=None):
    return run("measure.sweep", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
