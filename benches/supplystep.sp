* Misquad supplystep bench: output common mode and differential glitch on a 10 % supply droop
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

* live at Q = 5, no tone
vpd pd_src 0 0
vq0 q0_src 0 {vdd}
vq1 q1_src 0 0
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
  * VDD falls by 10 % in 100 ns at 4 us and comes back at 10 us
  let vtop = v(VDD)
  let vlow = 0.9*vtop
  let droop_mv = (vtop - vlow)*1e3
  echo "droop_mv = $&droop_mv"
  alter @vdd[pwl] = [ 0 $&vtop 4u $&vtop 4.1u $&vlow 10u $&vlow 10.1u $&vtop ]
  save v(VDD) v(bpp) v(bpn)
  tran 2n 16u
  let bpcm = (v(bpp)+v(bpn))/2
  let bpd = v(bpp)-v(bpn)
  meas tran cm_before avg bpcm from=3u to=4u
  meas tran cm_low avg bpcm from=9u to=10u
  meas tran diff_before avg bpd from=3u to=4u
  meas tran diff_max max bpd from=4u to=16u
  meas tran diff_min min bpd from=4u to=16u
  let cm_shift_mv = abs(cm_low - cm_before)*1e3
  let diff_glitch_mv = max(abs(diff_max - diff_before), abs(diff_min - diff_before))*1e3
  echo "cm_shift_mv = $&cm_shift_mv"
  echo "diff_glitch_mv = $&diff_glitch_mv"
end
.endc
.end
