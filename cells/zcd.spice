.subckt zcd X VCM DET VBZ VDD VSS

* INPUT STAGE
* The input pair sits in its own p-well (deep n-well) with the bulk on the tail node. Body
* effect would cost 40 mV of tail headroom at the slow corner.
xm1a o1m X t1 t1 sky130_fd_pr__nfet_01v8_lvt w=116 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; lvt, 65 uA at gm/ID 21: 1.34 mS for the noise budget
xm1b o1p VCM t1 t1 sky130_fd_pr__nfet_01v8_lvt w=116 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; 0.28 uA/sq: Vgs 0.56 V at slow, so the tail keeps 0.12 V at VCM 0.8 V
xmt1 t1 VBZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} m=52  ; 130 uA
xmx1a o1p X o1p t1 sky130_fd_pr__nfet_01v8_lvt w=58 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; held off, its overlap cancels the Miller part of the m1a gate-drain cap
xmx1b o1m VCM o1m t1 sky130_fd_pr__nfet_01v8_lvt w=58 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xr1a VDD o1m VSS sky130_fd_pr__res_high_po_0p35 l=8.33  ; 9.25 kOhm: 0.58 V drop, gain 11
xr1b VDD o1p VSS sky130_fd_pr__res_high_po_0p35 l=8.33
xc1 o1p o1m sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35  ; 220 fF: first pole near 20 MHz sets the noise bandwidth and most of the delay
xmc1 o1p o1p o1m VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; back-to-back clamps, Vt 0.7 V with body effect
xmc2 o1m o1m o1p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* GAIN STAGES
xm2a o2p o1m t2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; lvt, 10 uA at gm/ID 20: gates sit at 0.98 V at slow
xm2b o2m o1p t2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmt2 t2 VBZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} m=8  ; 20 uA
xml2a n2p VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; triode load, 8 kOhm: 0.08 V drop at tt, 0.10 V at slow
xml2b n2m VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmd2a o2p o2p n2p VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; lvt diode at 0.2 uA/sq: 0.39 V shift at tt, 0.57 V at slow
xmd2b o2m o2m n2m VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

xm3a o3p o2m t3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; lvt: gates sit at 0.93 V at slow, tail keeps 0.17 V
xm3b o3m o2p t3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmt3 t3 VBZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} m=8  ; 20 uA
xml3a n3p VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; triode load
xml3b n3m VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmd3a o3p o3p n3p VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; lvt diode shift
xmd3b o3m o3m n3m VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

xm4a o4p o3m t4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; lvt, as stage 3
xm4b o4m o3p t4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmt4 t4 VBZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} m=8  ; 20 uA
xml4a o4p VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; triode load, no shift: outputs sit 0.1 V below VDD
xml4b o4m VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* LEVEL CONVERTER
xm5a l1 o4m t5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; 5 uA each side, gm/ID 16
xm5b l0 o4p t5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmt5 t5 VBZ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} m=4  ; 10 uA
xmp5b l0 l0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; lvt mirror: Vsg 0.53 V at tt, 0.70 V at slow leaves the pair 0.29 V of Vds
xmp5a l1 l0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmp6 l2 l1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; copy of the mirror side, so this inverter trips near the balanced level of l1
xmn6 l2 l1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; weak pull-down, because l1 only falls to the converter tail (1 V at fast)
xmp7 DET l2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  ; drives one kit inverter and its wire
xmn7 DET l2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

.ends zcd
