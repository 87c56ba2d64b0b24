import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.spicelog import LogError, SpiceLog, log_path  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def parse(body):
    return SpiceLog(body + "bench_complete = 1\n")


# READING
def test_reads_meas_lines_and_ignores_trailers():
    log = parse("vh_03              =  7.981234e-01\nt_x = 1.2e-05 at= 1.2e-05\ntd = 3e-9 targ= 4e-9 trig= 1e-9\n")
    assert log.get("vh_03") == pytest.approx(0.7981234)
    assert log.get("t_x") == pytest.approx(1.2e-5)
    assert log.get("td") == pytest.approx(3e-9)


def test_names_are_case_insensitive():
    log = parse("VH_03 = 0.5\n")
    assert log.get("vh_03") == 0.5
    assert log.get("Vh_03") == 0.5
    assert "vh_03" in log


def test_last_value_wins():
    log = parse("vh_01 = 0.1\nvh_01 = 0.2\n")
    assert log.get("vh_01") == 0.2


def test_series_is_ordered_and_complete():
    log = parse("vh_02 = 2\nvh_01 = 1\nvh_03 = 3\nalt_vh_01 = 9\nvh_before = 7\n")
    assert log.series("vh_") == {1: 1.0, 2: 2.0, 3: 3.0}
    assert log.series("alt_vh_") == {1: 9.0}
    assert log.series("nothing_") == {}


def test_series_with_a_gap_fails():
    log = parse("vh_01 = 1\nvh_03 = 3\n")
    with pytest.raises(LogError, match="not numbered"):
        log.series("vh_")


def test_series_with_two_spellings_of_one_point_fails():
    log = parse("vh_1 = 1\nvh_01 = 1\nvh_02 = 2\n")
    with pytest.raises(LogError, match="two names"):
        log.series("vh_")


def test_sweep_case_reads_all_points():
    log = SpiceLog.read(CASES / "sweep_good.log")
    assert len(log.series("dc_ff_")) == 17
    assert log.get("cf_f") == pytest.approx(1e-12)


# FAILURES
def test_missing_file_fails(tmp_path):
    with pytest.raises(LogError, match="no such log"):
        SpiceLog.read(tmp_path / "run.log")


def test_truncated_log_fails():
    with pytest.raises(LogError, match="bench_complete"):
        SpiceLog.read(CASES / "sweep_truncated.log")


def test_end_line_must_say_one():
    with pytest.raises(LogError, match="not 1"):
        SpiceLog("vh_01 = 1\nbench_complete = 0\n")


def test_garbled_value_fails():
    log = SpiceLog.read(CASES / "sweep_garbled.log")
    with pytest.raises(LogError, match="vh_07.*not a number"):
        log.get("vh_07")


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "1.2.3", "0.5V"])
def test_non_numbers_fail(text):
    log = parse(f"vh_01 = {text}\n")
    with pytest.raises(LogError):
        log.get("vh_01")


def test_garbled_last_value_fails_even_after_a_good_one():
    log = parse("vh_01 = 0.5\nvh_01 = failed\n")
    with pytest.raises(LogError):
        log.get("vh_01")


@pytest.mark.parametrize("name", ["sweep_meas_error.log", "sweep_aborted.log"])
def test_ngspice_failure_lines_fail(name):
    with pytest.raises(LogError, match="ngspice reports a failure"):
        SpiceLog.read(CASES / name)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.vh)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
    "run simulation(s) aborted",
    "Fatal: Dsub = -0.139631 is negative.",
    " meas tran vh_02 find v(vh) at=3u failed!",
])
def test_each_failure_line_fails(line):
    with pytest.raises(LogError):
        parse(f"vh_01 = 0.5\n{line}\n")


def test_absent_name_fails():
    log = parse("vh_01 = 0.5\n")
    with pytest.raises(LogError, match="vh_02.*not printed"):
        log.get("vh_02")


# LOG LOCATION
def test_log_path_prefers_the_argument(tmp_path):
    assert log_path([str(tmp_path / "a.log")], {"SIGNOFF_DIR": "/elsewhere"}) == tmp_path / "a.log"
    assert log_path([], {"SIGNOFF_DIR": str(tmp_path)}) == tmp_path / "run.log"
    with pytest.raises(LogError, match="SIGNOFF_DIR"):
        log_path([], {})
