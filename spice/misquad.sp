* Misquad top level
.include misquad_bias.sp
.include misquad_vdba.sp
.include misquad_switches.sp
.include ../build/ctrl/misquad_ctrl.spice

.subckt misquad VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn

* control and bias
xctrl pd qsel0 qsel1 ready en en_b clamp sel_q2 sel_q5 sel_q10 VDD VSS misquad_ctrl
xbias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias

* lossless integrator, input crossed for -Gm1, followers crossed onto lp
xvdba1 z2n z2p z1p z1n lpn lpp cmc1 cmc1 vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba

* lossy integrator
xvdba2 z1p z1n z2p z2n bpp bpn cmc2 cmc2 vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba

* integrating capacitors, top plate on z
xc1pa z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7 $ 3.18 pF unit, two a side for f0 near 0.95 MHz
xc1pb z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1na z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1nb z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2pa z2p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2pb z2p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2na z2n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2nb z2n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7

* R2 strings, z2 to t2 to t5 to t10
xr2pa z2p t2p VSS sky130_fd_pr__res_high_po w=1.41 l=233.5 $ Q = 2 segment
xr2pb t2p t5p VSS sky130_fd_pr__res_high_po w=1.41 l=358.6 $ adds up to Q = 5
xr2pc t5p t10p VSS sky130_fd_pr__res_high_po w=1.41 l=599.6 $ adds up to Q = 10
xr2na z2n t2n VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2nb t2n t5n VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
xr2nc t5n t10n VSS sky130_fd_pr__res_high_po w=1.41 l=599.6

* tap switches and z clamps
xsw inp inn t2p t5p t10p t2n t5n t10n z1p z1n z2p z2n sel_q2 sel_q5 sel_q10 clamp VDD VSS misquad_switches

* Estimated wire loads: z routes of about 300 um of met2 between the two
* cells and the capacitor arrays at 0.1 fF/um with fringe, taps and pins
* about 100 um each.
cw_z1p z1p VSS 30f
cw_z1n z1n VSS 30f
cw_z2p z2p VSS 30f
cw_z2n z2n VSS 30f
cw_t2p t2p VSS 10f
cw_t2n t2n VSS 10f
cw_t5p t5p VSS 10f
cw_t5n t5n VSS 10f
cw_t10p t10p VSS 10f
cw_t10n t10n VSS 10f
cw_bpp bpp VSS 10f
cw_bpn bpn VSS 10f
cw_lpp lpp VSS 10f
cw_lpn lpn VSS 10f
.ends misquad
