import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402


# SYNTHETIC CONVERSION
# VO falls at 0.5 mV/ns through its virtual-ground level, X follows at beta = 0.2, S opens
# 12 ns after X crosses VCM, and VH settles 0.3 mV above VO at that instant.
def synthetic(end_s, level=0.9, slope=0.5e6, delay=12e-9, inject=0.3e-3, beta=0.2):
    t = np.linspace(end_s - 0.5e-6, end_s, 5001)
    crossing = end_s - 0.3e-6
    vo = level - slope * (t - crossing)
    x = 0.8 + beta * (vo - level)
    vdd = np.full_like(t, 1.8)
    s = np.where(t < crossing + delay, 1.8, 0.0)
    vh = np.where(t < crossing + delay, vo, level - slope * delay + inject)
    vcm = np.full_like(t, 0.8)
    ph2 = np.where(t > end_s - 0.5e-6, 1.8, 0.0)
    return np.column_stack([t, x, vcm, vo, s, vh, vdd, ph2])


def test_known_conversion():
    result = bench.conversion(synthetic(2e-6), 2e-6)
    assert result["level"] == pytest.approx(0.9, abs=1e-6)
    assert result["slope"] == pytest.approx(0.5e6, rel=1e-3)
    assert result["delay"] == pytest.approx(12e-9, abs=0.2e-9)
    assert result["pedestal"] == pytest.approx(0.3e-3, abs=0.1e-3)
    assert result["beta"] == pytest.approx(0.2, rel=1e-3)


def test_overshoot_sign():
    # A longer delay must lower the held output, and by slope times delay.
    short = bench.conversion(synthetic(2e-6, delay=10e-9), 2e-6)
    long = bench.conversion(synthetic(2e-6, delay=20e-9), 2e-6)
    assert long["held"] - short["held"] == pytest.approx(-0.5e6 * 10e-9, abs=0.1e-3)


def test_conversion_without_crossing_fails():
    table = synthetic(2e-6)
    table[:, 1] = 0.9          # X never reaches VCM
    with pytest.raises(bench.BenchError):
        bench.conversion(table, 2e-6)


def test_conversion_without_s_edge_fails():
    table = synthetic(2e-6)
    table[:, 4] = 1.8
    with pytest.raises(bench.BenchError):
        bench.conversion(table, 2e-6)


def test_short_table_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text("time v(x)\n0 0.8\n1e-9 0.8\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path)


# TRIM DECK
def test_trim_deck_takes_the_crossing():
    table = synthetic(3e-6)
    zero = bench.conversion(table, 3e-6)
    text = "vph2 ph2 0 PH2_WAVEFORM\nvx xn 0 X_WAVEFORM\nmeas a to=CROSSING\n"
    filled = bench.trim_deck(text, table, zero)
    # The crossing comes 0.7 us into the clock.
    assert "to=7.000" in filled.split("meas a")[1]
    assert filled.count("pwl(0.000000e+00") == 2


def test_trim_deck_without_marker_fails():
    table = synthetic(3e-6)
    zero = bench.conversion(table, 3e-6)
    with pytest.raises(bench.BenchError):
        bench.trim_deck("vph2 ph2 0 PH2_WAVEFORM\n", table, zero)


def test_waveform_shifts_to_zero():
    table = synthetic(3e-6)
    source = bench.waveform(table, 1, 2.6e-6, 2.7e-6)
    pairs = source[4:-1].split()
    times = [float(v) for v in pairs[0::2]]
    assert times[0] == 0.0 and times[-1] == pytest.approx(0.1e-6, abs=1e-10)
    assert all(b > a for a, b in zip(times, times[1:]))


# AGREEMENT
@pytest.mark.parametrize("low, high, expected", [(0.4, 0.9, 0.9), (0.9, 0.4, 0.9)])
def test_agreement_takes_the_larger(low, high, expected):
    model = {"model_vh_m200_v": 1.2 + low * 1e-3, "model_vh_p200_v": 0.4 - high * 1e-3}
    transistor = [{"held": 1.2}, {"held": 0.8}, {"held": 0.4}]
    assert bench.agreement(model, transistor) == pytest.approx(expected)


# DECKS AND LOGS
def test_prepare_puts_the_corner_first():
    deck = ("Title\n.param vdd=1.8\n.include ../cells/afe.spice\n.include ../cells/core.spice\n"
            "v1 a 0 1\nlet g = v(xcore_d.xzcd.o4p)\n")
    schematic = bench.prepare(deck, "h.spice", "n.spice", {"code": 64}, extracted=False,
                              given={"core"}, cells=Path("/p/cells"))
    lines = schematic.splitlines()
    assert lines[:4] == ["Title", ".include h.spice", ".include n.spice", ".param code=64"]
    assert ".param vdd=1.8" not in schematic and "../cells" not in schematic
    assert ".include /p/cells/afe.spice" in lines and "core.spice" not in schematic
    assert "xcore_d.xzcd.o4p" in schematic
    extracted = bench.prepare(deck, "h.spice", "n.spice", {}, extracted=True)
    assert "xcore_d.xzcd_o4p" in extracted


def test_unique_subcircuits_keeps_the_first():
    text = ".subckt inv A Y\nm1 a\n.ends\n.subckt inv A Y\nm2 b\n.ends\n.subckt buf A X\nm3 c\n.ends\n"
    kept = bench.unique_subcircuits(text)
    assert kept.count(".subckt inv") == 1 and "m1 a" in kept and "m2 b" not in kept
    assert "m3 c" in kept


def test_figures_reads_names_and_skips_words():
    values = bench.figures("cf_f = 1.02e-12\nnote = estimate\n  noise_uv = 250.5\n")
    assert values == {"cf_f": 1.02e-12, "noise_uv": 250.5}


@pytest.mark.parametrize("log", ["cf_f = 1e-12\n", "Error: no such vector\ncf_f = 1e-12\nvexc_v = 1\n",
                                 "cf_f = nan\nvexc_v = 1\n"])
def test_unfinished_run_fails(tmp_path, monkeypatch, log):
    def fake_run(*args, **kwargs):
        (tmp_path / "cut.log").write_text(log)

        class Done:
            returncode = 0
        return Done()
    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    with pytest.raises(bench.BenchError):
        bench.run_deck("cut", "Title\n.end\n", tmp_path, ["cf_f", "vexc_v"])


def test_simplify_keeps_corners_only():
    times = np.linspace(0, 1, 101)
    values = np.where(times < 0.5, times, 1.0 - times)      # a peak at 0.5
    kept = bench.simplify(times, values, 1e-6)
    assert kept == [0, 50, 100]
    bumpy = values + np.where(np.arange(101) == 20, 1e-3, 0.0)
    assert 20 in bench.simplify(times, bumpy, 1e-4)


# MODEL ON ITS DESIGN VALUES
# One seed a position keeps the range short here; the bench runs 67.
SHORT_RANGE = ["+range_seeds=1"]
QUIET = {name: 0.0 for name in ("reset_noise", "hold_noise", "det_noise", "other_noise",
                                "comp_noise")}


def test_model_calibrates_in_sixteen_clocks(tmp_path):
    # Every noiseless step is decided by its first two votes, after the two synchroniser edges.
    model = bench.run_model({}, tmp_path, SHORT_RANGE)
    assert model["model_cal_clocks"] == 16
    assert model["noisy_not_done"] == 0
    assert 16 <= model["noisy_max_cal_clocks"] <= 23
    assert abs(model["model_offset_mv"]) <= 1.0 + 1e-9


# OFFSETS ACROSS THE TRIM RANGE
def test_range_without_noise_ends_within_half_a_step(tmp_path):
    # At the design values a step is 2 mV, calibration mode sits 1 mV above normal mode, and the
    # noiseless output at a position of phase p is (2p - 1) mV. Nulls between codes 0 and 1 need
    # -122 to -120 mV at X, referred to VO, and nulls between codes 126 and 127 need 130 to 132 mV.
    model = bench.run_model(QUIET, tmp_path, SHORT_RANGE)
    assert model["range_positions"] == 254 and model["range_calibrations"] == 254
    assert model["range_not_done"] == 0 and model["range_off_code_pct"] == 0
    assert model["range_max_cal_clocks"] == 16
    assert 0.98 < model["range_worst_offset_mv"] < 1.0
    assert model["range_worst_offset_mv"] == model["range_noiseless_worst_offset_mv"]
    assert model["range_over_1mv_pct"] == 0
    assert -122.0 < model["range_placed_min_mv"] < -120.0
    assert 130.0 < model["range_placed_max_mv"] < 132.0
    assert model["range_worst_wrong_bit"] == -1


def listing(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("position "):
            words = line.split()
            rows.append({key: float(value) for key, value in zip(words[0::2], words[1::2])})
    return rows


def test_range_summary_follows_its_calibrations(tmp_path):
    model = bench.run_model({}, tmp_path, ["+mode=range", "+range_seeds=2"])
    rows = listing((tmp_path / "model.log").read_text())
    assert len(rows) == model["range_calibrations"] == 508
    offsets = [abs(row["offset_mv"]) for row in rows]
    worst = rows[offsets.index(max(offsets))]
    assert model["range_worst_offset_mv"] == pytest.approx(max(offsets), abs=1e-4)
    assert model["range_worst_position"] == worst["position"]
    assert model["range_worst_seed"] == worst["seed"]
    over = sum(offset > 1.0 for offset in offsets)
    assert model["range_over_1mv_pct"] == pytest.approx(100.0 * over / len(rows), abs=1e-3)
    assert model["range_max_cal_clocks"] == max(row["clocks"] for row in rows)
    assert 0 < model["range_off_code_pct"] < 50
    for row in rows:
        assert row["nulling"] == row["position"] // 2
        assert 0.0 <= row["phase"] < 1.0
        differ = int(row["code"]) ^ int(row["nulling"])
        assert row["wrong_bit"] == differ.bit_length() - 1


def range_figures(**changes):
    model = {name: 1.0 for name in bench.RANGE_FIGURES}
    model.update(range_positions=254, range_calibrations=17018, range_worst_offset_mv=1.5)
    model.update(changes)
    return model


def test_check_range_passes_a_whole_run():
    assert bench.check_range(range_figures())["range_worst_offset_mv"] == 1.5


@pytest.mark.parametrize("changes", [{"range_calibrations": 16999}, {"range_positions": 63},
                                     {"range_worst_offset_mv": float("nan")}])
def test_check_range_refuses_a_short_or_garbled_run(changes):
    with pytest.raises(bench.BenchError):
        bench.check_range(range_figures(**changes))


def test_check_range_refuses_a_missing_figure():
    model = range_figures()
    del model["range_worst_offset_mv"]
    with pytest.raises(bench.BenchError):
        bench.check_range(model)


@pytest.mark.parametrize("stdout", ["model_code = 51\nrange_positions = 254\n",
                                    "fail: the noiseless search at position 3 ended at code 2, "
                                    "not 1\nbench_complete = 1\n"])
def test_unfinished_model_run_fails(tmp_path, monkeypatch, stdout):
    def fake_run(*args, **kwargs):
        class Done:
            returncode = 0
            stderr = ""
        Done.stdout = stdout
        return Done()
    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    with pytest.raises(bench.BenchError):
        bench.run_model({}, tmp_path)
