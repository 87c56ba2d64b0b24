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
conversion. The channel and sweep decks now limit the step to 1 ns. This is the main cost of the
channel run.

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
deck on the default sparse solver converts every cycle correctly. No deck uses KLU now, at about a
quarter more run time.

Simulator tolerance and the held output
---------------------------------------

A 3-point conversion at tt moved by 0.9 mV at 0 fF and 1.5 mV at +200 fF between the default
tolerance and ``reltol=1e-4``, at 2.8 times the CPU time. The sweep decks, which the INL row reads,
run at ``reltol=1e-4``. The channel decks keep the default to fit the 20-sample mismatch run into
the CI time, so their offsets carry up to about 1 mV of numerical error.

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
fall). The decks move to gear integration in the next revision, once a whole sign-off run has
confirmed it at every corner. Until then the fast rows that read these conversions stay on the
pending list.
