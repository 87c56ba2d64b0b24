.subckt core X VCM VO VH DET P E1 E1B E2 E2B S SB VBN VBNC VBP VBPC VBZ VDD VSS
xzcd X VCM DET VBZ VDD VSS zcd
xisrc VO E1 E1B E2 E2B P VBN VBNC VBP VBPC VDD VSS isrc
xssw VO VH S SB VDD VSS ssw
.ends
