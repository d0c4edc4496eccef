* Misquad im3 bench: in-band IM3 at the bandpass pins, two tones at f0 +- 20 kHz of 200 mVpp each, Q = 5
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

vpd pd_src 0 0
vq0 q0_src 0 {vdd}
vq1 q1_src 0 0

* two tones in series on each side
vinp_low inp_src inp_high dc 0 ac 0.5 sin(0 0 1meg)
vinp_high inp_high 0 dc 0.5 sin(0.5 0 1meg)
vinn_low inn_src inn_high dc 0 ac 0.5 180 sin(0 0 1meg 0 0 180)
vinn_high inn_high 0 dc 0.5 sin(0.5 0 1meg 0 0 180)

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

* f0 as in the hd3 bench
ac dec 400 200k 5meg
let bp = mag(v(bpp)-v(bpn))
meas ac bp_peak max bp
let level = bp_peak/sqrt(2)
meas ac f_low when bp=$&level rise=1
meas ac f_high when bp=$&level fall=1
let f0 = sqrt(f_low*f_high)
let f0_mhz = f0/1e6
echo "f0_mhz = $&f0_mhz"

* The centre is rounded to a multiple of 20 kHz, so both tones and both
* products are whole multiples of 20 kHz and the 50 us window is coherent.
let centre = 20e3*floor(f0/20e3 + 0.5)
let tone_low = centre - 20e3
let tone_high = centre + 20e3
set low_hz = "$&tone_low"
set high_hz = "$&tone_high"

* gain at each tone, for 0.1 V peak differential at the pins each
ac lin 3 $low_hz $high_hz
let bp = mag(v(bpp)-v(bpn))
let amplitude_low = 0.05/bp[0]
let amplitude_high = 0.05/bp[2]
echo "input_amplitude_low_v = $&amplitude_low"
echo "input_amplitude_high_v = $&amplitude_high"
alter @vinp_low[sin] = [ 0 $&amplitude_low $low_hz ]
alter @vinn_low[sin] = [ 0 $&amplitude_low $low_hz 0 0 180 ]
alter @vinp_high[sin] = [ 0.5 $&amplitude_high $high_hz ]
alter @vinn_high[sin] = [ 0.5 $&amplitude_high $high_hz 0 0 180 ]

* The envelope settles with 2Q/w0, about 2 us at the slow corner, so 15 us
* go before the window. At this step the trapezoidal rule reads the products
* about 1 dB high; Gear integration agrees with the trapezoidal rule at 2.5 ns
* within 0.1 dB in a third of the time.
save v(bpp) v(bpn) v(xdut.z1p) v(xdut.z1n) v(xdut.z2p) v(xdut.z2n)
option method=gear
tran 10n 65u 15u 10n
linearize
let bpd = v(bpp)-v(bpn)
let z1d = v(xdut.z1p)-v(xdut.z1n)
let z2d = v(xdut.z2p)-v(xdut.z2n)
let low = bpd*0 + $low_hz
let high = bpd*0 + $high_hz
set wr_singlescale
set wr_vecnames
wrdata im3.dat bpd z1d z2d low high
end
.endc
.end
