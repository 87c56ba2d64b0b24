"""Calibrate at tt with the null placed on bit 6's decision threshold, on transistors and on the model."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.channel import measure  # noqa: E402
from measure.spicelog import LogError, SpiceLog  # noqa: E402
from model.bench import BenchError, run_model  # noqa: E402
from tools import model_records  # noqa: E402
from tools.datasheet import DatasheetError, parse_trace  # noqa: E402
from tools.offset_split import simulate  # noqa: E402

CONFIG = "signoff/studies/studies.toml"
CORNER = "tt"
SENSOR_END = "cvh vh 0 0.1p"

# A bench step through 10 fF puts placed_fc of charge on X in every conversion, calibration included.
# X's reset takes the charge off again in PH1, as it does the trim plates' kick.
PLACED_LINES = """
* PLACED OFFSET
vplace place_src 0 pulse(0 {placed_fc/10} 503n 2n 2n 515n 1u)
rplace place_src place 50
cplace place x 10f
"""
TRIAL_CODE = 64  # bit 6 set and the bits below clear, the reset code
PLACEMENT_LIMIT_MV = 0.1  # bit 6 margin of the placed run, a fifth of a vote's noise at tt
MODEL_PARAMETERS = ["vcm", "out_ref", "cal_ref", "gain", "cf_pf", "beta", "calm_fc", "cal_slope",
                    "cal_delay", "cal_pedestal", "comp_trip", "reset_noise", "hold_noise", "det_noise",
                    "other_noise", "comp_noise"] + [f"bit{i}_fc" for i in range(7)] + [
                    f"{name}{i}" for i in range(3) for name in ("level", "slope", "delay", "pedestal")]


def placed_deck(text, root):
    """The channel deck with the placed charge added after its sensor, its includes made absolute."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("Gonda whole channel"):
        raise ValueError("the channel deck does not start with its title line")
    ends = [i for i, line in enumerate(lines) if line.strip() == SENSOR_END]
    if len(ends) != 1:
        raise ValueError(f"the channel deck has {len(ends)} lines '{SENSOR_END}', not one")
    body = lines[1:ends[0] + 1] + PLACED_LINES.splitlines() + lines[ends[0] + 1:]
    body = [line.replace("../cells/", f"{root}/cells/") for line in body]
    title = lines[0] + ", with a charge placed on X"
    return "\n".join([title, ".param placed_fc=0"] + body) + "\n"


def placed_config(deck):
    return (f'include = "{CONFIG}"\n\n[[bench]]\nname = "channel_placed"\ndeck = "{deck}"\n'
            'post = "python3 -m measure.channel"\nminutes = 60\n')


def model_parameters(text):
    """The param_* values that the model bench printed, without their prefix."""
    found = {}
    for match in re.finditer(r"^param_(\w+) = (\S+)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"param_{match.group(1)} is {match.group(2)!r}, not a number") from None
    missing = [name for name in MODEL_PARAMETERS if name not in found]
    if missing:
        raise ValueError(f"the model bench log has no param_{', param_'.join(missing)}")
    return found


def placed_charge_fc(vh_trial, vcm, trip, cf):
    """Charge on X that moves the held output at the trial code onto the comparator's trip point.

    A charge q on X moves VO by -q/Cf, as a set trim bit does.
    """
    if cf <= 0:
        raise ValueError(f"Cf is {cf:g}, not a positive capacitance")
    shift = vcm + trip - vh_trial
    return -shift * cf * 1e15


def model_offset_v(charge_fc, beta, cf_pf):
    """The model's det_offset (at X) that moves its output as the placed charge does."""
    if beta <= 0 or cf_pf <= 0:
        raise ValueError(f"beta {beta:g} and Cf {cf_pf:g} pF must both be positive")
    return -charge_fc / cf_pf * 1e-3 * beta


def first_vote(text):
    """Code, decision and held output of the first vote in a traced model calibration."""
    votes, _ = parse_trace(text, CORNER)
    _, code, comp, vh = votes[0]
    return code, comp, vh


def placement(margin_mv):
    """Whether the placed run's null sits on the threshold, and the line that says so."""
    if abs(margin_mv) <= PLACEMENT_LIMIT_MV:
        return True, f"Placement passed: the placed run's bit 6 margin is within {PLACEMENT_LIMIT_MV} mV."
    return False, (f"Placement FAILED: the placed run's bit 6 margin of {margin_mv:.3f} mV is beyond "
                   f"{PLACEMENT_LIMIT_MV} mV, so its null is not on the threshold.")


def run_log(run, bench, name="run.log"):
    """The log of the single tt run of a bench, whose folder also names any --at settings."""
    folder = run / "spec" / bench
    found = [path for path in sorted(folder.glob(f"{CORNER}*"))
             if path.is_dir() and (path.name == CORNER or path.name.startswith(f"{CORNER}_"))]
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} runs at {CORNER}, not one")
    return found[0] / name


def channel_figures(path):
    log = SpiceLog.read(path)
    figures = measure(log)
    figures["code"] = int(round(log.get("final_code")))
    figures["vh_trial"], figures["vcm"], figures["cf"] = log.many("vh_before", "vcm_v", "cf_f")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "threshold_check.txt")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "threshold_check")
    args = parser.parse_args(argv)

    args.scratch = args.scratch.resolve()
    args.scratch.mkdir(parents=True, exist_ok=True)

    # CHANNEL AND MODEL AS THEY ARE
    reference_run = args.scratch / "reference"
    simulate(["channel", "model"], CORNER, {}, reference_run, args.jobs)
    reference = channel_figures(run_log(reference_run, "channel"))
    model_log = run_log(reference_run, "model", "command.log").read_text()
    params = model_parameters(model_log)
    model_reference = {name: float(value) for name, value in
                       re.findall(r"^(model_code|model_offset_mv) = (\S+)$", model_log, re.M)}
    if len(model_reference) != 2:
        raise SystemExit("the model bench log has no model_code or model_offset_mv")

    # PLACED OFFSET
    trip = params["comp_trip"]
    charge = placed_charge_fc(reference["vh_trial"], reference["vcm"], trip, reference["cf"])
    deck = args.scratch / "channel_placed.sp"
    deck.write_text(placed_deck((ROOT / "benches" / "channel.sp").read_text(), ROOT))
    config = args.scratch / "placed.toml"
    config.write_text(placed_config(deck))
    placed_run = args.scratch / "placed"
    simulate(["channel_placed"], CORNER, {"placed_fc": f"{charge:.4f}"}, placed_run, 1, config)
    placed = channel_figures(run_log(placed_run, "channel_placed"))
    margin_mv = (placed["vh_trial"] - placed["vcm"] - trip) * 1e3
    placed_on_threshold, placed_line = placement(margin_mv)

    # MODEL WITH THE SAME CHARGE
    model_folder = args.scratch / "model"
    model_folder.mkdir(parents=True, exist_ok=True)
    det_offset = model_offset_v(charge, params["beta"], params["cf_pf"])
    model_params = {**params, "det_offset": det_offset}
    model = run_model(model_params, model_folder)
    model_records.build(model_folder)
    trace = model_records.simulate(model_folder, {f"param_{name}": value for name, value in model_params.items()},
                                   "+mode=trace", "+seed=0")
    vote_code, _, vote_vh = first_vote(trace)
    if vote_code != TRIAL_CODE:
        raise SystemExit(f"the model's first vote is at code {vote_code}, not {TRIAL_CODE}")
    model_margin_mv = (vote_vh - params["vcm"] - trip) * 1e3

    # RECORD
    lines = [
        "Generated by tools/threshold_check.py (make threshold-check) from signoff sim runs of benches",
        "channel and model at tt (signoff/studies/studies.toml) and the model bench model/model_tb.sv at",
        "that run's parameters. The channel has the core extracted and every other analog block",
        "schematic, with the logic co-simulated from rtl/gonda_cal.sv.",
        "",
        "The placed run is benches/channel.sp with a bench step through 10 fF onto X added after the",
        f"sensor. It places {charge:.3f} fC on X in every conversion, which moves the held output by",
        f"{-charge / (reference['cf'] * 1e12):+.3f} mV at the channel's Cf of {reference['cf'] * 1e12:.4f} pF.",
        f"That puts the calibration-mode output at code {TRIAL_CODE} (bit 6's trial) of the run without it",
        f"on the comparator's trip point of {trip * 1e3:+.3f} mV.",
        f"The model takes it as det_offset = {det_offset * 1e3:+.4f} mV at X (beta {params['beta']:.5g}, "
        f"Cf {params['cf_pf']:.5g} pF).",
        "",
        f"{'run':34}{'code':>6}{'offset mV':>11}{'bit 6 margin mV':>17}",
        f"{'transistors, nothing placed':34}{reference['code']:>6}{reference['offset_after_signed_mv']:>11.3f}"
        f"{(reference['vh_trial'] - reference['vcm'] - trip) * 1e3:>17.3f}",
        f"{'transistors, charge placed':34}{placed['code']:>6}{placed['offset_after_signed_mv']:>11.3f}"
        f"{margin_mv:>17.3f}",
        f"{'model, nothing placed':34}{int(model_reference['model_code']):>6}"
        f"{model_reference['model_offset_mv']:>11.3f}{'':>17}",
        f"{'model, charge placed':34}{int(model['model_code']):>6}{model['model_offset_mv']:>11.3f}"
        f"{model_margin_mv:>17.3f}",
        "",
        "The bit 6 margin is the calibration-mode output at the trial code less VCM and the trip point,",
        "so a positive margin keeps bit 6 and a negative one clears it.",
        placed_line,
        f"Transistors, charge placed: {placed['cal_clocks']} calibration clocks, offset before calibration "
        f"{placed['offset_before_signed_mv']:.3f} mV.",
        f"Model, charge placed, 200 seeded noisy calibrations: worst offset {model['noisy_worst_offset_mv']:.3f} mV, "
        f"rms {model['noisy_rms_offset_mv']:.3f} mV, longest {int(model['noisy_max_cal_clocks'])} clocks.",
        f"Transistor code against model code, charge placed: {placed['code'] - int(model['model_code']):+d}; "
        f"offset difference {placed['offset_after_signed_mv'] - model['model_offset_mv']:+.3f} mV.",
    ]
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if placed_on_threshold else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DatasheetError, LogError, model_records.RecordError, OSError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"threshold check: {error}", file=sys.stderr)
        sys.exit(1)
