misquad_bias wake-up from en rising, with the filter's bias loads
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/misquad_bias.sp

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* enable edge
ven en 0 pwl(0 0 100n 0 105n {vdd})
venb en_b 0 pwl(0 {vdd} 100n {vdd} 105n 0)

xbias vdd 0 en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias

* filter loads of both VDBAs, one instance per kind at the size drawn in the cells
* Drains and sources are held at their levels in the filter at tt, so only
* the gates move. The count goes in m rather than in the width, because the
* kit picks its model bin from the total width.
vlevel_w level_w 0 0.45
vlevel_s level_s 0 0.31
vlevel_sp level_sp 0 0.57
vlevel_tp level_tp 0 0.12
vlevel_k level_k 0 0.86
vlevel_z level_z 0 1.17
vlevel_f level_f 0 1.44
vlevel_ea level_ea 0 1.35
vlevel_cmc level_cmc 0 1.08

* vbn: follower sinks and CMFB shift sinks
vfol_d fol_d level_w 0
xload_fol fol_d vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xload_shift level_s vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* vbnt: OTA tails
vtail_d tail_d level_sp 0
xload_tail tail_d vbnt level_tp 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 m=4

* vbcn: OTA NMOS cascodes
xload_ncas level_z vbcn level_k 0 sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 m=4

* vbp: OTA folding sources, CMFB tails and CMFB sink references
vsrc_d src_d level_f 0
xload_src src_d vbp vload vload sky130_fd_pr__pfet_01v8 w=52 l=4 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 m=4
xload_ea level_ea vbp vload vload sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xload_ref level_cmc vbp vload vload sky130_fd_pr__pfet_01v8 w=24 l=4 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 m=2

* vbcp: OTA PMOS cascodes
xload_pcas level_z vbcp level_f vload sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=9 ad=17.4 as=17.4 pd=122.9 ps=122.9 m=4

* vzref: CMFB replica followers
xload_rep vload vzref level_w 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* ready drives the B input of one nand2b_1
xready_p ready_b ready vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_n ready_b ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* R_B replica, for I_U from the voltage across R_B
xrb_copy1 rb_copy rb_copy_1 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy2 rb_copy_1 rb_copy_2 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy3 rb_copy_2 rb_copy_3 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy4 rb_copy_3 rb_copy_4 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy5 rb_copy_4 rb_copy_5 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy6 rb_copy_5 rb_copy_6 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy7 rb_copy_6 rb_copy_7 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy8 rb_copy_7 rb_copy_8 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy9 rb_copy_8 rb_copy_9 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy10 rb_copy_9 rb_copy_10 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrb_copy11 rb_copy_10 0 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
vrb_copy rb_copy 0 0.1

.control
set num_threads=1
save v(vdd) v(xbias.rb) v(en) v(ready) v(vbn) v(vbnt) v(vbcn) v(vbp) v(vbcp) v(vzref) i(vfol_d) i(vtail_d) i(vsrc_d) i(vrb_copy) i(vdd)
option method=gear
tran 1n 3u 0 2n
let t_en = 102.5e-9
let r_b = -0.1/i(vrb_copy)[0]
let i_u = v(xbias.rb)/r_b
let i_fol = -i(vfol_d)/8
let i_tail = -i(vtail_d)/16
let i_src = i(vsrc_d)/52
let n = length(time) - 1

* last time outside the 2 % band, minus the en edge
let f_u = i_u[n]
let f_fol = i_fol[n]
let f_tail = i_tail[n]
let f_src = i_src[n]
let out_u = abs(i_u - f_u) gt 0.02*f_u
let out_fol = abs(i_fol - f_fol) gt 0.02*f_fol
let out_tail = abs(i_tail - f_tail) gt 0.02*f_tail
let out_src = abs(i_src - f_src) gt 0.02*f_src
let iu_settle_us = (vecmax(time*out_u) - t_en)*1e6
let fol_settle_us = (vecmax(time*out_fol) - t_en)*1e6
let tail_settle_us = (vecmax(time*out_tail) - t_en)*1e6
let src_settle_us = (vecmax(time*out_src) - t_en)*1e6

* cascode and reference voltages to 5 mV
let out_cn = abs(v(vbcn) - v(vbcn)[n]) gt 5e-3
let out_cp = abs(v(vbcp) - v(vbcp)[n]) gt 5e-3
let out_z = abs(v(vzref) - v(vzref)[n]) gt 5e-3
let vbcn_settle_us = (vecmax(time*out_cn) - t_en)*1e6
let vbcp_settle_us = (vecmax(time*out_cp) - t_en)*1e6
let vzref_settle_us = (vecmax(time*out_z) - t_en)*1e6

let ready_th = v(vdd)[n]/2
let t_ready = -1
meas tran t_ready when v(ready)=$&ready_th rise=1
let ready_us = (t_ready - t_en)*1e6
let iu_final_ua = f_u*1e6
let fol_unit_ua = f_fol*1e6
let tail_unit_ua = f_tail*1e6
let src_unit_ua = f_src*1e6
let peak_iu_ua = vecmax(i_u)*1e6
let idd_final_ua = -i(vdd)[n]*1e6
print iu_settle_us fol_settle_us tail_settle_us src_settle_us vbcn_settle_us vbcp_settle_us vzref_settle_us ready_us
print iu_final_ua fol_unit_ua tail_unit_ua src_unit_ua peak_iu_ua idd_final_ua
.endc

.end
