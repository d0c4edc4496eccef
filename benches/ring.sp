* Misquad ring bench: bandpass ring-down after a small input step at Q = 10
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

vpd pd_src 0 0
vq0 q0_src 0 0
vq1 q1_src 0 {vdd}
vinp inp_src 0 pwl(0 0.5 1u 0.5 1.005u 0.525)
vinn inn_src 0 pwl(0 0.5 1u 0.5 1.005u 0.475)

.control
set num_threads=1
op
let ibias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
echo "bias_ua = $&ibias_ua"
let live = v(xdut.ready)/v(VDD)
echo "ready_v = $&live"
if live < 0.9
  echo "not measured: bias-good is low at the operating point, so the part is not live"
else
tran 2n 25u
linearize
let bpd = v(bpp)-v(bpn)
set wr_singlescale
set wr_vecnames
wrdata ring.dat bpd
end
.endc
.end
