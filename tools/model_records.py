"""Run the long records on the model at each corner's parameters and write doc/model_records.txt."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]
SWEEP_POINTS = 1001
SPECTRUM_POINTS = 4096
SPECTRUM_CYCLES = 127
SEEDS = 1000
OFFSET_LIMIT_MV = 2.0


class RecordError(RuntimeError):
    pass


# PARAMETERS
def parameters(text, source):
    """The model's parameters and the replica figures as the model bench printed them."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(param_\w+|cf_replica_pf|vexc_v|code)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise RecordError(f"{source}: unreadable line {line!r}") from error
    for needed in ("param_out_ref", "param_gain", "param_bit6_fc", "param_det_noise", "cf_replica_pf",
                   "vexc_v"):
        if needed not in values:
            raise RecordError(f"{source}: no {needed}")
    return values


# RECORDS
def points(text, source):
    found = []
    for line in text.splitlines():
        if line.startswith("point "):
            words = line.split()
            if len(words) != 3:
                raise RecordError(f"{source}: unreadable line {line!r}")
            found.append((float(words[1]), float(words[2])))
    if "bench_complete = 1" not in text:
        raise RecordError(f"{source}: the record did not finish")
    if not found:
        raise RecordError(f"{source}: no points")
    data = np.array(found)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{source}: a point is not a number")
    return data


def linearity(data, ideal_v_per_ff):
    """Gain error against the capacitor ratio (%) and INL against the fitted line (mV)."""
    dc, vh = data.T
    gain, intercept = np.polyfit(dc, vh, 1)
    inl = vh - (gain * dc + intercept)
    return {
        "gain_error_pct": 100.0 * (gain / ideal_v_per_ff - 1.0),
        "inl_mv": 1e3 * float(np.max(np.abs(inl))),
        "gain_v_per_ff": gain,
    }


def power_bins(vh):
    """One-sided power of each bin of a record (V^2), the mean removed."""
    bins = np.abs(np.fft.rfft(vh - np.mean(vh))) ** 2
    bins[1:] *= 2.0
    return bins / len(vh) ** 2


def spectrum(vh, cycles, full_scale_v):
    """SNDR and SFDR (dB) of a coherent record, and its noise and distortion (uV rms)."""
    bins = power_bins(vh)
    signal = bins[cycles]
    rest = np.delete(bins, [0, cycles])
    error = float(np.sum(rest))
    if signal <= 0 or error <= 0:
        raise RecordError("the record has no signal or no error")
    return {
        "sndr_db": 10 * np.log10(signal / error),
        "sfdr_db": 10 * np.log10(signal / float(np.max(rest))),
        "error_uv": 1e6 * np.sqrt(error),
        "signal_dbfs": 10 * np.log10(signal / (full_scale_v ** 2 / 2)),
        "floor_dbfs": 10 * np.log10(float(np.median(rest)) / (full_scale_v ** 2 / 2)),
    }


def offsets(text, source):
    rows = []
    for line in text.splitlines():
        match = re.match(r"^seed (\d+) code (\d+) clocks (\d+) done (\d) offset (\S+)$", line)
        if match:
            rows.append([float(value) for value in match.groups()])
        elif line.startswith("seed "):
            raise RecordError(f"{source}: unreadable line {line!r}")
    if "bench_complete = 1" not in text or not rows:
        raise RecordError(f"{source}: the record did not finish")
    data = np.array(rows)
    offset_mv = 1e3 * data[:, 4]
    if not np.all(np.isfinite(offset_mv)):
        raise RecordError(f"{source}: an offset is not a number")
    worst = int(np.argmax(np.abs(offset_mv)))
    return {
        "seeds": len(rows),
        "not_done": int(np.sum(data[:, 3] != 1)),
        "max_clocks": int(np.max(data[:, 2])),
        "mean_mv": float(np.mean(offset_mv)),
        "sigma_mv": float(np.std(offset_mv)),
        "worst_mv": float(offset_mv[worst]),
        "worst_seed": int(data[worst, 0]),
        "over_limit": int(np.sum(np.abs(offset_mv) > OFFSET_LIMIT_MV)),
        "codes": np.unique(data[:, 1].astype(int), return_counts=True),
        "histogram": np.histogram(offset_mv, bins=np.arange(-3.0, 3.01, 0.5)),
    }


# MODEL RUNS
def build(folder):
    sources = [ROOT / "model/model_tb.sv", ROOT / "model/gonda_model.sv", ROOT / "rtl/gonda_cal.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "records.vvp", *map(str, sources)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError("icarus could not build the records bench:\n" + done.stdout + done.stderr)


def simulate(folder, params, *args):
    plusargs = [f"+{name[len('param_'):]}={value:.9g}" for name, value in params.items()
                if name.startswith("param_")]
    done = subprocess.run(["vvp", "-n", "records.vvp", *plusargs, *args], cwd=folder,
                          capture_output=True, text=True, timeout=3600)
    if done.returncode != 0:
        raise RecordError(f"records bench {' '.join(args)} stopped:\n{done.stdout[-2000:]}{done.stderr}")
    return done.stdout


def corner_records(folder, params, corner):
    ideal = -2.0 * params["vexc_v"] / (params["cf_replica_pf"] * 1e3)
    sweep_text = simulate(folder, params, "+mode=sweep", f"+points={SWEEP_POINTS}")
    sweep_points = points(sweep_text, f"sweep {corner}")
    sine_text = simulate(folder, params, "+mode=spectrum", f"+points={SPECTRUM_POINTS}",
                         f"+cycles={SPECTRUM_CYCLES}")
    sine = points(sine_text, f"spectrum {corner}")
    full_scale = abs(ideal) * 200.0
    spread = offsets(simulate(folder, params, "+mode=offsets", f"+seeds={SEEDS}"), f"offsets {corner}")
    return {
        "sweep": linearity(sweep_points, ideal),
        "tone": spectrum(sine[:, 1], SPECTRUM_CYCLES, full_scale),
        "spread": spread,
        "sweep_points": sweep_points,
        "sine_points": sine,
        "full_scale_v": full_scale,
    }


# REPORT
def report(run_folder, results):
    lines = [
        "Long records on the real-number model (model/gonda_model.sv), generated by",
        "tools/model_records.py (make model-records). The model's parameters are those that the",
        f"model bench printed in the run in {run_folder}, one set for each corner.",
        f"Sweep: {SWEEP_POINTS} points over +-200 fF at the model's calibrated code, noise off.",
        f"Spectrum: {SPECTRUM_POINTS} conversions of a full-scale sine of {SPECTRUM_CYCLES} cycles, noise on,",
        "no window. Offsets: noisy calibrations with seeds 1 to "
        f"{SEEDS}, each judged on the noiseless output at",
        "its final code. Every figure here is from the model.",
        "",
    ]
    for corner, record in results.items():
        sweep, tone, spread = record["sweep"], record["tone"], record["spread"]
        codes, counts = spread["codes"]
        histogram, edges = spread["histogram"]
        lines += [
            f"[{corner}]",
            f"gain error against the capacitor ratio  {sweep['gain_error_pct']:.3f} %",
            f"INL against the fitted line              {sweep['inl_mv']:.3f} mV",
            f"SNDR                                     {tone['sndr_db']:.2f} dB",
            f"SFDR                                     {tone['sfdr_db']:.2f} dB",
            f"noise and distortion                     {tone['error_uv']:.1f} uV rms",
            f"noise floor per bin                      {tone['floor_dbfs']:.1f} dBFS",
            f"calibrations                             {spread['seeds']}, {spread['not_done']} not done, "
            f"at most {spread['max_clocks']} clocks",
            f"offset mean and sigma                    {spread['mean_mv']:.3f} mV, {spread['sigma_mv']:.3f} mV",
            f"worst offset                             {spread['worst_mv']:.3f} mV (seed {spread['worst_seed']})",
            f"offsets beyond {OFFSET_LIMIT_MV} mV                     {spread['over_limit']}",
            "final codes                              "
            + ", ".join(f"{code}: {count}" for code, count in zip(codes, counts)),
            "offset histogram (mV)                    "
            + ", ".join(f"{lo:+.1f}..{lo + 0.5:+.1f}: {n}" for lo, n in zip(edges[:-1], histogram) if n),
            "",
        ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the sign-off run's spec folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/model_records.txt")
    args = parser.parse_args(argv)
    results = {}
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        build(folder)
        for corner in CORNERS:
            log = args.run / "model" / corner / "command.log"
            if not log.exists():
                raise RecordError(f"{log}: missing; run the sign-off first")
            params = parameters(log.read_text(), str(log))
            results[corner] = corner_records(folder, params, corner)
    args.out.write_text(report(args.run, results))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model records: {error}")
