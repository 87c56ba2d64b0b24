Design review
=============

The plan was reviewed before any circuit was designed. Each reviewer worked concrete cases by hand
from the kit's models and cell data, and reported only faults that a failing case showed. A second
set of cases came later from a reading of the plan and the specification. The first channel on
transistors was then read as a designer would (cases C1 to C11), and the revised plan once more
(A1 to A3). After the corners closed and the core was drawn, the landed design was read again
(D1 to D6), and so were the plan's changes that followed (E1 to E7). The table keeps every finding, the fix that the design carries, and the bench or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transmission-gate sampling switch at ss, 1.6 V, -20 C is off between VO = 0.8 and 1.1 V
       (Ron near 150 kohm), so VH stops following VO and 7 of 17 sweep points are tens of mV off.
     - serious
     - S is a bootstrapped NMOS switch (``cells/ssw.spice``). Switches that pass fixed mid-rail
       levels (X and Cf resets, trim plates, comparator input) use low-Vt devices.
     - Bench ``ssw`` (held error over VO = 0.33 to 1.27 V at the fine slope, ``ssw_inl_mv``) and the
       ``inl`` row of bench ``sweep`` at slow.
   * - R2
     - A comparator pair sized for 0.5 mV sigma loads VH with about 0.3 pF near VCM during E2, so
       the fine overshoot dips near mid-scale and INL reaches 1.3 to 1.6 mV at slow.
     - serious
     - The comparator sees VH only in PH1 while CALM is high, is parked at VCM otherwise, and
       stores its preamplifier's offset in PH2.
     - The ``inl`` row of bench ``sweep`` at every corner, with the comparator in the deck, and bench
       ``comp`` (trip point at VH, ``in_load_ff``).
   * - R3
     - At slow, a +200 fF conversion after a -200 fF one: if S closes before the preset wins, X
       jumps above VCM, DET rises inside E1, E2 starts with VO near 0 and VH ends 400 mV off.
     - serious
     - The preset turns on before S closes and before the plates step. A DET rise counts as the
       coarse crossing only after a blanking time from E1's start and only as a rising edge, and S
       opens only on a DET fall in E2.
     - Alternating -200 and +200 fF conversions in bench ``sweep`` (``alt_error_mv``) at every corner,
       and bench ``timing`` (``blank_ns``, ``false_rise_ignored`` with a false DET rise early in E1).
   * - R4
     - A STROBE 240 ns into PH1 from delay cells needs about 480 cells, and the whole-channel run
       then takes about an hour.
     - serious
     - STROBE comes from an RC delay about 30 ns into PH1, the non-overlap and ramp windows also
       use RC delays, and the channel deck ends after calibration and three conversions.
     - The time of the tt ``channel`` run, recorded in the design log against the 5-minute budget
       (missed, so it stays on the pending list, see C6).
   * - R5
     - The model and the transistors each end calibration within a step of their own offset, so a
       0.5 mV model error moves the model's code by one in about a quarter of the corners and the
       calibrated full-scale outputs differ by 1.2 mV.
     - serious
     - The model bench lets the model calibrate with its noise off, runs the transistor channel
       at the model's code, and compares the full-scale outputs there. It also prints the
       transistors' residual at that code.
     - Row ``model_agreement`` (bench ``model``, every corner, core extracted): 0.15, 0.11 and
       0.25 mV at tt, slow and fast in the clean-clone CI run of 4651495, where the model's code
       equals the channel run's at every corner (53, 54 and 50). The datasheet's long records and
       calibration trace run the model on the parameters of that run (``make datasheet``).
   * - R6
     - A diode-connected pfet_01v8 level shift drops about 0.95 V at ss, -20 C, so the next pair's
       gates sit near 0.55 V, the tails fall into triode and the delay at slow is lost.
     - serious
     - The level shifts are low-Vt diodes sized at the slow corner, and the detector has a DC
       budget of at least 0.1 V of tail headroom with every input device saturated, at slow and fast.
     - Bench ``zcd_op`` (``tail_headroom_v``, ``sat_margin_v``) and bench ``zcd`` (delay) at slow.
   * - R7
     - With I1/I2 = 8 and a 25 ns detector delay, E2 lasts about 225 ns at slow and PH2 has 16 to
       40 ns of slack, so S can open at the end of PH2 above the crossing.
     - serious
     - I1 = 18 uA and I2 = 3 uA, detector delay at most 12 ns at tt and 20 ns at slow, preset at
       most 30 ns and at least 100 ns of slack at slow.
     - Bench ``channel`` (``e1_ns``, ``e2_ns``, ``ph2_slack_ns``) at every corner, and bench ``timing``
       (``preset_ns``).
   * - R8
     - The kit's MIM generator stops at 2 um, and the edge term moves the 5 fF unit by 11 percent
       over the cap corners, so the step runs from 1.78 to 2.23 mV.
     - minor
     - The unit is a 1.43 um square drawn by the project's own layout script. Quantisation stays
       within 1.1 mV and the range covers the worst offset before calibration.
     - The ``offset`` row at every corner. The model bench prints the trim step from its block
       runs: 1.99, 2.24 and 1.78 mV at tt, slow and fast (clean-clone CI run of 4651495).
   * - R9
     - At the low cap corner Cf is about 0.88 pF, so full scale is +-456 mV and VH runs from 0.344
       to 1.256 V.
     - minor
     - The I2 and S budgets are stated over 0.33 to 1.27 V.
     - Bench ``sweep`` at the fast corner (low cap), and bench ``ssw`` over 0.33 to 1.27 V.
   * - V1
     - Calibration votes are noisy (about 0.57 mV rms each). With a 0.5 mV margin on the correct
       decision a majority of three is wrong 9 percent of the time, the search ends one code away,
       and the calibrated offset reaches 2.2 mV. Transient devices in ngspice are silent, so the
       ``offset`` and ``mismatch`` rows always see perfect votes.
     - serious
     - The offset budget must carry vote noise at a stated confidence, with the other terms
       tightened to keep 2 mV. The check runs on the noisy model over many seeds with each
       corner's parameters.
     - Rows ``vote_noise`` (1.4 mV against the comparator's trip point less the half step) and
       ``noisy_offset`` (2 mV, every term of the model), bench ``model``: 200 seeded calibrations
       on the model with each corner's parameters. Met in the clean-clone CI run of 4651495:
       1.04, 0.37 and 1.27 mV, and 1.02, 0.43 and 1.20 mV at tt, slow and fast. The datasheet
       gives 1000 seeds a corner on the same parameters (none over 2 mV). They hold at each
       corner's own offset. Spread over the whole trim range the logic bench's worst is 1.50 mV
       (design log).
   * - C1
     - In ``ssw`` the SB-gated pull-down sat on the boosted gate and the VDD-gated device below it,
       so the SB device saw 3.22 V at fast.
     - serious
     - The VDD-gated device sits on the boosted node and is thick-oxide (nfet_g5v0d10v5), because
       its drain reaches VO + VDD while its source stops a threshold below VDD (2.1 V at slow). An
       S-gated device holds the bottom plate to VO while the gate is lifted.
     - Bench ``ssw`` at every corner: rows ``ssw_stress`` (every 1.8 V device within the corner's
       supply), ``ssw_thick_stress`` (5 V) and ``ssw_bulk``. ``ssw_stress`` is still missed by
       0.04 to 0.12 V at the S edges and stands on the pending list. The crossed run adds ss at
       1.98 V and -20 C.
   * - C2
     - S was ph2_late and not stop, so stop's reset beat the delayed phase and S pulsed for
       0.15 ns at every PH2 fall (VH moved 0.48 mV at tt).
     - serious
     - S is also gated by PH2, and stop is cleared from ph2_late, so S falls with PH2.
     - Row ``s_outside_ph2`` (bench ``timing``, highest level of S between PH2's fall and its next
       rise, at most 100 mV) at every corner.
   * - C3
     - No row read ``sweep.alt_error_mv``, and ``false_rise_ignored`` also passes a blanking that
       hides the real crossing.
     - serious
     - Rows on the alternating conversions and on where E1 ends.
     - Rows ``alt_error`` (bench ``sweep``, at most 1.5 mV), ``e1_end`` (bench ``timing``, E1 ends
       at most 3 ns after the real coarse DET rise) and ``blanking_margin`` (bench ``channel``, the
       blanking ends at least 5 ns before E1 at +200 fF) at every corner.
   * - C4
     - The channel decks ran at the default tolerance, which moved single held outputs by up to
       1.5 mV, about as much as the calibrated offset at fast.
     - serious
     - Gear at reltol = 5e-5 with device bypass in every configuration. On the core deck with
       the core extracted (three conversions per corner) it stays within 0.082 mV of a run at
       reltol = 1e-6 with a 0.1 ns step, also with the channel and sweep decks' solver and step.
       Gear at reltol = 1e-4, chosen on the schematic core (0.04 mV), missed by 0.16 mV at fast
       once the core was extracted.
     - ``make settings-check`` (``doc/settings_check.txt``), the comparison of settings in the
       design log, and the split of the calibrated offset into
       trip point, quantisation, mode difference and rest (``make offset-split``,
       ``doc/offset_split.txt``), with the ``offset`` and ``mismatch`` rows at these settings.
   * - C5
     - At fast the stop flip-flop settled the wrong way at the coarse DET rise and S opened there
       (100 mV off in the channel, one sweep point lost).
     - serious
     - The integration settings of C4. No real double edge on DET was found.
     - Rows ``function``, ``gain_error``, ``inl`` and ``e2_time`` at every corner.
   * - C6
     - A channel run took 12 minutes and the sign-off run an hour, most of it the 20 mismatch
       samples at slow.
     - serious
     - A calibration step ends when its first two votes agree (23 clocks instead of 30), the
       channel deck is 6 us shorter and has no step cap, KLU factors the channel and sweep
       decks, and device bypass skips the devices whose voltages have not moved.
     - The profile and the time of every bench at every corner in the design log. The channel run
       is still over its 5 minutes and the sign-off run over its 200 core-minutes, so both stand on
       the pending list.
   * - C7
     - The comparator's offset was sampled at tt only, where its sigma is smallest.
     - minor
     - None needed in the circuit.
     - Row ``comp_offset_corners`` (30 samples, sigma at most 0.6 mV) at slow and fast.
   * - C8
     - The blanking is a fixed RC while the earliest crossing scales with I1, so a high bench
       current or the 2 MS/s mode eats the margin.
     - minor
     - Not changed yet. The margin is measured on the channel's +200 fF conversion.
     - Row ``blanking_margin`` at every corner. The crossed run and the 2 MS/s decks show where the
       fixed RC fails (pending list).
   * - C9
     - Hand-typed junction perimeters disagreed between blocks.
     - minor
     - Every cell writes ad, as, pd and ps as expressions of its device's w.
     - LVS of the core (its sizes still match) and every bench.
   * - C10
     - The excitation plates step back about 5 ns after PH2 falls, before PH1 closes the X reset,
       so X swings by up to 0.27 V while floating.
     - minor
     - Kept. The charge is dropped in PH1 anyway, 0.27 V stays inside the detector's clamps and
       the resets' ratings, and moving the return would need a second delay path in both sampnet
       and the trim array.
     - None.
   * - C11
     - With a 100 mV residual at fast, the comparator's AC-coupled latch inputs reach 2.5 V in the
       first trim steps.
     - minor
     - Kept. The reset device's junction clamps the node and the latch pair's Vgs peaks at
       1.92 V, inside the 1.98 V supply. It happens only while the residual is large.
     - None.
   * - A1
     - A binary search tests each threshold once, so a recheck of the last step cannot mend a
       wrong majority near a higher threshold.
     - serious
     - The vote noise must come down and the systematic terms shrink. A second look at the final
       code was tried and made the worst residual larger (design log), so it was removed.
     - Row ``vote_noise``, now on the model at each corner (see V1).
   * - A2
     - A rule of no terminal pair above the supply fails every bootstrapped switch, because the
       main switch's gate-to-bulk voltage is 2.44 V at tt.
     - serious
     - The rule is |Vgs|, |Vgd| and |Vds| within the supply, with bulk junctions reverse-biased.
     - Rows ``ssw_stress``, ``ssw_thick_stress`` and ``ssw_bulk`` (bench ``ssw``, 0.05 ns step).
   * - A3
     - A model built from schematic block runs would be compared with the extracted core.
     - serious
     - Every run that sets a core figure instantiates ``core``. The noise bench's detector,
       switch and I2 paths now do.
     - Bench ``noise`` with the core extracted, and bench ``model``, whose conversion run
       instantiates ``afe`` and so the extracted core.
   * - X1
     - Crossed corners: at ss with low R and C the blanking RC gives
       24 ns against 35 ns, and at ss, 1.98 V, -20 C the sampling switch's held error bends by
       0.53 mV against 0.5 mV.
     - minor
     - Not mended yet. A blanking that tracks the ramp current would cover the first.
     - ``make crossed`` (``doc/crossed_corners.txt``), and the pending list.
   * - X2
     - The integration settings of C4 were chosen on the schematic core. With the core extracted,
       gear at reltol = 1e-4 moved the +200 fF output at fast by 0.16 mV from the tight
       reference, over C4's 0.1 mV.
     - serious
     - Gear at reltol = 5e-5 with device bypass in every configuration, which also runs faster.
     - The core deck with the core extracted at every corner against the tight reference (design
       log, "Simulator settings with the extracted core"), also with the channel deck's and the
       sweep deck's solver and step: ``make settings-check`` (``doc/settings_check.txt``).
   * - X3
     - The model's trim charges from an ideal PH2 pulse with X held at VCM differ from the
       channel's by up to 2 fC, so its full-scale outputs missed the transistors' by 1.61 mV at
       slow.
     - serious
     - The charge deck takes PH2 and X from the channel's own 0 fF conversion and integrates up to
       its crossing.
     - Row ``model_agreement``; design log, "Real-number model against the transistors".
   * - X4
     - A model parameter array read through a task's inout is zero in Verilator, the outputs are
       NaN, and a residual check with ``>`` passes NaN.
     - serious
     - Values are returned from a function, and NaN fails the logic bench and the model bench.
     - Row ``logic_bench`` (Icarus and Verilator both print the figures).
   * - D1
     - Noisy calibrations are judged at each corner's own offset only. Over offsets spread across
       the trim range, 0.018 % of calibrations at tt end over 2 mV, where a bit's threshold sits
       near the null.
     - serious
     - The detector's first stage runs at 130 uA at the same load drop and pole, and the level
       converter's wiring is shielded from the gain stages, which takes its noise term at tt from
       449 to 216 uV and the vote noise from 0.53 to 0.34 mV (core extracted, work-tree sign-off run of
       6750c7a). The model bench places the offset at
       254 positions across the trim range and runs 17,018 noisy calibrations a corner.
     - Row ``noisy_offset_range`` (at most 2 mV at every corner: 1.69, 1.84 and 1.80 mV on the model
       in the work-tree sign-off run of 6750c7a, none over 2 mV) and its fraction over 1 mV, bench ``noise``, and ``make threshold-check``, which
       calibrates the transistors at tt with the null on bit 6's threshold (design log, "Noisy
       calibrations across the trim range", "Detector noise in the votes" and "Calibration with
       the null on a threshold").
   * - D2
     - The block benches fed their tails from a w = 2 diode while the product's bias cell mirrored
       a w = 8 one, so at slow the detector's first tail carried 66.7 uA in the product against
       85.5 uA on its bench, and the extracted detector took 15.7 ns at tt where its bench read
       10.6 ns.
     - serious
     - The reference is four separate w = 2 units, I1 and I2 are re-centred, the five block benches
       bias from the product's cell, and the ``zcd`` bench runs the core.
     - Rows ``zcd_delay_tt``, ``zcd_delay`` and ``zcd_current`` on the extracted core (the first is
       missed at 14.3 ns and stands on the pending list), and the other block rows on the product's
       bias (design log, "Bias reference in the tails' unit").
   * - D3
     - The clean-clone CI run took 118.5 of its 120 minutes, 85 % of it the 23 channel runs, and 7
       of the 23 calibration clocks decided nothing.
     - serious
     - One vote a clock (16 clocks), a channel deck 6 us shorter, and clocking blocks in static
       CMOS: the phase generator is 32 transistors and the ramp controller 50 and two capacitors,
       against 206 transistors in kit cells.
     - Row ``cal_clocks_vote`` and the profiles in the design log ("One vote a clock", "Run time
       after the clocking blocks"): the tt channel deck took 210,140 Newton iterations and
       4.4 minutes alone on one thread, against 334,305 iterations before both changes.
   * - D4
     - ``make channel`` on a fresh clone gave no value for any core row (no GDS) and then stopped
       for want of matplotlib.
     - serious
     - ``make test`` and ``make channel`` install the pinned Python packages of
       ``requirements.txt`` and build the RTL, and ``make channel`` the core's GDS.
     - Both commands run on a fresh clone with an empty HOME (design log, "The main job on a fresh
       clone").
   * - D5
     - The fixed-RC blanking misses 35 ns at three of the six crossed corners and hides the lowest
       crossings at 2 MS/s.
     - minor
     - The blanking is a timer that charges a MOS capacitor from a copy of the I1 bias up to an
       NMOS threshold, so it scales with the ramps and halves at 2 MS/s.
     - Row ``blanking`` at slow and the timing bench at every corner (33.2, 41.0 and 26.4 ns),
       row ``blanking_margin`` (20.0, 14.1 and 18.0 ns), the core bench at the nine corners of
       ``make crossed`` with row ``crossed_blanking_margin`` (at least 6.9 ns), and the stretch
       rows ``inl_2ms`` and ``offset_2ms``, which printed 0.24 and 0.73 mV in the work-tree
       sign-off run of 73d1cf1 (design log, "Ramp controller on transistors" and "Blanking at the
       crossed corners").
   * - D6
     - Some figures say less than they seem to: the offset before calibration is read in
       calibration mode, the sweeps run at code 64, the supply current leaves out the reference
       inputs, and the INL rise with the core extracted has no recorded cause.
     - minor
     - The offset before calibration keeps its condition in its name (calibration mode, reset
       code), and the core bench prints it in normal mode at code 64. The channel bench prints the
       currents drawn from VCM, VTRH, VTRL, VEXH and VEXL. The INL rise is traced to 2.85 fF from S
       to the switch's control node at tt and to the boosted gate's own capacitance at fast, which
       bend the transfer in opposite directions, so moving one makes the worst corner worse. The
       sweeps still run at code 64.
     - Rows ``offset_before`` and ``core_offset_code64`` (printed only), the channel's
       ``ref_*_ua`` figures, the design log ("What bends the transfer with the core extracted"),
       and ``make offset-drift``, which holds the 27 C code from -20 to 85 C at each process
       corner (``doc/offset_drift.txt``).
   * - E1
     - A code set on CLK's fall reaches the trim plates after X's reset has opened, so every changed
       bit moves its plate while X floats and adds no charge to the first conversion at its code.
     - serious
     - The logic runs on VOTE inside PH1, and the code settles more than 400 ns before PH1 falls.
     - Rows ``trim_margin`` (at least 120 ns) and ``first_normal`` (at most 0.1 mV) of bench
       ``channel`` at every corner.
   * - E2
     - The model converted with the code of the clock before, so its noisy calibrations judged a
       search that neither the plan nor the circuit runs.
     - serious
     - The model has the channel's VOTE, and the logic runs on it in both top levels.
     - Row ``logic_bench``: every noise-free calibration takes 16 clocks and each vote comes from a
       conversion at the code presented at its edge; ``noisy_cal_clocks`` of bench ``model``.
   * - E3
     - Two hundred seeds cannot judge a 0.018 % tail, and the 1.4 mV row fails at slow over spread
       offsets.
     - serious
     - The 1.4 mV row stays as it is, and ``noisy_offset_range`` judges 17,018 calibrations a corner
       across the trim range.
     - Row ``noisy_offset_range``. The 1.4 mV row now misses at slow and fast (1.61 and 1.66 mV on
       the model, work-tree sign-off run of 6750c7a),
       because the quieter detector moved each corner's own null next to a decision threshold,
       and stands on the pending list with that reason.
   * - E4
     - A budget of 150,000 Newton iterations is 7.5 minutes at 3 ms an iteration, not 5.
     - serious
     - The budget is the run's time on one thread and the sum of every bench's core-minutes, and
       the channel decks hold the longest calibration that the bench accepts (18 clocks).
     - ``make profile``: the tt channel deck alone on one thread, and the sign-off run's time and
       core-minutes, both in the design log ("Run time after the clocking blocks").
   * - E5
     - With the search on the falling edge of the flow's 10 ns test clock, the comparator-to-trim
       path had -0.40 ns of slack at slow.
     - minor
     - The flow's clock is VOTE with its 1 us period, COMP arrives 5 ns before the edge, and the
       trim outputs must settle within 323 ns of it.
     - Rows ``flow_slack_slow`` and ``flow_slack_fast``.
   * - E6
     - The offset before calibration was read at 3.995 us, which a vote a clock would put after the
       first decision.
     - minor
     - It is read from the conversion that gives the first vote, and the code there must be the
       reset code or the measurement fails.
     - Row ``offset_before`` (printed only), and the test of ``measure.channel``.
   * - E7
     - A bias-set blanking still moves with its own capacitor and threshold (27.9 ns at ss with low
       C for a MIM sized for 35 ns at slow).
     - minor
     - The timer's capacitor is a MIM like the output node's, and its threshold an NMOS Vt, both
       named in the cell, so the time follows the ramp over the cap corners and Vt rather than
       VDD. A gate-oxide capacitor hid the +200 fF crossing at ss with low R and C.
     - Timing and core benches (schematic blocks, core extracted) at the nine corners (``make
       crossed`` at 49aa122, design log "Blanking at the crossed corners"): 26.3 to 41.0 ns, with at least 6.9 ns before the earliest crossing and
       no DET rise inside any preset or blanking window. 35 ns and the 5 ns margin cannot hold
       together at ss with low R and C, whose earliest crossing comes at 39.1 ns, so
       ``crossed_blanking`` stays pending as out of reach after three timers. Ten mismatch samples
       of the timing bench spread the MIM blanking by 1.0 ns at fast and 2.1 ns at slow (sigma).
   * - G1
     - The datasheet timed COMP and VOTE from CLK with PH1's figures, held the offset over
       temperature without the supply, and hid the sweep sensor's form.
     - minor
     - Restated from CLK, and narrowed.
     - Timing and fixed_code benches, 61d48aa.
