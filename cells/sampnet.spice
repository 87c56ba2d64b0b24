.subckt sampnet X VO VH VCM EXP EXN VEXH VEXL PH1 PH1B PH2 PH2B CALM VDD VSS

* CAPACITORS
xcf X VO sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF: 0.8 V of output for 200 fF at 1 V excitation
xcl VH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF hold: 65 uV of kT/C

* VIRTUAL GROUND RESET
xmxn X PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ low-Vt: passes 0.8 V at ss, 1.6 V, -20 C
xmxp X PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 5.85 pF settles to 10 uV well inside PH1

* FEEDBACK PLATE RESET
xmon VO PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmop VO PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* EXCITATION PHASE
* The plates step about 6 ns after PH2 rises, once the preset has pulled VO down and S has closed.
xmgp1 step_n PH2 nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmgn1 nand_mid calm_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmgp2 step_n PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmgp3 step_n calm_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcin calm_n CALM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcip calm_n CALM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xrst step_n step_rc VSS sky130_fd_pr__res_high_po_0p35 l=40 $ 40 kohm
xcst step_rc VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xmi1n step_d step_rc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmi1p step_d step_rc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmi2n step_b step_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmi2p step_b step_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmi3n step step_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmi3p step step_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* EXCITATION SWITCHES
* EXP rests at VEXL and EXN at VEXH, and they swap while step is high.
xmpl EXP step_b VEXL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 2 pF sensor side in about 1 ns
xmph EXP step_b VEXH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmnl EXN step VEXL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmnh EXN step VEXH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends
