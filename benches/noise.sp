* Misquad noise bench: bandpass output noise at Q = 5, 0.5 to 2 MHz (estimate from .noise)
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

vpd pd_src 0 0
vq0 q0_src 0 {vdd}
vq1 q1_src 0 0
vinp inp_src 0 dc 0.5 ac 1
vinn inn_src 0 dc 0.5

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
noise v(bpp,bpn) vinp dec 100 0.5meg 2meg
setplot noise2
let bp_noise_uvrms = onoise_total*1e6
echo "bp_noise_uvrms = $&bp_noise_uvrms"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_bp.dat onoise_spectrum
end
.endc
.end
