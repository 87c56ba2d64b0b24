.subckt ssw VO VH S SB VDD VSS

* MAIN SWITCH
xmsw VO gate VH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ 350 ohm at VGS = VDD, 1 fC of channel charge

* BOOST CAPACITOR
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 165 fF, ten times the gate node's load

* CHARGE IN OFF STATE
xmbot bottom SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmbs bottom S VO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ holds the bottom plate while the lift charges the gate; it floated 0.3 V below ground at slow
xmtop top gate VDD top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ well on the boosted node
* The device on the boosted node is thick-oxide. Its drain reaches VO + VDD while mid stops a
* threshold below VDD, which is VO + Vt across it (2.1 V at slow) and too much for a 1.8 V device.
xmoffc gate VDD mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmoff mid SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* BOOST IN ON STATE
xmin bottom gate VO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmlift top control gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcon control S bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmcoff control S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends
