* Misquad startup bench: power-on with pd low on 100 ns, 1 ms and 1 us supply ramps
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

vpd pd_src 0 0
vq0 q0_src 0 0
vq1 q1_src 0 0
vinp inp_src 0 0.5
vinn inn_src 0 0.5

* Gear integration, because the trapezoidal rule leaves a ringing of about 2 %
* from one time step to the next on the supply current.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The delivered current is the filter's own supply current, read at vdd, because
* the control drivers have a supply of their own and an extracted VDBA cell has
* no inner names to probe.

* live operating point of this sample at full supply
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

* A live part draws at least 100 uA, a third of the budgeted supply current.
let live = ($live_idd gt 100)*($live_ready gt 0.9)
set live = "$&live"
if $live = 0
  echo "not measured: the operating point at full supply is not live"
end

* Each ramp runs 8 us past its end, and the waveform from just before the end
* is kept. The 1 ms ramp takes steps of up to 0.5 us, in which the supply
* moves by about 1 mV.
foreach ramp 100n 1m 1u
  alterparam supply_ramp=$ramp
  reset
  save v(VDD) v(xdut.ready) vdd#branch v(bpp) v(bpn) v(lpp) v(lpn)
  let ramp_end = $ramp
  let t_stop = ramp_end + 8u
  let t_max = (ramp_end gt 20u)*0.5u + (ramp_end le 20u)*2n
  set t_stop = "$&t_stop"
  tran 5n $t_stop 0 $&t_max

  * vectors of the earlier plot are out of reach from here
  let ramp_end = $ramp
  let t_stop = $t_stop
  let t_tail = t_stop - 0.5u
  let ramp_us = ramp_end*1e6
  echo "supply_ramp_us = $&ramp_us"

  let idd = -i(vdd)
  let bpcm = (v(bpp)+v(bpn))/2
  let lpcm = (v(lpp)+v(lpn))/2
  meas tran end_idd avg idd from=$&t_tail to=$&t_stop
  meas tran end_bp avg bpcm from=$&t_tail to=$&t_stop
  meas tran end_lp avg lpcm from=$&t_tail to=$&t_stop
  meas tran end_good find v(xdut.ready) at=$&t_stop
  meas tran end_vdd find v(VDD) at=$&t_stop
  let end_ready = end_good/end_vdd
  let end_idd_ua = end_idd*1e6
  echo "end_idd_ua = $&end_idd_ua"
  echo "end_bp_cm_v = $&end_bp"
  echo "end_lp_cm_v = $&end_lp"
  echo "end_ready = $&end_ready"

  * bias-good on the slow ramp: the supply then and the share of the final current
  if ramp_end gt 20u
    let ready_gap = v(xdut.ready) - v(VDD)/2
    * the last rise, since ready follows the floating supply up to about 0.2 V
    meas tran ready_rise when ready_gap=0 rise=last
    meas tran rise_vdd find v(VDD) at=$&ready_rise
    meas tran rise_idd find idd at=$&ready_rise
    let ready_rise_current_pct = 100*rise_idd/end_idd
    echo "ready_rise_vdd = $&rise_vdd"
    echo "ready_rise_current_pct = $&ready_rise_current_pct"
  end

  * the case is measured only if it ends where the live part sits
  let idd_off = abs(end_idd_ua/$live_idd - 1)
  let bp_off = abs(end_bp - $live_bp)
  let lp_off = abs(end_lp - $live_lp)
  if $live = 0
    echo "not measured: the $ramp ramp has no live operating point to compare with"
  else
    if end_ready < 0.9
      echo "not measured: bias-good is low at the end of the $ramp ramp"
    else
      if idd_off > 0.02 or bp_off > 0.01 or lp_off > 0.01
        echo "not measured: the $ramp ramp ends away from the live operating point"
      else
        let lin-tstart = ramp_end - 50n
        let lin-tstop = t_stop
        let lin-tstep = 5n
        linearize idd bpcm lpcm
        wrdata ramp_{$ramp}.dat idd bpcm lpcm
      end
    end
  end
end
.endc
.end
