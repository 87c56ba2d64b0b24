"""Calibration time, offsets, full-scale error, timing and current of the whole-channel run."""

import math
import sys

from .report import run
from .spicelog import LogError
from .worst import largest, largest_magnitude, smallest

FEMTO = 1e-15
MILLI = 1e3
MICRO = 1e6

ZERO_INPUT_FF = 1e-6  # dC below this counts as the zero-input conversion
CLOCK_ROUNDING = 1e-6  # periods; keeps an exact multiple from rounding up a whole clock
RESET_CODE = 64
CHANGING_TRIM_LINES = 7  # bits 5 to 0 are each tried, and CALM falls at DONE


def calibration_clocks(period, release, done):
    if period <= 0:
        raise LogError(f"clk_period_s is {period:g}, not a positive period")
    if done <= release:
        raise LogError(f"done_rise_s ({done:g}) is not after rst_release_s ({release:g})")
    return math.ceil((done - release) / period - CLOCK_ROUNDING)


def conversions(log):
    fields = ["conv_dc_ff_", "conv_vh_", "e1_ns_", "e2_ns_", "slack_ns_", "blank_margin_ns_"]
    series = {field: log.series(field) for field in fields}
    count = len(series["conv_dc_ff_"])
    if count == 0:
        raise LogError(f"{log.source}: no conversions (conv_dc_ff_1 ...) were printed")
    for field, values in series.items():
        if len(values) != count:
            raise LogError(f"{log.source}: {count} conversions but {len(values)} values of '{field}K'")
    return series


def first_after_done(log, done, first):
    """Held output of the first conversion whose PH2 starts after DONE, before the fixed ones."""
    starts = log.series("after_done_ph2_s_")
    held = log.series("after_done_vh_")
    if not starts or len(starts) != len(held):
        raise LogError(f"{log.source}: {len(held)} conversions after DONE but {len(starts)} PH2 starts")
    later = [k for k in starts if done < starts[k] < first]
    if not later:
        raise LogError(f"{log.source}: no conversion starts between DONE ({done:g}) and the fixed "
                       f"conversions ({first:g})")
    return held[min(later, key=lambda k: starts[k])]


def trim_margin(log):
    margin, changed = log.many("trim_margin_ns", "trim_lines_changed")
    if changed < CHANGING_TRIM_LINES:
        raise LogError(f"{log.source}: only {changed:g} trim lines changed during the search, "
                       f"at least {CHANGING_TRIM_LINES} must")
    return margin


def measure(log):
    period, release, done = log.many("clk_period_s", "rst_release_s", "done_rise_s")
    first = log.get("first_conversion_s")
    if done >= first:
        raise LogError(f"done_rise_s ({done:g}) is not before first_conversion_s ({first:g}), "
                       "so the conversions did not run at the calibrated code")
    vcm, cf, vexc, vh_before, idd = log.many("vcm_v", "cf_f", "vexc_v", "vh_before", "idd_avg_a")
    before_code = log.get("before_code")
    if before_code != RESET_CODE:
        raise LogError(f"{log.source}: the offset before calibration was read at code {before_code:g}, "
                       f"not the reset code {RESET_CODE}")
    if cf <= 0:
        raise LogError(f"cf_f is {cf:g}, not a positive capacitance")

    series = conversions(log)
    dc_ff = series["conv_dc_ff_"]
    vh = series["conv_vh_"]

    # Offset at zero input
    zero = {k: vh[k] - vcm for k in dc_ff if abs(dc_ff[k]) < ZERO_INPUT_FF}
    if not zero:
        raise LogError(f"{log.source}: no conversion at dC = 0, so the calibrated offset is unknown")
    offset_after, _ = largest_magnitude(zero)
    offset_before = vh_before - vcm
    first_normal = first_after_done(log, done, first)
    repeat = zero[min(zero)]

    # Error against the capacitor ratio
    errors = {k: vh[k] - (vcm - 2.0 * dc_ff[k] * FEMTO * vexc / cf) for k in dc_ff}
    fs_error, _ = largest_magnitude(errors)

    e1, _ = largest(series["e1_ns_"])
    e2, _ = largest(series["e2_ns_"])
    slack, _ = smallest(series["slack_ns_"])
    blank_margin, _ = smallest(series["blank_margin_ns_"])

    return {
        "cal_clocks": calibration_clocks(period, release, done),
        "offset_before_mv": abs(offset_before) * MILLI,
        "offset_after_mv": abs(offset_after) * MILLI,
        "offset_before_signed_mv": offset_before * MILLI,
        "offset_after_signed_mv": offset_after * MILLI,
        "fs_error_mv": abs(fs_error) * MILLI,
        "idd_ua": abs(idd) * MICRO,
        "e1_ns": e1,
        "e2_ns": e2,
        "ph2_slack_ns": slack,
        "blank_margin_ns": blank_margin,
        "trim_margin_ns": trim_margin(log),
        "first_normal_diff_mv": abs(first_normal - vcm - repeat) * MILLI,
    }


def main(argv=None):
    return run("measure.channel", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
