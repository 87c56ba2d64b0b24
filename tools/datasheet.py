"""Write doc/datasheet.md and its plots from a sign-off run, the model and doc/datasheet.template.md."""

import argparse
import csv
import hashlib
import json
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.fit import fit_line  # noqa: E402
from measure.spicelog import LogError, SpiceLog  # noqa: E402
from measure.sweep import paired_points  # noqa: E402
from tools import model_records  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
CONFIGS = {"gonda": "signoff/gonda.toml", "core": "signoff/core.toml"}
TRIM_BITS = 7

# Short names for the specification's rows; the project's own rows keep their description.
LABELS = {
    "function_tt": "full-scale error of the whole channel, typical",
    "function": "full-scale error of the whole channel",
    "mismatch": "offset after calibration, 20 mismatch samples at slow, worst",
    "offset_2ms": "offset after calibration at 2 MS/s",
    "gain_error": "gain error against the capacitor ratio, 17 points at code 64",
    "inl": "INL, 17 points at code 64",
    "inl_2ms": "INL at 2 MS/s",
    "model_agreement": "model against transistors, calibrated full scale",
    "offset": "offset after calibration",
    "offset_before": "offset before calibration, reset code, calibration mode",
    "cal_clocks": "calibration time from reset release",
    "noise": "output noise (estimate from .noise)",
    "supply_current": "supply current, 1.8 V, 27 C",
    "comp_offset": "comparator offset sigma, 30 samples",
    "logic_bench": "failures of the logic's self-checking bench",
    "logic_reset": "unknown outputs after reset (Icarus)",
    "flow_violations": "routing and DRC violations of the logic's flow",
    "flow_slack_slow": "worst slack at the slow corner, 5 % derate",
    "flow_slack_fast": "worst slack at the fast corner, 5 % derate",
    "core_gain_error": "gain error of the drawn core, three conversions",
    "core_offset_code64": "offset before calibration, reset code, normal mode",
}


class DatasheetError(RuntimeError):
    pass


# SIGN-OFF RUN
def read_values(path):
    """values.csv as {row: [(where, value, unit)]}."""
    if not path.exists():
        raise DatasheetError(f"{path}: missing")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable value {record['value']!r} of {record['row']}")
            if not np.isfinite(value):
                raise DatasheetError(f"{path}: {record['row']} at {record['where']} is not a number")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_statuses(table_path, specs):
    """Each row's status word as signoff's table gives it, matched to the rows in their order."""
    if not table_path.exists():
        raise DatasheetError(f"{table_path}: missing")
    lines = [line for line in table_path.read_text().splitlines() if line.startswith("| ")]
    body = [line for line in lines[1:] if not line.startswith("|---")]
    if len(body) != len(specs):
        raise DatasheetError(f"{table_path}: {len(body)} rows for {len(specs)} specified rows")
    statuses = {}
    for line, spec in zip(body, specs):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        about = spec.get("about", "").replace("|", "\\|")
        if cells[0] != about:
            raise DatasheetError(f"{table_path}: row {cells[0]!r} where {spec['name']} was expected")
        status = cells[-1]
        if status.startswith("met"):
            word = "met"
        elif status.startswith("missed"):
            word = "missed"
        elif status.startswith("not measured"):
            word = "no value"
        elif status.startswith("measured"):
            word = "printed"
        else:
            raise DatasheetError(f"{table_path}: unknown status {status!r} of {spec['name']}")
        statuses[spec["name"]] = word
    return statuses


def changed_inputs(report_path):
    """Source files that differ from the ones the run read (files under build/ are not compared)."""
    report = json.loads(report_path.read_text())
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = (ROOT / name).resolve()
        if "build" in path.relative_to(ROOT).parts:
            continue
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(str(path.relative_to(ROOT)))
    return changed


# CONFIGURATIONS
def load_config(path):
    config = tomllib.loads((ROOT / path).read_text())
    specs = []
    if "include" in config:
        specs += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    specs += config.get("spec", [])
    return config, specs


def deck_netlist(deck):
    """'extracted' where the deck instantiates the drawn core (directly or through afe)."""
    for line in (ROOT / deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "=" not in words[-1] \
                and words[-1].lower() in ("core", "afe"):
            return "extracted"
    return "schematic"


def sources(config):
    """{bench: source tag} for every bench of a configuration."""
    tags = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if "deck" in bench:
            tags[name] = deck_netlist(bench["deck"])
        elif name == "model":
            tags[name] = "model"
        elif name == "logic":
            tags[name] = "model"
        elif name == "flow":
            tags[name] = "extracted"
        else:
            raise DatasheetError(f"no source known for bench {name}")
    return tags


def source_of(spec, tags, config_name):
    bench = spec["figure"].split(".")[0]
    if bench not in tags:
        raise DatasheetError(f"{spec['name']}: bench {bench} is not in {CONFIGS[config_name]}")
    tag = tags[bench]
    if spec["figure"] == "model.agreement_mv":
        tag = "model against extracted"
    return f"{tag} ({bench})"


# FORMATTING
def number(value):
    """Three significant figures, whole numbers as integers."""
    magnitude = abs(value)
    if magnitude < 5e-5:
        return "0"
    if value == round(value) and magnitude < 1e6:
        return f"{int(round(value))}"
    if magnitude >= 100:
        return f"{value:.0f}"
    decimals = min(4, max(0, 2 - int(np.floor(np.log10(magnitude)))))
    return f"{value:.{decimals}f}"


def limit_text(spec):
    parts = []
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    return ", ".join(parts) if parts else "printed"


def corner_cells(spec, values):
    """The row's value at tt, slow and fast, and a note where the row is a statistic."""
    cells = {corner: "" for corner in CORNERS}
    entries = values.get(spec["name"], [])
    for corner in CORNERS:
        found = [value for where, value, _ in entries if where.split(",")[0].split()[0] == corner]
        if not found:
            continue
        if len(found) > 1:
            cells[corner] = f"{number(max(found, key=abs))} (worst of {len(found)})"
        elif spec.get("statistic") == "sigma":
            cells[corner] = f"{number(found[0])} (sigma of {spec.get('samples', '?')})"
        else:
            cells[corner] = number(found[0])
    return cells


def spec_table(specs, values, statuses, tags, config_name, labels=True):
    lines = ["| row | limit | tt | slow | fast | source | status |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        cells = corner_cells(spec, values)
        label = LABELS.get(spec["name"], spec.get("about", spec["name"])) if labels else spec.get(
            "about", spec["name"])
        status = statuses[spec["name"]]
        if spec.get("stretch") and status != "printed":
            status += ", stretch"
        unit = spec.get("unit", "")
        if unit:
            label += f" ({unit})"
        lines.append(f"| {label} | {limit_text(spec)} | {cells['tt']} | {cells['slow']} | {cells['fast']} "
                     f"| {source_of(spec, tags, config_name)} | {status} |")
    return "\n".join(lines)


def pending_list(path):
    lines = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition("  ")
        lines.append(f"- `{key.strip()}`: {reason.strip()}")
    return "\n".join(lines) if lines else "None."


# MODEL RUNS
def parse_trace(text, corner):
    """Votes (clock, code, comp, VH) of one calibration and its end (code, clocks, done, offset)."""
    votes = []
    final = None
    for line in text.splitlines():
        vote = re.match(r"^vote (\d+) code (\d+) comp ([01]) vh (\S+)$", line)
        end = re.match(r"^code (\d+) clocks (\d+) done ([01]) offset (\S+)$", line)
        if vote:
            votes.append((int(vote.group(1)), int(vote.group(2)), int(vote.group(3)), float(vote.group(4))))
        elif end:
            final = (int(end.group(1)), int(end.group(2)), int(end.group(3)), float(end.group(4)))
        elif line.startswith(("vote ", "code ")):
            raise DatasheetError(f"trace {corner}: unreadable line {line!r}")
    if final is None or not votes or "bench_complete = 1" not in text:
        raise DatasheetError(f"trace {corner}: the calibration did not finish")
    if final[2] != 1:
        raise DatasheetError(f"trace {corner}: the calibration did not end")
    return votes, final


def trace(folder, params, corner):
    return parse_trace(model_records.simulate(folder, params, "+mode=trace", "+seed=0"), corner)


def model_runs(spec_folder):
    results = {}
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        model_records.build(folder)
        for corner in CORNERS:
            log = spec_folder / "model" / corner / "command.log"
            if not log.exists():
                raise DatasheetError(f"{log}: missing")
            params = model_records.parameters(log.read_text(), str(log))
            record = model_records.corner_records(folder, params, corner)
            record["trace"] = trace(folder, params, corner)
            results[corner] = record
    return results


def transistor_code(spec_folder, corner):
    """The channel's calibrated code, read from the trim lines that its bench prints."""
    log = SpiceLog.read(spec_folder / "channel" / corner / "run.log")
    vdd = log.get("vdd_v")
    bits = [log.get(f"trim_bit_{bit}") > vdd / 2 for bit in range(TRIM_BITS)]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def transistor_sweep(spec_folder, corner):
    log = SpiceLog.read(spec_folder / "sweep" / corner / "run.log")
    dc_ff, vh = paired_points(log, "dc_ff_", "vh_")
    order = np.argsort(dc_ff)
    dc_ff, vh = dc_ff[order], vh[order]
    return dc_ff, vh, fit_line(dc_ff, vh).residuals


# PLOTS
def finish(figure, axes, path):
    import matplotlib.pyplot as plt

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def plots(spec_folder, model, out_folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
    files = {}

    figure, (transfer, inl) = plt.subplots(2, 1, figsize=(5.5, 6), sharex=True)
    for corner in CORNERS:
        dc_ff, vh, residuals = transistor_sweep(spec_folder, corner)
        transfer.plot(dc_ff, vh, "o-", markersize=3, linewidth=0.8, color=colours[corner], label=corner)
        inl.plot(dc_ff, residuals * 1e3, "o", markersize=3, color=colours[corner],
                 label=f"{corner}, transistors")
        points = model[corner]["sweep_points"]
        line = fit_line(points[:, 0], points[:, 1])
        inl.plot(points[:, 0], line.residuals * 1e3, "-", linewidth=0.8, color=colours[corner],
                 label=f"{corner}, model")
    transfer.set_ylabel("VH (V)")
    transfer.set_title("Transfer curve (transistors, core extracted)")
    transfer.legend(fontsize=7)
    inl.set_xlabel("dC (fF)")
    inl.set_ylabel("INL (mV)")
    inl.set_title("INL: 17 points on transistors, 1001 on the model")
    inl.legend(fontsize=6, ncol=3)
    files["transfer"] = finish(figure, (transfer, inl), out_folder / "datasheet_transfer.png")

    figure, trace_axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        votes, final = model[corner]["trace"]
        clocks = [vote[0] for vote in votes] + [votes[-1][0] + 1]
        codes = [vote[1] for vote in votes] + [final[0]]
        trace_axis.step(clocks, codes, where="post", color=colours[corner],
                        label=f"{corner}: model {final[0]}, transistors {transistor_code(spec_folder, corner)}")
    trace_axis.set_xlabel("VOTE clock after reset release")
    trace_axis.set_ylabel("trim code converted")
    trace_axis.set_title("Calibration trace (model, noise off)")
    trace_axis.legend(fontsize=7, title="final code", title_fontsize=7)
    files["calibration"] = finish(figure, (trace_axis,), out_folder / "datasheet_calibration.png")

    figure, spectrum_axis = plt.subplots(figsize=(5.5, 3.2))
    sine = model["tt"]["sine_points"][:, 1]
    bins = model_records.power_bins(sine)
    full_scale = model["tt"]["full_scale_v"] ** 2 / 2
    spectrum_axis.plot(np.arange(1, len(bins)) / len(sine), 10 * np.log10(bins[1:] / full_scale), linewidth=0.5)
    tone = model["tt"]["tone"]
    spectrum_axis.set_xlabel("frequency / conversion rate")
    spectrum_axis.set_ylabel("dBFS")
    spectrum_axis.set_title(f"Spectrum at tt (model, noise on): SNDR {tone['sndr_db']:.1f} dB, "
                            f"SFDR {tone['sfdr_db']:.1f} dB", fontsize=9)
    files["spectrum"] = finish(figure, (spectrum_axis,), out_folder / "datasheet_spectrum.png")
    return files


# MODEL TABLE
def model_table(model):
    rows = [
        ("gain error against the capacitor ratio, 1001 points (%)", lambda r: r["sweep"]["gain_error_pct"]),
        ("INL, 1001 points (mV)", lambda r: r["sweep"]["inl_mv"]),
        ("SNDR, full-scale sine, 4096 conversions (dB)", lambda r: r["tone"]["sndr_db"]),
        ("SFDR (dB)", lambda r: r["tone"]["sfdr_db"]),
        ("noise and distortion (uV rms)", lambda r: r["tone"]["error_uv"]),
        ("offset after calibration, noise off (mV)", lambda r: r["trace"][1][3] * 1e3),
        ("calibration clocks, noise off", lambda r: r["trace"][1][1]),
        (f"offset after a noisy calibration, mean of {model_records.SEEDS} seeds (mV)",
         lambda r: r["spread"]["mean_mv"]),
        ("the same, sigma (mV)", lambda r: r["spread"]["sigma_mv"]),
        ("the same, worst (mV)", lambda r: r["spread"]["worst_mv"]),
        ("the same, calibrations over 2 mV", lambda r: r["spread"]["over_limit"]),
        ("the same, longest calibration (clocks)", lambda r: r["spread"]["max_clocks"]),
    ]
    lines = ["| figure (model) | tt | slow | fast |", "|---|---|---|---|"]
    for label, pick in rows:
        lines.append(f"| {label} | " + " | ".join(number(float(pick(model[corner]))) for corner in CORNERS)
                     + " |")
    return "\n".join(lines)


# DOCUMENT
def fill(template, fields):
    def replace(match):
        name = match.group(1)
        if name not in fields:
            raise DatasheetError(f"template field {{{{{name}}}}} has no value")
        return fields[name]
    text = re.sub(r"\{\{(\w+)\}\}", replace, template)
    return text


def build(run, run_name, out, template):
    specs = {}
    values = {}
    statuses = {}
    tags = {}
    changed = []
    for config_name, config_path in CONFIGS.items():
        config, spec_list = load_config(config_path)
        spec_folder = run / config_name / "spec"
        specs[config_name] = spec_list
        values[config_name] = read_values(spec_folder / "values.csv")
        statuses[config_name] = read_statuses(spec_folder / "table.md", spec_list)
        tags[config_name] = sources(config)
        changed += changed_inputs(run / config_name / "report.json")

    locked_names = {spec["name"] for spec in
                    tomllib.loads((ROOT / "signoff/gonda.limits.toml").read_text())["spec"]}
    gonda_specs = specs["gonda"]
    locked = [spec for spec in gonda_specs if spec["name"] in locked_names]
    own = [spec for spec in gonda_specs if spec["name"] not in locked_names]

    gonda_folder = run / "gonda" / "spec"
    model = model_runs(gonda_folder)
    files = plots(gonda_folder, model, out.parent)

    if changed:
        inputs = ("These source files have changed since that run, so its figures may not hold for "
                  "them: " + ", ".join(f"`{name}`" for name in sorted(set(changed))) + ".")
    else:
        inputs = "Every source file that the run read is unchanged since."
    fields = {
        "run": run_name,
        "inputs": inputs,
        "specification": spec_table(locked, values["gonda"], statuses["gonda"], tags["gonda"], "gonda")
        + "\n" + spec_table(specs["core"], values["core"], statuses["core"], tags["core"], "core").split(
            "\n", 2)[2],
        "budgets": spec_table(own, values["gonda"], statuses["gonda"], tags["gonda"], "gonda", labels=False),
        "model": model_table(model),
        "pending": pending_list(ROOT / "signoff/pending"),
        "transfer_png": files["transfer"].name,
        "calibration_png": files["calibration"].name,
        "spectrum_png": files["spectrum"].name,
    }
    note = (f"<!-- Generated by tools/datasheet.py (make datasheet) from {template.name} and the run "
            "named below. Edit the template, not this file. -->\n")
    out.write_text(note + fill(template.read_text(), fields))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the sign-off run's folder, holding gonda/ and core/")
    parser.add_argument("--name", required=True, help="the run as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--template", type=Path, default=ROOT / "doc/datasheet.template.md")
    args = parser.parse_args(argv)
    out = build(args.run, args.name, args.out, args.template)
    print(f"wrote {out} and its plots")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, LogError, model_records.RecordError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
