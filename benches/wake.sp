* Misquad wake bench: settling from PD release, checked against the live operating point
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

.param qcode=0 pdstart=1
vpd pd_src 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.005u 0)
vq0 q0_src 0 {qcode==1 ? vdd : 0}
vq1 q1_src 0 {qcode==2 ? vdd : 0}
vinp inp_src 0 {vincm}
vinn inn_src 0 {vincm}
.param vincm=0.5

* Gear integration, because the trapezoidal rule leaves a ringing of about 2 %
* from one time step to the next on the supply current.
.option method=gear

.control
set num_threads=1

* The delivered current is the filter's own supply current, read at vdd, because
* the control drivers have a supply of their own and an extracted VDBA cell has
* no inner names to probe.

* live operating point of this sample, pd low
alterparam pdstart=0
reset
save v(VDD) v(xdut.ready) vdd#branch v(bpp) v(bpn) v(lpp) v(lpn)
op
let live_idd_ua = -i(vdd)*1e6
let live_bp_cm = (v(bpp)+v(bpn))/2
let live_lp_cm = (v(lpp)+v(lpn))/2
let live_ready = v(xdut.ready)/v(VDD)
echo "idd_ua = $&live_idd_ua"
echo "live_bp_cm_v = $&live_bp_cm"
echo "live_lp_cm_v = $&live_lp_cm"
echo "live_ready = $&live_ready"
set live_idd = "$&live_idd_ua"
set live_bp = "$&live_bp_cm"
set live_lp = "$&live_lp_cm"
set live_ready = "$&live_ready"

* wake from power-down at Q = 2, where R2 loads z2 most
alterparam pdstart=1
reset
save v(VDD) v(xdut.ready) vdd#branch v(bpp) v(bpn) v(lpp) v(lpn)
tran 2n 14u
let bpcm = (v(bpp)+v(bpn))/2
let lpcm = (v(lpp)+v(lpn))/2
let idd = -i(vdd)
let ready = v(xdut.ready)/v(VDD)
meas tran end_idd avg idd from=13.5u to=14u
meas tran end_bp avg bpcm from=13.5u to=14u
meas tran end_lp avg lpcm from=13.5u to=14u
meas tran end_ready find ready at=14u
meas tran ready_rise when ready=0.5 rise=1
let end_idd_ua = end_idd*1e6
let ready_us = ready_rise*1e6 - 1
echo "end_idd_ua = $&end_idd_ua"
echo "end_bp_cm_v = $&end_bp"
echo "end_lp_cm_v = $&end_lp"
echo "ready_us = $&ready_us"

* the run is measured only if it ends where the live part sits, biased and ready
* A live part draws at least 100 uA, a third of the budgeted supply current.
let idd_off = abs(end_idd_ua/$live_idd - 1)
let bp_off = abs(end_bp - $live_bp)
let lp_off = abs(end_lp - $live_lp)
if $live_idd < 100
  echo "wake: the live operating point draws too little current"
else
  if $live_ready < 0.9
    echo "wake: bias-good is low at the live operating point"
  else
    if end_ready < 0.9
      echo "wake: bias-good never came"
    else
      if idd_off > 0.02 or bp_off > 0.01 or lp_off > 0.01
        echo "wake: the transient ends away from the live operating point"
      else
        set wr_singlescale
        set wr_vecnames
        linearize bpcm lpcm idd
        wrdata wake.dat bpcm lpcm idd
      end
    end
  end
end

* differential residue 2 us after release at Q = 10
alterparam qcode=2
reset
save v(bpp) v(bpn)
tran 2n 3.2u
let bpd = v(bpp)-v(bpn)
meas tran residue find bpd at=3.005u
let diff_residue_mv = abs(residue)*1e3
echo "diff_residue_mv = $&diff_residue_mv"
.endc
.end
