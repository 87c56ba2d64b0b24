.subckt rampctl PH2 DET VBP P E1 E1B E2 E2B S SB VDD VSS

* Precharged nodes are set while PH2 is low and change at most once in PH2. Both timers charge a
* capacitor from VBP into an NMOS threshold, so they scale with IBIAS as I1 does. A weak PMOS
* feedback lifts each ramp to VDD once it trips, so no gate sits long at its threshold.

* PRESET TIMER
* About 22 fF into a 0.8 V threshold at tt.
xmcp preset_ramp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 1.5 uA, a fifth of the VBP diode
xctp VDD preset_ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 19 fF, lvt so it stays inverted at 1.6 V
xmrp preset_ramp preset_seen_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ overrides xmfp
xmtp preset_done_b preset_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ threshold, long for a steadier Vt
xmhp preset_done_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ precharge
xmfp preset_ramp preset_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ feedback lift

* PRESET PULSE
xmpa p_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpb p_b preset_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmna p_b PH2 p_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmnb p_m preset_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmop P p_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ preset switch and wire, 30 fF
xmon P p_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* PRESET SEEN
* S closes only after P has risen, and at PH2's fall it opens before stop is cleared.
xmhs preset_seen_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ long, because the node floats low through PH2
xmps preset_seen_b P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* BLANKING TIMER
* xctb is a MIM like Cf, so the blanking follows the coarse ramp over the cap corners. A gate-oxide
* capacitor did not, and hid the +200 fF crossing at ss with low R and C.
xmcb blank_ramp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9.2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 1.5 uA, four times the area of a 4.6/1 copy for half its mismatch
xctb blank_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ 67 fF: 41 ns at slow
xmrb blank_ramp preset_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ overrides xmfb
xmtb blank_done_b blank_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ threshold, 0.65 V at tt
xmhb blank_done_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ precharge
xmfb blank_ramp blank_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ feedback lift

* ARMED
xmaa armed_m blank_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ long: 3.7 nA of leakage at l = 0.15 armed the node with DET high
xmab armed DET armed_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmar armed blank_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* COARSE CROSSING
xmhc coarse_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ long for leakage, the node floats low after the fine crossing
xmca coarse_b DET coarse_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ DET on top, so false rises before arming share no charge
xmcc coarse_m armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* STOP
xmsa stop_m coarse_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ DET fall to S open
xmsb stop DET stop_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsr stop preset_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsk stop S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ keeper against E2's kick and 7 nA of leakage; at l = 1 it held stop at 0.58 V at slow

* COARSE RAMP
* PH2 gates E1 too. Without it E1 pulsed for 0.2 ns at PH2's fall, because coarse_b is precharged
* before preset_done falls.
xmpdp preset_done preset_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpdn preset_done preset_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme1a E1B preset_done VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 8 um steering gate and 30 fF
xme1b E1B coarse_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme1e E1B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme1c E1B preset_done e1_m VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ three in series
xme1d e1_m coarse_b e1_n VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme1f e1_n PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmoe1p E1 E1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 8 um dump gate and 30 fF
xmoe1n E1 E1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* FINE RAMP
xme2a e2_m coarse_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme2b E2 stop e2_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme2c E2 coarse_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 1 um steering gates and 15 fF
xme2d E2 stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmoe2p E2B E2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmoe2n E2B E2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* SAMPLING SWITCH
xmsw1 s_m preset_seen_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 1 um switch gates and 20 fF
xmsw2 S stop s_m VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsw3 S preset_seen_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ DET fall to S open
xmsw4 S stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmosbp SB S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmosbn SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends
