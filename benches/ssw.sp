Gonda sampling switch: held error over the output range at the fine slope
.param vdd=1.8

* SUPPLY
vsup vdd 0 {vdd}

* OUTPUT NODE
* VO falls at the fine slope (1.43 mV/ns) through each level as S opens at 0.6 us into its window.
vvo vo_src 0 pwl(0 0.33 0.1u 0.33 0.5u {0.33+0.143} 0.7u {0.33-0.143} 1.0u 0.565 1.1u 0.565
+ 1.5u {0.565+0.143} 1.7u {0.565-0.143} 2.0u 0.8 2.1u 0.8 2.5u {0.8+0.143} 2.7u {0.8-0.143}
+ 3.0u 1.035 3.1u 1.035 3.5u {1.035+0.143} 3.7u {1.035-0.143} 4.0u 1.27 4.1u 1.27
+ 4.5u {1.27+0.143} 4.7u {1.27-0.143} 5u 1.27)
rvo vo_src vo 100
cvo vo 0 2p

* SWITCH CONTROL
vs s_src 0 pulse(0 {vdd} 0.1u 0.5n 0.5n 0.4995u 1u)
rs s_src s 100
vsb sb_src 0 pulse({vdd} 0 0.1u 0.5n 0.5n 0.4995u 1u)
rsb sb_src sb 100

* DEVICE UNDER TEST
xdut vo vh s sb vdd 0 ssw
xcl vh 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cprobe vh 0 0.1p

.control
set num_threads=1
save v(vo) v(vh) v(s)
tran 0.1n 5u
meas tran e1 find v(vh) at=0.7u
meas tran e2 find v(vh) at=1.7u
meas tran e3 find v(vh) at=2.7u
meas tran e4 find v(vh) at=3.7u
meas tran e5 find v(vh) at=4.7u
meas tran t1 when v(s)=0.5 fall=1
meas tran v1 find v(vo) at=t1
meas tran t2 when v(s)=0.5 fall=2
meas tran v2 find v(vo) at=t2
meas tran t3 when v(s)=0.5 fall=3
meas tran v3 find v(vo) at=t3
meas tran t4 when v(s)=0.5 fall=4
meas tran v4 find v(vo) at=t4
meas tran t5 when v(s)=0.5 fall=5
meas tran v5 find v(vo) at=t5
let err_033_mv = (e1 - v1)*1e3
let err_057_mv = (e2 - v2)*1e3
let err_080_mv = (e3 - v3)*1e3
let err_104_mv = (e4 - v4)*1e3
let err_127_mv = (e5 - v5)*1e3
let slope = (err_127_mv - err_033_mv)/4
let d2 = abs(err_057_mv - err_033_mv - slope)
let d3 = abs(err_080_mv - err_033_mv - 2*slope)
let d4 = abs(err_104_mv - err_033_mv - 3*slope)
let ssw_inl_mv = max(d2, max(d3, d4))
print err_033_mv err_057_mv err_080_mv err_104_mv err_127_mv ssw_inl_mv
echo "bench_complete = 1"
.endc
.end
