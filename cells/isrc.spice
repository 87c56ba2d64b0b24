.subckt isrc VO E1 E1B E2 E2B P VBN VBNC VBP VBPC VDD VSS

* I1 COARSE SOURCE
xmp1 i1c VBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 18 uA with the device near triode, which the coarse ramp tolerates
xmp1c i1d VBPC i1c VDD sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ wide cascode keeps VO reachable to 1.32 V at 1.6 V
xmp1on VO E1B i1d VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ steering switch, under 20 mV drop
xmp1off VSS E1 i1d VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ dump keeps the source on between ramps

* I2 FINE SOURCE
xmn2 i2c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 3 uA: wider than the w = 2 reference units copy a little long
xmn2c i2d VBNC i2c VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ cascode for the 3 percent flatness over the output range
xmn2on VO E2 i2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ steering switch, small to limit kick on VO
xmn2off VDD E2B i2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* PRESET
xmpre VO P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ pulls 2 pF to ground in a few ns
.ends
