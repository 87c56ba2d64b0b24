Gonda sampling switch: held error over the output range at the fine slope
.param vdd=1.8

* SUPPLY
vsup vdd 0 {vdd}

* OUTPUT NODE
* Each window runs as a conversion does: VO preset to ground, S closes, a coarse ramp at 8.6 mV/ns
* past the level, then a fall at the fine slope (1.43 mV/ns) through the level as S opens at
* 0.6 us, and VO reset to VCM while VH holds.
vvo vo_src 0 pwl(0u 0.8 0.05u 0.8 0.06u 0 0.1u 0 0.155u {0.33+0.143} 0.5u {0.33+0.143}
+ 0.7u {0.33-0.143} 0.9u {0.33-0.143} 0.91u 0.8 1u 0.8 1.05u 0.8 1.06u 0 1.1u 0
+ 1.1823u {0.565+0.143} 1.5u {0.565+0.143} 1.7u {0.565-0.143} 1.9u {0.565-0.143} 1.91u 0.8
+ 2u 0.8 2.05u 0.8 2.06u 0 2.1u 0 2.2097u {0.8+0.143} 2.5u {0.8+0.143} 2.7u {0.8-0.143}
+ 2.9u {0.8-0.143} 2.91u 0.8 3u 0.8 3.05u 0.8 3.06u 0 3.1u 0 3.237u {1.035+0.143}
+ 3.5u {1.035+0.143} 3.7u {1.035-0.143} 3.9u {1.035-0.143} 3.91u 0.8 4u 0.8 4.05u 0.8 4.06u 0
+ 4.1u 0 4.2643u {1.27+0.143} 4.5u {1.27+0.143} 4.7u {1.27-0.143} 4.9u {1.27-0.143} 4.91u 0.8 5u 0.8)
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
save v(vo) v(vh) v(s) v(sb) v(vdd) v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.mid) v(xdut.control)
tran 0.05n 5u
meas tran vd_v find v(vdd) at=0.05u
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
* DEVICE VOLTAGES
* Largest |Vgs|, |Vgd| and |Vds| of every 1.8 V device over the run, and of the thick-oxide
* xmoffc apart, with the largest forward bias on a bulk junction (NMOS bulks on VSS, the lifted
* PMOS bulks on top, xmcoff on VDD).
let g = v(xdut.gate)
let top = v(xdut.top)
let bot = v(xdut.bottom)
let mid = v(xdut.mid)
let ctl = v(xdut.control)
let vd = v(vdd)
let stress = max(abs(g - v(vo)), max(abs(g - v(vh)), abs(v(vo) - v(vh))))
let stress = max(stress, max(abs(v(sb) - bot), abs(bot)))
let stress = max(stress, max(abs(v(s) - bot), max(abs(v(s) - v(vo)), abs(bot - v(vo)))))
let stress = max(stress, max(abs(g - vd), max(abs(g - top), abs(top - vd))))
let stress = max(stress, max(abs(v(sb) - mid), abs(mid)))
let stress = max(stress, max(abs(g - bot), abs(g - v(vo))))
let stress = max(stress, max(abs(ctl - top), max(abs(ctl - g), abs(top - g))))
let stress = max(stress, max(abs(v(s) - ctl), abs(ctl - bot)))
let stress = max(stress, max(abs(v(s) - vd), abs(ctl - vd)))
let device_v_max = maximum(stress)
let stress_margin_v = vd_v - device_v_max
let thick = max(abs(g - mid), max(abs(vd - mid), abs(g - vd)))
let thick_device_v_max = maximum(thick)
let forward = max(-bot, max(-mid, max(-ctl, max(-v(vo), -v(vh)))))
let forward = max(forward, max(vd - top, max(g - top, ctl - vd)))
let bulk_forward_v = maximum(forward)
print device_v_max stress_margin_v thick_device_v_max bulk_forward_v
print err_033_mv err_057_mv err_080_mv err_104_mv err_127_mv ssw_inl_mv
echo "bench_complete = 1"
.endc
.end
