Gonda held output at zero input for one trim code, in either mode
.param vdd=1.8
.param code=64
.param calm=0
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

* CODE AND MODE
* Each bit enters through a kit buffer, as the logic's outputs do in the channel.
vb6 b6 0 {vdd*floor(code/64)}
vb5 b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vcalm calm_in 0 {vdd*calm}
xb6 b6 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2
xb5 b5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb4 b4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 b3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 b2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 b1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 b0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbc calm_in 0 0 vdd vdd calm sky130_fd_sc_hd__buf_2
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
vdc dc 0 0
cvh vh 0 0.1p

* FEEDBACK CAPACITOR REPLICA
vcf cf_top 0 pwl(0 0 1u 1)
xcf cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CHANNEL
xafe vdd 0 ibias vcm vtrh vtrl vexh vexl exp exn x vh clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 calm comp vote afe

.control
set num_threads=1
save v(vh) v(vcm)
tran 1n 3u
meas tran vh_v find v(vh) at=2.995u
meas tran vcm_v find v(vcm) at=2.995u
let held_offset_mv = (vh_v - vcm_v)*1e3
print held_offset_mv
echo "bench_complete = 1"
.endc
.end
