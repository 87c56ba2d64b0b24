Design log
==========

Each entry is a design failure met while building the channel, with its cause and the fix. Figures
are from schematic simulations (ngspice, kit models) unless an entry says otherwise.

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
