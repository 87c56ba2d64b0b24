"""Compare simulator settings on the core deck against a much tighter run; write doc/settings_check.txt.

The core deck (three conversions at a fixed code, core extracted) is first netlisted and run by
signoff at each corner. Its deck is then rerun by ngspice with only the .option line and the step
changed: once for each setting below and once for the reference. The table gives the largest
difference of the three held outputs from the reference and the Newton iterations of each run.
"""

import argparse
import re
import tomllib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spicelog import SpiceLog  # noqa: E402

CONFIG = "signoff/core.toml"
CORNERS = ["tt", "slow", "fast"]
HELD = ["vh_01", "vh_02", "vh_03"]
DECK_STEP = "tran 1n 4u"

# name: (.option line after 'seed=1', tran line). SIGNOFF_SETTING must be the configurations' own.
SIGNOFF_SETTING = "gear, reltol 5e-5, bypass (sign-off settings)"
REFERENCE = ("method=gear reltol=1e-6 vntol=1e-8 abstol=1e-14", "tran 0.1n 4u 0 0.1n")
SETTINGS = {
    "gear, reltol 1e-4 (before this check)": ("method=gear reltol=1e-4", DECK_STEP),
    "gear, reltol 1e-4, bypass": ("method=gear reltol=1e-4 bypass=1", DECK_STEP),
    "gear, reltol 1e-4, bypass, chgtol 3e-14": ("method=gear reltol=1e-4 bypass=1 chgtol=3e-14", DECK_STEP),
    SIGNOFF_SETTING: ("method=gear reltol=5e-5 bypass=1", DECK_STEP),
    # The same settings with the channel deck's solver and step (no cap, so 10 ns) and the sweep
    # deck's (1 ns cap).
    "as the channel deck: KLU, 10 ns step": ("method=gear reltol=5e-5 bypass=1 klu", "tran 10n 4u"),
    "as the sweep deck: KLU, 1 ns step": ("method=gear reltol=5e-5 bypass=1 klu", "tran 10n 4u 0 1n"),
}
OPTION_LINE = re.compile(r"^\.option seed=1 .*$", re.M)
STEP_LINE = re.compile(r"^" + re.escape(DECK_STEP) + r"\s*$", re.M)
ITERATIONS = re.compile(r"^Transient iterations = ([0-9]+)", re.M)


def signoff_options():
    """The [spice] options of both configurations, which must agree."""
    found = {}
    for config in ["signoff/gonda.toml", CONFIG]:
        with open(ROOT / config, "rb") as handle:
            found[config] = tomllib.load(handle).get("spice", {}).get("options")
    if len(set(found.values())) != 1:
        raise SystemExit(f"the configurations' [spice] options differ: {found}")
    return next(iter(found.values()))


def netlist(out):
    command = ["signoff", "sim", CONFIG, "core", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(len(CORNERS)), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")


def deck_text(source, options, step):
    deck = (source / "run.sp").read_text()
    deck, options_found = OPTION_LINE.subn(f".option seed=1 {options}", deck)
    deck, steps_found = STEP_LINE.subn(step + "\nrusage totiter traniter tranpoints trancuts", deck)
    if options_found != 1 or steps_found != 1:
        raise SystemExit(f"{source / 'run.sp'}: expected one .option line and one '{DECK_STEP}' line")
    return deck + "\n"


def finished(folder, deck):
    """True where FOLDER already holds a complete run of exactly this deck."""
    try:
        same = (folder / "run.sp").read_text() == deck
        log = (folder / "run.log").read_text()
    except FileNotFoundError:
        return False
    return same and "bench_complete" in log


def variant(source, folder, options, step):
    deck = deck_text(source, options, step)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    spiceinit = source.parent.parent.parent / "spice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")


def run(folder, reuse=False):
    if reuse:
        text = (folder / "run.log").read_text()
    else:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (folder / "run.log").write_text(text)
        if result.returncode != 0:
            raise SystemExit(f"ngspice failed in {folder}")
    log = SpiceLog(text, source=str(folder))
    iterations = ITERATIONS.search(text)
    if not iterations:
        raise SystemExit(f"{folder}: no transient iteration count in the log")
    return [log.get(name) for name in HELD], int(iterations.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/settings", help="scratch folder")
    parser.add_argument("-j", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--table", default="doc/settings_check.txt")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the runs in the scratch folder that finished on the same deck")
    args = parser.parse_args()
    options = signoff_options()
    if SETTINGS[SIGNOFF_SETTING][0] != options:
        raise SystemExit(f"'{SIGNOFF_SETTING}' is not the configurations' options '{options}'")
    scratch = ROOT / args.out
    if not (args.reuse and (scratch / "signoff" / "spec" / "core").exists()):
        netlist(scratch / "signoff")

    jobs = {}
    kept = set()
    for corner in CORNERS:
        source = scratch / "signoff" / "spec" / "core" / corner
        for index, (name, (options, step)) in enumerate([("reference", REFERENCE), *SETTINGS.items()]):
            folder = scratch / corner / f"s{index}"
            if args.reuse and finished(folder, deck_text(source, options, step)):
                kept.add((corner, name))
            else:
                variant(source, folder, options, step)
            jobs[(corner, name)] = folder
    # The references are the longest runs, so they start first.
    order = sorted(jobs, key=lambda key: key[1] != "reference")
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = [pool.submit(run, jobs[key], key in kept) for key in order]
        results = {key: future.result() for key, future in zip(order, futures)}

    lines = [
        "Generated by 'make settings-check' (tools/settings_check.py): the core deck (three conversions",
        "at a fixed code, core extracted) at each setting, against gear at reltol 1e-6, vntol 1e-8,",
        "abstol 1e-14 and a 0.1 ns step. Each cell: largest difference of the three held outputs from",
        "the reference in mV, and the Newton iterations of the transient (ngspice's rusage), which,",
        "unlike the CPU time, do not depend on what else shares the machine.",
        *([f"{len(kept)} of the {len(jobs)} runs were kept from an earlier call on the same decks (--reuse)."]
          if kept else []),
        "",
        f"{'setting':44s}" + "".join(f"{corner:>22s}" for corner in CORNERS),
    ]
    for name in SETTINGS:
        cells = []
        for corner in CORNERS:
            reference, _ = results[(corner, "reference")]
            held, iterations = results[(corner, name)]
            worst = max(abs(a - b) for a, b in zip(held, reference)) * 1e3
            cells.append(f"{worst:7.3f} mV {iterations:6d} it")
        lines.append(f"{name:44s}" + "".join(f"{cell:>22s}" for cell in cells))
    lines.append("")
    lines.append("reference held outputs (V): " + "; ".join(
        f"{corner} " + " ".join(f"{v:.6f}" for v in results[(corner, 'reference')][0]) for corner in CORNERS))
    table = "\n".join(lines) + "\n"
    (ROOT / args.table).write_text(table)
    print(table, end="")


if __name__ == "__main__":
    main()
