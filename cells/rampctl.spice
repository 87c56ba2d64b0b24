.subckt rampctl PH2 DET VBP P E1 E1B E2 E2B S SB VDD VSS

* Static CMOS and precharged nodes. Every precharged node is set up while PH2 is low and changes at
* most once in PH2, so it needs no clock of its own and each edge is one event. Both timers charge a
* capacitor from a copy of the I1 bias (VBP) up to the threshold of an NMOS, so their times scale
* as C Vt / I: they halve with twice IBIAS and hardly follow VDD. A weak PMOS fed back from
* the threshold device's output lifts the ramp node to VDD once it trips, so each timer output falls
* in a fraction of a nanosecond. Only the threshold devices see the ramps.

* PRESET TIMER
* preset_ramp charges from PH2's start; preset_done_b falls at the threshold of xmtp and ends P.
* Capacitor: xctp and the gate and junction loads of preset_ramp, about 22 fF. Threshold: the Vt of
* xmtp plus the overdrive that discharges preset_done_b, about 0.8 V at tt.
xmcp preset_ramp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 1.5 uA at tt: a fifth of the 11.5/1 diode that sets VBP, same length; narrow, so it copies long
xctp VDD preset_ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 19 fF of gate oxide; low Vt keeps it inverted up to the threshold at 1.6 V
xmrp preset_ramp preset_seen_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum; overrides the weak xmfp at the end of PH2
xmtp preset_done_b preset_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ threshold device; longer than minimum for a steadier Vt, and stronger than xmhp so preset_done_b waits for the reset of preset_ramp
xmhp preset_done_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ precharge, weaker than xmtp
xmfp preset_ramp preset_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ feedback lift, weak so xmrp wins the reset

* PRESET PULSE
* P is high while PH2 is high and preset_done_b has not fallen.
xmpa p_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum: drives one inverter
xmpb p_b preset_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmna p_b PH2 p_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ twice the width for the series pair
xmnb p_m preset_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmop P p_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ drives the 4 um preset switch and its wire, about 30 fF
xmon P p_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* PRESET SEEN
* High while PH2 is low, discharged once P has risen. It closes S after the preset has started,
* releases preset_ramp, and at PH2's fall it opens S before stop can be cleared.
xmhs preset_seen_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ long for leakage (preset_seen_b floats low through PH2), wide so S opens first at PH2's fall
xmps preset_seen_b P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum: nothing opposes it

* BLANKING TIMER
* A DET rise counts as the coarse crossing only after this time from the start of E1. It hides the
* preset edge and a DET left high from PH1. blank_ramp charges from the end of the preset;
* blank_done_b falls at the threshold of xmtb. Capacitor: xctb, a MIM like Cf and CL, so the time
* follows the coarse ramp over the cap corners. A gate-oxide capacitor did not, and at ss with low
* R and C it hid the +200 fF crossing. Threshold: the Vt of xmtb plus a small overdrive, about
* 0.65 V at tt. Mismatch moves the time by about 1.3 ns (sigma of 10 samples at fast), mostly
* through the bias cell's VBP, which moves I1 the same way.
xmcb blank_ramp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9.2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 1.5 uA at tt from VBP; twice the length of the 11.5/1 diode, and four times the area of a 4.6/1 copy for half its mismatch
xctb blank_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ 67 fF: 41.0 ns at slow, where the row asks 35, and 32.0 ns at ss with low R and C, 6.5 ns before its earliest crossing
xmrb blank_ramp preset_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum; overrides the weak xmfb
xmtb blank_done_b blank_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ threshold device; four times the gate area of xmtp, which halves its share of the blanking's mismatch
xmhb blank_done_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ precharge, weaker than xmtb
xmfb blank_ramp blank_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ feedback lift, weak so xmrb wins the reset

* ARMED
* Rises once the blanking is over and DET has been seen low, and holds through DET's rise. The
* reset follows blank_done_b, so armed is driven low for as long as the blanking runs.
xmaa armed_m blank_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ long: a minimum-length PMOS leaks 3.7 nA at fast, which would arm the node while DET is high
xmab armed DET armed_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmar armed blank_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum

* COARSE CROSSING
* coarse_b falls at the first DET rise once armed, and stays low to the end of PH2.
xmhc coarse_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ long for 3 pA of leakage at fast: coarse_b floats low after the fine crossing
xmca coarse_b DET coarse_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum; DET on top so false rises before arming share no charge
xmcc coarse_m armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* STOP
* Rises at the first DET fall after the coarse crossing; cleared after S has opened at PH2's fall.
xmsa stop_m coarse_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ twice minimum: DET fall to S open
xmsb stop DET stop_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsr stop preset_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum
xmsk stop S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ keeper while S is closed, against E2's rise (it lifted the floating node 0.5 V) and the stack's 7 nA of leakage at fast; at l = 1 it held stop at 0.58 V at slow

* COARSE RAMP
* E1 runs from the end of the preset to the coarse crossing. PH2 gates it too, because coarse_b
* is precharged at PH2's fall before preset_done falls, which pulsed E1 for 0.2 ns.
xmpdp preset_done preset_done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum inverter, twice the PMOS width
xmpdn preset_done preset_done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme1a E1B preset_done VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ E1B drives an 8 um steering gate and 30 fF
xme1b E1B coarse_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme1e E1B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme1c E1B preset_done e1_m VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ three in series: three times minimum
xme1d e1_m coarse_b e1_n VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme1f e1_n PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmoe1p E1 E1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ drives the 8 um dump gate and 30 fF
xmoe1n E1 E1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* FINE RAMP
* E2 runs from the coarse crossing to stop.
xme2a e2_m coarse_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ series pair: twice minimum
xme2b E2 stop e2_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xme2c E2 coarse_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum: 1 um steering gates and 15 fF
xme2d E2 stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmoe2p E2B E2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 1 um steering gate and 15 fF
xmoe2n E2B E2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* SAMPLING SWITCH
* S is closed from the preset's start to stop, and only in PH2: preset_seen_b rises at PH2's fall,
* and stop is cleared only after preset_ramp's reset has let preset_done_b rise.
xmsw1 s_m preset_seen_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ series pair for the switch's 1 um gates and 20 fF
xmsw2 S stop s_m VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsw3 S preset_seen_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ opens S within a nanosecond of DET's fall
xmsw4 S stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmosbp SB S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ the switch's 1 um gates and 20 fF
xmosbn SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends
