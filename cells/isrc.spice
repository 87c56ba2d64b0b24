.subckt isrc VO E1 E1B E2 E2B P VBN VBNC VBP VBPC VDD VSS

* I1 COARSE SOURCE
xmp1 i1c VBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 18 uA with the device near triode, which the coarse ramp tolerates
xmp1c i1d VBPC i1c VDD sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ wide cascode keeps VO reachable to 1.32 V at 1.6 V
xmp1on VO E1B i1d VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steering switch, under 20 mV drop
xmp1off VSS E1 i1d VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dump keeps the source on between ramps

* I2 FINE SOURCE
xmn2 i2c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA, a little above the reference density for its lower drain voltage
xmn2c i2d VBNC i2c VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ cascode for the 3 percent flatness over the output range
xmn2on VO E2 i2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, small to limit kick on VO
xmn2off VDD E2B i2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRESET
xmpre VO P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls 2 pF to ground in a few ns
.ends
