"""Plot of the capacitance sweep: held output and its deviation from the fitted line."""

import sys
from pathlib import Path

from .fit import fit_line
from .spicelog import LogError, SpiceLog
from .sweep import paired_points

MILLI = 1e3


def plot(log_file, png_file, title="Sweep at tt, core extracted"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    log = SpiceLog.read(log_file)
    dc_ff, vh = paired_points(log, "dc_ff_", "vh_")
    line = fit_line(dc_ff, vh)

    figure, (transfer, deviation) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    transfer.plot(dc_ff, vh, "o", markersize=4)
    transfer.plot(dc_ff, line.at(dc_ff), "-", linewidth=1)
    transfer.set_ylabel("VH (V)")
    transfer.set_title(title)
    transfer.grid(True, linewidth=0.3)
    deviation.plot(dc_ff, line.residuals * MILLI, "o-", markersize=4)
    deviation.set_xlabel("dC (fF)")
    deviation.set_ylabel("deviation from fit (mV)")
    deviation.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(png_file).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_file, dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measure.plot SWEEP_LOG PNG", file=sys.stderr)
        return 2
    try:
        plot(argv[0], argv[1])
    except LogError as error:
        print(f"measure.plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
