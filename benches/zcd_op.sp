zcd_op: headroom and trip point of the detector
.param vdd=1.8

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vbz vbc vdd 0 bias

* INPUTS
vcm vcm0 0 0.8
rcm vcm0 vcm 300
ccm vcm 0 10p
vx xs 0 0.795
rx xs x 1k
cx x 0 5.85p

* DEVICE UNDER TEST
xdut x vcm det vbz vdd 0 zcd
xload det 0 0 vdd vdd dout sky130_fd_sc_hd__inv_2
cwire det 0 5f

* The trip point is found first. The tails and the input pairs of the four gain stages are then
* checked 5 mV below it, at it and 5 mV above it. The converter pair is checked at the trip point
* alone, because one side of it is meant to leave saturation once the chain has switched.
.control
set num_threads=1

* DC TRIP POINT
dc vx 0.77 0.83 0.05m
let trip = v(det) - 0.5*v(vdd)
meas dc xtrip find v(x) when trip=0 cross=1
let offset = (xtrip - v(vcm)[0])*1e3
set xt = "$&xtrip"
set offset_text = "$&offset"
destroy all

* MARGINS
let tail_min = 10
let pair_min = 10
foreach dx -0.005 0 0.005
  let xin = $xt + $dx
  alter vx dc = $&xin
  op
  foreach dev xmt1 xmt2 xmt3 xmt4 xmt5
    let margin = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < tail_min
      let tail_min = margin
    end
  end
  foreach dev xm1a xm1b xm2a xm2b xm3a xm3b xm4a xm4b
    let margin = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if margin < pair_min
      let pair_min = margin
    end
  end
  if $dx = 0
    foreach dev xm5a xm5b
      let margin = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      if margin < pair_min
        let pair_min = margin
      end
    end
  end
  destroy all
end
echo "offset_mv = $offset_text"
echo "tail_headroom_v = $&tail_min"
echo "sat_margin_v = $&pair_min"
.endc
.end
