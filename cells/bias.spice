.subckt bias IBIAS VBN VBNC VBP VBPC VBZ VBC VDD VSS

* REFERENCE
* Four separate w = 2 units, the width of every tail, because narrow-width effects made the tails
* copy a single w = 8 diode up to 22 % short (slow). Each unit takes its own mismatch draw.
xmref1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 2.5 uA a unit: the density every tail copies
xmref2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmref3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmref4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xcref IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bench lead and mirror kick filtering

* PMOS SIDE
xmnp1 vbp_ref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ two units, 5 uA into the PMOS diode
xmnp2 vbp_ref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpd vbp_ref vbp_ref VDD VDD sky130_fd_pr__pfet_01v8 w=11.5 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 0.43 uA/um at L=1: sets I1 at 18 uA
xrbp vbp_ref VBP VSS sky130_fd_pr__res_high_po_0p35 l=20 $ VBP filter with the gate load
xcbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* NMOS CASCODE BIAS
xmpc1 vbnc_ref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 2.5 uA
xmnc1 vbnc_ref vbnc_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ four times the density: VGS plus about one overdrive
xrbnc vbnc_ref VBNC VSS sky130_fd_pr__res_high_po_0p35 l=20

* PMOS CASCODE BIAS
xmnc2 vbpc_ref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ one unit, 2.5 uA
xmpc2 vbpc_ref vbpc_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ about four times the density of the I1 diode
xrbpc vbpc_ref VBPC VSS sky130_fd_pr__res_high_po_0p35 l=20
xcbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* FILTERED COPIES FOR DETECTOR AND COMPARATOR
* Separate RC copies of the reference keep the comparator's latch kick out of the detector's tails.
xrbz IBIAS VBZ VSS sky130_fd_pr__res_high_po_0p35 l=40
xcbz VBZ VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrbc IBIAS VBC VSS sky130_fd_pr__res_high_po_0p35 l=40
xcbc VBC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrbn IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=20
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends
