Design review
=============

The plan was reviewed before any circuit was designed. Each reviewer worked concrete cases by hand
from the kit's models and cell data, and reported only faults that a failing case showed. A second
set of cases came later from a reading of the plan and the specification. The table keeps every
finding, the fix that the design carries, and the bench or run that covers it.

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
       (11 min 49 s, so the budget is missed and stays on the pending list).
   * - R5
     - The model and the transistors each end calibration within a step of their own offset, so a
       0.5 mV model error moves the model's code by one in about a quarter of the corners and the
       calibrated full-scale outputs differ by 1.2 mV.
     - serious
     - The model bench sets the model to the transistors' final code with its noise off and
       compares the full-scale outputs there. It prints separately how far the model's own search
       lands.
     - Not built yet: the real-number model and bench ``model`` are on the pending list.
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
     - The ``offset`` row at every corner. The trim step printed by the model's block run is not
       built yet.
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
     - Row ``vote_noise`` (bench ``logic``, 200 seeded calibrations of the RTL with 0.57 mV rms on
       every vote, limit 1.4 mV). It reads 1.57 mV, so the case holds and the row is open. The
       per-corner run on the noisy model waits for the model.
