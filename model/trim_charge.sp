Gonda model parameters: charge of each trim bit and of the calibration unit at the crossing
* The model bench puts the corner's header and netlist after this line, and fills in the
* waveforms of X and PH2 from its conversion run and the crossing time.

* SUPPLY AND LEVELS
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
csup vdd 0 1n
vvtrh vtrh_src 0 0.9
rvtrh vtrh_src vtrh 20
cvtrh vtrh 0 200p
vvtrl vtrl_src 0 0.7
rvtrl vtrl_src vtrl 20
cvtrl vtrl 0 200p
vhi hi 0 {vdd}

* PH2 AND X AS IN THE CONVERSION
* Both follow their waveforms from the 0 fF conversion of the channel run. With an ideal PH2
* pulse and X held at VCM the bit charges came out up to 1.8 fC from the channel's at slow.
vph2 ph2 0 PH2_WAVEFORM
vx xn 0 X_WAVEFORM

* ARRAYS
* Array 0 has every bit clear, arrays 1 to 7 set one bit each, and array 8 has every bit clear
* with CALM high. A 0 V source between each array and X carries the charge that its plates move
* up to the crossing.
vn0 n0 xn 0
vn1 n1 xn 0
vn2 n2 xn 0
vn3 n3 xn 0
vn4 n4 xn 0
vn5 n5 xn 0
vn6 n6 xn 0
vn7 n7 xn 0
vn8 n8 xn 0
xn0 n0 0 0 0 0 0 0 0 0 vtrh vtrl ph2 vdd 0 trimdac
xn1 n1 0 0 0 0 0 0 hi 0 vtrh vtrl ph2 vdd 0 trimdac
xn2 n2 0 0 0 0 0 hi 0 0 vtrh vtrl ph2 vdd 0 trimdac
xn3 n3 0 0 0 0 hi 0 0 0 vtrh vtrl ph2 vdd 0 trimdac
xn4 n4 0 0 0 hi 0 0 0 0 vtrh vtrl ph2 vdd 0 trimdac
xn5 n5 0 0 hi 0 0 0 0 0 vtrh vtrl ph2 vdd 0 trimdac
xn6 n6 0 hi 0 0 0 0 0 0 vtrh vtrl ph2 vdd 0 trimdac
xn7 n7 hi 0 0 0 0 0 0 0 vtrh vtrl ph2 vdd 0 trimdac
xn8 n8 0 0 0 0 0 0 0 hi vtrh vtrl ph2 vdd 0 trimdac

.control
set num_threads=1
save i(vn0) i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vn6) i(vn7) i(vn8)
tran 1n 0.99u
meas tran qn_0 integ i(vn0) from=0.45u to=CROSSING
meas tran qn_1 integ i(vn1) from=0.45u to=CROSSING
meas tran qn_2 integ i(vn2) from=0.45u to=CROSSING
meas tran qn_3 integ i(vn3) from=0.45u to=CROSSING
meas tran qn_4 integ i(vn4) from=0.45u to=CROSSING
meas tran qn_5 integ i(vn5) from=0.45u to=CROSSING
meas tran qn_6 integ i(vn6) from=0.45u to=CROSSING
meas tran qn_7 integ i(vn7) from=0.45u to=CROSSING
meas tran qn_8 integ i(vn8) from=0.45u to=CROSSING
let bit0_fc = (qn_1 - qn_0)*1e15
let bit1_fc = (qn_2 - qn_0)*1e15
let bit2_fc = (qn_3 - qn_0)*1e15
let bit3_fc = (qn_4 - qn_0)*1e15
let bit4_fc = (qn_5 - qn_0)*1e15
let bit5_fc = (qn_6 - qn_0)*1e15
let bit6_fc = (qn_7 - qn_0)*1e15
let calm_fc = (qn_8 - qn_0)*1e15
print bit0_fc bit1_fc bit2_fc bit3_fc bit4_fc bit5_fc bit6_fc calm_fc
echo "bench_complete = 1"
.endc
.end
