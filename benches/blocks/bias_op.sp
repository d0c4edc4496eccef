misquad_bias operating point, enabled and in power-down
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/misquad_bias.sp

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

xbias vdd 0 en en_b vbn vbcn vbp vbcp vzref ready misquad_bias

* unit loads, drains where the filter's cascodes hold them
xunit_n unit_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_n unit_n 0 0.25
xunit_p unit_p vbp vload vload sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit_p unit_p 0 {vdd-0.25}

* sink and source units under their cascodes, for the headroom that vbcn and vbcp leave
xstack_sink stack_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack_casn stack_nd vbcn stack_n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vstack_nd stack_nd 0 {0.69*vdd}
xstack_source stack_p vbp vload vload sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack_casp stack_pd vbcp stack_p vload sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vstack_pd stack_pd 0 {0.69*vdd}

* R_B replica, for I_U from the voltage across R_B
xrb_copy rb_copy 0 0 sky130_fd_pr__res_high_po w=1.41 l=127.5
vrb_copy rb_copy 0 0.08

.control
set num_threads=1
op
let r_b = -0.08/i(vrb_copy)
let iu_ua = v(xbias.rb)/r_b*1e6
let rb_kohm = r_b/1e3
let vbn_v = v(vbn)
let vbcn_v = v(vbcn)
let vbp_v = v(vbp)
let vbcp_v = v(vbcp)
let vzref_v = v(vzref)
let vzref_ratio = v(vzref)/v(vdd)
let ready_v = v(ready)
let unit_n_ua = -i(vunit_n)*1e6
let unit_p_ua = i(vunit_p)*1e6
let sink_vds_v = v(stack_n)
let source_vsd_v = v(vdd) - v(stack_p)
let idd_ua = -i(vdd)*1e6
print iu_ua rb_kohm vbn_v vbcn_v vbp_v vbcp_v vzref_v vzref_ratio ready_v
print unit_n_ua unit_p_ua sink_vds_v source_vsd_v idd_ua

* power-down
let vdd_v = v(vdd)
alter ven dc=0
alter venb dc=$&vdd_v
op
let idd_pd_ua = -i(vdd)*1e6
let pd_vbn_v = v(vbn)
let pd_vbcn_v = v(vbcn)
let pd_vbp_v = v(vbp)
let pd_vbcp_v = v(vbcp)
let pd_vzref_v = v(vzref)
let pd_ready_v = v(ready)
print idd_pd_ua pd_vbn_v pd_vbcn_v pd_vbp_v pd_vbcp_v pd_vzref_v pd_ready_v
.endc

.end
