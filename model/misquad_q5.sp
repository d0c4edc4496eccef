* Model block: the whole filter on transistors, f0 and Q at the Q = 5 setting
.include @top@
.include @fixture@
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

vpd pd_src 0 0
vq0 q0_src 0 {vdd}
vq1 q1_src 0 0
vinp inp_src 0 dc 0.5 ac 0.5
vinn inn_src 0 dc 0.5 ac 0.5 180

.control
set num_threads=1
op
let live = v(xdut.ready)/v(VDD)
echo "ready_v = $&live"
let ibias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
echo "bias_ua = $&ibias_ua"
ac dec 400 200k 5meg
let bp = mag(v(bpp)-v(bpn))
meas ac bp_peak max bp
let level = bp_peak/sqrt(2)
meas ac f_low when bp=level rise=1
meas ac f_high when bp=level fall=1
let f0 = sqrt(f_low*f_high)
let quality = f0/(f_high-f_low)
let f0_mhz = f0/1e6
echo "transistor_f0_mhz = $&f0_mhz"
echo "transistor_q5 = $&quality"
echo "transistor_peak_gain = $&bp_peak"
.endc
