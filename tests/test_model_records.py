import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import model_records  # noqa: E402

IDEAL = -2.0e-3   # V/fF


# LINEARITY
def test_known_gain_and_bow():
    # 1 % steep, with a parabola of 0.8 mV at the ends and -0.8 mV in the middle.
    dc = np.linspace(-200, 200, 1001)
    bow = 1.6e-3 * (dc / 200.0) ** 2 - 0.8e-3
    vh = 0.8 + 1.01 * IDEAL * dc + bow
    result = model_records.linearity(np.column_stack([dc, vh]), IDEAL)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    # A fitted line takes the parabola's mean: the ends sit 1.07 mV above it, the middle 0.53 below.
    assert result["inl_mv"] == pytest.approx(1.0667, abs=0.01)


def test_gain_error_sign():
    dc = np.linspace(-200, 200, 11)
    shallow = model_records.linearity(np.column_stack([dc, 0.8 + 0.98 * IDEAL * dc]), IDEAL)
    assert shallow["gain_error_pct"] == pytest.approx(-2.0, abs=1e-6)


# SPECTRUM
def test_known_sine_with_noise_and_harmonic():
    count, cycles = 4096, 127
    k = np.arange(count)
    rng = np.random.default_rng(3)
    amplitude = 0.4
    noise = 400e-6 * rng.standard_normal(count)
    harmonic = 4e-4 * np.sin(2 * np.pi * 3 * cycles * k / count)
    vh = 0.8 + amplitude * np.sin(2 * np.pi * cycles * k / count) + noise + harmonic
    result = model_records.spectrum(vh, cycles, amplitude)
    error = np.sqrt(400e-6 ** 2 + (4e-4) ** 2 / 2)
    assert result["sndr_db"] == pytest.approx(20 * np.log10(amplitude / np.sqrt(2) / error), abs=0.2)
    assert result["sfdr_db"] == pytest.approx(20 * np.log10(amplitude / 4e-4), abs=0.5)
    assert result["error_uv"] == pytest.approx(error * 1e6, rel=0.03)
    assert result["signal_dbfs"] == pytest.approx(0.0, abs=0.01)


def test_silent_record_fails():
    with pytest.raises(model_records.RecordError):
        model_records.spectrum(np.full(64, 0.8), 5, 0.4)


# OFFSETS
def offset_log(values):
    lines = [f"seed {i + 1} code 52 clocks 23 done 1 offset {v}" for i, v in enumerate(values)]
    return "\n".join(lines + ["bench_complete = 1"])


@pytest.mark.parametrize("values", [[0.5e-3, -2.5e-3, 1.0e-3], [-2.5e-3, 1.0e-3, 0.5e-3]])
def test_worst_offset_in_either_order(values):
    result = model_records.offsets(offset_log(values), "case")
    assert result["worst_mv"] == pytest.approx(-2.5)
    assert result["worst_seed"] == values.index(-2.5e-3) + 1
    assert result["over_limit"] == 1
    assert result["mean_mv"] == pytest.approx(-1.0 / 3.0)


def test_unfinished_offsets_fail():
    text = offset_log([0.5e-3]).replace("bench_complete = 1", "")
    with pytest.raises(model_records.RecordError):
        model_records.offsets(text, "case")


def test_garbled_offset_line_fails():
    text = offset_log([0.5e-3]) + "\nseed 2 code x clocks 23"
    with pytest.raises(model_records.RecordError):
        model_records.offsets(text, "case")


def test_nan_point_fails():
    with pytest.raises(model_records.RecordError):
        model_records.points("point 0.0 nan\nbench_complete = 1\n", "case")


# PARAMETERS
def test_missing_parameter_fails():
    with pytest.raises(model_records.RecordError):
        model_records.parameters("param_out_ref = 0.8\ncf_replica_pf = 1.0\n", "case")


def test_parameters_read():
    text = ("param_out_ref = 0.802\nparam_gain = -0.002\nparam_bit6_fc = 123\nparam_det_noise = 3.9e-4\n"
            "cf_replica_pf = 0.999\nvexc_v = 1\nagreement_mv = 0.2\n")
    values = model_records.parameters(text, "case")
    assert values["param_gain"] == -0.002 and "agreement_mv" not in values


# MODEL RUNS
def test_offset_records_on_design_values(tmp_path):
    model_records.build(tmp_path)
    text = model_records.simulate(tmp_path, {}, "+mode=offsets", "+seeds=20")
    result = model_records.offsets(text, "design values")
    assert result["seeds"] == 20 and result["not_done"] == 0
    assert 16 <= result["max_clocks"] <= 23
