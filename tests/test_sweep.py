import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))

from measure import sweep  # noqa: E402
from measure.spicelog import LogError, SpiceLog  # noqa: E402


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "measure.sweep", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# Known answer: slope -2.02 mV/fF (1 % above the capacitor ratio), intercept VCM + 3 mV,
# point 05 (dC = -100 fF) bent up by 1.2 mV. The fit absorbs part of the bend.
LEVERAGE = 1 / 17 + 100.0**2 / 255000.0
SLOPE_MV_PER_FF = -2.02 - 1.2 * 100 / 255000
EXPECTED = {
    "gain_error_pct": (-SLOPE_MV_PER_FF / 2.0 - 1) * 100,
    "inl_mv": 1.2 * (1 - LEVERAGE),
    "gain_mv_per_ff": SLOPE_MV_PER_FF,
    "offset_mv": 3.0 + 1.2 / 17,
}


def test_known_sweep():
    result = sweep.measure(SpiceLog.read(CASES / "sweep_good.log"))
    assert set(result) == set(EXPECTED)
    assert result["gain_error_pct"] == pytest.approx(EXPECTED["gain_error_pct"], abs=2e-3)
    assert result["inl_mv"] == pytest.approx(EXPECTED["inl_mv"], abs=2e-3)
    assert result["gain_mv_per_ff"] == pytest.approx(EXPECTED["gain_mv_per_ff"], abs=1e-5)
    assert result["offset_mv"] == pytest.approx(EXPECTED["offset_mv"], abs=2e-3)


def test_alternating_points():
    result = sweep.measure(SpiceLog.read(CASES / "sweep_alt.log"))

    # Point 3 sits 2.5 mV above the true line at -200 fF, where the fit is 0.165 mV high.
    fit_at_minus_200 = 1.2 / 17 + 1.2 * 100 / 255000 * 200
    assert result["alt_error_mv"] == pytest.approx(2.5 - fit_at_minus_200, abs=2e-3)
    assert result["inl_mv"] == pytest.approx(EXPECTED["inl_mv"], abs=2e-3)


def test_ideal_slope_follows_vexc_and_cf():
    assert sweep.ideal_slope_v_per_ff(1.0, 1e-12) == pytest.approx(-2.0e-3)
    assert sweep.ideal_slope_v_per_ff(0.5, 2e-12) == pytest.approx(-0.5e-3)
    with pytest.raises(LogError):
        sweep.ideal_slope_v_per_ff(1.0, 0.0)


def test_fewer_than_three_points_fails():
    text = "cf_f = 1e-12\nvexc_v = 1\nvcm_v = 0.9\ndc_ff_01 = -200\nvh_01 = 1.3\ndc_ff_02 = 200\nvh_02 = 0.5\nbench_complete = 1\n"
    with pytest.raises(LogError, match="at least 3"):
        sweep.measure(SpiceLog(text))


def test_unpaired_point_fails():
    text = (CASES / "sweep_good.log").read_text().replace("vh_09 ", "vx_09 ")
    with pytest.raises(LogError):
        sweep.measure(SpiceLog(text))


def test_missing_cf_fails():
    text = (CASES / "sweep_good.log").read_text().replace("cf_f ", "cx_f ")
    with pytest.raises(LogError, match="cf_f"):
        sweep.measure(SpiceLog(text))


# COMMAND LINE
def test_cli_prints_figures():
    result = run_cli(CASES / "sweep_alt.log")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["gain_error_pct", "inl_mv", "gain_mv_per_ff", "offset_mv", "alt_error_mv"]
    assert printed["gain_mv_per_ff"] == pytest.approx(EXPECTED["gain_mv_per_ff"], abs=1e-4)


def test_cli_reads_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "sweep_good.log").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_cli(env=env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["offset_mv"] == pytest.approx(EXPECTED["offset_mv"], abs=2e-3)


@pytest.mark.parametrize("name", [
    "sweep_truncated.log", "sweep_garbled.log", "sweep_nan.log",
    "sweep_meas_error.log", "sweep_aborted.log", "no_such.log",
])
def test_cli_fails_on_bad_input(name):
    result = run_cli(CASES / name)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr
