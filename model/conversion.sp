Gonda model parameters: conversions at one trim code, in both modes
* The model bench puts the corner's header and netlist after this line and sets code.
.include ../cells/afe.spice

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
* Each bit enters through a kit buffer, as the logic's outputs do in the channel. CALM rises in
* the PH1 before the last conversion.
vb6 b6 0 {vdd*floor(code/64)}
vb5 b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vcalm calm_in 0 pwl(0 0 4.05u 0 4.06u {vdd})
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
* The same split sensor as the channel bench. Conversions at 2, 3 and 4 us take -200, 0 and
* +200 fF in normal mode, and the one at 5 us runs in calibration mode.
csp exp x 1p
csp_load exp 0 1p
bsp sp 0 v=(1+v(dc)*1e-3)*v(exp)
csp_move sp x 1p
csn exn x 1p
csn_load exn 0 1p
bsn sn 0 v=(1-v(dc)*1e-3)*v(exn)
csn_move sn x 1p
vdc dc 0 pwl(0 0 1.05u 0 1.15u -200 2.05u -200 2.15u 0 3.05u 0 3.15u 200 4.05u 200 4.15u 0)
cvh vh 0 0.1p

* FEEDBACK CAPACITOR REPLICA
vcf cf_top 0 pwl(0 0 1u 1)
xcf cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CHANNEL
xafe vdd 0 ibias vcm vtrh vtrl vexh vexl exp exn x vh clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 calm comp vote afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(x) v(vcm) v(xafe.vo) v(xafe.s) v(vh) v(vdd) v(xafe.ph2) i(vcf) v(vexh) v(vexl)
tran 1n 5u
meas tran cf_current avg i(vcf) from=0.2u to=0.8u
let cf_f = abs(cf_current)/1e6
meas tran vexh_v find v(vexh) at=4.9u
meas tran vexl_v find v(vexl) at=4.9u
let vexc_v = vexh_v - vexl_v
print cf_f vexc_v
wrdata conversion.txt v(x) v(vcm) v(xafe.vo) v(xafe.s) v(vh) v(vdd) v(xafe.ph2)
echo "bench_complete = 1"
.endc
.end
