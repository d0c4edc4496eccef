* Misquad ac bench: f0 and Q at each qsel setting
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

.param qcode=0
vpd pd_src 0 0
vq0 q0_src 0 {qcode==1 ? vdd : 0}
vq1 q1_src 0 {qcode==2 ? vdd : 0}
.param vincm=0.5
vinp inp_src 0 dc {vincm} ac 0.5
vinn inn_src 0 dc {vincm} ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1 2
  alterparam qcode=$code
  reset
  op
  let ibias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
  let zcm1 = (v(xdut.z1p)+v(xdut.z1n))/2
  let zcm2 = (v(xdut.z2p)+v(xdut.z2n))/2
  let z2_minus_ref_mv = (zcm2 - v(xdut.vzref))*1e3
  echo "qcode = $code"
  echo "bias_ua = $&ibias_ua"
  echo "z1_cm_v = $&zcm1"
  echo "z2_cm_v = $&zcm2"
  echo "z2_minus_ref_mv = $&z2_minus_ref_mv"
  let live = v(xdut.ready)/v(VDD)
  echo "ready_v = $&live"
  if live < 0.9
    echo "not measured: bias-good is low at the operating point, so the part is not live"
  else
  ac dec 400 200k 5meg
  let bp = mag(v(bpp)-v(bpn))
  meas ac bp_peak max bp
  let level = bp_peak/sqrt(2)
  meas ac f_low when bp=level rise=1
  meas ac f_high when bp=level fall=1
  let f0 = sqrt(f_low*f_high)
  let quality = f0/(f_high-f_low)
  set f0_$code = "$&f0"
  set q_$code = "$&quality"
  let f0_mhz = f0/1e6
  echo "f0_mhz = $&f0_mhz"
  echo "q = $&quality"
  echo "bp_peak_gain = $&bp_peak"
  let lp = mag(v(lpp)-v(lpn))
  wrdata ac_q{$code}.dat bp lp
  end
end

let q5 = $q_1
let f0_shift_pct = abs( $f0_2 - $f0_0 ) / $f0_0 * 100
echo "q5 = $&q5"
echo "f0_shift_pct = $&f0_shift_pct"
.endc
.end
