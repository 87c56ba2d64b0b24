.subckt comp VH VCM STROBE CALM PH2 COMP VBC VDD VSS

* INPUT SWITCH TIMING
* The switch to VH closes only in PH1 with CALM high. Park opens before connect
* closes, and connect opens before park closes, because an overlap would short
* the held VH to VCM. The gap comes from the long-channel delay pair.
xmph1p ph1 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmph1n ph1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

xmselp1 selb CALM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmselp2 selb ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmseln1 selb CALM sel1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmseln2 sel1 ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

xmdl1p dl1 selb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmdl1n dl1 selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmdl2p seld dl1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmdl2n seld dl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

xmconp1 con1 selb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmconp2 conn seld con1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmconn1 conn selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmconn2 conn seld VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmconbp connb conn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmconbn connb conn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

xmpkp1 parkb selb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpkp2 parkb seld VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpkn1 parkb selb pk1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpkn2 pk1 seld VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpkbp park parkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpkbn park parkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* INPUT SWITCHES
* Minimum low-Vt gates keep injection into the 1 pF hold capacitor near 0.1 mV,
* and a few kohm still settle the 75 fF input within a nanosecond at slow.
xmswn VH conn vip VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmswp VH connb vip VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpkn VCM park vip VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpkp VCM parkb vip VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* PREAMPLIFIER
xmtail tail VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} m=8  $ 8 x 2.5 uA in reference units, since one w = 16 device copies 14 % long
xminp pm vip tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ gm/ID 18 to 23, Vgs 0.58 V at slow
xminm pp VCM tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ separate instance for mismatch
xmldm pm pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ Vsg 0.76 V at slow leaves the tail 0.18 V
xmldp pp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ long for output resistance
xrm pm pg VSS sky130_fd_pr__res_high_po_0p35 l=300  $ 300 kohm, gain 31 to 33
xrp pp pg VSS sky130_fd_pr__res_high_po_0p35 l=300

* OFFSET STORAGE
* The far plates sit at VDD in PH2 and float in PH1, so the preamplifier's own
* offset stays on the capacitors and only the signal reaches the latch.
xcp pp lp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF against 50 fF of latch gate
xcm pm lm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmrsp lp ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ minimum for injection
xmrsm lm ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* STRONGARM LATCH
xmlt st STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmlip xp lp st VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ area for offset, divided by the preamp gain
xmlim xm lm st VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmlnp dn dp xp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmlnm dp dn xm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmlpp dn dp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmlpm dp dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpc1 dn STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpc2 dp STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpc3 xp STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmpc4 xm STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* SR LATCH AND OUTPUT
* Equal inverters isolate dn and dp from the SR latch. Loaded directly, the
* latch's state put unequal gate charge on them and biased the decision.
xmbnp dnb dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmbnn dnb dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmbpp dpb dp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmbpn dpb dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

xmsq1p sq dpb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsq2p q qb sq VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsq1n q dpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsq2n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsb1p sb dnb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsb2p qb q sb VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsb1n qb dnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmsb2n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

xmoutp COMP qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xmoutn COMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

.ends comp
