* Misquad hd3 bench: HD3 at f0, Q = 5, 400 mVpp differential at the bandpass pins
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

vpd pd_src 0 0
vq0 q0_src 0 {vdd}
vq1 q1_src 0 0
* vincm lets a run check the top of the input common-mode range
.param vincm=0.5
vinp inp_src 0 dc {vincm} ac 0.5 sin({vincm} 0 1meg)
vinn inn_src 0 dc {vincm} ac 0.5 180 sin({vincm} 0 1meg 0 0 180)

.control
set num_threads=1
op
let incm = v(inp_src)
set incm = "$&incm"
let ibias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
echo "bias_ua = $&ibias_ua"
let live = v(xdut.ready)/v(VDD)
echo "ready_v = $&live"
if live < 0.9
  echo "not measured: bias-good is low at the operating point, so the part is not live"
else

* f0 and the gain there
ac dec 400 200k 5meg
let bp = mag(v(bpp)-v(bpn))
meas ac bp_peak max bp
let level = bp_peak/sqrt(2)
meas ac f_low when bp=$&level rise=1
meas ac f_high when bp=$&level fall=1
let f0 = sqrt(f_low*f_high)
meas ac gain find bp at=$&f0
let f0_mhz = f0/1e6
echo "f0_mhz = $&f0_mhz"

* 0.2 V peak differential at the pins, half of the input on each side
let amplitude = 0.1/gain
echo "input_amplitude_v = $&amplitude"
alter @vinp[sin] = [ $incm $&amplitude $&f0 ]
alter @vinn[sin] = [ $incm $&amplitude $&f0 0 0 180 ]
let step = 1/(f0*200)
set tone = "$&f0"
tran $&step 25u 0 $&step
linearize
let bpd = v(bpp)-v(bpn)
set wr_singlescale
set wr_vecnames
let freq = bpd*0 + $tone
wrdata hd3.dat bpd freq
end
.endc
.end
