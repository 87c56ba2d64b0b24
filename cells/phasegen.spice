.subckt phasegen CLK PH1 PH1B PH2 PH2B STROBE VOTE VDD VSS

* CLOCK DELAY
* One delayed copy of CLK sets both gaps: PH1 waits for its rise and PH2 for its fall. The RC
* node drives a Schmitt input whose two thresholds sit about as far from each rail, so the gaps
* come out nearly equal.
xmcn clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ drives only the RC
xmcp clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xr1 clk_b clk_rc VSS sky130_fd_pr__res_high_po_0p35 l=55  $ 55 kohm and 206 fF, 8.5 ns gap at fast
xc1 clk_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmdn1 dly_mid clk_rc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ strong stack: falling threshold 0.43 to 0.49 VDD
xmdn2 dly clk_rc dly_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmdnf dly_mid dly VDD VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ rising threshold 0.55 to 0.63 VDD
xmdp dly clk_rc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ 25 fF of phase gates

* PHASE DRIVERS
xman1 PH1B CLK ph1_mid VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ stacked pair, as strong as the inverter below
xman2 ph1_mid dly VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmap1 PH1B CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ 60 fF of PH1B and the PH1 inverter in 1 ns
xmap2 PH1B dly VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xm1n PH1 PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ 100 fF of reset switch gates and wire
xm1p PH1 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmon1 PH2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ PH2 falls within 1 ns of CLK
xmon2 PH2 dly VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmop1 ph2_mid CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ stacked pair charges the trim array's select nodes and 150 fF
xmop2 PH2 dly ph2_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xm2n PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ 60 fF
xm2p PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* STROBE
* The ramp starts when PH1 rises and is cleared as soon as it falls, so STROBE falls with PH1.
* The pull-up's own resistance adds a delay that is longest at ss, which evens out the spread of
* the poly resistor between the crossed corners.
xmsd strobe_top PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ about 15 kohm at tt
xr2 strobe_top strobe_rc VSS sky130_fd_pr__res_high_po_0p35 l=134  $ 134 kohm, STROBE 26 ns into PH1 at tt
xc2 strobe_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmsr strobe_rc PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ clears 206 fF in about 1 ns
xmsp1 strobe_mid strobe_rc VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ strong stack: rising threshold near 0.5 VDD at every corner
xmsp2 strobe_b strobe_rc strobe_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmspf strobe_mid strobe_b VSS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ 0.11 VDD of hysteresis at fast
xmsn strobe_b strobe_rc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmbn STROBE strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ latch tail and precharge gates, 60 fF
xmbp STROBE strobe_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* VOTE
* VOTE follows STROBE once the latch has settled, and falls with it.
xmvd vote_bot STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ small beside the resistor
xr3 vote_rc vote_bot VSS sky130_fd_pr__res_high_po_0p35 l=76  $ 76 kohm, VOTE 11 to 20 ns after STROBE
xc3 vote_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmvr vote_rc STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ recharges 206 fF in about 1 ns
xmvn1 vote_mid vote_rc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ strong stack: falling threshold 0.43 to 0.48 VDD
xmvn2 VOTE vote_rc vote_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmvnf vote_mid VOTE VDD VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ 0.1 VDD of hysteresis at fast
xmvp VOTE vote_rc VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ 20 fF of logic clock and wire
.ends
