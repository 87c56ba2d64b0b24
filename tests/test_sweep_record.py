import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from measure.spicelog import LogError, SpiceLog  # noqa: E402
from tools import sweep_record  # noqa: E402


def test_known_sweep_lines():
    # The good case is 1 % steep with one point 1.2 mV off at -100 fF.
    lines = sweep_record.corner_lines(SpiceLog.read(CASES / "sweep_good.log"), "tt")
    assert lines[0] == "[tt]"
    assert "1.024 %" in lines[1] and "1.082 mV" in lines[2]
    points = [line for line in lines if line.strip().startswith(("-", "0", "1", "2", "5", "7"))
              and "." in line and "%" not in line and "mV" not in line]
    assert len(points) == 17
    worst = max(points, key=lambda line: abs(float(line.split()[2])))
    assert worst.split()[0] == "-100.0"


def test_missing_corner_fails(tmp_path):
    (tmp_path / "sweep" / "tt").mkdir(parents=True)
    (tmp_path / "sweep" / "tt" / "run.log").write_text((CASES / "sweep_good.log").read_text())
    with pytest.raises(LogError):
        sweep_record.main([str(tmp_path), "--out", str(tmp_path / "out.txt")])


def test_truncated_log_fails():
    with pytest.raises(LogError):
        sweep_record.corner_lines(SpiceLog.read(CASES / "sweep_truncated.log"), "tt")
