* Misquad margin bench: least VDS - VDSAT of the z-node devices at the peaks of the hd3 tone (schematic only)
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

.param qcode=1
vpd pd_src 0 0
vq0 q0_src 0 {qcode==1 ? vdd : 0}
vq1 q1_src 0 {qcode==2 ? vdd : 0}
vinp inp_src 0 dc 0.5 ac 0.5 sin(0.5 0 1meg)
vinn inn_src 0 dc 0.5 ac 0.5 180 sin(0.5 0 1meg 0 0 180)

.control
set num_threads=1

* on-resistance of the selected tap switches
foreach code 0 2 1
  alterparam qcode=$code
  reset
  op
  if $code = 0
    let ron_p = 1/@m.xdut.xsw.xsw_t2p.msky130_fd_pr__nfet_01v8[gds]
    let ron_n = 1/@m.xdut.xsw.xsw_t2n.msky130_fd_pr__nfet_01v8[gds]
  end
  if $code = 1
    let ron_p = 1/@m.xdut.xsw.xsw_t5p.msky130_fd_pr__nfet_01v8[gds]
    let ron_n = 1/@m.xdut.xsw.xsw_t5n.msky130_fd_pr__nfet_01v8[gds]
  end
  if $code = 2
    let ron_p = 1/@m.xdut.xsw.xsw_t10p.msky130_fd_pr__nfet_01v8[gds]
    let ron_n = 1/@m.xdut.xsw.xsw_t10n.msky130_fd_pr__nfet_01v8[gds]
  end
  echo "qcode = $code"
  echo "ron_p_ohm = $&ron_p"
  echo "ron_n_ohm = $&ron_n"
end

* the tone at Q = 5, from the last operating point
let ibias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
echo "bias_ua = $&ibias_ua"
let live = v(xdut.ready)/v(VDD)
echo "ready_v = $&live"
if live < 0.9
  echo "not measured: bias-good is low at the operating point, so the part is not live"
else

* f0 and the gain there, as in the hd3 bench
ac dec 400 200k 5meg
let bp = mag(v(bpp)-v(bpn))
meas ac bp_peak max bp
let level = bp_peak/sqrt(2)
meas ac f_low when bp=$&level rise=1
meas ac f_high when bp=$&level fall=1
let f0 = sqrt(f_low*f_high)
meas ac gain find bp at=$&f0
let amplitude = 0.1/gain
alter @vinp[sin] = [ 0.5 $&amplitude $&f0 ]
alter @vinn[sin] = [ 0.5 $&amplitude $&f0 0 0 180 ]
let step = 1/(f0*200)
let settled = 25u - 10/f0
set settled = "$&settled"

* devices with a drain on a z node; the clamps are off
save v(bpp) v(bpn)
save @m.xdut.xvdba1.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvdba1.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvdba1.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvdba1.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvdba1.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xvdba1.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xvdba1.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xvdba1.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xvdba2.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvdba2.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvdba2.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvdba2.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvdba2.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xvdba2.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xvdba2.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xvdba2.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vdsat]
tran $&step 25u $settled $&step

let m1 = abs(@m.xdut.xvdba1.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvdba1.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vdsat])
let m2 = abs(@m.xdut.xvdba1.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvdba1.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vdsat])
let m3 = abs(@m.xdut.xvdba1.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xvdba1.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vdsat])
let m4 = abs(@m.xdut.xvdba1.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xvdba1.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vdsat])
let m5 = abs(@m.xdut.xvdba2.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvdba2.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vdsat])
let m6 = abs(@m.xdut.xvdba2.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvdba2.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vdsat])
let m7 = abs(@m.xdut.xvdba2.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xvdba2.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vdsat])
let m8 = abs(@m.xdut.xvdba2.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xvdba2.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vdsat])
compose least values vecmin(m1) vecmin(m2) vecmin(m3) vecmin(m4) vecmin(m5) vecmin(m6) vecmin(m7) vecmin(m8)
let swing = vecmax(v(bpp)-v(bpn)) - vecmin(v(bpp)-v(bpn))
echo "bp_swing_vpp = $&swing"
let z_margin_min_v = vecmin(least)
echo "z_margin_min_v = $&z_margin_min_v"
end
.endc
.end
