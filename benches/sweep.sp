Gonda sweep: 17 points over +-200 fF at a fixed trim code, then alternating full scale
.param vdd=1.8
.include ../cells/afe.spice
.include ../cells/core.spice

* KLU factors the sweep about a fifth faster at the same held outputs (design log).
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
vdc dc 0 pwl(0 0 2.05u 0 2.15u -200 3.05u -200 3.15u -175 4.05u -175 4.15u -150 5.05u -150 5.15u -125
+ 6.05u -125 6.15u -100 7.05u -100 7.15u -75 8.05u -75 8.15u -50 9.05u -50 9.15u -25
+ 10.05u -25 10.15u 0 11.05u 0 11.15u 25 12.05u 25 12.15u 50 13.05u 50 13.15u 75 14.05u 75
+ 14.15u 100 15.05u 100 15.15u 125 16.05u 125 16.15u 150 17.05u 150 17.15u 175 18.05u 175
+ 18.15u 200 19.05u 200 19.15u -200 20.05u -200 20.15u 200 21.05u 200 21.15u -200 22.05u -200
+ 22.15u 200)
cvh vh 0 0.1p

* FEEDBACK CAPACITOR REPLICA
vcf cf_top 0 pwl(0 0 1u 1)
xcf cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CHANNEL
xafe vdd 0 ibias vcm vtrh vtrl vexh vexl exp exn x vh clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 calm comp vote afe

.control
set num_threads=1
save v(vh) v(vcm) v(vexh) v(vexl) i(vcf)
* The 1 ns step limit stays: without it a sign-off run lost the +200 fF point at slow.
tran 10n 23u 0 1n

* POINTS
meas tran vh_01 find v(vh) at=2.995u
let dc_ff_01 = -200
meas tran vh_02 find v(vh) at=3.995u
let dc_ff_02 = -175
meas tran vh_03 find v(vh) at=4.995u
let dc_ff_03 = -150
meas tran vh_04 find v(vh) at=5.995u
let dc_ff_04 = -125
meas tran vh_05 find v(vh) at=6.995u
let dc_ff_05 = -100
meas tran vh_06 find v(vh) at=7.995u
let dc_ff_06 = -75
meas tran vh_07 find v(vh) at=8.995u
let dc_ff_07 = -50
meas tran vh_08 find v(vh) at=9.995u
let dc_ff_08 = -25
meas tran vh_09 find v(vh) at=10.995u
let dc_ff_09 = 0
meas tran vh_10 find v(vh) at=11.995u
let dc_ff_10 = 25
meas tran vh_11 find v(vh) at=12.995u
let dc_ff_11 = 50
meas tran vh_12 find v(vh) at=13.995u
let dc_ff_12 = 75
meas tran vh_13 find v(vh) at=14.995u
let dc_ff_13 = 100
meas tran vh_14 find v(vh) at=15.995u
let dc_ff_14 = 125
meas tran vh_15 find v(vh) at=16.995u
let dc_ff_15 = 150
meas tran vh_16 find v(vh) at=17.995u
let dc_ff_16 = 175
meas tran vh_17 find v(vh) at=18.995u
let dc_ff_17 = 200
meas tran alt_vh_01 find v(vh) at=19.995u
let alt_dc_ff_01 = -200
meas tran alt_vh_02 find v(vh) at=20.995u
let alt_dc_ff_02 = 200
meas tran alt_vh_03 find v(vh) at=21.995u
let alt_dc_ff_03 = -200
meas tran alt_vh_04 find v(vh) at=22.995u
let alt_dc_ff_04 = 200

* CONDITIONS
meas tran cf_current avg i(vcf) from=0.2u to=0.8u
let cf_f = abs(cf_current)/1e6
meas tran vexh_v find v(vexh) at=22.9u
meas tran vexl_v find v(vexl) at=22.9u
let vexc_v = vexh_v - vexl_v
meas tran vcm_v find v(vcm) at=22.9u
print cf_f vexc_v dc_ff_01 dc_ff_02 dc_ff_03 dc_ff_04 dc_ff_05 dc_ff_06 dc_ff_07 dc_ff_08 dc_ff_09 dc_ff_10 dc_ff_11 dc_ff_12 dc_ff_13 dc_ff_14 dc_ff_15 dc_ff_16 dc_ff_17 alt_dc_ff_01 alt_dc_ff_02 alt_dc_ff_03 alt_dc_ff_04
echo "bench_complete = 1"
.endc
.end
