# Gonda

Gonda is an open SKY130 IP block that reads a differential capacitive MEMS pressure sensor. It is a
comparator-based switched-capacitor (CBSC) charge amplifier: a zero-crossing detector and two ramp
currents take the place of the opamp, and a start-up search over a 7-bit trim capacitor array
removes the output offset. It converts at 1 MS/s from 1.6 to 1.98 V and -20 to 85 C.

The design follows the dual-ramp charge transfer of T. Sepke et al., "Comparator-Based
Switched-Capacitor Circuits For Scaled CMOS Technologies", ISSCC 2006, paper 12.4 (its figures
12.4.2 and 12.4.5).

## Block diagram

```
 VEXH VEXL                          VTRH VTRL
   |  |                               |  |
 [sampnet]-EXP--||2p+dC--+      [trimdac 7 bit + half step]
   |      \-EXN--||2p-dC--+           |
   |        (sensor)      X ----------+-----||Cf 1p---- VO --[ssw]-- VH --+-- out
   |                      |                            |                  ||CL 1p
   |               VCM-[X reset]  [zcd] X vs VCM -DET-> [rampctl] P E1 E2 S  |
   |                                                   |               [comp] vs VCM
   |                              VDD-[I1 18u]-E1------+                   | COMP
   |                              VSS-[I2  3u]-E2------+                   v
   |                              VSS-[preset]--P------+       gonda_cal (RTL): SAR over TRIM,
 CLK -> [phasegen] -> PH1, PH2, STROBE          [bias] <- IBIAS   majority of three -> CALM, DONE
```

In PH1 (CLK high) the virtual ground X and the output plate of Cf are reset to VCM. In PH2 the
preset pulls VO to ground, the excitation and trim plates step, I1 ramps VO up until the detector
sees X cross VCM, and I2 brings it back down until the second crossing opens the sampling switch S.
The held output is VH = VCM - 2 dC Vexc / Cf, or -2.0 mV/fF with Vexc = 1 V and Cf = 1 pF. After
reset the logic holds CALM high, which freezes the excitation, and searches the trim code with the
comparator's majority of three votes per bit.

| block | file | content |
|---|---|---|
| zcd | `cells/zcd.spice` | band-limited input stage with clamps, three triode-loaded stages, level converter |
| isrc | `cells/isrc.spice` | cascoded I1 and I2 with steering switches, preset switch |
| ssw | `cells/ssw.spice` | bootstrapped NMOS sampling switch |
| sampnet | `cells/sampnet.spice` | Cf, CL, low-Vt resets, excitation drivers held while CALM is high |
| trimdac | `cells/trimdac.spice` | 127 units of 5 fF switched between VTRH and VTRL, plus the calibration half step |
| comp | `cells/comp.spice` | input switch, preamplifier with offset storage in PH2, StrongARM latch, SR latch |
| bias | `cells/bias.spice` | 10 uA reference, mirror and cascode biases |
| rampctl | `cells/rampctl.spice` | kit cells: preset window, blanking, E1 to E2 on DET rise, S open on DET fall |
| phasegen | `cells/phasegen.spice` | kit cells: non-overlapping phases and STROBE |
| core, afe | `cells/core.spice`, `cells/afe.spice` | the core (zcd, isrc, ssw) and the whole analog channel |
| cal | `rtl/gonda_cal.sv` | start-up calibration logic |

## Results

All figures come from one `signoff run signoff/gonda.toml` of this revision (schematic netlists
with junction areas and estimated wire loads, kit models, ngspice). No layout is drawn yet, so no
figure is from an extracted layout, and the real-number model is not built yet. Corners: tt (tt,
1.8 V, 27 C), slow (ss, 1.6 V, -20 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| full-scale error, whole channel (function) | <= 10 mV | 0.89 mV | 0.69 mV | 100.1 mV, missed | schematic, bench `channel` |
| gain error, 17 points | <= 1.5 % | 0.037 % | 0.036 % | 3.25 %, missed | schematic, bench `sweep` |
| INL, 17 points | <= 1.5 mV | 0.076 mV | 0.018 mV | 87.1 mV, missed | schematic, bench `sweep` |
| offset after calibration | <= 2 mV | 0.68 mV | 0.62 mV | 1.65 mV | schematic, bench `channel` |
| offset before calibration (printed only) | none | 15.6 mV | 14.8 mV | 16.8 mV | schematic, bench `channel` |
| mismatch, 20 samples at slow, worst | <= 3 mV | | 1.01 mV | | schematic, bench `channel` |
| calibration time | <= 40 clocks | 30 | 30 | 30 | schematic with RTL, bench `channel` |
| output noise (estimate from .noise) | <= 700 uV rms | 356 uV | 269 uV | 488 uV | schematic, bench `noise` |
| supply current | <= 500 uA | 202 uA | | | schematic, bench `channel` |
| comparator offset sigma, 30 samples | <= 0.6 mV | 0.16 mV | | | schematic, bench `comp` |
| model agreement | <= 1 mV | not built | | | |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | RTL, bench `logic` |
| flow violations, slack slow and fast | 0, >= 0, >= 0 | 0, 0.59 ns, 0.12 ns | | | OpenROAD on sky130hd, bench `flow` |
| INL at 2 MS/s (stretch) | <= 1.5 mV | 849 mV, missed | | | schematic, bench `sweep_2ms` |
| offset at 2 MS/s (stretch) | <= 2 mV | no value | | | schematic, bench `channel_2ms` |

The fast corner loses single conversions: the ramp controller's stop flip-flop is settled in its
wrong state by the simulator at the coarse crossing, and S opens there. The design log describes it,
and `signoff/pending` lists every row that is not met, with its figure. Block budgets (detector
delay, noise and headroom, sampling-switch error, clock phases, blanking, ramp times) are rows of
`signoff/gonda.toml` too, and all but the fast E2 time are met.

![Sweep at tt](doc/sweep_tt.png)

The plot comes from the tt sweep of that sign-off run, drawn by `python3 -m measure.plot` (the last
step of `make channel`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines, which
judges every row of the specification over the corners from the project's own benches. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which also lists the parts not built yet.

## Use

The tools come with the machine image: ngspice 45 with its `d_cosim` Icarus bridge, Icarus Verilog
13, the SKY130 PDK under `$PDK_ROOT` and `signoff`. Python needs numpy, scipy, pytest and
matplotlib.

| command | what it does |
|---|---|
| `make channel` | the main job: the whole channel at tt from reset (calibration, then -200, 0 and +200 fF), the 17-point sweep, the figures, and `build/sweep_tt.png` |
| `make test` | the measurement code's tests |
| `make bench BENCH=zcd CORNER=slow` | one bench at one corner |
| `make signoff` | the whole sign-off run, as CI does it |
| `make tables` | the gm/ID and cell delay tables in `tables/` |

The design notes are in `doc/`: the review of the plan (`doc/design_review.rst`) and the design
log (`doc/design_log.rst`).
