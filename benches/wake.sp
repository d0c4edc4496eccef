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

.control
set num_threads=1

* live operating point of this sample, pd low
alterparam pdstart=0
reset
op
let live_bias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
let live_bp_cm = (v(bpp)+v(bpn))/2
let live_lp_cm = (v(lpp)+v(lpn))/2
let live_ready = v(xdut.ready)/v(VDD)
echo "bias_ua = $&live_bias_ua"
echo "live_bp_cm_v = $&live_bp_cm"
echo "live_lp_cm_v = $&live_lp_cm"
set live_bias = "$&live_bias_ua"
set live_bp = "$&live_bp_cm"
set live_lp = "$&live_lp_cm"
set live_ready = "$&live_ready"

* wake from power-down at Q = 2, where R2 loads z2 most
alterparam pdstart=1
reset
tran 2n 14u
let bpcm = (v(bpp)+v(bpn))/2
let lpcm = (v(lpp)+v(lpn))/2
let ibias = -v(xdut.xbias.rb)*i(vcal)
let ready = v(xdut.ready)/v(VDD)
meas tran end_bias avg ibias from=13.5u to=14u
meas tran end_bp avg bpcm from=13.5u to=14u
meas tran end_lp avg lpcm from=13.5u to=14u
meas tran end_ready find ready at=14u
meas tran ready_rise when ready=0.5 rise=1
let end_bias_ua = end_bias*1e6
let ready_us = ready_rise*1e6 - 1
echo "end_bias_ua = $&end_bias_ua"
echo "end_bp_cm_v = $&end_bp"
echo "end_lp_cm_v = $&end_lp"
echo "ready_us = $&ready_us"

* the run is measured only if it ends where the live part sits, biased and ready
let bias_off = abs(end_bias_ua - $live_bias)/$live_bias
let bp_off = abs(end_bp - $live_bp)
let lp_off = abs(end_lp - $live_lp)
if $live_bias < 1
  echo "wake: the live operating point has no bias current"
else
  if $live_ready < 0.9
    echo "wake: bias-good is low at the live operating point"
  else
    if end_ready < 0.9
      echo "wake: bias-good never came"
    else
      if bias_off > 0.02 or bp_off > 0.01 or lp_off > 0.01
        echo "wake: the transient ends away from the live operating point"
      else
        set wr_singlescale
        set wr_vecnames
        linearize
        let bpcm = (v(bpp)+v(bpn))/2
        let lpcm = (v(lpp)+v(lpn))/2
        let ibias = -v(xdut.xbias.rb)*i(vcal)
        wrdata wake.dat bpcm lpcm ibias
      end
    end
  end
end

* differential residue 2 us after release at Q = 10
alterparam qcode=2
reset
tran 2n 3.2u
let bpd = v(bpp)-v(bpn)
meas tran residue find bpd at=3.005u
let diff_residue_mv = abs(residue)*1e3
echo "diff_residue_mv = $&diff_residue_mv"
.endc
.end
