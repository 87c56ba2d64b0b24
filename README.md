# Gonda

Gonda is an open SKY130 IP block that reads a differential capacitive MEMS pressure sensor. It is a
comparator-based switched-capacitor (CBSC) charge amplifier: a zero-crossing detector and two ramp
currents take the place of the opamp, and a start-up search over a 7-bit trim capacitor array
removes the output offset. It converts at 1 MS/s from 1.6 to 1.98 V and -20 to 85 C.

The design follows the dual-ramp charge transfer of T. Sepke et al., "Comparator-Based
Switched-Capacitor Circuits For Scaled CMOS Technologies", ISSCC 2006, paper 12.4 (its figures
12.4.2 and 12.4.5).

The datasheet (`doc/datasheet.md`) gives the block diagram, the ports, the operating conditions,
every figure at each corner with its source, and the main curves.

## Blocks

| block | file | content |
|---|---|---|
| zcd | `cells/zcd.spice` | band-limited input stage with clamps, three triode-loaded stages, level converter |
| isrc | `cells/isrc.spice` | cascoded I1 and I2 with steering switches, preset switch |
| ssw | `cells/ssw.spice` | bootstrapped NMOS sampling switch, thick-oxide device on the boosted node |
| sampnet | `cells/sampnet.spice` | Cf, CL, low-Vt resets, excitation drivers held while CALM is high |
| trimdac | `cells/trimdac.spice` | 127 units of 5 fF switched between VTRH and VTRL, plus the calibration half step |
| comp | `cells/comp.spice` | input switch, preamplifier with offset storage in PH2, StrongARM latch, SR latch |
| bias | `cells/bias.spice` | 10 uA reference of four w = 2 units (the tails' own), mirror and cascode biases |
| rampctl | `cells/rampctl.spice` | static CMOS: preset and blanking timers charged from the I1 bias, E1 to E2 on DET rise, S open on DET fall |
| phasegen | `cells/phasegen.spice` | static CMOS: non-overlapping phases, STROBE and VOTE from RC delays into Schmitt stages |
| core, afe | `cells/core.spice`, `cells/afe.spice` | the core (zcd, isrc, ssw) and the whole analog channel |
| cal | `rtl/gonda_cal.sv` | start-up calibration logic |

The core is drawn by `layout/core.py` (gdstk): 65 x 177 um, with the detector's input pair as a
common-centroid array in its own p-well in deep n-well, and interdigitated tails with dummies.

![Core layout](doc/core_layout.png)

## Real-number model

`model/gonda_model.sv` converts once a clock with the same ports as the channel (CLK, TRIM, CALM,
COMP, VOTE, plus the sensor's dC and the held output as reals), so `rtl/gonda_cal.sv` runs against
it unchanged. It converts at the start of PH2 with the code present then, its comparator decides
30 ns into PH1 and its VOTE rises 45 ns into PH1. A conversion is

    VX0 = out_ref + gain * dC + trim(code)         (calibration mode: cal_ref + trim(code))
    VH  = VX0 - slope(VX0) * delay(VX0) + pedestal(VX0) + noise

where VX0 is VO when X crosses VCM, `trim(code) = -(sum of the set bits' charge - bit 6's) / Cf`, the
fine-ramp overshoot is the fine slope I2/C_VO times the delay from the crossing to S open, and the
pedestal is what VH gains on that ramp's line when S opens. The level-dependent terms are
quadratics through three measured levels. Noise is seeded: kT/C of X (sqrt(kT C_X)/Cf), the hold
capacitor, the detector and the other terms at VO, and the comparator's own noise on each vote,
whose trip point is the comparator's systematic offset.

The `model` bench (`model/bench.py`) takes every parameter from block runs at its corner, through
the kit header and cells that signoff hands it:

| parameter | run |
|---|---|
| out_ref, gain, Cf, slope, delay, pedestal, beta, cal_ref | `model/conversion.sp`: the channel at code 64, core extracted, -200, 0 and +200 fF and one conversion in calibration mode |
| bit charges, calibration unit | `model/trim_charge.sp`: nine trim arrays driven by the 0 fF conversion's own X and PH2, integrated up to the crossing |
| comparator trip point and noise | `benches/comp.sp`, `benches/comp_noise.sp` |
| C_X, hold, detector and other noise | `benches/noise.sp` (core extracted) |

The bench then lets the model calibrate with its noise off, runs the transistor channel at the
model's code for -200, 0 and +200 fF, and prints `agreement_mv`, the larger difference of the two
full-scale outputs. It also runs 200 seeded calibrations with the noise on. The logic bench
(`tb/gonda_cal_tb.sv`) runs the RTL around the same model at its design values.

## Results

The figures come from the work-tree sign-off run of commit 6750c7a (quieter detector, noisy
calibrations across the trim range), which ran `signoff run signoff/core.toml` and `signoff run
signoff/gonda.toml` on 8 cores, except where the source says otherwise. The datasheet gives each
row at every corner. Every deck that instantiates `core` simulates its Magic extraction
(capacitance only) with the other blocks as schematics with junction areas and estimated wire
loads. signoff's table labels the rows of a models configuration "schematic" even then, so the
source column below says which. Corners: tt (tt, 1.8 V, 27 C), slow (ss, 1.6 V, -20 C, high R and
C) and fast (ff, 1.98 V, 85 C, low R and C).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| full-scale error, whole channel (function) | <= 10 mV | 1.28 mV | 0.49 mV | 0.44 mV | core extracted, bench `channel` |
| gain error, 17 points at code 64 | <= 1.5 % | 0.095 % | 0.061 % | 0.096 % | core extracted, bench `sweep` |
| INL, 17 points at code 64 | <= 1.5 mV | 0.18 mV | 0.19 mV | 0.40 mV | core extracted, bench `sweep`, whose sensor is a controlled-source model; two fixed capacitors read a larger INL at fast (datasheet, under the rows of the specification) |
| alternating full scale against the line | <= 1.5 mV | 0.20 mV | 0.074 mV | 0.48 mV | core extracted, bench `sweep`, the same sensor model |
| offset after calibration | <= 2 mV | 0.73 mV | 0.46 mV | 0.027 mV | core extracted, bench `channel` |
| offset before calibration, reset code, calibration mode (printed only) | none | 23.8 mV | 22.7 mV | 25.8 mV | core extracted, bench `channel` |
| offset before calibration, reset code, normal mode (printed only) | none | -24.9 mV | -23.8 mV | -26.6 mV | core extracted, `signoff/core.toml`, bench `core` |
| mismatch, 20 samples at slow, worst | <= 3 mV | | 1.19 mV | | core extracted, bench `channel` |
| calibration time | <= 40 clocks | 16 | 16 | 16 | core extracted with RTL, bench `channel` |
| calibration time, one vote a clock (project row) | <= 18 clocks | 16 | 16 | 16 | core extracted with RTL, bench `channel` |
| last trim change before PH1 falls (project row) | >= 120 ns | 448 ns | 429 ns | 456 ns | core extracted with RTL, bench `channel` |
| first conversion after DONE against a later one (project row) | <= 0.1 mV | 0.041 mV | 0.065 mV | 0.044 mV | core extracted with RTL, bench `channel` |
| output noise (estimate from .noise) | <= 700 uV rms | 284 uV | 218 uV | 383 uV | core extracted, bench `noise` |
| supply current, VDD only | <= 500 uA | 267 uA | | | core extracted, bench `channel` |
| current drawn from VEXH, VEXL, VTRH, VTRL and VCM (printed only) | | 4.02, -4.02, 0.13, -0.13, -0.03 uA | 4.02, -4.02, 0.16, -0.17, -0.03 uA | 4.02, -4.02, 0.11, -0.11, -0.03 uA | core extracted, bench `channel` |
| comparator offset sigma, 30 samples | <= 0.6 mV | 0.19 mV | 0.14 mV | 0.32 mV | schematic, bench `comp` |
| detector delay at the fine crossing (project rows) | <= 12 ns tt, <= 20 ns | 14.0 ns, missed | 15.3 ns | 13.6 ns | core extracted, bench `zcd` |
| core gain error, three conversions | <= 1.5 % | 0.068 % | 0.073 % | 0.037 % | core extracted, `signoff/core.toml`, bench `core` |
| core DRC (Magic, KLayout) and LVS | clean | clean | | | layout, `signoff/core.toml` |
| model agreement, calibrated full scale | <= 1 mV | 0.050 mV | 0.033 mV | 0.097 mV | model against the transistors (core extracted) at the model's code, bench `model` |
| INL, 1001 points (printed only) | | 0.18 mV | 0.17 mV | 0.17 mV | model, `make model-records` |
| SNDR, full-scale sine, 4096 conversions (printed only) | | 59.4 dB | 60.3 dB | 58.2 dB | model with noise, `make model-records` |
| worst offset after a noisy calibration, 1000 seeds (printed only) | | 1.29 mV | -1.67 mV | -1.80 mV | model with noise, `make model-records` |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | RTL, bench `logic` |
| worst noisy calibration residual, 200 seeds at the corner's own offset (project row) | <= 1.4 mV | 1.38 mV | 1.61 mV, missed | 1.66 mV, missed | model with each corner's parameters, bench `model` |
| worst offset after noisy calibration, 200 seeds (project row) | <= 2 mV | 1.29 mV | 1.67 mV | 1.80 mV | model with each corner's parameters, bench `model` |
| worst offset after noisy calibration, 17,018 across the trim range (project row) | <= 2 mV | 1.69 mV | 1.84 mV | 1.80 mV | model with each corner's parameters, bench `model` |
| share of those over 1 mV (printed only) | | 9.9 % | 13.5 % | 9.4 % | model with each corner's parameters, bench `model` |
| sampling-switch device voltage margin (project row) | >= 0 V | -0.12 V, missed | -0.13 V, missed | -0.04 V, missed | schematic, bench `ssw` |
| flow violations, slack slow and fast | 0, >= 0, >= 0 | 0, 0.59 ns, 0.12 ns | | | OpenROAD on sky130hd, bench `flow` |
| INL at 2 MS/s (stretch) | <= 1.5 mV | 0.16 mV | | | core extracted, bench `sweep_2ms` |
| offset at 2 MS/s (stretch) | <= 2 mV | 0.27 mV | | | core extracted, bench `channel_2ms` |

The supply current is what VDD delivers over the converting clocks after calibration, bench
current IBIAS included. The bench levels' currents are averages over the same clocks, and the
excitation levels charge the sensor's 2 pF sides once a clock.

The block budgets (detector delay, noise and headroom, switch error and device voltages, clock
phases, blanking and its margin, S outside PH2, ramp times) are rows of `signoff/gonda.toml` too.
`signoff/pending` lists every row that is not met, with its figure. The long records on the model
(`make model-records`: a 1001-point sweep, a 4096-point spectrum and 1000 seeded calibrations at
each corner) are in `doc/model_records.txt`, and the 17-point transistor sweep of every corner
point by point in `doc/sweep_corners.txt`. Both were generated from the model and sweep runs of
the same run. The crossed corners (`make crossed`, `doc/crossed_corners.txt`) were rerun at
commit 49aa122, and the offset over temperature (`make offset-drift`, `doc/offset_drift.txt`) and
the calibration with its null on bit 6's threshold (`make threshold-check`,
`doc/threshold_check.txt`) at 8fea92a, all on the same circuits as the sign-off run. The split of the calibrated offset into its terms (`make offset-split`,
`doc/offset_split.txt`) was rerun at commit a33d5c3 on the channel runs of the same sign-off run.
Quantisation is the largest term at every corner, and the comparator's trip point (at most
0.24 mV) the largest systematic one. Every configuration runs gear at reltol = 5e-5 with device bypass, which holds
the core deck's outputs (core extracted) within 0.082 mV of a much tighter run at every corner,
also with the channel and sweep decks' solver and step (`make settings-check`,
`doc/settings_check.txt`).

![Sweep at tt](doc/sweep_tt.png)

The plot is the tt sweep (core extracted) of the same run, drawn by `python3 -m measure.plot`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines, which
judges every row of the specification over the corners from the project's own benches. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which also lists the parts not built yet.

## Use

The tools come with the machine image: ngspice 45 with its `d_cosim` Icarus bridge, Icarus Verilog
13, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff`. The Python packages
(numpy, scipy, pytest, matplotlib and gdstk) are pinned in `requirements.txt`, which `make deps`
installs; every command below that runs Python calls it first.

| command | what it does |
|---|---|
| `make channel` | the main job: the whole channel at tt from reset (calibration, then -200, 0 and +200 fF) beside the 17-point sweep, the figures, and `build/sweep_tt.png`; 8.5 minutes with the kit-cell clocking blocks |
| `make test` | the measurement code's and tools' tests; 6 seconds |
| `make layout` | the core's GDS in `build/layout/core.gds` |
| `make bench BENCH=zcd CORNER=slow` | one bench at one corner |
| `make signoff` | the whole sign-off run of both configurations, as CI does it; about 30 minutes on 8 cores |
| `make crossed` | the block benches at the crossed corners, into `doc/crossed_corners.txt` |
| `make offset-split` | the terms of the calibrated offset of the last sign-off run, into `doc/offset_split.txt` |
| `make offset-drift` | calibrates at 27 C and converts at that code at -20 and 85 C at tt, ss and ff, into `doc/offset_drift.txt`; `JOBS` sets the cores |
| `make threshold-check` | calibrates the tt channel with its null placed on bit 6's threshold, against the model, into `doc/threshold_check.txt` |
| `make model` | the model bench at every corner: block runs, the model's calibration and the transistors at its code; about 5 minutes on 3 cores |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run (`RUN`, named by `RUN_NAME`) and the model on its parameters; 10 seconds |
| `make model-records` | long records on the model (1001-point sweep, 4096-point spectrum, 1000 seeded calibrations) at each corner's parameters, into `doc/model_records.txt` |
| `make profile` | reruns the tt channel deck of the last sign-off run alone on one thread and counts the time points after each clocking edge; 5 minutes |
| `make sweeps` | the 17-point transistor sweep at every corner, into `doc/sweep_corners.txt`; about 6 minutes on 3 cores |
| `make settings-check` | the core deck at other simulator settings against a much tighter run, into `doc/settings_check.txt`; about 30 minutes on 8 cores |
| `make tables` | the gm/ID and cell delay tables in `tables/` |

The times of `make channel` and `make test` are from a fresh clone of commit 282faa0 with an empty
HOME on an idle 8-core machine (the channel run took 8.5 minutes and the sweep 6.1 beside it),
before the clocking blocks were rebuilt. The work-tree sign-off run of commit 6750c7a took 41
minutes and 228 core-minutes of user time on 8 cores, with other simulations beside it for most of
its length. Its tt channel deck took 4.4 minutes alone on one thread (`make profile`, 210,940
Newton iterations).

The design notes are in `doc/`: the review of the plan (`doc/design_review.rst`) and the design
log (`doc/design_log.rst`).
