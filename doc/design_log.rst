Design log
==========

Each entry is a design failure met while building the channel, with its cause and the fix. Every
figure is from a schematic simulation in ngspice with the kit's models. Figures of the whole channel
come from ``signoff sim`` runs of the ``channel`` and ``sweep`` benches, or from the sign-off run where
an entry says so. A "3-point check" is a copy of the sweep deck cut to -200, 0 and +200 fF, which is
not kept in the project.

Port lists
----------

Two blocks differ from the first port list. ``sampnet`` has a VH port, because CL sits on VH.
``trimdac`` has no PH1 port: its plates move only on PH2 edges, so no plate moves at the end of PH1
while the X reset is opening.

Ramp controller outputs shorted to their own drivers
----------------------------------------------------

The first rampctl netlist named internal nets ``s``, ``e1`` and ``e2``. SPICE names are not case
sensitive, so these were the ports ``S``, ``E1`` and ``E2``, and each NOR output was tied to the
input of its own buffer. S and the ramps never rose. The internal nets are now ``s_raw``,
``e1_raw`` and ``e2_raw``.

Delay cell that does not simulate at ss
---------------------------------------

``sky130_fd_sc_hd__dlygate4sd3_1`` stops ngspice at the ss corner, because the kit's
``pfet_01v8_hvt`` model inside it reports a negative Dsub (or Pclm) there. The short delay that
closes S after the preset now uses ``sky130_fd_sc_hd__clkdlybuf4s50_1``, which simulates at every
corner (0.41 ns at tt). The table generator leaves the cell's slow row empty for the same reason.

I1 short of 18 uA
-----------------

With a 36 um source device, I1 measured 14 uA at tt and 12.9 uA at slow. The PMOS cascode bias
leaves the source device about 0.1 V of drain voltage, so it sits near triode. The coarse ramp
tolerates that, and the device was widened to 48 um (18.1 uA at tt, 19.6 uA at fast, flat within
0.6 percent up to VO = 1.32 V at 1.6 V).

I2 short of 3 uA
----------------

The 2.4 um fine source gave 2.36 uA at tt, because its drain sits lower under the cascode than the
reference diode's. It is now 3 um wide. The current is flat within 0.4 percent over VO = 0.33 to
1.27 V.

Sensor model that created charge
--------------------------------

The first channel runs modelled the moving part of the sensor with ``ddt()`` of C(t) V(t) in a
behavioural source. The gain came out 22 percent high (1.279 V for -200 fF where 1.200 V was due).
The source's derivative is not integrated the way the simulator integrates its capacitors, so the
charge it delivers over an edge depends on the step sizes. Each sensor side is now a real 1 pF
capacitor on the excitation node plus a real 1 pF driven from a scaled copy of it, which moves
exactly (2 pF +- dC) times the step. The 3-point check then read a gain error of 0.2 percent.

Kit flip-flops resolving the wrong way at large steps
-----------------------------------------------------

With a 10 ns maximum step the ramp controller's flip-flops sometimes settled in the wrong state when
a DET edge fell inside a long step. S then opened on a DET rise and VO ran to the rail in that
conversion. The first channel decks limited the step to 1 ns. The integration settings below
replace that limit.

Plates stepping during the preset
---------------------------------

The excitation plates first stepped about 0.5 ns after PH2 rose, together with the preset. Both
excitation drivers were then switching while VO fell, so EXP dipped to -0.14 V and X to 0.27 V for
a few ns. The final charge was still right, but the plan orders the preset first. An RC of 40 kohm
and 100 fF in the sampnet's step path now delays the plates by about 6 ns.

Channel run time over budget
----------------------------

The tt channel run (reset, calibration, four conversions, 34 us) took 11 min 49 s of wall time and
11 min 42 s of CPU time on its first run, while four other simulations shared the machine. The plan
allows 5 minutes. A 2 us profile shows about 580 accepted time points per microsecond, bunched at
the clock, phase, preset and DET edges, and about 3.4 ms per Newton iteration. The 1 ns step limit
that the flip-flops need (above) and the roughly 400 kit-cell transistors of rampctl and phasegen
set that cost. The miss stays on the pending list.

Detector
--------

These were met while sizing the zcd:

- The first-stage tail had only 0.08 V of headroom even at tt, because VCM is 0.8 V and a
  body-affected NMOS pair needs too much VGS. The pair is now low-Vt at 0.27 uA/um with its bulk tied
  to its source, which leaves 0.12 V at slow.
- X showed a negative input conductance of -1.5 mS near 10 to 40 MHz. The level converter's
  rail-to-rail node drove a VBZ-biased current sink whose gate-drain capacitance fed back through VBZ
  into the input tail. The sink was replaced by a skewed inverter.
- At fast, DET never switched, because the converter output only fell to its tail node (about 1 V
  at 1.98 V). A skewed inverter (low-Vt PMOS copying the mirror, weak long NMOS) now follows it.
- The stage-4 triode load could not carry the full tail current at slow, so its output fell to
  0.16 V and the converter tail went into triode. It now uses the same 8 kohm load as the other
  stages.
- At slow (high resistor corner, cold) the stage-1 load drop put the stage-2 gates at 0.85 V, with no
  tail headroom left. Stage 2 has low-Vt inputs and a 13.4 kohm stage-1 load now.
- Tails built from w = 8 fingers ran 14 percent above the w = 2 bias diode (narrow-width effect).
  Every tail is now m copies of w = 2, l = 2.

Comparator
----------

- The StrongARM outputs first drove a NAND SR latch directly. Its state loaded the two outputs
  unequally, so a -33 mV latch input decided the wrong way and the result changed with the time step.
  Equal inverters now sit between the StrongARM and a NOR SR latch.
- The first latch (4/0.5 input pair, 100 fF storage, 16/1 loads) gave 0.40 mV of offset sigma at
  tt. An 8/1 input pair, 2/0.5 cross-coupled pairs, 200 fF storage and 32/2 loads bring it to
  0.16 mV.
- The supply current read 31 uA instead of 23 uA because a 1 ns step missed the current spikes in
  the average. The current and charge runs use a 0.2 ns step.
- ``.meas`` results vanish after the next ``tran`` in ``.control``, so the bench creates the vectors
  it keeps before the first analysis.

Blanking too long at 2 MS/s
---------------------------

At 2 MS/s the bench doubles IBIAS, so I1 ramps VO twice as fast and the lowest crossings come about
20 ns after E1 starts. The blanking time is a fixed RC (about 35 ns at tt), so those DET rises are
ignored, E1 runs on and VO ends at the rail. The tt sweep at 2 MS/s reads the points at dC = +150 fF and
above at 1.8 V (``inl_2ms`` of 849 mV in the sign-off run). The stretch rows stay open until the blanking follows the
ramp rate, for example from a current-starved delay biased from IBIAS.

Sweep deviation pattern
-----------------------

The tt sweep's deviations from the fitted line alternate from point to point within about +-0.8 mV
instead of following a bow. At the fine slope (1.43 mV/ns on VO) that is a shift of about 0.5 ns in
the instant S opens, which is of the order of the simulator's step at the DET edge. The inl row
(0.80 mV at tt) therefore carries some numerical error. A run with a tighter tolerance will show how
much of it belongs to the circuit.

KLU solutions that flip a latch
-------------------------------

With ``.options klu`` the fast channel run lost its calibration (17.7 mV of offset after it). In
two conversions the ramp controller's stop flip-flop changed state 0.3 ns into a DET rise with no
clock edge and its D input low, so S opened at the coarse crossing and VH held 0.889 V. The same
deck on the default sparse solver converted every cycle correctly. The decks then ran without KLU
until the move to gear at reltol = 1e-4 (below), where KLU flipped no latch.

Simulator tolerance and the held output
---------------------------------------

A 3-point conversion at tt moved by 0.9 mV at 0 fF and 1.5 mV at +200 fF between the default
tolerance and ``reltol=1e-4``, at 2.8 times the CPU time. The sweep decks, which the INL row reads,
run at ``reltol=1e-4``. The channel decks kept the default to fit the 20-sample mismatch run into
the CI time, so their offsets carried up to about 1 mV of numerical error, until every deck moved
to the settings below.

Stop flip-flop changing state with no clock at fast
---------------------------------------------------

Even on the sparse solver the fast corner loses single conversions. In the fast channel run the
conversion at -200 fF held 1.354 V instead of 1.254 V, and in the fast sweep the point at +175 fF
held 0.492 V instead of about 0.385 V. In both, the stop flip-flop's Q went from 0 to 1.66 V (then
2.06 V, above the rail) in one 0.26 ns step at the moment DET began to rise, while its clock (the
inverted DET) stayed at 1.98 V and its D input was low. S then opened at the coarse crossing. No
circuit path allows that, and the same conversions pass in shorter decks at the same corner, so we
take it as the simulator settling the flip-flop in its other state. A tighter tolerance
(``reltol=1e-4`` in the sweep) did not prevent it. The fast channel deck cut at 32.05 us, rerun with
``method=gear``, converts the same -200 fF point correctly (1.2536 V, S opening on the fine DET
fall). Gear without a step limit at the default tolerance still lost conversions in the three-point
deck at every corner, so the decks now run gear at reltol = 1e-4 (below).

Sampling switch overstress
--------------------------

The gate pull-down of ``ssw`` had the SB device on the boosted node and the VDD-gated device below
it, so the SB device saw 3.22 V at fast. The two are swapped. The ssw bench now runs each window as
a conversion does (preset to ground, S closes, a coarse ramp past the level, the fine fall through
it) and prints the largest |Vgs|, |Vgd| and |Vds| of every device. The swap alone left 2.06 V at
slow on the VDD-gated device, because its drain reaches VO + VDD while its source stops a threshold
below VDD. That device is now a thick-oxide nfet_g5v0d10v5 (2.49 V at most, held to 5 V).

The 1.8 V devices still exceed the supply by 0.04 to 0.12 V for a few hundred ps at the S edges.
The bottom plate floated while the lift charged the gate at turn-on and fell 0.32 V below ground
at slow, pulling the control node with it. An S-gated device from the bottom plate to VO (xmbs)
halves that. Tried on the fast bench without a lasting cure (device maximum against 1.98 V): a
330 fF boost capacitor (2.06 V), a 2 um xmin (2.03 V), 1 ns S edges in the bench (2.01 V), a 0.42 um
gate pull-down (2.03 V) and a bottom pull-down delayed by two inverters (2.06 V). The
``ssw_stress`` row stays on the pending list with its figure.

S pulse at the end of PH2
-------------------------

S was ph2_late and not stop, with stop cleared by PH2. At every PH2 fall the reset beat the delayed
phase and S pulsed for 0.15 ns. S is now also gated by PH2 itself and stop is cleared from ph2_late,
so S falls with PH2 before stop can clear. The timing bench reads 0.02 to 0.06 mV on S between PH2's
fall and the next rise.

Integration settings and the held output
----------------------------------------

We compared settings on the ``core`` deck (three conversions at a fixed code, schematic) against a
reference at gear, reltol = 1e-6, vntol = 1e-8, abstol = 1e-14 and a 0.1 ns step. These are the
largest differences of the three held outputs from the reference, with the CPU time of each run
while five to eight runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Settings
     - tt
     - slow
     - fast
     - CPU time
   * - trapezoidal, default tolerance, 1 ns step (first channel)
     - 1.4 mV
     - 1.5 mV
     - 0.74 mV
     - 55 to 59 s
   * - gear, default tolerance, 10 ns step
     - 95 mV, a lost conversion
     - 460 mV, a lost conversion
     - 114 mV, a lost conversion
     - 43 to 48 s
   * - gear, reltol = 3e-4
     - 0.18 mV
     - 0.02 mV
     - 0.18 mV
     - 51 to 57 s
   * - gear, reltol = 2e-4
     - 0.04 mV
     - 0.03 mV
     - 0.13 mV
     - 55 to 63 s
   * - gear, reltol = 1e-4
     - 0.03 mV
     - 0.03 mV
     - 0.04 mV
     - 80 to 89 s
   * - gear, reltol = 1e-4, KLU
     - 0.03 mV
     - 0.02 mV
     - 0.03 mV
     - 65 to 69 s

Every configuration then ran gear at reltol = 1e-4 (changed once the core was extracted, see
"Simulator settings with the extracted core"), and the channel deck adds KLU. With these
settings the channel converted every point at tt, slow and fast, in runs with the schematic core
and with the extracted one. KLU had flipped a latch under trapezoidal integration at the default
tolerance (below), and did not at these settings.

Early decision of a calibration step
------------------------------------

A step now ends when its first two votes agree, because the majority of three is then decided. A
calibration takes 23 clocks instead of 30 in the channel runs, and the logic bench's worst case is
24. The channel deck's conversions moved from 31 to 26 us and the deck from 34.05 to 29.05 us.
The measurement fails if DONE rises after the first conversion has started.

A second look at the final code
-------------------------------

To cut vote noise we tried a neighbour check after the search: the final code was voted on again,
then the code above it, each with a majority of three. In the logic bench's 200 noisy calibrations
the worst residual grew from 1.27 / 1.27 / 1.62 mV to 1.40 / 1.57 / 1.90 mV with the slow, tt and
fast vote noise. A recheck is a fresh decision with the same error rate, so it undoes as many right
decisions as it mends. The check was removed.

Finger widths in the drawn core
-------------------------------

The first layout drew the detector's tails as w = 4 fingers and the I2 cascode as two w = 1.2
fingers. LVS merges parallel devices, so it passed, but with the core extracted the channel's
offset before calibration moved from -15 to -28 mV and its gain error from 0.02 to 0.39 percent at
tt (``core`` deck). Every finger of 5 um or less is now drawn at the schematic's own width. With
that rule the offset before calibration reads about -24 mV and the core's gain error 0.35 percent at
tt, so most of the move comes from the slower extracted detector (below), not from the fingers.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench (zcd, zcd_op, ssw, timing, comp, comp_noise, and
the three-conversion ``core`` deck for isrc, bias, sampnet and the trim array) at ff with 1.6 V
and 85 C, ss with 1.98 V and -20 C, ss with low R and C, ff with high R and C, and tt at -20 and
85 C. Every block works there, and the three-conversion gain error stays under 0.48 percent. Two
block budgets are missed, and both stand on the pending list:

- The blanking RC gives 24.4 ns at ss with low R and C, against the 35 ns that the preset's false
  crossing needs at slow. The RC follows the resistor and capacitor corners while the detector
  follows the devices, so a crossed corner separates them.
- At ss, 1.98 V and -20 C the sampling switch's held error bends by 0.53 mV over the output range
  against 0.5 mV.

The detector's delay at ff with high R and C is 12.3 ns, inside the 20 ns budget of the corners
other than tt. The switch's device voltages exceed the supply at every crossed corner as they do at
the three locked ones (``ssw_stress``).

Run time with the drawn core
----------------------------

A profile (``rusage all``) of the tt channel deck with the core extracted, gear at reltol = 1e-4
and KLU, run while two other channel runs shared the machine: 3348 circuit equations, 56,711
accepted and 23,456 rejected time points (about 1950 accepted a microsecond), 281,832 Newton
iterations and 795 s of analysis, of which 606 s loading devices (2.15 ms an iteration), 87 s
factoring and 23 s solving. The time points bunch at the start of PH1 (clock edge, phases, resets),
at STROBE and at the start of PH2 (preset, plates, ramps). The cost is device evaluations at those
edges. Neither the step limit nor a higher gear order (maxord 3 and 4 gave the same iteration count
on the three-conversion deck) moves it.

Wall times of each run in the sign-off run of ``signoff/gonda.toml``, where eight simulations
shared 8 cores (from the run folders' time stamps):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Other runs
   * - channel
     - 14.9 min
     - 15.0 min
     - 13.2 min
     - 20 mismatch samples at slow, 8.9 to 20.0 min, 298 min in all
   * - sweep (no step limit)
     - 6.9 min
     - 6.1 min
     - 6.4 min
     -
   * - timing
     - 0.8 min
     - 0.8 min
     - 0.8 min
     -
   * - zcd_op
     - 0.3 min
     - 0.5 min
     - 0.3 min
     -
   * - noise
     - 0.2 min
     - 0.2 min
     - 0.2 min
     -
   * - comp
     -
     -
     -
     - 90 samples at about 8 s each, 11 min in all
   * - ssw, zcd, zcd_noise, comp_noise
     - under 0.1 min
     - under 0.1 min
     - under 0.1 min
     -
   * - sweep_2ms, channel_2ms
     - 4.3 and 9.8 min
     -
     -
     -

The whole run took 55 min of wall time and 359 core-minutes (user time), against 30 minutes and
200 core-minutes, and ``signoff/core.toml`` 1.5 min. The 20 mismatch samples are about three
quarters of it. On a machine with 2 cores the run would need about three hours, over CI's two. Both figures stay on
the pending list. Cutting them needs fewer device evaluations at the clock edges (the kit-cell
phase generator and ramp controller), not other simulator settings.

A sweep point lost without a step limit
---------------------------------------

In the sign-off run the slow sweep, run at gear and reltol = 1e-4 with no step limit, held 3.6 mV
for +200 fF after +175 fF, so gain_error, inl and alt_error failed at slow. The same deck stopped at
19.1 us converted the point correctly (0.4198 V), so the flip-flops settled differently with a
slightly different step sequence. The sweep deck keeps its 1 ns step limit, and a ``signoff sim``
of the sweep at the three corners then converted every point (INL 0.67, 0.52 and 0.61 mV). The
channel deck has no step limit and converted every point in all 23 runs of the sign-off run.

The extracted detector is slower
--------------------------------

With the core extracted the fine ramp E2 lasts 112 to 128 ns against 70 to 79 ns on the schematic,
so the detector's delay at the fine slope is about 16 to 18 ns instead of 10 to 11.5 ns (E2 is
about seven delays). The offset before calibration grew from 15 to about 24 mV, and the extracted
detector's input noise from 52 to 59 uV at tt. The rows that read the channel still hold (E2 at most
128 ns against 150, PH2 slack at least 186 ns against 100), but the detector's own 12 ns budget is
only checked on the schematic. The wiring of the stage outputs through the central routing channel
is the likely cause, and the next layout pass should route them locally.

Terms of the calibrated offset
------------------------------

``make offset-split`` takes each corner's final code and calibrated offset from the channel runs of
the sign-off run, runs the ``fixed_code`` deck at that code in both modes and at the next code in
normal mode, and the ``comp`` deck for the comparator's trip point. The offset is then the trip
point, plus the quantisation the search leaves against that trip point, plus the difference between
calibration and normal mode at one code, plus what the channel run adds (``doc/offset_split.txt``,
core extracted, from the sign-off run at gear and reltol = 1e-4 before the settings change; it has
not been rerun at the new settings, whose calibrated offsets are 0.90, 1.24 and 1.30 mV at the
same codes):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Offset
     - Trip point
     - Quantisation
     - Mode
     - Rest
   * - tt
     - 52
     - -0.84 mV
     - -0.14 mV
     - -0.74 mV
     - 0.00 mV
     - 0.04 mV
   * - slow
     - 54
     - -1.22 mV
     - -0.04 mV
     - -1.23 mV
     - 0.01 mV
     - 0.05 mV
   * - fast
     - 49
     - -1.25 mV
     - -0.21 mV
     - -1.14 mV
     - 0.01 mV
     - 0.09 mV

Quantisation is almost all of it, and it is bounded by half a step (1.0, 1.12 and 0.90 mV). The
slow figure lies 0.11 mV beyond its half step, which is about how far the fixed-code decks and the
comparator bench agree with the votes inside the channel run. The systematic terms (trip point and
mode difference) stay under 0.22 mV together, well inside the 0.6 mV that the offset budget gives
them. What is left for vote noise is therefore larger than the ``vote_noise`` row assumes, but the
row keeps its 1.4 mV.

Simulator settings with the extracted core
------------------------------------------

Gear at reltol = 1e-4 had been chosen on the schematic core, where it stayed within 0.04 mV of the
tight reference. ``make settings-check`` (``tools/settings_check.py``) reruns the core deck (three
conversions at a fixed code, core extracted, as netlisted by ``signoff sim signoff/core.toml
core``) at each corner with only the ``.option`` line and the step changed, against gear at reltol
= 1e-6, vntol = 1e-8, abstol = 1e-14 and a 0.1 ns step, and writes ``doc/settings_check.txt``.
Each cell below is the largest difference of the three held outputs from that reference:

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - slow
     - fast
   * - gear, reltol = 1e-4 (before)
     - 0.074 mV
     - 0.051 mV
     - 0.163 mV
   * - gear, reltol = 1e-4, bypass
     - 0.032 mV
     - 0.056 mV
     - 0.127 mV
   * - gear, reltol = 1e-4, bypass, chgtol = 3e-14
     - 0.167 mV
     - 0.032 mV
     - 0.353 mV
   * - gear, reltol = 5e-5, bypass (now)
     - 0.027 mV
     - 0.013 mV
     - 0.079 mV
   * - the same with KLU and a 10 ns step, as the channel deck
     - 0.028 mV
     - 0.042 mV
     - 0.082 mV
   * - the same with KLU and a 1 ns step, as the sweep deck
     - 0.032 mV
     - 0.015 mV
     - 0.046 mV

The tool's first call was stopped before it finished: it looked for a CPU time that its
``rusage`` line does not print, so it would have failed at the end, and it was holding up the CI
run. It now reads the Newton iteration count (which does not depend on the machine's load) and
can keep finished runs of the same deck (``--reuse``); the recorded call kept 14 of its 21 runs
from the first. So with the core extracted, reltol = 1e-4 moved the +200 fF output at fast by
0.16 mV, over the 0.1 mV that C4 allows. A second reference at reltol = 1e-5 (vntol 1e-7, abstol
1e-13, 0.1 ns, run by hand on the same deck) agreed with the first within 0.025 mV at fast, so the
miss is the setting's and not the reference's.

Where the time goes: on the tt channel deck cut to 5 us, written out point by point, the accepted
time points of one clock bunch into 2 ns windows at about a dozen events (CLK rising, the
non-overlap delay, STROBE, PH2 rising, the end of the preset, the plate step, E1 ending at the
coarse crossing, E2 and S ending at the fine one). Each event takes 40 to 200 points, steps of
about 10 ps, and between events the step sits at its 10 ns cap. We then ran the tt channel deck
cut to 6 us with only the ``.option`` line changed (``rusage all``; four to eight runs shared the
machine, so the iteration counts compare exactly and the times only roughly):

.. list-table::
   :header-rows: 1

   * - Options added to gear, reltol = 1e-4
     - Accepted and rejected points
     - Newton iterations
     - Analysis time
     - Held output at 3 and 5 us
   * - none
     - 11614, 4798
     - 57,849
     - 400 s (300 s loading devices)
     - reference
   * - trtol = 20 or 50
     - 11614, 4798
     - 57,849
     - 398 to 402 s
     - unchanged
   * - chgtol = 1e-13
     - 5464, 2143
     - 32,810
     - 224 s
     - within 9 uV here, but on the core deck a lost conversion at tt
   * - chgtol = 1e-12
     - 2290, 660
     - 17,754
     - 130 s
     - 1.1 mV off
   * - reltol = 3e-4 in place of 1e-4
     - 7989, 3293
     - 43,041
     - 271 s
     - within 11 uV
   * - bypass = 1
     - 11671, 4842
     - 58,158
     - 230 s (159 s loading devices)
     - within 76 uV
   * - bypass = 1, itl4 = 30
     - 11671, 4842
     - 58,158
     - 230 s
     - as bypass alone
   * - bypass = 1, reltol = 5e-5 in place of 1e-4
     - 14771, 6069
     - 71,217
     - 279 s
     - within 33 uV

So the charge floor ``chgtol`` sets the steps at the edges, but it also governs small nodes whose
timing fixes the held output (most likely those of the stop and S edges): at chgtol = 3e-14 with
bypass the fast output moved by 0.35 mV on the core deck. It stays at its default. The truncation tolerance ``trtol`` and the
iteration limit changed nothing, so the rejected points are truncation-error rejections, not
failed Newton solves. Device bypass halves the time spent loading devices at the same points,
because most devices sit still between the events. Every configuration now runs gear at reltol =
5e-5 with bypass: on the core deck it stays within 0.082 mV of the reference at every corner, with the channel and
sweep decks' solver and step too, and it
costs a quarter more points than reltol = 1e-4, which bypass more than pays for. The whole channel
deck (29.05 us) at these settings took 20.2, 20.0 and 19.1 min of wall time at tt, slow and fast,
run three at a time beside two reference runs; at the old settings the tt run had taken 26.8 min
beside five to eight others.

The channel deck is also one clock shorter: its conversions start at 25.05 us instead of 26.05 us,
and it stops at 28.05 us. DONE rises at 23.0 us (23 clocks) in every channel run so far, so two
steps may still take a third vote before the first conversion; the measurement fails if DONE comes
later.

Run time at the new settings
----------------------------

The work-tree sign-off run of ``signoff/gonda.toml`` at gear, reltol = 5e-5 with bypass and the
28.05 us channel deck, eight simulations at once on 8 cores (from the run folders' time stamps):
the 23 channel runs took 24 to 27 min each (tt 26.0 min), the sweeps 14 to 16 min, timing 3 min,
noise and zcd_op about 1 min each. It was still running after 98 min, and for its last 35 minutes
it shared the machine with the settings check. The same machine ran slower on this day than on
the day of the previous sign-off run: the old tt channel deck at the old settings took 26.8 min
beside five to eight other runs, where the previous sign-off run had taken 14.9 min for it. So the
wall times of runs on different days compare only roughly; the iteration counts above do not
depend on the machine.

The clean-clone ``.ci/run`` of the same commit (for its first hour beside three settings-check
runs at low priority) took 1 h 52 min of wall
time and 670 core-minutes: 4 min for ``signoff/core.toml``, 108 min for ``signoff/gonda.toml``,
23.6 min for the tt channel run and 13.4 min for the tt sweep.

The sign-off run stays far over its budget of 30 (at most 40) minutes and 200 core-minutes, and the
channel run over its 5 minutes. Three attempts are recorded: the early decision with a shorter deck,
KLU without a step cap, and device bypass with the deck one clock shorter. What is left is the
number of time points at the dozen events of each clock, which the tolerance that holds the
output to 0.1 mV sets. Fewer events a clock, or fewer devices that switch at them, would need a
change of the clocking blocks, not of the simulator.

Real-number model against the transistors
-----------------------------------------

The model bench (``make model``, ``signoff sim signoff/gonda.toml model`` at every corner, core
extracted) first failed its 1 mV agreement row twice:

- The pedestal was first taken as VH less VO at the instant S crosses half the supply. The S edge
  kicks VO down before the switch is open, so VO at that instant lay 15 mV under the fine ramp's
  line, and the model's full-scale outputs came out 15.5 mV high at tt. The pedestal is now taken
  against the ramp's straight line at S open, which holds the kick and the switch's own charge.
- The trim charge deck then drove its arrays from an ideal PH2 pulse, starting from a DC operating
  point, with X held at VCM. The model's trim shift between code 64 and the calibrated code came out
  7 % high at slow and 5 % low at fast, so the full-scale outputs differed by 1.61 and 1.43 mV
  (0.21 mV at tt). A copy of the slow channel with a 0 V source in the trim array's X lead showed
  the array moving 0.69 fC at code 64 where the deck gave 2.73 fC, while code 54 agreed. Driving
  the deck with the channel's own PH2 waveform brought the bits to the channel's values, and
  driving X with its own waveform as well moved code 54 against 64 by a further 0.3 fC, to within
  0.02 fC of the channel. Why the ideal pulse gives other settled charges was not isolated. The
  deck now takes both waveforms from the 0 fF conversion and integrates up to that conversion's
  crossing. The bit charges then sit within 1 % of a binary ratio (1.99, 2.52 and 1.56 fC for bit 0
  at tt, slow and fast).

With both changes (run at this commit):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's code
     - Agreement
     - Transistors at that code, 0 fF
     - Channel run's code
   * - tt
     - 52
     - 0.13 mV
     - -0.82 mV
     - 52
   * - slow
     - 53
     - 0.11 mV
     - 1.04 mV
     - 54
   * - fast
     - 48
     - 0.27 mV
     - 0.53 mV
     - 49

At slow and fast the model's search ends one code below the channel run's. Both sit within a few
tenths of a millivolt of a decision threshold there, which is why the row compares the two at one
code. The model's offset at the channel's code is within 0.16 mV of the channel run's (0.90, 1.24
and 1.30 mV in the CI run of the settings commit).

The same run's 200 seeded calibrations on the model, with each corner's vote noise (0.47, 0.33 and
0.50 mV rms a vote), end at most 1.29, 1.16 and 1.26 mV from the comparator's trip point less the
half step, against the ``vote_noise`` row's 1.4 mV, and the calibrated offset stays within 1.27,
1.19 and 1.28 mV. These figures hold at each corner's own offset before calibration. The logic
bench spreads the offset over the whole trim range at the model's design values (0.57 mV a vote)
and finds a worst residual of 1.50 mV, so a die whose offset falls next to a decision threshold can
end further off than the corners show. The 1000-seed distributions are in
``doc/model_records.txt``.

Model parameters in Verilator
-----------------------------

The model first read its parameters through a task with an ``inout real`` argument. Verilator 5
returns an array element passed that way as zero, so the levels of the quadratic were all zero,
every output was NaN, and the logic bench still passed because each comparison with NaN is false.
The model now returns each value from a function, the logic bench fails a residual that is not a
number, and the model bench stops on one.

One vote a clock
----------------

The calibration logic ran on CLK's rising edge, while the comparator strobes about 30 ns into PH1
on the conversion of the PH2 before. A vote therefore reached the logic two clocks after its trial
code, every step spent a clock that decided nothing, and a calibration took 23 clocks. Moving the
logic to CLK's fall would not have helped: outside PH2 a clear bit's plate sits at VTRH and a set
bit's at VTRL, so a code that arrives after X's reset has opened moves those plates and back, and
the first conversion of each new code loses the charge of every changed bit.

The phase generator now makes VOTE, STROBE delayed by 100 kohm and 206 fF, and the logic runs on
it. Each VOTE edge takes the vote of the conversion just made and sets the next trial code while X
is still in reset. The timing bench (schematic, clean-clone CI run of 2c93fcd) puts VOTE 42, 57
and 33 ns after PH1 rises at tt, slow and fast, 11 to 19 ns after STROBE. A calibration whose steps are each decided by their first two votes
takes 16 clocks, and every channel run so far took 16. The model got the same VOTE output, and the
logic bench now checks that every noise-free calibration takes 16 clocks and that each vote comes
from a conversion at the code that the logic presents at that edge. Two broken copies of the model
(logic on CLK's fall in the conversion's time step, and plates taking the code one PH2 late) failed
every case of the bench.

The channel deck holds a calibration of up to 18 clocks (row ``cal_clocks_vote``), converts 0 fF
three more times, then -200, 0 and +200 fF at 19, 20 and 21 us, and stops at 22.05 us instead of
28.05 us. The 2 MS/s deck is cut the same way, to 11.03 us. The bench also prints:

- the margin from the last change of a trim line or CALM to the fall of PH1 (row ``trim_margin``,
  at least 120 ns, seven time constants of X's reset at slow: 2.6 kohm and 6 pF);
- the first conversion after DONE against the 0 fF conversion at 20 us (row ``first_normal``, at
  most 0.1 mV), which shows that CALM and bit 0 settle inside PH1 too;
- the offset before calibration from the conversion that ends at 3 us and gives the first vote,
  with the code at that time checked to be the reset code.

In the work-tree run of every bench at every corner without mismatch (``signoff sim`` of commit
282faa0's tree, core extracted) the margin was 447, 426 and 458 ns at tt, slow and fast, and the
first normal conversion differed from the later one by 0.026, 0.027 and 0.085 mV. At fast the
later conversion follows the -200 fF one and sits 0.07 to 0.09 mV higher than the three 0 fF
conversions right after DONE, so most of that figure is the history of VH, not the half step.

The flow now times the logic against VOTE: a 1 us period, COMP arriving 5 ns before the edge, and
the trim outputs required 323 ns after it (PH1's 500 ns less VOTE at slow and the 120 ns margin).
A work-tree run of the flow bench (OpenROAD on sky130hd, the same RTL and constraints as 2c93fcd)
read a setup slack of 2.37 ns at slow and 4.17 ns at fast, both on the COMP path, and a hold
slack of 0.59 and 0.12 ns. The CI run printed the same worst slacks (0.59 and 0.12 ns).

Profile of the tt channel deck (core extracted, gear at reltol = 5e-5 with bypass, ``rusage all``
after ``tran``, ``signoff sim`` at tt):

.. list-table::
   :header-rows: 1

   * - deck
     - Newton iterations
     - accepted points
     - rejected points
     - analysis time
   * - 28.05 us, 23-clock calibration (54d53f6)
     - 334,305
     - 69,616
     - 28,480
     - 627 s, beside one to four runs
   * - 22.05 us, VOTE, old bias cell
     - 279,334
     - 58,288
     - 24,076
     - 510 s, beside two to five runs
   * - 22.05 us, VOTE, bias from the tails' unit
     - 266,824
     - 56,166
     - 23,342
     - 481 s, beside seven runs

The iterations per microsecond of simulated time stay at about 12,000, so the saving is the 6 us
cut from the deck and nothing else. The deck is still about 2.7 times over the 100,000 iterations
that five minutes allow.

Bias reference in the tails' unit
---------------------------------

The bias cell mirrored every tail from one w = 8, l = 2 diode, but the tails are built of w = 2,
l = 2 units, and narrow-width effects made them copy it short. The detector's first tail carried
72.9 uA at tt and 66.8 uA at slow against its design 90 uA. The block benches fed their tails from a
w = 2 diode of their own, so they never showed it. The reference is now four separate w = 2 units,
the mirror into the I1 diode two such units, and the comparator's tail eight, because one w = 16
device copies the new reference 14 % long. The first tail now carries 86.8, 85.5 and 87.8 uA at tt,
slow and fast (operating point of the bias cell with the detector, schematic).

I1 and I2 had been sized against the short copies, so they rose to 20.4 and 3.5 uA at tt. The I1
diode in the bias cell is now 11.5 um wide instead of 10, and the drawn I2 source 2.6 um instead of
3, which gives 18.1 and 3.0 uA at tt, 17.3 and 3.1 at slow, and 18.8 and 2.9 at fast (operating
point of the bias cell and a schematic isrc with VO held at 0.8 V). The core
passes DRC and LVS with the narrower finger.

The ``zcd``, ``zcd_op``, ``zcd_noise``, ``comp`` and ``comp_noise`` benches now bias from the
product's cell. The ``zcd`` bench drives the core with its sources held off, so its delay and
current are the extracted detector's: 14.3, 15.6 and 13.8 ns for the fine crossing at tt, slow and
fast, against 15.7, 17.3 and 15.1 ns with the old cell. The 12 ns budget at tt is still missed,
and the row stands on the pending list. The schematic detector alone takes 10.6 ns, so the
extracted wiring of the stage outputs costs about 4 ns.

More tail current widens the detector's band. In the noise bench (core extracted) the detector's
term at tt rose from 388 to 449 uV and the output estimate from 433 to 491 uV, while the estimate
fell from 255 to 238 uV at slow and from 451 to 436 uV at fast. The model's vote noise is
now 0.53, 0.31 and 0.49 mV rms at tt, slow and fast. The supply current at tt rose from 205 to 227 uA.

A model bench run at tt, taken while the bias cell was half changed (new reference, I1 and I2 not
yet re-centred), missed the ``vote_noise`` row: the worst of 200 noisy calibrations ended 1.88 mV
from the trip point against 1.4 mV, with 0.53 mV a vote. Its channel offset sat next to a decision
threshold, and in 1000 seeds on the same parameters 12 ended one code off and 2 beyond 2 mV. With
I1 and I2 re-centred the offset moved away from that threshold and the row read 1.04, 0.37 and
1.27 mV (model with each corner's parameters, CI run of 2c93fcd). Nothing was changed for it: the
row holds only at each corner's own offset, and a die near a threshold can still miss it, which is
D1 and E3 in the design review. The cure is less vote noise, most of it the detector's.

The main job on a fresh clone
-----------------------------

``make channel`` on a fresh clone with an empty HOME gave no value for any row that instantiates
the core, because nothing had built ``build/layout/core.gds``, and then stopped for want of
matplotlib. ``make test`` and ``make channel`` now depend on ``make deps``, which installs the
pinned versions of ``requirements.txt``, and on the RTL; ``make channel`` also builds the core's
GDS and runs the channel and sweep benches side by side.

Run time after one vote a clock
-------------------------------

The clean-clone ``.ci/run`` of commit 2c93fcd (``CI=true``, an empty HOME, no standard input, a
read-only copy of the shared folder beside it) exited 0 after 61.7 min of wall time and 404
core-minutes of user time on 8 cores. ``signoff/core.toml`` took 2 min, the rows of
``signoff/gonda.toml`` 48.3 min and its planted faults 11.1 min. Each run's time below is taken
from its folder under ``build/signoff`` (first command or deck written to last file written), with
eight simulations sharing the machine while the rows ran:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - each
     - sum
   * - channel (tt, slow, fast and 20 mismatch samples at slow)
     - 23
     - 10.1 to 14.4 min (tt 10.9)
     - 283.8 min
   * - sweep
     - 3
     - 9.4 to 10.1 min
     - 29.0 min
   * - model
     - 3
     - 7.8 to 8.1 min
     - 23.9 min
   * - comp (30 samples at each of three corners)
     - 90
     - 0.2 min
     - 18.0 min
   * - channel_2ms
     - 1
     - 13.1 min
     - 13.1 min
   * - sweep_2ms
     - 1
     - 9.1 min
     - 9.1 min
   * - timing
     - 3
     - 1.2 to 1.3 min
     - 3.8 min
   * - flow (two cores)
     - 1
     - 2.0 min
     - 2.0 min
   * - zcd_op, noise, zcd, ssw, logic, zcd_noise, comp_noise
     - 19
     - 0.5 min at most
     - 3.3 min
   * - faults: the model bench under ``swapped_half_step_levels``
     - 3
     - 5.5 to 6.2 min
     - 17.3 min
   * - faults: ``short_blanking`` and ``inverted_bit_decision``
     - 2
     - 0.9 and 0.2 min
     - 1.1 min
   * - ``signoff/core.toml`` (bench ``core``)
     - 2
     - 1.9 min
     - 5.8 min with its fault

The runs add up to about 409 run-minutes, close to the 404 core-minutes of user time. The channel
runs are still 69 % of it. Their 23 runs kept the 8 cores busy for the first 36 minutes, and the
sweeps and the model started only after them. The machine was faster than on the day of the
clean-clone run recorded above (1 h 52 min, with 23.6 min for the tt channel run): the landed
28.05 us tt deck took 10.5 min here beside one to four other simulations. So the drop in CI time is
part design and part machine. The Newton iterations of the profile above do not depend on the
machine, and they fell by 20 %.
The run stays over the 40 minutes and 200 core-minutes of its budget, and the tt channel deck over
its 5 minutes; both stand on the pending list until the clocking blocks have fewer devices and
edges.

Phase generator in static CMOS
------------------------------

The phase generator is now 32 transistors, 3 poly resistors and 3 MIM capacitors, against 78
transistors, 4 resistors and 4 capacitors in kit cells. One RC-delayed copy of CLK sets both
non-overlap gaps, and STROBE and VOTE each come from an RC ramp into a four-transistor Schmitt
stage. STROBE and VOTE fall with PH1 instead of at edges of their own. In the timing bench
(schematic) the gap reads 10.7, 15.3 and 8.5 ns at tt, slow and fast, STROBE 26.1, 35.7 and
22.7 ns after PH1, and VOTE 14.3, 19.2 and 11.7 ns after STROBE. At the six crossed corners STROBE
stays within 23.1 to 37.0 ns.

Problems met on the way:

- The six-transistor Schmitt trigger's thresholds moved with the corner (0.66 to 0.73 VDD rising,
  0.28 to 0.41 VDD falling), which added to the spread of the RC delay. Each stage now has
  feedback on the threshold that is not timed. The timed threshold is the stack's switching point,
  which stays within 0.49 to 0.55 VDD for STROBE.
- The RC time constant alone runs from 14.7 ns at ss with low R and C to 28.9 ns at ff with high R
  and C, so a pure RC STROBE spread from 20.8 to 36.2 ns over the nine corners. A w = 0.42,
  l = 0.3 pull-up in series with the resistor adds a delay that is longest at ss, which brings the
  ratio of latest to earliest from 1.74 to 1.66.
- With a minimum-width feedback device the STROBE stage kept 0.017 VDD of hysteresis at fast. An
  8 um stack raises the fast threshold to 0.55 VDD, which gives 22.7 to 37.0 ns with 0.11 VDD of
  hysteresis.
- The first clock-delay stage had thresholds of 0.45 and 0.29 VDD, so PH1 started 21 ns after CLK
  rose while PH2 started 11 ns after it fell. The mirrored stage (NMOS stack) puts both thresholds
  about 0.45 VDD from their rail.
- Doubling the clock and VOTE stages did not sharpen their edges, because the input ramp sets the
  output slope, and it cost 1.9 uA. They are back at the narrower size. VOTE rises in 1.6 ns (10 to
  90 %), which the logic's clock pin accepts.

Ramp controller on transistors
------------------------------

The kit-cell ramp controller (128 transistors, two resistors and two MIM capacitors) is now 50
hand-written transistors, a low-Vt PMOS gate capacitor for the preset timer and a MIM capacitor
for the blanking. Nodes precharged while PH2 is low
replace the flip-flops, and each changes at most once in PH2: ``armed`` (blanking over and DET
seen low), ``coarse_b`` (first DET rise once armed) and ``stop`` (first DET fall after it).

The preset and the blanking are timers. Each charges a capacitor from a copy of VBP up to an NMOS
threshold, and a weak PMOS lifts the ramp to VDD once it trips, so the output switches in well
under a nanosecond and only the threshold device sees a ramp. The blanking therefore scales with
I1, halves at 2 MS/s with twice IBIAS, and follows Vt rather than VDD (E7). Its capacitor is a
67 fF MIM, like Cf and CL, so it also follows the coarse ramp over the cap corners. In the timing
bench (schematic, product bias cell, commit 1f8b9d6) it reads 33.2, 41.0 and 26.4 ns at tt, slow
and fast, and 26.3 to 40.5 ns at the six crossed corners. In the channel runs of the same tree the
blanking ends 20.0, 14.1 and 18.0 ns before the earliest crossing at tt, slow and fast, and in the
core bench every one of the nine corners converts -200, 0 and +200 fF within 0.18 % of the
capacitor ratio.

Problems met on the way:

- The timer capacitors were first wired with the drain on the ramp node, because the kit's port
  order is drain, gate, source, bulk. The ramps then saw only a junction, the blanking lasted
  1.4 ns and the false DET rise ended E1. The gate is now on the ramp node.
- Nothing drove ``stop`` between the preset and the fine crossing. At tt it rose to 0.2 V when DET
  fell in E1, from charge left on the middle node of its PMOS stack, and to 0.49 V when E2 rose. An
  NMOS keeper gated by S now holds it. At l = 1 the keeper overpowered the PMOS stack at slow, S
  never opened and read 1.61 V outside PH2. At l = 4 the stack wins (0.87 ns from DET to S at slow)
  and the keeper still covers 7 nA of leakage at fast.
- ``armed`` was first reset from the preset timer and floated low during the blanking. The middle
  node of its PMOS stack shared 0.44 V onto it at fast, and the false DET rise ended E1. Its reset
  now follows the blanking timer, so it is driven low while the blanking runs.
- A 0.42/0.15 PMOS with its gate at VDD leaks 3.7 nA at ff and 85 C, 3.4 pA at l = 0.5. The
  floating ``preset_seen_b`` rose 0.3 V in the first 50 ns of E1. The precharge devices and the
  ``armed`` stack are now l = 0.5.
- Ten mismatch samples of the timing bench spread the blanking by 1.5 ns (sigma) at fast, and 2 of
  10 fell under 35 ns at ff with a 1.6 V supply. Samples with the same seed moved together across
  sizings, so most of it is the bias cell's VBP, which moves I1 by the same fraction. Four times
  the gate area in the timer's current copy (9.2/2) and threshold device (0.84/1) brought the
  sigma to 1.3 ns. No row samples the timing bench, and the samples at ff and 1.6 V were not rerun
  after this change.
- The level of S outside PH2 rose from 0.04 to about 8 mV, coupling at the PH2 edge through the
  precharged nodes. SB now follows S by one inverter delay instead of leading it.
- The offset before calibration moved from 22.2 to 24.3 mV at tt (work-tree channel run), because
  the preset now ends on a timer of its own.
- The blanking capacitor was first a low-Vt PMOS gate (98 fF), which gave 41.7, 44.8 and 37.3 ns at
  tt, slow and fast and 36.9 to 45.4 ns at every crossed corner. Gate oxide does not follow the MIM
  corner of the output node, so at ss with low R and C the coarse ramp reached the +200 fF crossing
  38.5 ns after E1 started while the blanking ran to 45.1 ns. E1 ran on and VH ended at the rail
  (``make crossed``, core bench gain error 141 %). With the MIM the blanking there is 32.0 ns,
  6.5 ns before that crossing. The price is that the blanking falls under the 35 ns of the slow
  corner's row at six of the nine corners (26.3 ns at ff with a 1.6 V supply). The false DET rise
  of the timing bench is still ignored at every corner, and every corner of the core bench
  converts correctly, but the time of the preset's own false crossing at those corners has not
  been measured.
- At PH2's fall coarse_b was precharged 0.2 ns before preset_done fell, so E1 pulsed to the rail
  for 0.2 ns at every clock (two extra edges a clock in the profile). E1 is now gated by PH2 as
  well.
- The model bench stopped with "unknown subckt" once no clocking block used a kit cell, because
  its command decks take the kit buffer and inverter through the listed cells. The bench now lists
  ``sky130_fd_sc_hd__buf_2`` and ``sky130_fd_sc_hd__inv_1`` itself. The noise and zcd benches still
  load DET with a kit inverter, about the gate load of the new ramp controller.

Finger counts in the drawn core
-------------------------------

We measured what fewer, wider fingers could save the channel decks. In a copy of the tt channel
run the extracted core's parallel identical devices were merged into one instance each, and the 23
dummies with every terminal on one net were removed, which leaves 55 of 181 MOS devices. The Newton
iterations and time points stayed the same (266,802 against 266,824), the circuit equations fell
from 3407 to 2777, and the held outputs moved by less than 10 uV. Run beside a copy of the
unchanged deck and cut to 3.05 us, the merged netlist took 22 % less analysis time on average over
six pairs (17 % with the tails left unmerged). Same-deck pairs differ by up to 22 % on the shared
machine, so only the mean says anything. Merged copies share one mismatch draw, so this netlist was
an experiment only.

The tails stay at w = 2, l = 2, like the reference units. At 0.3 V of drain one w = 4 finger
carries 8.3, 13.5 and 3.9 % more than two w = 2 units at tt, slow and fast, and a w = 3 finger 1.8,
5.6 and -1.4 %, which cannot be sized away. The dummies stay for matching, and the input pair keeps
its common centroid.

What matching allows was drawn and checked (DRC and LVS clean): the Miller devices as two fingers
of 20 with no dummies, the stage 2 to 4 pairs as one finger of 10 a side, and the coarse steering
switches as one finger of 8 each. That removed 14 devices and saved about 7 % of the run time, with
a wide scatter, while the detector's delay rose from 14.28 to 14.40 ns (a row that is already
missed), the calibrated offset at tt from 1.18 to 1.32 mV, and the core's height from 176.5 to
185.5 um. We kept the layout. On the way, three fingers of 12 in the coarse cascode lowered I1 by
0.7 %, because wider PMOS fingers need more Vsg and leave the near-triode source less Vds, and the
held outputs moved by one trim step. Grouping each Miller device's fingers around a shared drain
cut its extra drain junction on o1p from 7.2 to 0 um2.

Run time after the clocking blocks
----------------------------------

``make profile`` reruns the tt channel deck of a sign-off run alone on one thread and counts the
accepted time points that follow each edge (within 20 ns). Before is the clean-clone CI run of
4651495, after the work-tree sign-off run of 73d1cf1 (both core extracted).

.. list-table::
   :header-rows: 1

   * - figure
     - 4651495
     - 73d1cf1
   * - wall time alone on one thread
     - 7.4 min (433 s of analysis)
     - 4.4 min (254 s)
   * - Newton iterations
     - 266,715
     - 210,140
   * - accepted and rejected points
     - 56,164 and 23,302
     - 46,691 and 18,670
   * - points a clock after STROBE, PH2, DET, S, VOTE
     - 369, 358, 237, 231, 214
     - 277, 325, 66, 282, 202
   * - after PH1, CLK, P, E1, E2
     - 156, 155, 138, 117, 61
     - 178, 61, 129, 71, 16
   * - away from every edge
     - 453
     - 457

The iterations fell by 21 % and the time of an iteration by about a third, since the clocking
blocks lost about 120 transistors. The deck runs within its 5 minutes on one thread, although it still
takes about twice the 100,000 iterations of the first budget. Most points now follow the
comparator's strobe and vote (its latch regenerates there) and the PH2 and S edges, which move the
trim array and the sampling switch.

The work-tree sign-off run of 73d1cf1 (``signoff run`` of both configurations on 8 cores, with
``make crossed`` running beside it for its first 17 minutes) took 28.3 minutes of wall time and
181 core-minutes of user time. Its 23 channel runs took 4.7 to 6.2 min each, 125 of 185
run-minutes, the three sweeps 3.4 to 3.7 min, the model bench 2.9 to 3.0 min a corner and the
planted faults 9.1 min. The fewer-finger core measured above would take about 7 % more off.

INL on transistors fell from 0.66, 0.50 and 0.60 mV to 0.26, 0.23 and 0.47 mV at tt, slow and fast
in the same run. We have not found which change of the ramp controller did it.

Blanking at the crossed corners
-------------------------------

The blanking row asks for 35 ns at slow, where the preset's false crossing used to come latest. We
ran the MIM timer against it at every crossed corner, and the core bench now converts +200 fF right
after -200 fF, the case in which a late preset would share VH onto VO. It prints the blanking, its
margin to the end of E1, the highest DET level from the preset's start to the end of the blanking,
and how far X rises above VCM in that window (``make crossed``, core extracted, code 64):

- DET stays below 1 mV inside the preset and the blanking at all nine corners, and X rises at most
  12.0 mV above VCM there (ss, 1.6 V, -20 C, low R and C). Nothing is left for the blanking to hide
  in these runs. It stays as the guard against a DET left high from PH1 and a late preset.
- The blanking runs from 26.5 ns (ff, 1.6 V, 85 C) to 41.2 ns (slow), and its margin to the
  earliest crossing from 6.9 ns (ss, 1.6 V, -20 C, low R and C) to 25.9 ns. The new row
  ``crossed_blanking_margin`` holds the margin to 5 ns at the six crossed corners.
- At ss, 1.6 V, -20 C with low R and C the +200 fF crossing comes 39.1 ns after E1 starts. A
  blanking of 35 ns there leaves 4.1 ns, under the 5 ns of the margin row, so the two cannot hold
  together at that corner. At the calibrated code the crossing comes about 3 ns later, which leaves
  a window under 2 ns wide, against a mismatch spread of 1.0 to 2.1 ns (sigma, below) and a
  blanking that must also reach 35 ns at ff with a 1.6 V supply.

These figures are from ``make crossed`` at 49aa122 and the core configuration's work-tree sign-off
run of 6750c7a, both with the quieter detector. The first crossed run, before it, differed by at most
0.3 ns.

Three timers have been tried. The fixed RC gave 24.4 ns at ss with low R and C. The gate-oxide
timer gave 36.9 to 45.4 ns and hid that corner's crossing (core bench gain error 141 %). The MIM
timer gives 26.3 to 41.0 ns on the timing bench with at least 6.9 ns of margin. ``crossed_blanking``
stays on the pending list as out of reach, with 26.3 ns as its best figure.

Mismatch moves the MIM timer more than it moved the gate-oxide one. Ten samples of the timing bench
(schematic, a study configuration with a row of ten samples, not kept) gave 26.5 ns mean and 1.0 ns
sigma at fast (24.9 to 27.7 ns), and 41.1 ns mean and 2.1 ns sigma at slow (37.5 to 43.6 ns). Every
slow sample kept the 35 ns of the blanking row. No row samples the blanking.

What bends the transfer with the core extracted
-----------------------------------------------

INL on the schematic core was 0.08 mV and rose with the core extracted. We took the core bench's
deck at tt (three conversions at code 64, +200 fF after -200 fF, other blocks schematic) and removed
groups of the extracted wiring capacitors from a copy of its netlist. The figure is the 3-point INL,
two thirds of the 0 fF point's distance from the line through the two full-scale points.

.. list-table::
   :header-rows: 1

   * - core netlist at tt
     - bow at 0 fF
     - 3-point INL
   * - schematic
     - +0.090 mV
     - 0.060 mV
   * - extracted
     - +0.252 mV
     - 0.168 mV
   * - extracted, no wiring capacitors
     - +0.102 mV
     - 0.068 mV
   * - extracted, none on X, VO or VH (each alone)
     - +0.27 to +0.33 mV
     - 0.18 to 0.22 mV
   * - extracted, none on S, SB, E1, E1B, E2, E2B, P or DET
     - -0.013 mV
     - 0.009 mV
   * - extracted, none on S
     - -0.003 mV
     - 0.002 mV
   * - extracted, no S to control (2.85 fF)
     - +0.070 mV
     - 0.047 mV

So the extracted devices themselves move it little, and one wiring capacitor does most of it at tt:
2.85 fF from S to the switch's control node, where the met2 tracks of the two nets run side by side
from the switch_control row to the channel. S falls at the fine crossing, and the kick on control
reaches the bottom plate and VO through devices whose gate is S and whose source sits at VO, so they
turn off at a level that depends on VO.

A first try put a VDD track between the two on the same side. LVS then found S and VDD shorted,
because S's gate contact sits above the VDD column and that column's met1 stub now ran up through
it. We moved S's track to the other side of that row instead, which took the coupling to 0.28 fF. The 3-point
INL fell to 0.043 mV at tt and from 0.153 to 0.112 mV at slow, but rose from 0.284 to 0.384 mV at
fast. At fast the boosted gate node bends the transfer the other way (bow -0.58 mV extracted against
-0.18 mV on the schematic). Without its wiring capacitors the bow is -0.05 mV; its 5.9 fF to VSS
alone is worth +0.32 mV of that and its 2.5 fF to VH and VO +0.21 mV. The parasitic on the gate
lowers the boost and lets the switch's resistance follow VO. The S kick had been cancelling part of
it, so moving S makes the worst corner worse. We kept the layout as it was. A fix must take both
terms together, for example a shorter gate route with the boost capacitor resized, which also moves
the switch's stress (pending row ``ssw_stress``).

The ramp controller on transistors drives S from a different stage than the kit cells did, which
changes the S edge and may be why INL fell from 0.66 to 0.26 mV at tt. The old controller was not
rerun to check this.

Noisy calibrations across the trim range
----------------------------------------

The 200 seeded calibrations of the model bench all start from the corner's own offset, so the null
sits at one phase against the trim step. The bench now also places an offset at X, referred to VO
(the model's ``det_offset``), present in both calibration and normal mode. There are 254
positions, two for every nulling code from 0 to 126, each with its phase between the code and the
next taken from the golden-ratio sequence. A noiseless search at each position must end at its
nulling code, and 67 seeded noisy searches follow (17,018 calibrations a corner). Each is judged
like the 200, on the model's noiseless normal-mode output at the final code less VCM, and the worst
is held to 2 mV by the ``noisy_offset_range`` row. The calibrations run back to back, with the
reset pulse between two VOTE pulses. That adds 26 to 27 s of vvp CPU time a corner to the 0.35 s
that the rest of the model takes. The whole model bench, block runs included, took 4.7 to 5.4 min
of CPU time a corner. The planted faults, which rerun the model bench, and a whole sign-off run have not
been run with the longer bench.

Results of ``signoff sim signoff/gonda.toml model`` at each corner at bde088b (model figures, with
parameters from block runs on the extracted core and schematic blocks):

.. list-table::
   :header-rows: 1

   * - Corner
     - Placed offsets
     - Worst offset
     - Over 1 mV
     - Over 2 mV
     - Not done
     - Longest
   * - tt
     - -103.5 to 149.8 mV
     - 2.15 mV
     - 14.43 %
     - 0.018 %
     - 0
     - 18 clocks
   * - slow
     - -118.8 to 162.9 mV
     - 1.89 mV
     - 13.45 %
     - 0 %
     - 0
     - 17 clocks
   * - fast
     - -87.4 to 138.4 mV
     - 1.96 mV
     - 9.82 %
     - 0 %
     - 0
     - 18 clocks

With that detector the row was missed at tt. The quieter detector of the next section meets it at
every corner. Without noise the worst is 1.06, 1.12 and
0.99 mV, which is half a step plus the comparator's trip point and the mode difference, so most of
the calibrations over 1 mV are quantisation.

Three calibrations at tt end over 2 mV (positions 42, 136 and 212). The worst puts the null 0.457
of a step above code 21 and ends at code 22, after the majority of three on bit 1's trial (code 22)
went the wrong way. That trial sits 1.08 mV (2.1 sigma of one vote) from the comparator's trip,
and the wrong code adds these 1.08 mV to the half step that centres the result and to the trip
point's -0.17 mV, all with one sign. The other two are wrong on bits 2 and 0, at phases 0.553 and
0.523. At fast the worst is the same seed at the same position (1.96 mV), and at slow it is bit 0
at phase 0.351 of code 73 (1.89 mV).

To see the tail we ran the same 254 positions with 670 seeds each (170,180 calibrations) directly
in vvp (``+mode=range +range_seeds=670``) with the parameters printed by the runs above, which
reproduce the bench's worst offsets to within 1 uV:

- At tt, 43 calibrations end over 2 mV (0.025 %) and the worst is 2.34 mV. Their phases lie
  between 0.36 and 0.62, so the null is near the middle of a code and both neighbouring trials are
  about 1 mV from the trip. A wrong majority there moves the result by a whole step. 34 of the 43
  are one code high, where the trip point adds to the step.
- The wrong bit follows how often each bit's trial is next to the null. Bit 0 is wrong in 54 % of
  all off-code calibrations and in 30 of the 43 over 2 mV, bit 1 in 21 % and 7, and bits 2 to 5 in
  the remaining 6. No bit stands out.
- At fast, 8 calibrations end over 2 mV (0.0047 %), worst 2.16 mV. The 17,018 of the row expect
  0.8 of them, so fast meets the row at these seeds with about even odds.

Every vote sees the conversion's noise and the comparator's. The terms from the same runs, rms at
VO or VH:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reset (kT/C)
     - Hold
     - Detector
     - Other
     - Comparator
     - A vote
     - Detector's share of the variance
   * - tt
     - 156 uV
     - 39 uV
     - 449 uV
     - 127 uV
     - 182 uV
     - 526 uV
     - 73 %
   * - slow
     - 130 uV
     - 34 uV
     - 182 uV
     - 90 uV
     - 193 uV
     - 311 uV
     - 34 %
   * - fast
     - 188 uV
     - 47 uV
     - 377 uV
     - 115 uV
     - 206 uV
     - 486 uV
     - 60 %

The detector dominates at tt and fast. We reran tt in vvp with only the detector's term changed:

- halved (354 uV a vote), the 17,018 calibrations end at most 1.73 mV off, and 170,180 of them put
  one calibration over 2 mV (0.0006 %, 2.05 mV);
- removed (274 uV a vote), the 17,018 end at most 1.63 mV off.

The fix is therefore a quieter detector, by at least half at tt, which is a circuit change that has
not been made here, so the row stays pending.

The range mode of the testbench first failed when started from time zero. The reset pulse needs a
falling edge of rst_n, which starts low, so the logic was never reset and the first search ended at
an unknown code. The range mode now raises rst_n before its first pulse.

Detector noise in the votes
---------------------------

Each calibration vote sees the channel's noise, and the detector's term was the largest part of it.
We measured it with ``signoff sim`` of the ``noise``, ``zcd_noise``, ``zcd_op`` and ``zcd`` benches
at tt, slow and fast on 45c8519, once on the schematic (``--schematic``) and once with the core
extracted (``noise`` and ``zcd`` only, since the other two hold the detector alone):

.. list-table::
   :header-rows: 1

   * - 45c8519
     - tt
     - slow
     - fast
   * - term_detector_uv, schematic
     - 277.5
     - 196.4
     - 406.5
   * - out_noise_uv, schematic
     - 332.5
     - 249.3
     - 461.5
   * - term_detector_uv, extracted
     - 448.8
     - 182.2
     - 377.3
   * - out_noise_uv, extracted
     - 490.8
     - 238.0
     - 435.9
   * - zcd delay_fall_ns, extracted
     - 14.28
     - 15.60
     - 13.76
   * - zcd idd_ua, extracted
     - 157.5
     - 153.7
     - 162.0

On the schematic the input pair gives 79 % of the detector's output noise power at tt (84 % at slow,
72 % at fast), the stage 2 pair 11 % (9 and 13 %), the poly loads 5 % and everything after stage 2
about 5 %. These shares come from the per-device contributions of a copy of the ``zcd_noise`` deck
run with a summary point. Fast is the worst corner because hot devices lower gm/ID to 19 and the low
resistor corner lowers the load, so the first stage's gain falls to 9.

The first stage's integrated input noise goes roughly as the square root of gamma kT/(A C). Its pole
also sets most of the delay, and with the pole held (R C fixed) the product A C is gm times the time
constant, so at a given delay only gm lowers it. A larger load drop raises A but needs a smaller C
for the same pole, and only helps by shrinking the stage 2 share. So the tail current is the lever,
and it is paid in supply current. Its noise power falls as 1/I, but the stage 2 share does not, so
44 % more current gave 12 % less detector noise.

**The extracted detector peaked at tt.** With the core extracted the tt figure was 1.6 times the
schematic one, while slow and fast came out lower. In a copy of the noise bench's detector path the
extracted chain had a gain of 226 at 1 kHz and 547 at 10 MHz. Removing single coupling capacitors
from the extracted netlist found the cause: l2 coupled 0.16 fF to o2m and 0.65 fF to o3m, and l0
0.86 fF to o3m, mostly through met3 spines on neighbouring lanes of the routing channel. The two
from l2 carried the effect. The .noise
operating point at tt leaves l2 at 1.25 V, inside the converter's high-gain region, so these close a
loop. At slow l2 sits at the rail and at fast near 0.5 V, and the same netlist showed no peak there.
Without the three capacitors the peak vanished and the delay stayed at 14.25 ns.

Attempts, all at tt, slow and fast unless noted:

1. First stage scaled by 1.44 at the same load drop and pole (18bf6f5, kept). The tail takes 52
   units (130 uA), the pair 116 um, the Miller devices 58 um, the loads 9.25 kohm (0.58 V drop as
   before) and the MIM 220 fF, sized so that the gain from X to the first stage's output still falls
   by 3 dB at 18.3 MHz with the ``zcd_noise`` source. The tail array takes five fingers a row. DRC
   and LVS clean, and ``signoff run signoff/core.toml`` passed (gain error 0.11 %).
2. Level converter spines screened by VSS (9fe020f, kept). A first try that only kept converter and
   gain-stage spines off neighbouring lanes left 0.33 fF from l2 to o3m and 0.14 fF to o2m, since
   Magic couples spines several lanes apart, and the extracted input noise only fell from 66 to 50
   uV. The converter spines now take the lanes between the right VDD and VSS spines, which left
   under 0.01 fF and no peak (37 uV), with the channel as wide as before. DRC and LVS clean, and the
   core sign-off passed (gain error 0.07 %).
3. Pair widened to 160 um at 130 uA, Miller devices 80 um, MIM side 9.55 um (schematic, tt only).
   gm/ID rose from 21.4 to 22.1, but the extra gate capacitance on X raised the reset term from
   151.0 to 157.1 uV, so out_noise_uv rose from 306.5 to 307.4 uV. Not kept.
4. Load drop raised from 0.58 to 0.68 V (10.9 kohm, MIM side 9.31 um, schematic). It lowered the
   term by 1 to 4 % and the delay by 0.1 ns, but the stage 2 tails then keep 0.13 V at slow at the
   trip point against 0.22 V, close to the 0.1 V headroom row. Not kept.
5. MIM side 10.8 um, which spends the 0.23 ns that attempt 1 freed at tt (schematic, tt only). The
   term fell by 1.7 % for 0.31 ns more delay, which would take the drawn core past 14.28 ns. Not
   kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - term_detector_uv
     - out_noise_uv
     - delay_fall_ns
     - idd_ua
   * - 1, schematic
     - 243.3, 170.5, 361.8
     - 306.5, 231.0, 424.6
     - 10.50, 11.35, 10.16
     - 196.4, 192.2, 200.8
   * - 1, extracted
     - 388.9, 158.2, 334.1
     - 438.5, 222.0, 401.4
     - 14.05, 15.25, 13.56
     - 196.0, 191.8, 201.1
   * - 1 and 2, extracted
     - 215.5, 152.9, 312.3
     - 284.5, 218.0, 382.7
     - 14.05, 15.28, 13.58
     - 196.1, 191.7, 201.1
   * - 3, schematic, tt
     - 240.4
     - 307.4
     - 10.39
     - 196.6
   * - 4, schematic
     - 236.8, 168.0, 346.8
     - 302.2, 229.9, 412.7
     - 10.39, 11.26, 10.02
     - 196.3, 192.0, 200.9
   * - 5, schematic, tt
     - 239.2
     - 302.9
     - 10.81
     - 196.4

Each cell gives tt, slow and fast in that order. With both changes the extracted detector term at tt
fell from 448.8 to 215.5 uV and the input noise from 76.9 to 36.5 uV. The schematic ``zcd_op``
figures of attempt 1 are the same as before to within 1 mV (tail headroom 0.163, 0.123 and 0.206 V,
saturation margin 0.312, 0.186 and 0.362 V), and ``zcd_noise`` reads 41.1, 30.9 and 56.3 uV against
47.5, 36.1 and 64.1 uV. The drawn core's delay at tt is 14.05 ns against 14.28 ns, so the pending
delay row is no worse. The detector's current rose by about 39 uA, to at most 201 uA at fast.

``signoff sim`` of the ``channel`` bench at tt with the core extracted read a supply current of
266.7 uA against 228.2 uA on 45c8519 (limit 500), a calibrated offset of 0.73 mV against 1.25 mV,
and every other row of that run met.

**The vote noise row got worse.** ``signoff sim`` of the ``model`` bench at the three corners, on
45c8519 and on 9fe020f, gave these figures (core extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - vote_noise_mv before
     - 0.526
     - 0.311
     - 0.486
   * - vote_noise_mv after
     - 0.340
     - 0.295
     - 0.437
   * - model_offset_mv before
     - 0.771
     - 0.022
     - -0.715
   * - model_offset_mv after
     - -0.711
     - 0.559
     - -0.020
   * - noisy_worst_residual_mv before
     - 1.169
     - 0.034
     - 1.176
   * - noisy_worst_residual_mv after
     - 1.382
     - 1.606
     - 1.657
   * - noisy_worst_offset_mv after
     - 1.289
     - 1.667
     - 1.801

The noise of a vote fell at every corner, but the ``vote_noise`` row now misses its 1.4 mV at slow
and fast. The row judges one offset a corner, the noise-free null that the model finds, and the new
core moved those nulls (the detector's delay sets the fine overshoot). At slow the null moved
from 0.02 to 0.56 mV off its code, 1.9 vote sigmas from a threshold, and at fast from 0.71 to 0.02
mV off, where a wrong majority now costs a whole code instead of returning to the neighbour that the
null almost reached. One wrong majority in 200 seeds is then enough. A short Monte Carlo of the
idealised search (majority of three Gaussian votes, null spread evenly over the trim range, no
systematic terms, four million searches, not kept in the project) puts the share of searches whose
residual exceeds 1.4 mV at 2.3, 0.73 and 0.92 % before and 0.37, 0.59 and 0.56 % after at tt, slow
and fast, and the share above 2 mV at tt at 2.5e-4 before and 1e-6 after. So the change helps the
calibration that the design review asks to judge. The 1.4 mV row keeps its limit and its one offset
a corner, so it stands on the pending list with these figures.

The model bench's 17,018 calibrations across the trim range (``noisy_offset_range``) with this
detector gave a worst offset of 1.69, 1.84 and 1.80 mV at tt, slow and fast
(before: 2.15, 1.89 and 1.96 mV), none over 2 mV, and 9.9, 13.5 and 9.4 % over 1 mV. The row is met
at every corner (work-tree sign-off run of 6750c7a). The crossed corners and the two records below
were rerun on the same circuits.

Offset over temperature after one calibration
---------------------------------------------

The channel calibrates once at start-up, so the offset that it keeps at another temperature is the
calibrated code's offset there. ``make offset-drift`` calibrates the channel at 27 C and 1.8 V at
tt, ss and ff (the ss and ff corners carry the R and C of the locked slow and fast corners), then
runs the ``fixed_code`` deck at each calibrated code with CALM low at -20, 27 and 85 C. Both decks
have the core extracted and every other block schematic. The channel's code comes from the
co-simulated logic, and ``fixed_code`` sets the same code from bench levels through the same kit
buffers. At 27 C the fixed-code deck lands within 0.06 mV of the channel's own calibrated offset at
every corner, so it stands in for the channel at the two ends (``doc/offset_drift.txt``, from
``make offset-drift`` at 8fea92a, with the quieter detector).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Channel, 27 C
     - Fixed code, -20 C
     - 27 C
     - 85 C
     - Drift
   * - tt
     - 52
     - -0.732 mV
     - -0.113 mV
     - -0.757 mV
     - -1.592 mV
     - -14.09 uV/K
   * - ss, 1.8 V
     - 53
     - -0.091 mV
     - 0.409 mV
     - -0.018 mV
     - -0.794 mV
     - -11.46 uV/K
   * - ff, 1.8 V
     - 50
     - -0.385 mV
     - 0.228 mV
     - -0.440 mV
     - -1.212 mV
     - -13.71 uV/K

The offset falls by 1.2 to 1.5 mV from -20 to 85 C at every corner, nearly linearly. The first
record, with the earlier detector at 8c1ee66, gave the same drift (-11.8 to -14.0 uV/K) around
calibrated offsets of -1.25, -0.57 and -0.92 mV, so tt held -2.13 mV at 85 C. Only the three
process corners at 1.8 V were run; the supply ends and the mismatch samples were not.

Offset past 2 mV at 85 C after a calibration at 27 C
----------------------------------------------------

With the earlier detector (at 8c1ee66) the code found at 27 C at tt held -2.13 mV at 85 C (about -2.09 mV with the 27 C difference between
the two decks taken off), beyond the specification's 2 mV. The calibration leaves -1.25 mV at 27 C,
most of it quantisation, and the drift adds -0.84 mV on the way to 85 C.

The model bench at tt_cold and tt_hot (``signoff sim`` of ``signoff/studies/studies.toml`` at
7e7ef35) and at tt (the run without a placed charge in ``make threshold-check`` at b8c9866, with the
same cells) gives the cause. The
detector's delay at the fine crossing grows from 14.13 to 14.62 and 15.27 ns at -20, 27 and 85 C
while the fine slope stays within 1.2 % (1.502, 1.494 and 1.482 mV/ns), so the fine overshoot grows
from 21.23 to 21.83 and 22.64 mV. That is 1.40 mV over the range, against the 1.46 mV that the
transistors drift at code 52. The crossing level and the switch pedestal move by about 0.3 mV each
in opposite directions and cancel.

The fix is not made here. Either the fine overshoot must stop following temperature (for example
a fine current that falls as the detector slows, so that slope times delay holds), or the system
must recalibrate once the die has moved by more than about 40 K. With the quieter detector the
calibration at 27 C leaves -0.73 mV at tt and the code holds -1.59 mV at 85 C, inside 2 mV with
0.41 mV to spare. The drift itself is unchanged, so the margin depends on where calibration leaves
the offset, which is up to half a step either way.

Calibration with the null on bit 6's threshold
----------------------------------------------

The channel runs calibrate each corner's own offset, and none of them puts the null on a bit's
decision threshold, which is where noisy votes go wrong (D1 in the design review). ``make
threshold-check`` first runs the tt channel and the model bench as they are. The channel's
calibration-mode output at code 64, where bit 6 is decided, sat 23.60 mV below the comparator's trip
point (from the model bench's comparator run), so -23.58 fC on X lifts it onto that point. The target then runs a copy of the channel deck with a bench step through 10 fF onto X added
after the sensor. The step rises at the start of PH2 and returns in PH1 while X is in reset, so the
charge enters every conversion in both modes as a fixed offset. ``benches/channel.sp`` itself is
unchanged, because an ngspice ``.if`` around the added lines broke the kit's parameter handling
(undefined resistor and capacitor parameters, the run stopped), and a zero-valued capacitor left in
the deck changed its time steps (0.3 uV at the first vote in a 3 us cut of the deck). The model has
no input for a charge at X, so it gets the same shift through its ``det_offset`` plusarg (3.918 mV
at X, which moves its output by 23.6 mV through beta).

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Code
     - Offset
     - Bit 6 margin
   * - Transistors, nothing placed
     - 52
     - -0.732 mV
     - -23.599 mV
   * - Transistors, -23.58 fC placed
     - 64
     - -1.119 mV
     - +0.040 mV
   * - Model, nothing placed
     - 52
     - -0.711 mV
     - -
   * - Model, the same offset placed
     - 64
     - -1.089 mV
     - +0.006 mV

The margin is the calibration-mode output at code 64 less VCM and the trip point, so a positive
margin keeps bit 6. Both the transistors and the model keep it and end at code 64, 0.03 mV apart,
and both land within 0.04 mV of the threshold, far inside the 0.34 mV rms of a vote at tt, so with
noisy votes either outcome is about as likely as the other. The transistors took 16 calibration
clocks. The model's 200 seeded noisy calibrations at the same offset all ended within 1.09 mV (rms
1.00 mV) in at most 17 clocks (``doc/threshold_check.txt``, channel with the core extracted and
every other block schematic, from ``make threshold-check`` at 8fea92a, with the quieter
detector). With the earlier detector (at b8c9866) the two ended one code apart (64 and 63, 2.0 mV),
which a null on a threshold allows, both within 2 mV. Only bit 6 at tt was run; the lower bits'
thresholds and the other corners were not.
