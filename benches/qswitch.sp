* Misquad qswitch bench: output common mode when Q is switched live
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

* live at Q = 2, qsel1 rises at 6 us (Q = 10) and falls at 12 us (Q = 2)
vpd pd_src 0 0
vq0 q0_src 0 0
vq1 q1_src 0 pwl(0 0 6u 0 6.005u {vdd} 12u {vdd} 12.005u 0)
vinp inp_src 0 0.5
vinn inn_src 0 0.5

.option method=gear
.control
set num_threads=1
op
let live = v(xdut.ready)/v(VDD)
echo "ready_v = $&live"
if live < 0.9
  echo "not measured: bias-good is low at the operating point, so the part is not live"
else
  save v(bpp) v(bpn) v(lpp) v(lpn)
  tran 2n 18u
  let bpcm = (v(bpp)+v(bpn))/2
  let lpcm = (v(lpp)+v(lpn))/2
  meas tran bp_before avg bpcm from=5u to=6u
  meas tran bp_q10 avg bpcm from=11u to=12u
  meas tran bp_after avg bpcm from=17u to=18u
  meas tran bp_up_max max bpcm from=6u to=11u
  meas tran bp_up_min min bpcm from=6u to=11u
  meas tran bp_down_max max bpcm from=12u to=17u
  meas tran bp_down_min min bpcm from=12u to=17u
  let up_bump_mv = max(abs(bp_up_max - bp_q10), abs(bp_up_min - bp_q10))*1e3
  let down_bump_mv = max(abs(bp_down_max - bp_after), abs(bp_down_min - bp_after))*1e3
  let q10_shift_mv = abs(bp_q10 - bp_before)*1e3
  * time to stay within 10 mV of the new level, from each switching edge
  let up_error = abs(bpcm - bp_q10)*(time gt 6.005u)*(time lt 11u)
  let down_error = abs(bpcm - bp_after)*(time gt 12.005u)*(time lt 17u)
  meas tran up_leave when up_error=0.01 cross=last
  meas tran down_leave when down_error=0.01 cross=last
  let up_settle_us = (up_leave - 6.005u)*1e6
  let down_settle_us = (down_leave - 12.005u)*1e6
  echo "up_settle_us = $&up_settle_us"
  echo "down_settle_us = $&down_settle_us"
  echo "up_bump_mv = $&up_bump_mv"
  echo "down_bump_mv = $&down_bump_mv"
  echo "q10_shift_mv = $&q10_shift_mv"
  set wr_singlescale
  set wr_vecnames
  linearize bpcm lpcm
  wrdata qswitch.dat bpcm lpcm
end
.endc
.end
