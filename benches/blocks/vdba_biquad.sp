vdba_biquad: two-VDBA bandpass biquad at Q = 2, 5 and 10, AC from the input to bp and lp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/misquad_ota.sp
.include ../../spice/misquad_cmfb.sp
.include ../../spice/misquad_follower.sp
.include ../../spice/misquad_vdba.sp

.param vsup=1.8 iu=3.5u vcas=0.25 vin_cm=0.5
.option temp=27

* supplies, the filters on their own source for their current
vdd VDD 0 {vsup}
vddc VDDC 0 {vsup}
vss VSS 0 0

* test bias, ideal currents into unit diodes
ibn VDD vbn {iu}
xmbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp VSS {iu}
xmbp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibcn VDD vbcn {iu}
xmbcn vbcn vbcn ncs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vncs ncs VSS {vcas}
ibcp vbcp VSS {iu}
xmbcp vbcp vbcp pcs VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpcs VDD pcs {vcas}
vzr vzref VSS {0.69*vsup}

* controls, enabled and released
ven en VSS {vsup}
venb en_b VSS 0
vcl clamp VSS 0

* one biquad, R2 given as the length of its res_high_po
.subckt biquad sp sn bpp bpn lpp lpn vbn vbcn vbp vbcp vzref en en_b clamp VDD VSS r2l=558.1
rsp sp ip 1k
rsn sn in 1k
xr2p ip z2p VSS sky130_fd_pr__res_high_po w=1.41 l={r2l}
xr2n in z2n VSS sky130_fd_pr__res_high_po w=1.41 l={r2l}
xv1 z2n z2p z1p z1n lpn lpp vbn vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba
xv2 z1p z1n z2p z2n bpp bpn vbn vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba
xc1pa z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xc1pb z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xc1na z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xc1nb z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xc2pa z2p VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xc2pb z2p VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xc2na z2n VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xc2nb z2n VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
cbpp bpp VSS 1p
rbpp bpp VSS 100k
cbpn bpn VSS 1p
rbpn bpn VSS 100k
clpp lpp VSS 1p
rlpp lpp VSS 100k
clpn lpn VSS 1p
rlpn lpn VSS 100k
.ends biquad

* input at 0.5 V common mode, one source for all three
vsp sp VSS dc {vin_cm} ac 0.5
vsn sn VSS dc {vin_cm} ac -0.5

vdd2 VDD2 0 {vsup}
vdd5 VDD5 0 {vsup}
vdd10 VDD10 0 {vsup}
xq2 sp sn bp2p bp2n lp2p lp2n vbn vbcn vbp vbcp vzref en en_b clamp VDD2 VSS biquad r2l=222.5
xq5 sp sn bp5p bp5n lp5p lp5n vbn vbcn vbp vbcp vzref en en_b clamp VDD5 VSS biquad r2l=558.1
xq10 sp sn bp10p bp10n lp10p lp10n vbn vbcn vbp vbcp vzref en en_b clamp VDD10 VSS biquad r2l=1117.3

.control
set num_threads=1
op
let idd_q2 = -i(vdd2)
let idd_q5 = -i(vdd5)
let idd_q10 = -i(vdd10)
print idd_q2 idd_q5 idd_q10
let z1cm_q5 = (v(xq5.z1p)+v(xq5.z1n))/2
let z2cm_q5 = (v(xq5.z2p)+v(xq5.z2n))/2
let z2cm_q2 = (v(xq2.z2p)+v(xq2.z2n))/2
let z2cm_q10 = (v(xq10.z2p)+v(xq10.z2n))/2
let bpcm_q5 = (v(bp5p)+v(bp5n))/2
print z1cm_q5 z2cm_q5 z2cm_q2 z2cm_q10 bpcm_q5
let i_in1 = @m.xq5.xv1.xota.xm_inp.msky130_fd_pr__nfet_01v8[id]
let i_in2 = @m.xq5.xv2.xota.xm_inp.msky130_fd_pr__nfet_01v8[id]
let i_sink1 = @m.xq5.xv1.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[id]
let i_sink2_q2 = @m.xq2.xv2.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[id]
let i_sink2_q5 = @m.xq5.xv2.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[id]
let i_sink2_q10 = @m.xq10.xv2.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[id]
let i_fol = @m.xq5.xv2.xfol.xm_folp.msky130_fd_pr__nfet_01v8[id]
print i_in1 i_in2 i_sink1 i_sink2_q2 i_sink2_q5 i_sink2_q10 i_fol

ac dec 400 100k 10meg
foreach q 2 5 10
  let bp = v(bp{$q}p)-v(bp{$q}n)
  let lp = v(lp{$q}p)-v(lp{$q}n)
  let bpmag = mag(bp)
  let lpmag = mag(lp)
  let slope = deriv(bpmag)
  meas ac f0 when slope=0 cross=1
  meas ac bp_pk find bpmag at=$&f0
  let bp_3db = bp_pk/sqrt(2)
  meas ac f_lo when bpmag=$&bp_3db rise=1
  meas ac f_hi when bpmag=$&bp_3db fall=1
  meas ac lp_f0 find lpmag at=$&f0
  let f0_mhz = f0/1e6
  let q_meas = f0/(f_hi-f_lo)
  echo Q setting $q
  print f0_mhz q_meas bp_pk lp_f0
end
.endc
.end
