vdba_biquad: two-VDBA bandpass biquad at Q = 2, 5 and 10, AC from the input to bp and lp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/misquad_bias.sp
.include ../../spice/misquad_vdba.sp

.param vsup=1.8 vin_cm=0.5
.option temp=27

* supplies
vss VSS 0 0

* controls, enabled and released
ven en VSS {vsup}
venb en_b VSS 0
vcl clamp VSS 0

* one biquad with its bias, without the tap switches and the control logic
* Every tap of the R2 string is a port, and the bench drives the one that sets Q.
.subckt biquad t2p t5p t10p t2n t5n t10n bpp bpn lpp lpn en en_b clamp VDD VSS
xbias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias
xv1 z2n z2p z1p z1n lpn lpp cmc1 cmc1 vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba
xv2 z1p z1n z2p z2n bpp bpn cmc2 cmc2 vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba

* integrating capacitors
xc1pa z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1pb z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1na z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1nb z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2pa z2p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2pb z2p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2na z2n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2nb z2n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7

* R2 strings
xr2pa z2p t2p VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2pb t2p t5p VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
xr2pc t5p t10p VSS sky130_fd_pr__res_high_po w=1.41 l=599.6
xr2na z2n t2n VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2nb t2n t5n VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
xr2nc t5n t10n VSS sky130_fd_pr__res_high_po w=1.41 l=599.6

* pin loads
cbpp bpp VSS 1p
rbpp bpp VSS 100k
cbpn bpn VSS 1p
rbpn bpn VSS 100k
clpp lpp VSS 1p
rlpp lpp VSS 100k
clpn lpn VSS 1p
rlpn lpn VSS 100k
.ends biquad

* input at 0.5 V common mode, one source for all three through 1 kOhm a side
vsp sp VSS dc {vin_cm} ac 0.5
vsn sn VSS dc {vin_cm} ac -0.5
rs2p sp in2p 1k
rs2n sn in2n 1k
rs5p sp in5p 1k
rs5n sn in5n 1k
rs10p sp in10p 1k
rs10n sn in10n 1k

* each filter on its own supply for its current
vdd2 VDD2 0 {vsup}
vdd5 VDD5 0 {vsup}
vdd10 VDD10 0 {vsup}
xq2 in2p q2_t5p q2_t10p in2n q2_t5n q2_t10n bp2p bp2n lp2p lp2n en en_b clamp VDD2 VSS biquad
xq5 q5_t2p in5p q5_t10p q5_t2n in5n q5_t10n bp5p bp5n lp5p lp5n en en_b clamp VDD5 VSS biquad
xq10 q10_t2p q10_t5p in10p q10_t2n q10_t5n in10n bp10p bp10n lp10p lp10n en en_b clamp VDD10 VSS biquad

.control
set num_threads=1
op
let ready_q2 = v(xq2.ready)
let ready_q5 = v(xq5.ready)
let ready_q10 = v(xq10.ready)
print ready_q2 ready_q5 ready_q10
let idd_q2 = -i(vdd2)
let idd_q5 = -i(vdd5)
let idd_q10 = -i(vdd10)
print idd_q2 idd_q5 idd_q10
let z1cm_q5 = (v(xq5.z1p)+v(xq5.z1n))/2
let z2cm_q5 = (v(xq5.z2p)+v(xq5.z2n))/2
let z2cm_q2 = (v(xq2.z2p)+v(xq2.z2n))/2
let z2cm_q10 = (v(xq10.z2p)+v(xq10.z2n))/2
let bpcm_q5 = (v(bp5p)+v(bp5n))/2
let lpcm_q5 = (v(lp5p)+v(lp5n))/2
print z1cm_q5 z2cm_q5 z2cm_q2 z2cm_q10 bpcm_q5 lpcm_q5
let i_in1 = @m.xq5.xv1.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt[id]
let i_in2 = @m.xq5.xv2.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt[id]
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
  meas ac bp_pk max bpmag
  let bp_3db = bp_pk/sqrt(2)
  meas ac f_lo when bpmag=$&bp_3db rise=1
  meas ac f_hi when bpmag=$&bp_3db fall=1
  let f0 = sqrt(f_lo*f_hi)
  meas ac lp_f0 find lpmag at=$&f0
  let f0_mhz = f0/1e6
  let q_meas = f0/(f_hi-f_lo)
  echo Q setting $q
  print f0_mhz q_meas bp_pk lp_f0
end
.endc
.end
