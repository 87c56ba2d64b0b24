Gonda comparator input noise estimate
.param vdd=1.8

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vbz vbc vdd 0 bias

* REFERENCE
vcmsrc cmsrc 0 0.8
rcm cmsrc vcm 1k noisy=0

* STATIC PHASE
* PH2 low and STROBE low hold the input switch closed and the latch precharged.
vph2 ph2src 0 0
rph2 ph2src ph2 500
vstb stbsrc 0 0
rstb stbsrc strobe 500
vcalm calmsrc 0 {vdd}
rcalm calmsrc calm 500

* HELD OUTPUT
* The source resistor is noiseless because the kT/C noise of VH belongs to the channel.
vsig sigsrc 0 0.8 ac 1
rsig sigsrc vh 1k noisy=0
xcl vh 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* DEVICE UNDER TEST
xdut vh vcm strobe calm ph2 comp vbc vdd 0 comp
ccomp comp 0 10f

.control
set num_threads=1
let preamp_gain = 0
ac lin 1 1k 1k
let gain = mag(v(xdut.pp) - v(xdut.pm))
let preamp_gain = gain
* Offset storage in PH2 cancels noise well below the clock rate, so the
* integral starts at 100 kHz. The latch's own noise, divided by the gain, is left out.
noise v(xdut.pp, xdut.pm) vsig dec 20 100k 10g
setplot noise2
* The output noise is sampled once in PH2 onto the storage capacitors and once
* at the strobe, and the two samples are uncorrelated above the clock rate.
let noise_uv = 1e6*sqrt(2)*onoise_total/preamp_gain
echo "preamp_gain = $&preamp_gain"
echo "noise_uv = $&noise_uv"
.endc
.end
