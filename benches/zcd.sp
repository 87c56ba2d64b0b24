zcd: coarse then fine crossing of X through VCM, detector of the drawn core
.param vdd=1.8
.include ../cells/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vddz vdd vddz 0
ibias vdd ibias 10u
xbias ibias vbn_unused vbnc vbp_unused vbpc vbz vbc_unused vdd 0 bias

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
* The sources are held off (VBP at VDD, VBN at VSS, E1, E2, P and S low), so the core's supply
* current is the detector's alone.
xdut x vcm vo vh det 0 0 vdd 0 vdd 0 vdd 0 vbnc vdd vbpc vbz vddz 0 core
rvo vo vcm0 100k
rvh vh vcm0 1meg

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
