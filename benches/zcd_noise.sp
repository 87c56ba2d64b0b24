zcd_noise: input-referred noise of the detector from .noise
.param vdd=1.8

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vbz vbc vdd 0 bias

* INPUTS
* The source resistors are noiseless, because their kT/C on X belongs to the charge amplifier.
vcm vcm0 0 0.8
rcm vcm0 vcm 300 noisy=0
ccm vcm 0 10p
vx xs 0 0.8 ac 1
rx xs x 1k noisy=0
cx x 0 5.85p

* DEVICE UNDER TEST
xdut x vcm det vbz vdd 0 zcd
xload det 0 0 vdd vdd dout sky130_fd_sc_hd__inv_2
cwire det 0 5f

* The last linear node is the differential output of the fourth stage. Its noise, integrated
* over every frequency the chain passes, is divided by the low-frequency gain from X.
.control
set num_threads=1
noise v(xdut.o4p, xdut.o4m) vx dec 20 1k 10g
ac lin 1 1k 1k
let gain = abs(v(xdut.o4p) - v(xdut.o4m))
let in_rms_uv = noise2.onoise_total/gain*1e6
echo "in_noise_uv = $&in_rms_uv"
echo "The input noise is an estimate from .noise, integrated from 1 kHz to 10 GHz at the fourth stage output."
.endc
.end
