Gonda core: -200, 0 and +200 fF at a fixed trim code
.param vdd=1.8
.include ../cells/afe.spice
.include ../cells/core.spice

* The core's configuration lists the core alone, so the other blocks come in as schematics here.
.include ../cells/bias.spice
.include ../cells/sampnet.spice
.include ../cells/trimdac.spice
.include ../cells/comp.spice
.include ../cells/rampctl.spice
.include ../cells/phasegen.spice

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
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_src clk 50

* FIXED CODE
* Code 64 with CALM low, as tie cells would hold it: the offset does not move the gain or INL.
xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
xb6 tie_hi 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2
xb5 tie_lo 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb4 tie_lo 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 tie_lo 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 tie_lo 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 tie_lo 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 tie_lo 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbc tie_lo 0 0 vdd vdd calm sky130_fd_sc_hd__buf_2
ccomp comp 0 10f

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
* +200 fF follows -200 fF: VH at 1.2 V would share onto VO if S closed before the preset, and the
* earliest crossing comes right after the blanking.
vdc dc 0 pwl(0 0 1.05u 0 1.15u -200 2.05u -200 2.15u 200 3.05u 200 3.15u 0)
cvh vh 0 0.1p

* FEEDBACK CAPACITOR REPLICA
vcf cf_top 0 pwl(0 0 1u 1)
xcf cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CHANNEL
xafe vdd 0 ibias vcm vtrh vtrl vexh vexl exp exn x vh clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 calm comp vote afe

.control
set num_threads=1
save v(vh) v(vcm) v(vexh) v(vexl) i(vcf) v(vdd) v(x) v(xafe.p) v(xafe.e1) v(xafe.det) v(xafe.xramp.blank_done_b)
tran 1n 4u

meas tran vh_01 find v(vh) at=1.995u
let dc_ff_01 = -200
meas tran vh_02 find v(vh) at=2.995u
let dc_ff_02 = 200
meas tran vh_03 find v(vh) at=3.995u
let dc_ff_03 = 0

* BLANKING AT +200 FF
meas tran vdd_v find v(vdd) at=0.9u
let half = vdd_v/2
meas tran p_on when v(xafe.p)=half rise=1 from=2.5u
meas tran e1_on when v(xafe.e1)=half rise=1 from=2.5u
meas tran e1_off when v(xafe.e1)=half fall=1 from=2.5u
meas tran blank_end when v(xafe.xramp.blank_done_b)=half fall=1 from=2.5u
meas tran det_blanked_v max v(xafe.det) from=p_on to=blank_end
meas tran x_kick_v max v(x) from=p_on to=blank_end
let blank_ns = (blank_end - e1_on)*1e9
let blank_margin_ns = (e1_off - blank_end)*1e9
let x_kick_mv = (x_kick_v - 0.8)*1e3
print blank_ns blank_margin_ns det_blanked_v x_kick_mv

meas tran cf_current avg i(vcf) from=0.2u to=0.8u
let cf_f = abs(cf_current)/1e6
meas tran vexh_v find v(vexh) at=3.9u
meas tran vexl_v find v(vexl) at=3.9u
let vexc_v = vexh_v - vexl_v
meas tran vcm_v find v(vcm) at=3.9u
print cf_f vexc_v dc_ff_01 dc_ff_02 dc_ff_03
echo "bench_complete = 1"
.endc
.end
