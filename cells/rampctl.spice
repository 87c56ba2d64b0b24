.subckt rampctl PH2 DET P E1 E1B E2 E2B S SB VDD VSS

* PHASE
xph2b PH2 VSS VSS VDD VDD ph2_b sky130_fd_sc_hd__inv_1

* PRESET WINDOW
xr1 PH2 preset_rc VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
xc1 preset_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF: about 15 ns
xd1a preset_rc VSS VSS VDD VDD preset_done_b sky130_fd_sc_hd__inv_1
xd1b preset_done_b VSS VSS VDD VDD preset_done sky130_fd_sc_hd__inv_1
xp ph2_b preset_done VSS VSS VDD VDD preset sky130_fd_sc_hd__nor2_1

* BLANKING
* A DET rise counts as the coarse crossing only once this delay has passed, about 40 ns after E1
* starts. That hides the preset edge and a DET left high from PH1.
xr2 PH2 blank_rc VSS sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm
xc2 blank_rc VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF
xd2a blank_rc VSS VSS VDD VDD blank_done_b sky130_fd_sc_hd__inv_1
xd2b blank_done_b VSS VSS VDD VDD blank_done sky130_fd_sc_hd__inv_1

* SAMPLING WINDOW
xsd PH2 VSS VSS VDD VDD ph2_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ S closes after the preset has started

* CROSSINGS
xcoarse DET blank_done PH2 VSS VSS VDD VDD coarse sky130_fd_sc_hd__dfrtp_1
xdetb DET VSS VSS VDD VDD det_b sky130_fd_sc_hd__inv_1
xstop det_b coarse ph2_late VSS VSS VDD VDD stop sky130_fd_sc_hd__dfrtp_1

* RAMPS
xe1 ph2_b preset_done_b coarse VSS VSS VDD VDD e1_raw sky130_fd_sc_hd__nor3_1
xcb coarse VSS VSS VDD VDD coarse_b sky130_fd_sc_hd__inv_1
xe2 coarse_b stop VSS VSS VDD VDD e2_raw sky130_fd_sc_hd__nor2_1
xsb ph2_late VSS VSS VDD VDD ph2_late_b sky130_fd_sc_hd__inv_1
* S is gated by PH2 itself and stop is cleared only by the delayed phase, so S is low before stop
* falls. Cleared from PH2, stop lost the race to ph2_late and S pulsed for 0.15 ns at every PH2 fall.
xs ph2_late_b stop ph2_b VSS VSS VDD VDD s_raw sky130_fd_sc_hd__nor3_1

* DRIVERS
xop preset VSS VSS VDD VDD P sky130_fd_sc_hd__buf_2
xoe1 e1_raw VSS VSS VDD VDD E1 sky130_fd_sc_hd__buf_1
xoe1b e1_raw VSS VSS VDD VDD E1B sky130_fd_sc_hd__inv_1
xoe2 e2_raw VSS VSS VDD VDD E2 sky130_fd_sc_hd__buf_1
xoe2b e2_raw VSS VSS VDD VDD E2B sky130_fd_sc_hd__inv_1
xos s_raw VSS VSS VDD VDD S sky130_fd_sc_hd__buf_2
xosb s_raw VSS VSS VDD VDD SB sky130_fd_sc_hd__inv_2
.ends
