zcd: coarse then fine crossing of X through VCM
.param vdd=1.8

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vddz vdd vddz 0
ibz vdd vbz 2.5u
xmbz vbz vbz 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE
vcm vcm0 0 0.8
rcm vcm0 vcm 300
ccm vcm 0 10p

* CHARGE AMPLIFIER NODE
* Coarse ramp from 100 mV below VCM at 1.46 mV/ns, turn 30 mV above it, fine ramp down at 0.25 mV/ns.
vramp xs 0 pwl(0 0.7 200n 0.7 289.04n 0.83 449.04n 0.79)
rx xs x 1k
cx x 0 5.85p

* DEVICE UNDER TEST
xdut x vcm det vbz vddz 0 zcd

* LOAD
xload det 0 0 vdd vdd dout sky130_fd_sc_hd__inv_2
cwire det 0 5f

.tran 0.05n 460n
.save v(x) v(vcm) v(det) vddz#branch

* FIGURES
.meas tran tx_rise when v(x)=v(vcm) rise=1
.meas tran tx_fall when v(x)=v(vcm) fall=1
.meas tran td_rise when v(det)='vdd/2' rise=1
.meas tran td_fall when v(det)='vdd/2' fall=1
.meas tran idd avg i(vddz) from=0 to=460n
.meas tran delay_rise_ns param='(td_rise-tx_rise)*1e9'
.meas tran delay_fall_ns param='(td_fall-tx_fall)*1e9'
.meas tran idd_ua param='idd*1e6'

* Largest departure of DET from its expected rail outside the two transitions
.meas tran det_low_first max v(det) from=0 to=270n
.meas tran det_high_min min v(det) from=300n to=415n
.meas tran det_low_last max v(det) from=445n to=460n
.meas tran glitch_v param='max(max(det_low_first, vdd-det_high_min), det_low_last)'

.control
set num_threads=1
.endc
.end
