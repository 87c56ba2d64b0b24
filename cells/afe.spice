.subckt afe VDD VSS IBIAS VCM VTRH VTRL VEXH VEXL EXP EXN X VH CLK TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CALM COMP VOTE
xcore X VCM VO VH DET P E1 E1B E2 E2B S SB VBN VBNC VBP VBPC VBZ VDD VSS core
xbias IBIAS VBN VBNC VBP VBPC VBZ VBC VDD VSS bias
xsamp X VO VH VCM EXP EXN VEXH VEXL PH1 PH1B PH2 PH2B CALM VDD VSS sampnet
xtrim X TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CALM VTRH VTRL PH2 VDD VSS trimdac
xcomp VH VCM STROBE CALM PH2 COMP VBC VDD VSS comp
xramp PH2 DET VBP P E1 E1B E2 E2B S SB VDD VSS rampctl
xphase CLK PH1 PH1B PH2 PH2B STROBE VOTE VDD VSS phasegen

* ESTIMATED WIRING
* The virtual ground gets the most: it runs from the sensor pads past the trim array to the detector.
cwx X VSS 40f
cwvh VH VSS 10f
cwph1 PH1 VSS 20f
cwph1b PH1B VSS 20f
cwph2 PH2 VSS 30f
cwph2b PH2B VSS 20f
cwstrobe STROBE VSS 10f
cwvote VOTE VSS 10f
cwp P VSS 10f
cwe1 E1 VSS 5f
cwe1b E1B VSS 5f
cwe2 E2 VSS 5f
cwe2b E2B VSS 5f
.ends
