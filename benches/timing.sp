Gonda clock phases and ramp control with a false DET rise early in E1
.param vdd=1.8

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_src clk 50

* BIAS
* The product's bias cell: the ramp controller's timers copy VBP, as I1 does.
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vbz vbc vdd 0 bias

* DET
* High through PH1 and the preset, a false rise 10 ns into E1, the coarse crossing at 650 ns and
* the fine one at 760 ns. The detector's delay is taken as 20 ns here.
vdet det_src 0 pwl(0 {vdd} 1.52u {vdd} 1.521u 0 1.535u 0 1.536u {vdd} 1.55u {vdd} 1.551u 0
+ 1.65u 0 1.651u {vdd} 1.76u {vdd} 1.761u 0)
rdet det_src det 1k
cdet det 0 5f

* DEVICES UNDER TEST
xphase clk ph1 ph1b ph2 ph2b strobe vote vdd 0 phasegen
xramp ph2 det vbp p e1 e1b e2 e2b s sb vdd 0 rampctl

* LOADS
* Gate loads of the sampnet, trimdac, comparator and core, as in the channel.
cph1 ph1 0 60f
cph1b ph1b 0 40f
cph2 ph2 0 120f
cph2b ph2b 0 40f
cstrobe strobe 0 30f
cvote vote 0 10f
cp p 0 20f
ce1 e1 0 25f
ce1b e1b 0 25f
ce2 e2 0 10f
ce2b e2b 0 10f
cs s 0 15f
csb sb 0 15f
* The gate of the I1 source (48/1, in saturation) on VBP.
cvbp vbp vdd 0.3p

.control
set num_threads=1
save v(ph1) v(ph2) v(strobe) v(vote) v(p) v(e1) v(e2) v(s) v(det) v(xramp.blank_done_b) v(vbp) v(vdd)
tran 0.05n 2.6u
meas tran vdd_v find v(vdd) at=0.1u
let half = vdd_v/2

* phases
meas tran ph2_fall when v(ph2)=half fall=1 from=0.9u
meas tran ph1_rise when v(ph1)=half rise=1 from=0.9u
meas tran ph1_fall when v(ph1)=half fall=1 from=1.4u
meas tran ph2_rise when v(ph2)=half rise=1 from=1.4u
meas tran strobe_rise when v(strobe)=half rise=1 from=0.9u
meas tran vote_rise when v(vote)=half rise=1 from=0.9u
let nonoverlap_rise_ns = (ph1_rise - ph2_fall)*1e9
let nonoverlap_fall_ns = (ph2_rise - ph1_fall)*1e9
let nonoverlap_ns = min(nonoverlap_rise_ns, nonoverlap_fall_ns)
let strobe_ns = (strobe_rise - ph1_rise)*1e9
let vote_ns = (vote_rise - ph1_rise)*1e9
let vote_after_strobe_ns = (vote_rise - strobe_rise)*1e9

* ramp control
meas tran p_rise when v(p)=half rise=1 from=1.4u
meas tran p_fall when v(p)=half fall=1 from=1.4u
meas tran s_rise when v(s)=half rise=1 from=1.4u
meas tran s_fall when v(s)=half fall=1 from=1.4u
meas tran e1_rise when v(e1)=half rise=1 from=1.4u
meas tran e1_fall when v(e1)=half fall=1 from=1.4u
meas tran blank_end when v(xramp.blank_done_b)=half fall=1 from=1.4u
meas tran det_fall when v(det)=half fall=1 from=1.7u
meas tran det_coarse when v(det)=half rise=1 from=1.6u
meas tran ph2_end when v(ph2)=half fall=1 from=1.9u
meas tran ph2_next when v(ph2)=half rise=1 from=ph2_end
meas tran s_outside_ph2_v max v(s) from=ph2_end to=ph2_next
let s_outside_ph2_mv = s_outside_ph2_v*1e3
let preset_ns = (p_fall - p_rise)*1e9
let s_after_preset_ns = (s_rise - p_rise)*1e9
let blank_ns = (blank_end - e1_rise)*1e9
let e1_ns = (e1_fall - e1_rise)*1e9
let det_to_s_ns = (s_fall - det_fall)*1e9
let e1_after_crossing_ns = (e1_fall - det_coarse)*1e9
let false_rise_ignored = 0
if e1_fall > 1.64e-6
  let false_rise_ignored = 1
end
print nonoverlap_ns strobe_ns vote_ns vote_after_strobe_ns preset_ns s_after_preset_ns blank_ns e1_ns det_to_s_ns e1_after_crossing_ns false_rise_ignored s_outside_ph2_mv
echo "bench_complete = 1"
.endc
.end
