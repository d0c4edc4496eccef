* Model block: wake-up of the bias, the control and both VDBA cells with their
* z capacitors and clamps, from pd release; the R2 strings and the input stay out.
* The top level is included for its control netlist only.
.include @top@

vdd VDD 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}

* pd and qsel through kit buffers with real edges
vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0)
xbpd pd_src VSS VSS VDRV VDRV pd sky130_fd_sc_hd__buf_1
vq q_src 0 0
xbq q_src VSS VSS VDRV VDRV qsel sky130_fd_sc_hd__buf_1

xctrl pd qsel qsel ready en en_b clamp sel_q2 sel_q5 sel_q10 VDD VSS misquad_ctrl
xbias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias
xvdba1 z2n z2p z1p z1n lpn lpp cmc1 cmc1 vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba
xvdba2 z1p z1n z2p z2n bpp bpn cmc2 cmc2 vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba

* z capacitors, clamps and pin loads as at the top level
xc1pa z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1pb z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1na z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1nb z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2pa z2p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2pb z2p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2na z2n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2nb z2n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xsw in in t2p t5p t10p t2n t5n t10n z1p z1n z2p z2n sel_q2 sel_q5 sel_q10 clamp VDD VSS misquad_switches
vin in 0 0.5
cbpp bpp VSS 1.01p
rbpp bpp VSS 100k
cbpn bpn VSS 1.01p
rbpn bpn VSS 100k
clpp lpp VSS 1.01p
rlpp lpp VSS 100k
clpn lpn VSS 1.01p
rlpn lpn VSS 100k

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) v(clamp) v(VDD) v(bpp) v(bpn) v(lpp) v(lpn)
tran 2n 6u
let readyn = v(ready)/v(VDD)
let clampn = v(clamp)/v(VDD)
let bpcm = (v(bpp)+v(bpn))/2
let lpcm = (v(lpp)+v(lpn))/2
meas tran ready_rise when readyn=0.5 rise=1
meas tran clamp_fall when clampn=0.5 fall=1
let bias_good_us = (ready_rise - 0.2025e-6)*1e6
let clamp_release_us = (clamp_fall - 0.2025e-6)*1e6
echo "bias_good_us = $&bias_good_us"
echo "clamp_release_us = $&clamp_release_us"
let clamp_fall_us = clamp_fall*1e6
echo "clamp_fall_us = $&clamp_fall_us"
linearize bpcm lpcm
wrdata model_wake.dat bpcm lpcm
.endc
