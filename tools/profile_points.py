"""Rerun a channel deck alone on one thread and count the time points that follow each clocking event."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Edges that the simulator has to follow, as (name, node, threshold as a fraction of VDD or volts).
SIGNALS = [
    ("CLK", "v(clk)", 0.5),
    ("PH1", "v(xafe.ph1)", 0.5),
    ("PH2", "v(xafe.ph2)", 0.5),
    ("STROBE", "v(xafe.strobe)", 0.5),
    ("VOTE", "v(vote)", 0.5),
    ("P", "v(xafe.p)", 0.5),
    ("E1", "v(xafe.e1)", 0.5),
    ("E2", "v(xafe.e2)", 0.5),
    ("S", "v(xafe.s)", 0.5),
    ("DET", "v(xafe.det)", 0.5),
    ("TRIM0", "v(trim0)", 0.5),
]
WINDOW_S = 20e-9
RUSAGE = ["Transient iterations", "Accepted timepoints", "Rejected timepoints",
          "Total analysis time (seconds)"]


class ProfileError(RuntimeError):
    pass


# EDGES AND POINTS
def edges(time_s, values, threshold):
    """Times at which a signal crosses its threshold, either way, interpolated."""
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def attribute(time_s, events, window_s=WINDOW_S):
    """Points counted against the latest event at most window_s before each point.

    events is a list of (name, times). Points with no event in the window count as 'between'.
    """
    names = [name for name, _ in events]
    stamps = np.concatenate([np.asarray(times, dtype=float) for _, times in events]) if events else np.array([])
    owners = np.concatenate([np.full(len(times), k) for k, (_, times) in enumerate(events)]) if events \
        else np.array([], dtype=int)
    order = np.argsort(stamps, kind="stable")
    stamps, owners = stamps[order], owners[order]
    counts = {name: 0 for name in names}
    counts["between"] = 0
    latest = np.searchsorted(stamps, time_s, side="right") - 1
    for point, k in zip(time_s, latest):
        if k >= 0 and point - stamps[k] <= window_s:
            counts[names[owners[k]]] += 1
        else:
            counts["between"] += 1
    return counts


# RUN
def rusage(text):
    found = {}
    for name in RUSAGE:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise ProfileError(f"the run printed no '{name}'")
        found[name] = float(match.group(1))
    return found


def rerun(run_folder, scratch):
    deck = run_folder / "run.sp"
    if not deck.exists():
        raise ProfileError(f"{deck}: missing")
    work = scratch / "run"
    shutil.copytree(run_folder, work)
    text = (work / "run.sp").read_text()
    tran = re.search(r"^tran .*$", text, re.MULTILINE)
    if not tran:
        raise ProfileError(f"{deck}: no tran line")
    nodes = " ".join(node for _, node, _ in SIGNALS)
    text = text.replace(tran.group(0), f"save {nodes}\n{tran.group(0)}\nwrdata points.txt {nodes}", 1)
    (work / "run.sp").write_text(text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=7200)
    wall = time.monotonic() - started
    log = done.stdout + done.stderr
    if done.returncode != 0 or "bench_complete = 1" not in log:
        raise ProfileError(f"the rerun failed:\n{log[-2000:]}")
    data = np.loadtxt(work / "points.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise ProfileError("points.txt has the wrong shape")
    return data, rusage(log), wall


def profile(data, vdd):
    time_s = data[:, 0]
    events = []
    for k, (name, _, fraction) in enumerate(SIGNALS):
        events.append((name, edges(time_s, data[:, 2 * k + 1], fraction * vdd)))
    return attribute(time_s, events), {name: len(times) for name, times in events}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a channel run's folder (spec/channel/<corner> of a signoff run)")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        data, usage, wall = rerun(args.run, Path(scratch))
    counts, edge_counts = profile(data, args.vdd)
    clocks = max(edge_counts["CLK"] / 2, 1)
    print(f"deck {args.run}/run.sp, alone on one thread: {wall / 60:.1f} min wall")
    for name in RUSAGE:
        print(f"{name:32s} {usage[name]:.0f}")
    print(f"accepted points in the record      {len(data)}")
    print(f"{'event':10s} {'edges':>6s} {'points':>8s} {'a clock':>8s} {'share':>6s}")
    for name, count in sorted(counts.items(), key=lambda item: -item[1]):
        print(f"{name:10s} {edge_counts.get(name, 0):6d} {count:8d} {count / clocks:8.0f} "
              f"{100 * count / len(data):5.1f}%")
    print(f"Points are counted against the latest edge at most {WINDOW_S * 1e9:.0f} ns before them.")


if __name__ == "__main__":
    try:
        main()
    except (ProfileError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"profile: {error}")
