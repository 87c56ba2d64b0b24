# Gonda datasheet

Gonda is an open SKY130 IP block that reads a differential capacitive MEMS pressure sensor at
1 MS/s. It is a comparator-based switched-capacitor (CBSC) charge amplifier with dual-ramp charge
transfer, and a start-up search over a 7-bit trim capacitor array nulls its output offset. It runs
from 1.6 to 1.98 V and -20 to 85 C.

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
 CLK -> [phasegen] -> PH1, PH2, STROBE, VOTE    [bias] <- IBIAS   majority of three -> CALM, DONE
```

In PH1 (CLK high) the virtual ground X and the output plate of Cf are reset to VCM. In PH2 the
preset pulls VO to ground, the excitation and trim plates step, I1 ramps VO up until the detector
sees X cross VCM, and I2 brings it back down until the second crossing opens the sampling switch S.
The held output is VH = VCM - 2 dC Vexc / Cf, or -2.0 mV/fF with Vexc = 1 V and Cf = 1 pF. After
reset the logic holds CALM high, which freezes the excitation, and searches the trim code from the
MSB. The logic runs on VOTE, which comes about 15 ns after the comparator's STROBE inside PH1, so
it takes the vote of the conversion just made and sets the next trial code while X is still in
reset. Each step takes the majority of three votes and ends after two when they agree, so a
calibration takes 16 clocks, 23 at most.

## Ports

The channel (`afe`) as the SoC sees it, with the logic that runs its calibration:

| signal | direction | domain | description |
|---|---|---|---|
| VDD | supply | 1.6 to 1.98 V | analog and logic supply |
| VSS | ground | 0 V | substrate and return |
| IBIAS | input | current | 10 uA reference, sunk into an NMOS diode (20 uA at 2 MS/s) |
| VCM | input | analog | 0.8 V: virtual ground, output zero and comparator reference |
| VEXH, VEXL | input | analog | 1.3 V and 0.3 V excitation levels |
| VTRH, VTRL | input | analog | 0.9 V and 0.7 V trim plate levels |
| EXP, EXN | output | analog | excitation of the sensor's two outer plates, swapped in PH2 |
| X | inout | analog | virtual ground, the sensor's common plate |
| VH | output | analog | held output, VCM - 2 dC Vexc / Cf, valid from the end of PH2 to the next one |
| CLK | input | VDD logic | conversion clock, 1 MHz, high is PH1 (reset) and low is PH2 (transfer) |
| TRIM[6:0] | input | VDD logic | trim code, from `gonda_cal` |
| CALM | input | VDD logic | calibration mode: freezes the excitation and adds the half-step unit |
| COMP | output | VDD logic | comparator decision (VH above VCM), latched once a clock by STROBE, 31.4 to 51.3 ns after CLK rises |
| VOTE | output | VDD logic | clock of `gonda_cal`, 43.1 to 70.5 ns after CLK rises and 11.7 to 19.2 ns after STROBE; TRIM and CALM must settle 120 ns before CLK falls |

STROBE and VOTE follow the internal PH1, which rises 8.7 to 15.7 ns after CLK by the phase generator's
delay and the gap after PH2, so STROBE comes 22.7 to 35.7 ns and VOTE 34.4 to 54.8 ns after PH1. Take
COMP on the rise of VOTE, as `gonda_cal` does, not on an edge timed from CLK. The times are from the
timing bench (schematic, CLK's 50 % point), `signoff sim signoff/gonda.toml timing --corner
tt,slow,fast --samples 0` on commit 61d48aa; the first of each range is at fast and the last at slow.

`gonda_cal` (`rtl/gonda_cal.sv`):

| signal | direction | description |
|---|---|---|
| clk | input | the channel's VOTE |
| rst_n | input | asynchronous reset, active low; the first vote is taken on the third VOTE edge after release |
| comp | input | COMP |
| trim[6:0] | output | TRIM, 1000000 in reset |
| calm | output | CALM, high from reset until done |
| done | output | high once the code is final; it stays until the next reset |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.6 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| conversion rate (CLK) | | 1 | 2 (stretch) | MS/s |
| IBIAS | | 10 | | uA |
| VCM | | 0.8 | | V |
| excitation VEXH - VEXL | | 1.0 | | V |
| trim levels VTRH - VTRL | | 0.2 | | V |
| sensor capacitance, each side | | 2 | | pF |
| sensor imbalance dC | -200 | | 200 | fF |
| held output VH | 0.33 | | 1.27 | V |
| load on VH | | 0.1 | | pF |

## Performance

Every figure below comes from {{run}}, which ran `signoff run` on `signoff/gonda.toml` and
`signoff/core.toml`, and from the real-number model driven by the parameters that the model
bench printed in the same run. {{inputs}}

The source column says where a figure comes from and names its bench:
- extracted: the deck simulates the drawn core's Magic extraction (capacitance only), with the
  other blocks as schematics with junction areas and estimated wire loads;
- schematic: the block's schematic alone, with its next stage as load;
- model: the real-number model (`model/gonda_model.sv`) with the corner's parameters, or the RTL
  around it.

Corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.6 V, -20 C, high R and C) and fast (ff, 1.98 V,
85 C, low R and C). The logic and flow rows come from one run each and are shown under tt. The
status is the one that signoff gave the row. Rows that print no value at a corner are not held
there.

### Rows of the specification

{{specification}}

The sweep rows (gain error, INL and alternating full scale at code 64, and INL at 2 MS/s) and the
transfer curves come from sweep decks whose sensor is a controlled-source model: half of each 2 pF
side hangs on EXP or EXN and half is driven from a source scaled from it, with 1 pF from each
excitation node to ground. Two fixed capacitors (2 pF + dC and 2 pF - dC) in its place read a larger
INL at fast, so the INL figure at fast is lower than a capacitive sensor gives. That was a check of
one short run a point at fast and code 64, outside the project's benches; tt, slow, 2 MS/s and the
alternating conversions were not run with fixed capacitors.

### Block budgets and project rows

{{budgets}}

### Long records on the model

These are printed only. The sweep runs at the model's calibrated code with noise off, and the
spectrum is a full-scale sine of 127 cycles over 4096 conversions with noise on and no window. The
noisy calibrations use seeds 1 to 1000, each judged on the noiseless output at its final code.

{{model}}

### Offset over temperature

The channel calibrates once at start-up. These figures come from `make offset-drift` at commit
8fea92a, on the same circuits as the run above, and are typed in from `doc/offset_drift.txt`. The
channel calibrates at 27 C and 1.8 V at each process corner (the ss and ff corners carry the R and
C of slow and fast), and the `fixed_code` deck then converts zero input at that code from -20 to
85 C. Both decks have the core extracted.

| process | code | offset at 27 C | at -20 C | at 85 C | drift |
|---|---|---|---|---|---|
| tt | 52 | -0.73 mV | -0.11 mV | -1.59 mV | -14.1 uV/K |
| ss | 53 | -0.09 mV | 0.41 mV | -0.79 mV | -11.5 uV/K |
| ff | 50 | -0.39 mV | 0.23 mV | -1.21 mV | -13.7 uV/K |

The drift comes mostly from the detector's delay, which grows with temperature and lengthens the
fine overshoot. The worst noiseless calibration across the trim range leaves 1.09 mV at tt (model
bench), so at the calibration supply the code holds 2 mV over about 65 K of change from the
calibration temperature. The held offset also moves with the supply: from 1.6 to 1.98 V it falls by
0.46 mV at tt and 27 C (code 52) and by 1.04 mV at ff and 85 C (code 50), in `signoff sim
signoff/studies/studies.toml fixed_code --samples 0 --at calm=0` on commit 61d48aa (corner tt with
`--at code=52 --at vdd=1.6,1.98`, corners ff_low_supply and fast with `--at code=50`; core
extracted). A code held while the supply crosses its range can therefore leave more than 2 mV, so a
system whose supply or temperature moves further should recalibrate.

## Curves

![Transfer curve and INL]({{transfer_png}})

The 17-point sweeps are transistor runs with the core extracted. The lines are the model's
1001-point sweeps at the same corners.

![Calibration trace]({{calibration_png}})

The model's noiseless search from reset, one vote a clock. The first two VOTE edges after reset
release carry no decision. The legend gives the final code of the model and of the transistor
channel at each corner.

![Spectrum]({{spectrum_png}})

![Core layout](core_layout.png)

The drawn core (detector, ramp sources and sampling switch), 65 x 177 um, which passes Magic DRC,
the kit's KLayout deck and netgen LVS in `signoff/core.toml`.

## Open items

The rows that are not met and the parts not built yet, as `signoff/pending` lists them:

{{pending}}
