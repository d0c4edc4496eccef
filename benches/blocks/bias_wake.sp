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

xbias vdd 0 en en_b vbn vbcn vbp vbcp vzref ready misquad_bias

* filter loads, one device each with the total width
xload_vbn sink_d vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
vsink_d sink_d 0 0.25
xload_vbcn casn_d vbcn sink_d 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
vcasn_d casn_d 0 {0.69*vdd}
xload_vbp source_d vbp vload vload sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.48
vsource_d source_d 0 {vdd-0.25}
xload_vbcp casp_d vbcp source_d vload sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=60 ad=69.6 as=71.92 pd=497.4 ps=513.98
vcasp_d casp_d 0 {0.69*vdd}

* vzref drives the gates of the common-mode replica followers
xload_vzref vload vzref zref_s 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
izref_s zref_s 0 2u

* ready drives one logic input
xready_p ready_b ready vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_n ready_b ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* unit loads for the delivered current
xunit_n unit_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_n unit_n 0 0.25
xunit_p unit_p vbp vload vload sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit_p unit_p 0 {vdd-0.25}

* R_B replica, for I_U from the voltage across R_B
xrb_copy rb_copy 0 0 sky130_fd_pr__res_high_po w=1.41 l=127.5
vrb_copy rb_copy 0 0.08

.control
set num_threads=1
save v(vdd) v(xbias.rb) v(en) v(ready) v(vbn) v(vbcn) v(vbp) v(vbcp) v(vzref) i(vunit_n) i(vunit_p) i(vrb_copy) i(vdd)
option method=gear
tran 1n 3u 0 2n
let t_en = 102.5e-9
let r_b = -0.08/i(vrb_copy)[0]
let i_u = v(xbias.rb)/r_b
let i_n = -i(vunit_n)
let i_p = i(vunit_p)
let n = length(time) - 1

* last time outside the 2 % band, minus the en edge
let f_u = i_u[n]
let f_n = i_n[n]
let f_p = i_p[n]
let out_u = abs(i_u - f_u) gt 0.02*f_u
let out_n = abs(i_n - f_n) gt 0.02*f_n
let out_p = abs(i_p - f_p) gt 0.02*f_p
let iu_settle_us = (vecmax(time*out_u) - t_en)*1e6
let unit_n_settle_us = (vecmax(time*out_n) - t_en)*1e6
let unit_p_settle_us = (vecmax(time*out_p) - t_en)*1e6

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
let unit_n_final_ua = f_n*1e6
let unit_p_final_ua = f_p*1e6
let peak_iu_ua = vecmax(i_u)*1e6
let idd_final_ua = -i(vdd)[n]*1e6
print iu_settle_us unit_n_settle_us unit_p_settle_us vbcn_settle_us vbcp_settle_us vzref_settle_us ready_us
print iu_final_ua unit_n_final_ua unit_p_final_ua peak_iu_ua idd_final_ua
.endc

.end
