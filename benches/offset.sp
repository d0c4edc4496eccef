* Misquad offset bench: differential DC offset at each qsel setting, PSRR at f0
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

* The filter's own supply current stands for the bias it receives, since the
* control drivers have a supply of their own. A live part draws at least
* 100 uA, a third of the budgeted supply current, and has bias-good high.

* offset at each qsel setting
foreach code 0 1 2
  alterparam qcode=$code
  reset
  save v(VDD) v(xdut.ready) vdd#branch v(bpp) v(bpn) v(lpp) v(lpn)
  op
  let idd_ua = -i(vdd)*1e6
  let ready_v = v(xdut.ready)/v(VDD)
  echo "qcode = $code"
  echo "idd_ua = $&idd_ua"
  echo "ready_v = $&ready_v"
  if idd_ua < 100 or ready_v < 0.9
    echo "not measured: the operating point is not live"
  else
    let bp_offset_mv = abs(v(bpp)-v(bpn))*1e3
    let lp_offset_mv = abs(v(lpp)-v(lpn))*1e3
    echo "bp_offset_mv = $&bp_offset_mv"
    echo "lp_offset_mv = $&lp_offset_mv"
  end
end

* PSRR at the centre frequency of Q = 5
alterparam qcode=1
reset
save v(VDD) v(xdut.ready) vdd#branch v(bpp) v(bpn)
op
let idd_ua = -i(vdd)*1e6
let ready_v = v(xdut.ready)/v(VDD)
echo "idd_ua = $&idd_ua"
echo "ready_v = $&ready_v"
if idd_ua < 100 or ready_v < 0.9
  echo "not measured: the operating point is not live"
else
  ac dec 400 200k 5meg
  let bp = mag(v(bpp)-v(bpn))
  meas ac bp_peak max bp
  let level = bp_peak/sqrt(2)
  meas ac f_low when bp=$&level rise=1
  meas ac f_high when bp=$&level fall=1
  let f0 = sqrt(f_low*f_high)
  let f0_mhz = f0/1e6
  echo "psrr_f0_mhz = $&f0_mhz"

  * the same pins with 1 V of AC on VDD alone
  alter vinp acmag=0
  alter vinn acmag=0
  alter vdd acmag=1
  ac lin 1 $&f0 $&f0
  let supply_cm_gain = mag((v(bpp)+v(bpn))/2)
  let psrr_db = -db(v(bpp)-v(bpn))
  echo "supply_cm_gain = $&supply_cm_gain"
  if supply_cm_gain < 0.01
    echo "not measured: the AC source on VDD does not reach the bandpass pins"
  else
    echo "psrr_db = $&psrr_db"
  end
end
.endc
.end
