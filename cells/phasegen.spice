.subckt phasegen CLK PH1 PH1B PH2 PH2B STROBE VOTE VDD VSS

* CLOCK INPUT
xclkb CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__inv_1
xclkd clk_b VSS VSS VDD VDD clk_d sky130_fd_sc_hd__inv_1

* NON-OVERLAP
* Each phase waits for the other's RC-delayed fall. A 50 kohm and 200 fF pair gives about 8 ns
* where a chain of delay cells would need 25 of them.
xnor1 clk_b ph2_late VSS VSS VDD VDD ph1_raw sky130_fd_sc_hd__nor2_1
xnor2 clk_d ph1_late VSS VSS VDD VDD ph2_raw sky130_fd_sc_hd__nor2_1
xr1 ph1_raw ph1_rc VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm
xc1 ph1_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF
xd1a ph1_rc VSS VSS VDD VDD ph1_rc_b sky130_fd_sc_hd__inv_1
xd1b ph1_rc_b VSS VSS VDD VDD ph1_late sky130_fd_sc_hd__inv_1
xr2 ph2_raw ph2_rc VSS sky130_fd_pr__res_high_po_0p35 l=50
xc2 ph2_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd2a ph2_rc VSS VSS VDD VDD ph2_rc_b sky130_fd_sc_hd__inv_1
xd2b ph2_rc_b VSS VSS VDD VDD ph2_late sky130_fd_sc_hd__inv_1

* PHASE DRIVERS
xo1 ph1_raw VSS VSS VDD VDD PH1 sky130_fd_sc_hd__buf_4
xo1b ph1_raw VSS VSS VDD VDD PH1B sky130_fd_sc_hd__inv_4
xo2 ph2_raw VSS VSS VDD VDD PH2 sky130_fd_sc_hd__buf_4
xo2b ph2_raw VSS VSS VDD VDD PH2B sky130_fd_sc_hd__inv_4

* STROBE
* 200 kohm and 206 fF put the strobe about 30 ns into PH1, after VH has shared onto the comparator.
xr3 ph1_raw strobe_rc VSS sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm
xc3 strobe_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd3a strobe_rc VSS VSS VDD VDD strobe_rc_b sky130_fd_sc_hd__inv_1
xd3b strobe_rc_b VSS VSS VDD VDD strobe_late sky130_fd_sc_hd__inv_1
xs ph1_raw strobe_late VSS VSS VDD VDD strobe_raw sky130_fd_sc_hd__and2_1
xso strobe_raw VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2

* VOTE
* 100 kohm and 206 fF put VOTE about 15 ns after STROBE, once the comparator's latch has settled,
* and more than 400 ns before PH1 falls, so a new trim code lands while X is still in reset.
xr4 strobe_raw vote_rc VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
xc4 vote_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd4 vote_rc VSS VSS VDD VDD vote_rc_b sky130_fd_sc_hd__inv_1
xvo vote_rc_b VSS VSS VDD VDD VOTE sky130_fd_sc_hd__inv_2
.ends
