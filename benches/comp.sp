Gonda comparator trip point at VH
.param vdd=1.8
.param vstep=0
.options reltol=1e-4

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vidd vdd vddc 0
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vbz vbc vdd 0 bias

* REFERENCE
vcmsrc cmsrc 0 0.8
rcm cmsrc vcm 1k

* CLOCKS
* One clock period, PH2 first. STROBE rises 25 ns after PH2 falls, which is the
* earliest strobe (20 ns after PH1) and the least settling for the preamplifier.
vph2 ph2src 0 pwl(0 {vdd} 500n {vdd} 501n 0 1000n 0 1001n {vdd})
rph2 ph2src ph2 500
vstb stbsrc 0 pwl(0 0 525n 0 526n {vdd} 994n {vdd} 995n 0)
rstb stbsrc strobe 500
vcalm calmsrc 0 {vdd}
rcalm calmsrc calm 500
vsmp smpsrc 0 pwl(0 {vdd} 400n {vdd} 401n 0)
rsmp smpsrc smp 500
vsmpb smpbsrc 0 pwl(0 0 400n 0 401n {vdd})
rsmpb smpbsrc smpb 500

* HELD OUTPUT
* The sampling switch opens 100 ns before PH2 ends, as the channel's does, and
* the held level is read at 450 ns, so its pedestal is not counted as offset.
vsig sigsrc 0 {0.8 + vstep}
rsig sigsrc sig 1k
xmsmpn sig smp vh 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsmpp sig smpb vh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl vh 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
vmvh vh vhd 0

* DEVICE UNDER TEST
xdut vhd vcm strobe calm ph2 comp vbc vddc 0 comp
ccomp comp 0 10f

.control
set num_threads=1
let lo = -8e-3
let hi = 8e-3
let held_lo = lo
let held_hi = hi
let n = 0
let offset_mv = 0
let idd_ua = 0
let in_load_ff = 0
let qpos = 0
let vpos = 0

* TRIP POINT
* Bisection on the source level, one clock per step. The 1 ns step matches a
* 0.2 ns step within the 0.03 mV resolution.
while n < 9
  let mid = (lo + hi)/2
  alterparam vstep = $&mid
  reset
  tran 1n 1000n
  meas tran decision find v(comp) at=990n
  meas tran vh_held find v(vh) at=450n
  meas tran vcm_held find v(vcm) at=450n
  meas tran vsupply find v(vdd) at=450n
  if decision > vsupply/2
    let hi = mid
    let held_hi = vh_held - vcm_held
  else
    let lo = mid
    let held_lo = vh_held - vcm_held
  end
  let n = n + 1
end
let offset_mv = 500*(held_lo + held_hi)

* SUPPLY CURRENT AND INPUT LOAD
* The charge drawn from VH is taken at +-20 mV so that the switches' injection
* cancels. Current spikes need the fine step here.
alterparam vstep = 20m
reset
tran 0.2n 1000n
meas tran iavg avg i(vidd) from=0 to=1000n
meas tran qp integ i(vmvh) from=450n to=990n
meas tran vp find v(vh) at=980n
let idd_ua = iavg*1e6
let qpos = qp
let vpos = vp
alterparam vstep = -20m
reset
tran 0.2n 1000n
meas tran qn integ i(vmvh) from=450n to=990n
meas tran vn find v(vh) at=980n
let in_load_ff = 1e15*(qpos - qn)/(vpos - vn)

echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "in_load_ff = $&in_load_ff"
.endc
.end
