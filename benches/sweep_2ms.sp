Gonda sweep at 2 MS/s: 17 points over +-200 fF at a fixed trim code, then alternating full scale
.param vdd=1.8
.include ../cells/afe.spice
.include ../cells/core.spice

* KLU factors the sweep about a fifth faster at the same held outputs (design log).
.options klu

* SUPPLY AND BENCH LEVELS
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
csup vdd 0 1n
* Twice the bias current doubles I1, I2 and the detector's current for the shorter phases.
ibias vdd ibias 20u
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
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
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
vdc dc 0 pwl(0 0 1.025u 0 1.075u -200 1.525u -200 1.575u -175 2.025u -175 2.075u -150 2.525u -150
+ 2.575u -125 3.025u -125 3.075u -100 3.525u -100 3.575u -75 4.025u -75 4.075u -50 4.525u -50
+ 4.575u -25 5.025u -25 5.075u 0 5.525u 0 5.575u 25 6.025u 25 6.075u 50 6.525u 50 6.575u 75
+ 7.025u 75 7.075u 100 7.525u 100 7.575u 125 8.025u 125 8.075u 150 8.525u 150 8.575u 175
+ 9.025u 175 9.075u 200 9.525u 200 9.575u -200 10.03u -200 10.07u 200 10.53u 200 10.57u -200
+ 11.03u -200 11.07u 200)
cvh vh 0 0.1p

* FEEDBACK CAPACITOR REPLICA
vcf cf_top 0 pwl(0 0 1u 1)
xcf cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CHANNEL
xafe vdd 0 ibias vcm vtrh vtrl vexh vexl exp exn x vh clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 calm comp vote afe

.control
set num_threads=1
save v(vh) v(vcm) v(vexh) v(vexl) i(vcf)
tran 1n 11.5u

* POINTS
meas tran vh_01 find v(vh) at=1.498u
let dc_ff_01 = -200
meas tran vh_02 find v(vh) at=1.998u
let dc_ff_02 = -175
meas tran vh_03 find v(vh) at=2.498u
let dc_ff_03 = -150
meas tran vh_04 find v(vh) at=2.998u
let dc_ff_04 = -125
meas tran vh_05 find v(vh) at=3.498u
let dc_ff_05 = -100
meas tran vh_06 find v(vh) at=3.998u
let dc_ff_06 = -75
meas tran vh_07 find v(vh) at=4.497u
let dc_ff_07 = -50
meas tran vh_08 find v(vh) at=4.997u
let dc_ff_08 = -25
meas tran vh_09 find v(vh) at=5.497u
let dc_ff_09 = 0
meas tran vh_10 find v(vh) at=5.997u
let dc_ff_10 = 25
meas tran vh_11 find v(vh) at=6.497u
let dc_ff_11 = 50
meas tran vh_12 find v(vh) at=6.997u
let dc_ff_12 = 75
meas tran vh_13 find v(vh) at=7.497u
let dc_ff_13 = 100
meas tran vh_14 find v(vh) at=7.997u
let dc_ff_14 = 125
meas tran vh_15 find v(vh) at=8.498u
let dc_ff_15 = 150
meas tran vh_16 find v(vh) at=8.998u
let dc_ff_16 = 175
meas tran vh_17 find v(vh) at=9.498u
let dc_ff_17 = 200
meas tran alt_vh_01 find v(vh) at=9.998u
let alt_dc_ff_01 = -200
meas tran alt_vh_02 find v(vh) at=10.5u
let alt_dc_ff_02 = 200
meas tran alt_vh_03 find v(vh) at=11u
let alt_dc_ff_03 = -200
meas tran alt_vh_04 find v(vh) at=11.5u
let alt_dc_ff_04 = 200

* CONDITIONS
meas tran cf_current avg i(vcf) from=0.2u to=0.8u
let cf_f = abs(cf_current)/1e6
meas tran vexh_v find v(vexh) at=11.45u
meas tran vexl_v find v(vexl) at=11.45u
let vexc_v = vexh_v - vexl_v
meas tran vcm_v find v(vcm) at=11.45u
print cf_f vexc_v dc_ff_01 dc_ff_02 dc_ff_03 dc_ff_04 dc_ff_05 dc_ff_06 dc_ff_07 dc_ff_08 dc_ff_09 dc_ff_10 dc_ff_11 dc_ff_12 dc_ff_13 dc_ff_14 dc_ff_15 dc_ff_16 dc_ff_17 alt_dc_ff_01 alt_dc_ff_02 alt_dc_ff_03 alt_dc_ff_04
echo "bench_complete = 1"
.endc
.end
