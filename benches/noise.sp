Gonda output noise: estimate from .noise analyses of each noisy phase
.param vdd=1.8
.include ../cells/core.spice

* Five independent copies of the channel share only the ideal supply, so each .noise
* analysis sees the devices of every copy but picks up only its own copy's noise.
vsup vdd 0 {vdd}

* RESET OF X IN PH1
ibias_a vdd ibias_a 10u
xbias_a ibias_a vbn_a vbnc_a vbp_a vbpc_a vbz_a vbc_a vdd 0 bias
vvcm_a vcm_src_a 0 0.8
rvcm_a vcm_src_a vcm_a 20
cvcm_a vcm_a 0 200p
vvexh_a vexh_src_a 0 1.3
rvexh_a vexh_src_a vexh_a 20
cvexh_a vexh_a 0 200p
vvexl_a vexl_src_a 0 0.3
rvexl_a vexl_src_a vexl_a 20
cvexl_a vexl_a 0 200p
vvtrh_a vtrh_src_a 0 0.9
rvtrh_a vtrh_src_a vtrh_a 20
cvtrh_a vtrh_a 0 200p
vvtrl_a vtrl_src_a 0 0.7
rvtrl_a vtrl_src_a vtrl_a 20
cvtrl_a vtrl_a 0 200p

vreset_a vcm_a vcm_reset_a dc 0 ac 1 $ ac probe for C_X/Cf
xsamp_a x_a vo_a vh_a vcm_reset_a exp_a exn_a vexh_a vexl_a vdd 0 0 vdd 0 vdd 0 sampnet
xtrim_a x_trim_a vdd 0 0 0 0 0 0 0 vtrh_a vtrl_a 0 vdd 0 trimdac
xcore_a x_zcd_a vcm_a vo_a vh_a det_a 0 0 vdd 0 vdd 0 vdd vbn_a vbnc_a vbp_a vbpc_a vbz_a vdd 0 core
xdetload_a det_a 0 0 vdd vdd det_b_a sky130_fd_sc_hd__inv_1
cwvh_a vh_a 0 10f
rvh_a vh_a vcm_a 1g noisy=0

* Every branch of the X island outside sampnet is reached through a sense source.
vsense_sp_a x_a x_sp_a 0
csp_a x_sp_a exp_a 2p
vsense_sn_a x_a x_sn_a 0
csn_a x_sn_a exn_a 2p
vsense_trim_a x_a x_trim_a 0
vsense_zcd_a x_a x_zcd_a 0
vsense_wire_a x_a x_wire_a 0
cwx_a x_wire_a 0 40f

* CHARGE METER
* The island keeps Q = Cf*(VX - VO) plus the charge that has flowed into the outer branches,
* and a PH2 crossing at VX = VCM turns Q into Q/Cf at VO. The meter adds the branch currents on
* a replica of Cf that rides on VX - VO, so its top plate reads Q/Cf directly. All its parts
* are noiseless. The noise at X times C_X/Cf would read about five times high, because the
* sensor plates float at high frequency behind their switches.
ediff_a dq_a 0 x_a vo_a 1
fsp_a mq_a dq_a vsense_sp_a 1
fsn_a mq_a dq_a vsense_sn_a 1
ftrim_a mq_a dq_a vsense_trim_a 1
fzcd_a mq_a dq_a vsense_zcd_a 1
fwire_a mq_a dq_a vsense_wire_a 1
xcmeter_a mq_a dq_a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rmeter_a mq_a dq_a 1g noisy=0

* HELD OUTPUT ON CL AT THE END OF PH2
* VO is a current-driven node at the sampling instant, so it is held only through a noiseless
* 10 Mohm, low enough to beat the leakage of the off I1 switch at 85 C. The sensor and the trim
* array are replicas with quiet far ends, which leaves the noise of ssw alone at VH.
ibias_b vdd ibias_b 10u
xbias_b ibias_b vbn_b vbnc_b vbp_b vbpc_b vbz_b vbc_b vdd 0 bias
vvcm_b vcm_b 0 0.8
vvexh_b vexh_b 0 1.3
vvexl_b vexl_b 0 0.3
xsamp_b x_b vo_b vh_b vcm_b exp_b exn_b vexh_b vexl_b 0 vdd vdd 0 0 vdd 0 sampnet
xcore_b x_zcd_b vcm_b vo_b vh_b det_b 0 0 vdd 0 vdd vdd 0 vbn_b vbnc_b vbp_b vbpc_b vbz_b vdd 0 core
rzcd_b x_zcd_b vcm_b 1g noisy=0
cwvh_b vh_b 0 10f
csp_b x_b vexl_b 2p
csn_b x_b vexh_b 2p
xtrimrep_b x_b 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=129
cwx_b x_b 0 40f
rx_b x_b vcm_b 1g noisy=0
rvo_b vo_b vcm_b 10meg noisy=0
iprobe_b 0 vo_b dc 0 ac 1 $ VO capacitance for the I2 term

* The boost capacitor loses its charge in an operating point, so its top plate is held at
* VO + VDD through a noiseless 10 Mohm, as it would sit a few ns after S rises.
vboost_b boost_b 0 {0.8+vdd}
rboost_b boost_b xcore_b.xssw.top 10meg noisy=0

* DETECTOR
* X is driven through a noiseless 1 kohm and carries replicas of its real capacitance.
ibias_d vdd ibias_d 10u
xbias_d ibias_d vbn_d vbnc_d vbp_d vbpc_d vbz_d vbc_d vdd 0 bias
vvcm_d vcm_src_d 0 0.8
rvcm_d vcm_src_d vcm_d 20 noisy=0
cvcm_d vcm_d 0 200p
vx_d x_src_d 0 0.8 ac 1
rx_d x_src_d x_d 1k noisy=0
csp_d x_d 0 2p
csn_d x_d 0 2p
xcfrep_d x_d 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtrimrep_d x_d 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=129
cwx_d x_d 0 40f
xcore_d x_d vcm_d vo_d vh_d det_d 0 0 vdd 0 vdd 0 vdd vbn_d vbnc_d vbp_d vbpc_d vbz_d vdd 0 core
rvo_d vo_d vcm_d 10meg noisy=0
rvh_d vh_d vcm_d 10meg noisy=0
xdetload_d det_d 0 0 vdd vdd det_b_d sky130_fd_sc_hd__inv_1
cwdet_d det_d 0 5f

* PLATES, TRIM AND VCM AT THE CROSSING
* PH2 state with a mid-scale trim code. VO is held by an ideal source, so the noise at X times
* C_X/Cf is exactly the charge error at VO. The detector is left out here and its input band
* is applied afterwards as a weight. The 20 ohm reference impedances are noisy, so VCM and the
* plate and trim levels fall in this term too.
vvcm_p vcm_src_p 0 0.8
rvcm_p vcm_src_p vcm_p 20
cvcm_p vcm_p 0 200p
vvexh_p vexh_src_p 0 1.3
rvexh_p vexh_src_p vexh_p 20
cvexh_p vexh_p 0 200p
vvexl_p vexl_src_p 0 0.3
rvexl_p vexl_src_p vexl_p 20
cvexl_p vexl_p 0 200p
vvtrh_p vtrh_src_p 0 0.9
rvtrh_p vtrh_src_p vtrh_p 20
cvtrh_p vtrh_p 0 200p
vvtrl_p vtrl_src_p 0 0.7
rvtrl_p vtrl_src_p vtrl_p 20
cvtrl_p vtrl_p 0 200p
vvo_p vo_p 0 dc 0.8 ac 1
xsamp_p x_p vo_p vh_p vcm_p exp_p exn_p vexh_p vexl_p 0 vdd vdd 0 0 vdd 0 sampnet
xtrim_p x_p vdd 0 0 0 0 0 0 0 vtrh_p vtrl_p vdd vdd 0 trimdac
csp_p x_p exp_p 2p
csn_p x_p exn_p 2p
cwx_p x_p 0 40f
rx_p x_p vcm_p 1g noisy=0
rvh_p vh_p vcm_p 1g noisy=0

* FINE CURRENT I2
* The sense resistor turns the current noise into a voltage and is itself noiseless.
ibias_i vdd ibias_i 10u
xbias_i ibias_i vbn_i vbnc_i vbp_i vbpc_i vbz_i vbc_i vdd 0 bias
vvo_i vo_src_i 0 dc 0.8 ac 1
rsense_i vo_src_i vo_i 1k noisy=0
vvcm_i vcm_i 0 0.8
xcore_i x_zcd_i vcm_i vo_i vh_i det_i 0 0 vdd vdd 0 0 vdd vbn_i vbnc_i vbp_i vbpc_i vbz_i vdd 0 core
rzcd_i x_zcd_i vcm_i 1g noisy=0
rvh_i vh_i vcm_i 1g noisy=0

* CF REPLICA
vcf cf_top 0 dc 0 ac 1
xcf cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1

* CAPACITANCES AND DETECTOR BAND
* Grid point 40 is 100 kHz and point 60 is 1 MHz.
ac dec 20 1k 100g
let two_pi_f = 2*pi*real(frequency[60])
let cf_current = vcf#branch
let cf_f = abs(cf_current[60])/two_pi_f
let meter = v(mq_a)
let cx_over_cf = 1 + real(meter[40])
let cx_f = cx_over_cf*cf_f
let beta = 1/cx_over_cf
let vo_probe = v(vo_b)
let cvo_f = 1/(two_pi_f*abs(vo_probe[60]))
let det_gain = abs((v(xcore_d.xzcd.o4p) - v(xcore_d.xzcd.o4m))/v(x_d))
let det_gain_dc = det_gain[0]
let det_weight = (det_gain/det_gain_dc)^2
set cf_f = "$&cf_f"
set cx_f = "$&cx_f"
set cx_over_cf = "$&cx_over_cf"
set beta = "$&beta"
set cvo_f = "$&cvo_f"
set det_gain_dc = "$&det_gain_dc"
set det_weight = "{$curplot}.det_weight"

* RESET OF X
noise v(mq_a) vreset_a dec 20 1k 100g
let term_reset_uv = 1e6*onoise_total
set term_reset_uv = "$&term_reset_uv"

* CL SAMPLING
* The integral starts at 1 MHz. Slower noise at VH comes from leakage into the hold resistors,
* while the switch's own band reaches about 1 GHz.
noise v(vh_b) iprobe_b dec 20 1k 100g
setplot previous
let freq = real(frequency)
let count = length(freq)
let step = freq[61,count-1] - freq[60,count-2]
let density = onoise_spectrum^2
let slices = (density[61,count-1] + density[60,count-2])/2*step
let term_cl_uv = 1e6*sqrt(mean(slices)*length(slices))
set term_cl_uv = "$&term_cl_uv"

* DETECTOR
* Integrated at the fourth stage output and divided by the gain from X at 1 kHz.
noise v(xcore_d.xzcd.o4p, xcore_d.xzcd.o4m) vx_d dec 20 1k 100g
let det_in_uv = 1e6*onoise_total/$det_gain_dc
let term_detector_uv = det_in_uv*$cx_over_cf
set det_in_uv = "$&det_in_uv"
set term_detector_uv = "$&term_detector_uv"

* PLATES, TRIM AND VCM
* The noise at X is weighted with the detector's own band before it is referred to VO.
noise v(x_p, vcm_p) vvo_p dec 20 1k 100g
setplot previous
let freq = real(frequency)
let count = length(freq)
let step = freq[1,count-1] - freq[0,count-2]
let density = onoise_spectrum^2*$det_weight
let slices = (density[1,count-1] + density[0,count-2])/2*step
let term_plates_uv = 1e6*sqrt(mean(slices)*length(slices))*$cx_over_cf
set term_plates_uv = "$&term_plates_uv"

* FINE CURRENT I2
* Before the crossing, I2's noise moves VO and X together and only shifts the crossing time.
* What reaches VH is the charge it adds after the crossing, so the current noise is integrated
* with the window of a 25 ns time integral (detector delay of 20 ns at slow plus DET to S).
noise v(vo_i, vo_src_i) vvo_i dec 20 1k 100g
setplot previous
let freq = real(frequency)
let count = length(freq)
let step = freq[1,count-1] - freq[0,count-2]
let window = (sin(pi*freq*25e-9)/(pi*freq))^2
let density = onoise_spectrum^2/1e6*window
let slices = (density[1,count-1] + density[0,count-2])/2*step
let term_i2_uv = 1e6*sqrt(mean(slices)*length(slices))/$cvo_f
set term_i2_uv = "$&term_i2_uv"

* SUM AT VH
let term_other_uv = sqrt($term_plates_uv^2 + $term_i2_uv^2)
let out_noise_uv = sqrt($term_reset_uv^2 + $term_cl_uv^2 + $term_detector_uv^2 + term_other_uv^2)
let cf_pf = $cf_f*1e12
let cx_pf = $cx_f*1e12
let cvo_pf = $cvo_f*1e12
echo "cf_pf = $&cf_pf"
echo "cx_pf = $&cx_pf"
echo "beta = $beta"
echo "cvo_pf = $&cvo_pf"
echo "det_in_uv = $det_in_uv"
echo "term_reset_uv = $term_reset_uv"
echo "term_cl_uv = $term_cl_uv"
echo "term_detector_uv = $term_detector_uv"
echo "term_plates_uv = $term_plates_uv"
echo "term_i2_uv = $term_i2_uv"
echo "term_other_uv = $&term_other_uv"
echo "out_noise_uv = $&out_noise_uv"
echo "out_noise_uv is an estimate from .noise analyses of each phase, not a periodic noise analysis."
echo "bench_complete = 1"
.endc
.end
