import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))

from measure import channel  # noqa: E402
from measure.spicelog import LogError, SpiceLog  # noqa: E402


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.channel", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def good_text():
    return (CASES / "channel_good.log").read_text()


def set_value(text, name, value):
    changed = re.sub(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.MULTILINE)
    assert changed != text
    return changed


def swap_conversions(text, first, second):
    swap = {str(first): str(second), str(second): str(first)}
    return re.sub(r"^(\w+_)([0-9]+)(\s)", lambda m: m.group(1) + swap.get(m.group(2), m.group(2)) + m.group(3),
                  text, flags=re.MULTILINE)


# Known answer: VCM 0.9 V, Cf 1 pF, Vexc 1 V; done 31.4 clocks after release;
# conversions at -200, 0 and +200 fF are 1.2, 0.8 and -3.1 mV off the ideal; the first
# conversion after DONE (the third of those printed) is 0.7 mV above the later one at 0 fF.
EXPECTED = {
    "cal_clocks": 32,
    "offset_before_mv": 43.7,
    "offset_after_mv": 0.8,
    "offset_before_signed_mv": -43.7,
    "offset_after_signed_mv": 0.8,
    "fs_error_mv": 3.1,
    "idd_ua": 321.5,
    "e1_ns": 171.5,
    "e2_ns": 120.0,
    "ph2_slack_ns": 140.5,
    "blank_margin_ns": 21.5,
    "trim_margin_ns": 430.5,
    "first_normal_diff_mv": 0.7,
}


@pytest.mark.parametrize("order", ["as written", "1 and 3 swapped", "1 and 2 swapped"])
def test_known_channel(order):
    text = good_text()
    if order == "1 and 3 swapped":
        text = swap_conversions(text, 1, 3)
    elif order == "1 and 2 swapped":
        text = swap_conversions(text, 1, 2)

    result = channel.measure(SpiceLog(text))

    assert set(result) == set(EXPECTED)
    assert result["cal_clocks"] == 32 and isinstance(result["cal_clocks"], int)
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, abs=1e-3), name


def test_swap_helper_moves_whole_conversions():
    text = swap_conversions(good_text(), 1, 3)
    log = SpiceLog(text)
    assert log.get("conv_dc_ff_1") == 200 and log.get("conv_vh_1") == pytest.approx(0.4969)
    assert log.get("clk_period_s") == pytest.approx(1e-6)


@pytest.mark.parametrize("span, clocks", [(31.4, 32), (30.0, 30), (30.0000001, 30), (30.01, 31), (0.2, 1)])
def test_calibration_clocks_round_up(span, clocks):
    assert channel.calibration_clocks(1e-6, 2e-6, 2e-6 + span * 1e-6) == clocks


def test_done_before_release_fails():
    with pytest.raises(LogError, match="not after"):
        channel.calibration_clocks(1e-6, 30e-6, 2e-6)


@pytest.mark.parametrize("done", ["3.405000e-05", "3.600000e-05"])
def test_calibration_after_first_conversion_fails(done):
    text = set_value(good_text(), "done_rise_s", done)
    with pytest.raises(LogError, match="first_conversion_s"):
        channel.measure(SpiceLog(text))


def test_no_zero_input_conversion_fails():
    text = set_value(good_text(), "conv_dc_ff_2", 50.0)
    with pytest.raises(LogError, match="dC = 0"):
        channel.measure(SpiceLog(text))


def test_incomplete_conversion_fails():
    text = good_text().replace("slack_ns_3 ", "slack_ns_x ")
    with pytest.raises(LogError, match="slack_ns_"):
        channel.measure(SpiceLog(text))


def test_single_conversion_is_enough():
    kept = [line for line in good_text().splitlines() if not re.match(r"\w+_[23]\s", line)]
    text = set_value("\n".join(kept), "conv_dc_ff_1", 0.0)
    text = set_value(text, "conv_vh_1", 0.8985)
    text = set_value(text, "after_done_ph2_s_1", "3.350000e-05")
    result = channel.measure(SpiceLog(text))
    assert result["offset_after_signed_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert result["fs_error_mv"] == pytest.approx(1.5, abs=1e-3)


def test_offset_before_at_another_code_fails():
    text = set_value(good_text(), "before_code", "6.500000e+01")
    with pytest.raises(LogError, match="reset code"):
        channel.measure(SpiceLog(text))


def test_too_few_trim_lines_fail():
    text = set_value(good_text(), "trim_lines_changed", "6.000000e+00")
    with pytest.raises(LogError, match="trim lines"):
        channel.measure(SpiceLog(text))


def test_missing_trim_margin_fails():
    text = good_text().replace("trim_margin_ns ", "trim_margin_x ")
    with pytest.raises(LogError, match="trim_margin_ns"):
        channel.measure(SpiceLog(text))


@pytest.mark.parametrize("start", ["3.300000e-05", "3.405000e-05"])
def test_no_conversion_after_done_fails(start):
    text = set_value(good_text(), "after_done_ph2_s_3", start)
    with pytest.raises(LogError, match="between DONE"):
        channel.measure(SpiceLog(text))


def test_first_conversion_after_done_is_the_earliest():
    text = set_value(good_text(), "after_done_ph2_s_2", "3.360000e-05")
    text = set_value(text, "after_done_vh_2", "9.000000e-01")
    assert channel.measure(SpiceLog(text))["first_normal_diff_mv"] == pytest.approx(0.7, abs=1e-6)
    text = set_value(good_text(), "after_done_ph2_s_1", "3.360000e-05")
    text = set_value(text, "after_done_ph2_s_3", "3.150000e-05")
    assert channel.measure(SpiceLog(text))["first_normal_diff_mv"] == pytest.approx(49.2, abs=1e-6)


# COMMAND LINE
def test_cli_prints_figures():
    result = run_cli(CASES / "channel_good.log")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == list(EXPECTED)
    assert printed["cal_clocks"] == "32"
    assert float(printed["idd_ua"]) == pytest.approx(321.5)


@pytest.mark.parametrize("name", ["channel_truncated.log", "sweep_good.log", "no_such.log"])
def test_cli_fails_on_bad_input(name):
    result = run_cli(CASES / name)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr
