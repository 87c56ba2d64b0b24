import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from tools import threshold_check  # noqa: E402
from tools.datasheet import DatasheetError  # noqa: E402


# An output 24.1 mV below VCM less a 0.2 mV trip needs 24.1 mV more, so -24.1 fC on X at 1 pF.
def test_known_placed_charge():
    charge = threshold_check.placed_charge_fc(vh_trial=0.7757, vcm=0.8, trip=-0.0002, cf=1e-12)
    assert charge == pytest.approx(-24.1)


def test_output_above_the_trip_needs_positive_charge():
    charge = threshold_check.placed_charge_fc(vh_trial=0.8050, vcm=0.8, trip=0.0, cf=0.5e-12)
    assert charge == pytest.approx(2.5)


def test_model_offset_moves_the_output_as_the_charge_does():
    beta, cf_pf = 0.17, 0.9
    offset = threshold_check.model_offset_v(-24.1, beta, cf_pf)
    assert offset / beta == pytest.approx(24.1e-3 / 0.9)
    assert threshold_check.model_offset_v(24.1, beta, cf_pf) == pytest.approx(-offset)


def test_bad_capacitance_fails():
    with pytest.raises(ValueError):
        threshold_check.placed_charge_fc(0.78, 0.8, 0.0, 0.0)
    with pytest.raises(ValueError):
        threshold_check.model_offset_v(-24.1, 0.17, -1.0)


def test_model_parameters_read():
    params = threshold_check.model_parameters((CASES / "model_bench_params.log").read_text())
    assert params["beta"] == pytest.approx(0.169045)
    assert params["comp_trip"] == pytest.approx(-0.0001709)
    assert set(threshold_check.MODEL_PARAMETERS) <= set(params)


def test_missing_model_parameter_fails():
    text = (CASES / "model_bench_params.log").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("param_beta ")]
    with pytest.raises(ValueError, match="param_beta"):
        threshold_check.model_parameters("\n".join(lines))


def test_garbled_model_parameter_fails():
    text = (CASES / "model_bench_params.log").read_text().replace("param_cf_pf = 0.999284", "param_cf_pf = 0.99x")
    with pytest.raises(ValueError, match="cf_pf"):
        threshold_check.model_parameters(text)


def test_first_vote():
    assert threshold_check.first_vote((CASES / "model_trace.log").read_text()) == (64, 1, 0.79987)


def test_trace_without_votes_fails():
    with pytest.raises(DatasheetError):
        threshold_check.first_vote("code 64 clocks 16 done 1 offset 0.0\nbench_complete = 1\n")


def test_placed_deck_adds_the_step_after_the_sensor():
    text = (ROOT / "benches" / "channel.sp").read_text()
    deck = threshold_check.placed_deck(text, Path("/project"))
    lines = deck.splitlines()
    assert lines[0].startswith("Gonda whole channel")
    assert lines[1] == ".param placed_fc=0"
    assert lines.index("cplace place x 10f") > lines.index("cvh vh 0 0.1p")
    assert ".include /project/cells/afe.spice" in lines
    assert "../cells/" not in deck
    assert len(lines) == len(text.splitlines()) + 1 + len(threshold_check.PLACED_LINES.splitlines())


@pytest.mark.parametrize("count", [0, 2])
def test_deck_without_one_sensor_end_fails(count):
    text = (ROOT / "benches" / "channel.sp").read_text()
    text = text.replace("cvh vh 0 0.1p\n", "cvh vh 0 0.1p\n" * count)
    with pytest.raises(ValueError, match="cvh"):
        threshold_check.placed_deck(text, ROOT)


def test_run_folder_must_be_single(tmp_path):
    for name in ("tt_placed_fc_-24.1", "tt_placed_fc_-20.0"):
        (tmp_path / "spec" / "channel_placed" / name).mkdir(parents=True)
    with pytest.raises(ValueError, match="2 runs"):
        threshold_check.run_log(tmp_path, "channel_placed")
    with pytest.raises(ValueError, match="0 runs"):
        threshold_check.run_log(tmp_path, "channel")


def test_run_folder_found(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    assert threshold_check.run_log(tmp_path, "model", "command.log") == tmp_path / "spec" / "model" / "tt" / "command.log"


@pytest.mark.parametrize("margin, passed", [(0.036, True), (-0.036, True), (0.2, False), (-0.2, False)])
def test_placement_limit(margin, passed):
    result, line = threshold_check.placement(margin)
    assert result is passed
    assert ("FAILED" in line) is not passed
