import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spicelog import LogError  # noqa: E402
from tools import offset_split  # noqa: E402


# Known answer: step 2.0 mV, a comparator tripping 0.3 mV high, calibration mode 0.2 mV above
# normal mode plus its half step, a SAR residual of 0.4 mV and 0.05 mV left over in the channel run.
def test_known_split_adds_up():
    normal = 0.3 + 0.4 - 0.2
    result = offset_split.terms(offset_mv=normal + 0.05, normal=normal, normal_next=normal - 2.0,
                                calibration=normal + 1.0 + 0.2, trip_mv=0.3)
    assert result["step"] == pytest.approx(2.0)
    assert result["trip"] == pytest.approx(0.3)
    assert result["quantisation"] == pytest.approx(0.4)
    assert result["mode"] == pytest.approx(-0.2)
    assert result["rest"] == pytest.approx(0.05)
    total = result["trip"] + result["quantisation"] + result["mode"] + result["rest"]
    assert total == pytest.approx(result["offset"])


def test_swapped_codes_fail():
    with pytest.raises(ValueError, match="step"):
        offset_split.terms(offset_mv=0.5, normal=-1.5, normal_next=0.5, calibration=-0.5, trip_mv=0.0)


def test_figures_keyed_by_settings():
    text = "\n".join([
        "fixed_code tt code=63.0 calm=0.0: vh_v=0.79, held_offset_mv=0.512, bench_complete=1",
        "fixed_code tt code=63.0 calm=1.0: vh_v=0.79, held_offset_mv=1.7, bench_complete=1",
        "fixed_code tt code=64.0 calm=0.0: held_offset_mv=-1.49, bench_complete=1",
        "row something, met on the schematic: 1 mV",
    ])
    found = offset_split.figures(text, "fixed_code", "held_offset_mv")
    assert found == {(("calm", 0.0), ("code", 63.0)): 0.512, (("calm", 1.0), ("code", 63.0)): 1.7,
                     (("calm", 0.0), ("code", 64.0)): -1.49}


def test_missing_channel_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset_split.channel_result(tmp_path, "tt")


def test_truncated_channel_log_fails(tmp_path):
    folder = tmp_path / "channel" / "tt"
    folder.mkdir(parents=True)
    text = (ROOT / "tests" / "cases" / "channel_truncated.log").read_text()
    (folder / "run.log").write_text(text)
    with pytest.raises(LogError):
        offset_split.channel_result(tmp_path, "tt")
