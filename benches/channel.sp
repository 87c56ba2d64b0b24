Gonda whole channel: reset, start-up calibration, then -200, 0 and +200 fF
.param vdd=1.8
.include ../cells/afe.spice
.include ../cells/core.spice

* KLU factors this deck about a fifth faster at the same held outputs (design log).
.options klu

* SUPPLY AND BENCH LEVELS
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
csup vdd 0 1n
ibias vdd ibias 10u
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 20
cvcm vcm 0 200p
vvexh vexh_src 0 1.3
rvexh vexh_src vexh 20
cvexh vexh 0 200p
vvexl vexl_src 0 0.3
rvexl vexl_src vexl 20
cvexl vexl 0 200p
vvtrh vtrh_src 0 0.9
rvtrh vtrh_src vtrh 20
cvtrh vtrh 0 200p
vvtrl vtrl_src 0 0.7
rvtrl vtrl_src vtrl 20
cvtrl vtrl 0 200p

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
rrst rst_src rst_n 50

* SENSOR
* Each 2 pF side is split in two. One half hangs on the excitation node; the other is driven from a
* copy of it scaled by (1 +- dC/1 pF), so the charge moved is (2 pF +- dC) times the step while X
* and the driver each see 2 pF. Real capacitors keep the charge exact where ddt() in a source
* does not. dC (in fF, as volts on node dc) changes only in PH1, while X is held at VCM.
csp exp x 1p
csp_load exp 0 1p
bsp sp 0 v=(1+v(dc)*1e-3)*v(exp)
csp_move sp x 1p
csn exn x 1p
csn_load exn 0 1p
bsn sn 0 v=(1-v(dc)*1e-3)*v(exn)
csn_move sn x 1p
vdc dc 0 pwl(0 0 19.05u 0 19.15u -200 20.05u -200 20.15u 0 21.05u 0 21.15u 200)
cvh vh 0 0.1p

* FEEDBACK CAPACITOR REPLICA
* The same MIM as Cf, ramped at 1 V/us, reads the corner's own Cf for the gain.
vcf cf_top 0 pwl(0 0 1u 1)
xcf cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CALIBRATION LOGIC
* The logic runs on VOTE, inside PH1 once the comparator has decided, so a new trial code reaches
* the plates while X is still in reset.
aclk [vote rst_n comp] [vote_d rst_d comp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [vote_d rst_d comp_d] [t6 t5 t4 t3 t2 t1 t0 calm_d done_d] gonda_cal
.model gonda_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gonda_cal.vvp"]
aout [t6 t5 t4 t3 t2 t1 t0 calm_d done_d] [l6 l5 l4 l3 l2 l1 l0 calm_l done_l] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
xb6 l6 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2
xb5 l5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb4 l4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 l3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 l2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 l1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 l0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbc calm_l 0 0 vdd vdd calm sky130_fd_sc_hd__buf_2
xbd done_l 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
cdone done 0 5f

* CHANNEL
xafe vdd 0 ibias vcm vtrh vtrl vexh vexl exp exn x vh clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 calm comp vote afe

.control
set num_threads=1
save v(vdd) v(vh) v(vcm) v(vexh) v(vexl) i(vcf) v(done) v(calm) v(xafe.e1) v(xafe.e2) v(xafe.s)
+ v(xafe.ph1) v(xafe.ph2) v(xafe.xramp.blank_done_b) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2)
+ v(trim1) v(trim0) vsup#branch vvcm#branch vvtrh#branch vvtrl#branch vvexh#branch vvexl#branch
* The deck holds a calibration of up to 18 clocks (DONE by 18.3 us), then three normal
* conversions at 0 fF and the fixed ones at 19, 20 and 21 us.
tran 10n 22.05u
rusage all
meas tran vdd_v find v(vdd) at=0.9u
let half = vdd_v/2

* calibration
meas tran done_rise_s when v(done)=half rise=1
let rst_release_s = 0.3005e-6
let clk_period_s = 1u
let first_conversion_s = 19.05e-6

* offset before calibration
* The first vote is taken on the conversion that ends at 3 us, still at the reset code.
meas tran vh_before find v(vh) at=2.995u
let before_code = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran before_bit_$bit find v(trim$bit) at=2.9u
  if before_bit_$bit > half
    let before_code = before_code + weight
  end
  let weight = weight/2
end

* final trim code
let final_code = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran trim_bit_$bit find v(trim$bit) at=18.9u
  if trim_bit_$bit > half
    let final_code = final_code + weight
  end
  let weight = weight/2
end

* trim margin
* Each trim line's last change during the search, and CALM's fall at DONE, against the next fall
* of PH1. A line that never moved (bit 6 kept) is skipped, because its crossing would not exist.
let trim_margin_ns = 1e3
let trim_lines_changed = 0
foreach line trim6 trim5 trim4 trim3 trim2 trim1 trim0 calm
  meas tran low_$line min v($line) from=2.5u to=18.9u
  meas tran high_$line max v($line) from=2.5u to=18.9u
  if low_$line < half
    if high_$line > half
      meas tran change_$line when v($line)=half cross=last from=2.5u to=18.9u
      meas tran ph1_end_$line when v(xafe.ph1)=half fall=1 from=change_$line
      let margin_$line = (ph1_end_$line - change_$line)*1e9
      if margin_$line < trim_margin_ns
        let trim_margin_ns = margin_$line
      end
      let trim_lines_changed = trim_lines_changed + 1
    end
  end
end

* first conversions after DONE
* Every clock from 16 to 18 us converts 0 fF. The measurement takes the first whose PH2 starts
* after DONE and compares it with the 0 fF conversion at 20 us.
meas tran after_done_vh_1 find v(vh) at=16.995u
meas tran after_done_vh_2 find v(vh) at=17.995u
meas tran after_done_vh_3 find v(vh) at=18.995u
let after_done_ph2_s_1 = 16.5e-6
let after_done_ph2_s_2 = 17.5e-6
let after_done_ph2_s_3 = 18.5e-6

* conversions at 19, 20 and 21 us
meas tran conv_vh_1 find v(vh) at=19.995u
meas tran conv_vh_2 find v(vh) at=20.995u
meas tran conv_vh_3 find v(vh) at=21.995u
let conv_dc_ff_1 = -200
let conv_dc_ff_2 = 0
let conv_dc_ff_3 = 200
meas tran vcm_v find v(vcm) at=21.995u

* ramp timing
meas tran e1_on_1 when v(xafe.e1)=half rise=1 from=19.5u
meas tran e1_off_1 when v(xafe.e1)=half fall=1 from=19.5u
meas tran e2_off_1 when v(xafe.e2)=half fall=1 from=19.5u
meas tran s_off_1 when v(xafe.s)=half fall=1 from=19.5u
meas tran ph2_off_1 when v(xafe.ph2)=half fall=1 from=19.5u
meas tran blank_1 when v(xafe.xramp.blank_done_b)=half fall=1 from=19.5u
meas tran e1_on_2 when v(xafe.e1)=half rise=1 from=20.5u
meas tran e1_off_2 when v(xafe.e1)=half fall=1 from=20.5u
meas tran e2_off_2 when v(xafe.e2)=half fall=1 from=20.5u
meas tran s_off_2 when v(xafe.s)=half fall=1 from=20.5u
meas tran ph2_off_2 when v(xafe.ph2)=half fall=1 from=20.5u
meas tran blank_2 when v(xafe.xramp.blank_done_b)=half fall=1 from=20.5u
meas tran e1_on_3 when v(xafe.e1)=half rise=1 from=21.5u
meas tran e1_off_3 when v(xafe.e1)=half fall=1 from=21.5u
meas tran e2_off_3 when v(xafe.e2)=half fall=1 from=21.5u
meas tran s_off_3 when v(xafe.s)=half fall=1 from=21.5u
meas tran ph2_off_3 when v(xafe.ph2)=half fall=1 from=21.5u
meas tran blank_3 when v(xafe.xramp.blank_done_b)=half fall=1 from=21.5u
let e1_ns_1 = (e1_off_1 - e1_on_1)*1e9
let e2_ns_1 = (e2_off_1 - e1_off_1)*1e9
let slack_ns_1 = (ph2_off_1 - s_off_1)*1e9
let blank_margin_ns_1 = (e1_off_1 - blank_1)*1e9
let e1_ns_2 = (e1_off_2 - e1_on_2)*1e9
let e2_ns_2 = (e2_off_2 - e1_off_2)*1e9
let slack_ns_2 = (ph2_off_2 - s_off_2)*1e9
let blank_margin_ns_2 = (e1_off_2 - blank_2)*1e9
let e1_ns_3 = (e1_off_3 - e1_on_3)*1e9
let e2_ns_3 = (e2_off_3 - e1_off_3)*1e9
let slack_ns_3 = (ph2_off_3 - s_off_3)*1e9
let blank_margin_ns_3 = (e1_off_3 - blank_3)*1e9

* supply
meas tran idd_avg_a avg vsup#branch from=19u to=22u

* reference inputs, drawn from each bench source
meas tran vcm_avg_a avg vvcm#branch from=19u to=22u
meas tran vtrh_avg_a avg vvtrh#branch from=19u to=22u
meas tran vtrl_avg_a avg vvtrl#branch from=19u to=22u
meas tran vexh_avg_a avg vvexh#branch from=19u to=22u
meas tran vexl_avg_a avg vvexl#branch from=19u to=22u
let ref_vcm_ua = -vcm_avg_a*1e6
let ref_vtrh_ua = -vtrh_avg_a*1e6
let ref_vtrl_ua = -vtrl_avg_a*1e6
let ref_vexh_ua = -vexh_avg_a*1e6
let ref_vexl_ua = -vexl_avg_a*1e6
print ref_vcm_ua ref_vtrh_ua ref_vtrl_ua ref_vexh_ua ref_vexl_ua

* feedback capacitor and excitation as simulated
meas tran cf_current avg i(vcf) from=0.2u to=0.8u
let cf_f = abs(cf_current)/1e6
meas tran vexh_v find v(vexh) at=21.9u
meas tran vexl_v find v(vexl) at=21.9u
let vexc_v = vexh_v - vexl_v

print rst_release_s clk_period_s first_conversion_s before_code final_code trim_margin_ns trim_lines_changed
+ after_done_ph2_s_1 after_done_ph2_s_2 after_done_ph2_s_3 conv_dc_ff_1 conv_dc_ff_2 conv_dc_ff_3 e1_ns_1 e2_ns_1 slack_ns_1 blank_margin_ns_1 e1_ns_2 e2_ns_2 slack_ns_2 blank_margin_ns_2 e1_ns_3 e2_ns_3 slack_ns_3 blank_margin_ns_3 cf_f vexc_v
echo "bench_complete = 1"
.endc
.end
