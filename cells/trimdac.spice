.subckt trimdac X TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CALM VTRH VTRL PH2 VDD VSS

* PHASE
xmpn ph2b PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpp ph2b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* BINARY BITS
xb6 X TRIM6 PH2 ph2b VTRH VTRL VDD VSS trimbit units=64
xb5 X TRIM5 PH2 ph2b VTRH VTRL VDD VSS trimbit units=32
xb4 X TRIM4 PH2 ph2b VTRH VTRL VDD VSS trimbit units=16
xb3 X TRIM3 PH2 ph2b VTRH VTRL VDD VSS trimbit units=8
xb2 X TRIM2 PH2 ph2b VTRH VTRL VDD VSS trimbit units=4
xb1 X TRIM1 PH2 ph2b VTRH VTRL VDD VSS trimbit units=2
xb0 X TRIM0 PH2 ph2b VTRH VTRL VDD VSS trimbit units=1

* CALIBRATION HALF STEP
* One unit that falls by 0.2 V at PH2 while CALM is high lifts the output by half a step, so the
* search ends centred on zero instead of up to a whole step above it.
xmcn1 cal_b CALM cal_mid VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcn2 cal_mid ph2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcp1 cal_b CALM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcp2 cal_b ph2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcin cal cal_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcip cal cal_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xcal plate_cal VTRH VTRL cal cal_b VDD VSS trimplate
xccal X plate_cal sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5 fF unit
.ends

.subckt trimbit X BIT PH2 PH2B VTRH VTRL VDD VSS units=1

* A set bit steps its plate up at PH2 and a clear bit steps it down, so a code of c moves the
* output by (127 - 2c) units of 1 mV.
xmbn bit_b BIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmbp bit_b BIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsn1 select BIT PH2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsp1 select bit_b PH2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsn2 select bit_b PH2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsp2 select BIT PH2B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmin select_b select VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmip select_b select VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xplate plate VTRH VTRL select select_b VDD VSS trimplate
xcu X plate sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m={units} $ 5 fF units, 2 mV a step over 1 pF
.ends

.subckt trimplate PLATE VTRH VTRL HIGH HIGH_B VDD VSS
xmhn PLATE HIGH VTRH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ low-Vt pair: 0.7 and 0.9 V pass at ss, 1.6 V
xmhp PLATE HIGH_B VTRH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmln PLATE HIGH_B VTRL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmlp PLATE HIGH VTRL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends
