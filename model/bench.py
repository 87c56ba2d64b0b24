import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
CLOCK_S = 1e-6
NORMAL_CONVERSIONS = {2: -200.0, 3: 0.0, 4: 200.0}   # clock end in us: dC in fF
ZERO_CONVERSION = 3
CAL_CONVERSION = 5
REFERENCE_CODE = 64
RANGE_MIN_POSITIONS = 64
RANGE_MIN_CALIBRATIONS = 17000      # catches a 0.018 % event with 95 % odds
RANGE_FIGURES = ("range_positions", "range_calibrations", "range_placed_min_mv",
                 "range_placed_max_mv", "range_noiseless_worst_offset_mv", "range_not_done",
                 "range_max_cal_clocks", "range_worst_offset_mv", "range_over_1mv_pct",
                 "range_over_2mv_pct", "range_off_code_pct", "range_worst_position",
                 "range_worst_nulling_code", "range_worst_phase", "range_worst_placed_mv",
                 "range_worst_code", "range_worst_wrong_bit", "range_worst_seed")


class BenchError(RuntimeError):
    pass


# DECKS
def prepare(text, header, netlist, params, extracted, given=(), cells=ROOT / "cells"):
    """Put the corner's header and cells after the title line of a deck.

    The deck's own copies of the given cells are dropped, and the levels above them (afe) are
    included from the project.
    """
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        low = line.strip().lower()
        if re.match(r"\.param\s+vdd\s*=", low):
            continue
        include = re.match(r"\.include\s+\.\./cells/(\w+)\.spice$", low)
        if include:
            if include.group(1) not in given:
                body.append(f".include {cells / include.group(1)}.spice")
            continue
        body.append(line)
    top = [lines[0], f".include {header}", f".include {netlist}"]
    top += [f".param {name}={value}" for name, value in params.items()]
    deck = "\n".join(top + body) + "\n"
    if extracted:
        # Magic flattens the core, so an inner net x.y.z of the schematic is x.y_z.
        deck = re.sub(r"\b(xcore\w*)\.(x\w+)\.(\w+)", r"\1.\2_\3", deck)
    return deck


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def unique_subcircuits(text):
    """Keep the first definition of each subcircuit: the kit's cells come once per block."""
    seen = set()
    kept = []
    skipping = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            skipping = name in seen
            seen.add(name)
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def figures(text):
    values = {}
    for match in re.finditer(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return values


def run_deck(name, deck, folder, needed):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode} (see {log})")
    if re.search(r"^\s*(error|fatal)", text, re.I | re.M):
        raise BenchError(f"{name}: ngspice reported an error (see {log})")
    values = figures(text)
    missing = [key for key in needed if key not in values or not math.isfinite(values[key])]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)} (see {log})")
    return values


# WAVEFORMS
def read_table(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 8 or len(data) < 100:
        raise BenchError(f"{path}: expected time and seven signals")
    return data


def last_crossing(t, y, level, start, stop, falling):
    """Time of the last crossing of y through level in [start, stop], interpolated."""
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    if len(inside) < 2:
        raise BenchError(f"no samples between {start:.4g} and {stop:.4g} s")
    found = None
    for i in inside[:-1]:
        a, b = y[i] - level, y[i + 1] - level
        if (falling and a > 0 >= b) or (not falling and a < 0 <= b):
            found = t[i] + (t[i + 1] - t[i]) * a / (a - b)
    if found is None:
        raise BenchError(f"no {'falling' if falling else 'rising'} crossing between "
                         f"{start:.4g} and {stop:.4g} s")
    return found


def conversion(table, end_s, window_s=20e-9):
    """Fine-ramp figures of the conversion whose PH2 ends at end_s."""
    t, x, vcm, vo, s, vh, vdd, _ = table.T
    start = end_s - CLOCK_S / 2
    s_open = last_crossing(t, s, float(np.interp(end_s, t, vdd)) / 2, start, end_s, True)
    crossing = last_crossing(t, x - vcm, 0.0, start, s_open, True)
    before = (t >= crossing - window_s) & (t <= crossing)
    if np.count_nonzero(before) < 3:
        raise BenchError(f"too few samples before the crossing at {crossing:.4g} s")
    slope = -np.polyfit(t[before], vo[before], 1)[0]
    x_slope = -np.polyfit(t[before], x[before], 1)[0]
    if slope <= 0 or x_slope <= 0:
        raise BenchError(f"the output does not fall before the crossing at {crossing:.4g} s")
    # The pedestal is what the held output gains on the fine ramp's straight line at S open: the
    # S edge's kick on VO as well as the switch's own charge.
    level = float(np.interp(crossing, t, vo))
    held = float(np.interp(end_s - 5e-9, t, vh))
    return {
        "level": level,
        "slope": slope,
        "delay": s_open - crossing,
        "pedestal": held - (level - slope * (s_open - crossing)),
        "held": held,
        "vcm": float(np.interp(end_s - 5e-9, t, vcm)),
        "beta": x_slope / slope,
        "crossing": crossing,
    }


def conversions(table):
    normal = [conversion(table, clock * CLOCK_S) for clock in sorted(NORMAL_CONVERSIONS)]
    cal = conversion(table, CAL_CONVERSION * CLOCK_S)
    return normal, cal


def simplify(times, values, tolerance):
    """Indices of the points that keep a straight-line interpolation within tolerance."""
    keep = {0, len(times) - 1}
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (
            (times[inner] - times[first]) / (times[last] - times[first]))
        error = np.abs(values[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            split = int(inner[worst])
            keep.add(split)
            spans += [(first, split), (split, last)]
    return sorted(keep)


def waveform(table, column, start_s, stop_s, tolerance=20e-6):
    """A PWL source of one signal between two times, shifted to start at zero.

    Points that a straight line between their neighbours follows within the tolerance are left
    out, because every PWL corner is a breakpoint for the simulator.
    """
    t = table[:, 0]
    inside = (t >= start_s) & (t <= stop_s)
    times = np.concatenate([[start_s], t[inside]]) - start_s
    values = np.concatenate([[np.interp(start_s, t, table[:, column])], table[inside, column]])
    keep = np.concatenate([[True], np.diff(times) > 0])
    times, values = times[keep], values[keep]
    chosen = simplify(times, values, tolerance)
    pairs = " ".join(f"{times[i]:.6e} {values[i]:.7f}" for i in chosen)
    return f"pwl({pairs})"


def trim_deck(text, table, zero):
    """Fill the trim deck with X and PH2 of the 0 fF conversion, shifted to its clock's start."""
    start = ZERO_CONVERSION * CLOCK_S - CLOCK_S
    fills = {
        "PH2_WAVEFORM": waveform(table, 7, start, start + CLOCK_S * 0.99),
        "X_WAVEFORM": waveform(table, 1, start, start + CLOCK_S * 0.99),
        "CROSSING": f"{zero['crossing'] - start:.6e}",
    }
    for marker, value in fills.items():
        if marker not in text:
            raise BenchError(f"trim deck: no {marker}")
        text = text.replace(marker, value)
    return text


# MODEL PARAMETERS
def model_parameters(normal, cal, trim, noise, comp, comp_noise, vexc, temp_c):
    dc = np.array(sorted(NORMAL_CONVERSIONS.values()))
    levels = np.array([c["level"] for c in normal])
    gain, out_ref = np.polyfit(dc, levels, 1)
    cf_pf = -2.0 * vexc / gain * 1e-3          # gain in V/fF
    beta = float(np.mean([c["beta"] for c in normal]))
    cx_f = noise["cx_pf"] * 1e-12
    kelvin = temp_c + 273.15
    params = {
        "vcm": float(np.mean([c["vcm"] for c in normal])),
        "out_ref": out_ref,
        "cal_ref": cal["level"],
        "gain": gain,
        "cf_pf": cf_pf,
        "beta": beta,
        "calm_fc": trim["calm_fc"],
        "cal_slope": cal["slope"] * 1e-9,
        "cal_delay": cal["delay"] * 1e9,
        "cal_pedestal": cal["pedestal"],
        "comp_trip": comp["offset_mv"] * 1e-3,
        "reset_noise": math.sqrt(BOLTZMANN * kelvin * cx_f) / (noise["cf_pf"] * 1e-12),
        "hold_noise": noise["term_cl_uv"] * 1e-6,
        "det_noise": noise["term_detector_uv"] * 1e-6,
        "other_noise": noise["term_other_uv"] * 1e-6,
        "comp_noise": comp_noise["noise_uv"] * 1e-6,
    }
    for i in range(7):
        params[f"bit{i}_fc"] = trim[f"bit{i}_fc"]
    for i, c in enumerate(normal):
        params[f"level{i}"] = c["level"]
        params[f"slope{i}"] = c["slope"] * 1e-9
        params[f"delay{i}"] = c["delay"] * 1e9
        params[f"pedestal{i}"] = c["pedestal"]
    return params


def check_range(model, positions=RANGE_MIN_POSITIONS, calibrations=RANGE_MIN_CALIBRATIONS):
    """The calibrations over the trim range, refused when a figure is missing or too few ran."""
    missing = [name for name in RANGE_FIGURES
               if name not in model or not math.isfinite(model[name])]
    if missing:
        raise BenchError(f"the model bench printed no {', '.join(missing)}")
    if model["range_positions"] < positions or model["range_calibrations"] < calibrations:
        raise BenchError(f"{model['range_calibrations']:.0f} calibrations at "
                         f"{model['range_positions']:.0f} positions over the trim range, "
                         f"fewer than {calibrations} at {positions}")
    return {name: model[name] for name in RANGE_FIGURES}


def run_model(params, folder, options=()):
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", "model.vvp", str(ROOT / "model/model_tb.sv"),
         str(ROOT / "model/gonda_model.sv"), str(ROOT / "rtl/gonda_cal.sv")],
        cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("icarus could not build the model bench:\n" + build.stdout + build.stderr)
    args = [f"+{name}={value:.9g}" for name, value in params.items()]
    done = subprocess.run(["vvp", "-n", "model.vvp"] + args + list(options), cwd=folder,
                          capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "bench_complete = 1" not in done.stdout:
        raise BenchError("the model bench did not finish (see model.log)")
    if re.search(r"^fail:", done.stdout, re.M):
        raise BenchError("the model bench failed (see model.log)")
    return figures(done.stdout)


def agreement(model, transistor):
    """Larger difference of the two full-scale outputs, model against transistors, in mV."""
    low = abs(model["model_vh_m200_v"] - transistor[0]["held"])
    high = abs(model["model_vh_p200_v"] - transistor[2]["held"])
    return 1e3 * max(low, high)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    cells = netlist_path.read_text()
    extracted = "xzcd_o4p" in cells
    netlist = folder / "model_cells.spice"
    netlist.write_text(unique_subcircuits(cells))

    given = subcircuits(cells)

    def deck(path, params=None):
        return prepare((ROOT / path).read_text(), header, netlist, params or {}, extracted, given)

    # BLOCK RUNS
    reference = run_deck("conversion_ref", deck("model/conversion.sp", {"code": REFERENCE_CODE}),
                         folder, ["cf_f", "vexc_v"])
    (folder / "conversion.txt").replace(folder / "conversion_ref.txt")
    table = read_table(folder / "conversion_ref.txt")
    normal, cal = conversions(table)
    zero = normal[sorted(NORMAL_CONVERSIONS).index(ZERO_CONVERSION)]
    trim = run_deck("trim_charge", trim_deck(deck("model/trim_charge.sp"), table, zero), folder,
                    [f"bit{i}_fc" for i in range(7)] + ["calm_fc"])
    noise = run_deck("noise", deck("benches/noise.sp"), folder,
                     ["cf_pf", "cx_pf", "term_cl_uv", "term_detector_uv", "term_other_uv"])
    comp = run_deck("comp", deck("benches/comp.sp"), folder, ["offset_mv"])
    comp_noise = run_deck("comp_noise", deck("benches/comp_noise.sp"), folder, ["noise_uv"])
    params = model_parameters(normal, cal, trim, noise, comp, comp_noise, reference["vexc_v"], temp_c)

    # MODEL
    model = run_model(params, folder)
    spread = check_range(model)
    code = int(model["model_code"])

    # TRANSISTORS AT THE MODEL'S CODE
    run_deck("conversion_code", deck("model/conversion.sp", {"code": code}), folder,
             ["cf_f", "vexc_v"])
    transistor, _ = conversions(read_table(folder / "conversion.txt"))

    # FIGURES
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    print(f"cf_replica_pf = {reference['cf_f'] * 1e12:.5g}")
    print(f"vexc_v = {reference['vexc_v']:.6g}")
    print(f"overshoot_mv = {normal[1]['slope'] * normal[1]['delay'] * 1e3:.4f}")
    print(f"half_step_mv = {-trim['calm_fc'] / params['cf_pf']:.4f}")
    print(f"trim_step_mv = {-trim['bit0_fc'] / params['cf_pf']:.4f}")
    print(f"mode_difference_mv = {(params['cal_ref'] - params['out_ref']) * 1e3 + trim['calm_fc'] / params['cf_pf']:.4f}")
    vote = math.sqrt(sum(params[k] ** 2 for k in
                         ("reset_noise", "hold_noise", "det_noise", "other_noise", "comp_noise")))
    print(f"vote_noise_mv = {vote * 1e3:.4f}")
    for name in ("model_code", "model_cal_clocks", "model_vh_m200_v", "model_vh_0_v",
                 "model_vh_p200_v", "model_offset_mv", "noisy_not_done", "noisy_max_cal_clocks",
                 "noisy_worst_residual_mv", "noisy_worst_offset_mv", "noisy_mean_offset_mv",
                 "noisy_rms_offset_mv"):
        print(f"{name} = {model[name]:.6g}")
    for name, value in spread.items():
        print(f"{name} = {value:.6g}")
    print(f"code = {code}")
    for label, result in zip(("m200", "0", "p200"), transistor):
        print(f"transistor_vh_{label}_v = {result['held']:.7f}")
    print(f"residual_mv = {(transistor[1]['held'] - transistor[1]['vcm']) * 1e3:.4f}")
    print(f"agreement_mv = {agreement(model, transistor):.4f}")
    print("The transistor outputs are simulated at the model's calibrated code; the model's "
          "parameters come from the block runs above at the same corner.")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
