misquad_bias operating point, enabled and in power-down
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/misquad_bias.sp

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

xbias vdd 0 en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias

* unit loads, drains at their levels in the filter at tt
* A follower sink unit on vbn with its drain at the w level, and one OTA tail
* of four units with its resistor on vbnt, drain at the pair's sources.
xunit_n unit_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_n unit_n 0 0.45
xtail tail vbnt tail_s 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xtail_r1 tail_s tail_r_1 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xtail_r2 tail_r_1 tail_r_2 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xtail_r3 tail_r_2 0 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
vtail tail 0 0.57

* one OTA output branch of each kind under its cascode, drain at the z reference
* The PMOS branch is the folding source with the tail in place of the input
* device, and nine vbn units stand in for the controlled sink at its balanced
* current.
ezref zref_copy 0 vzref 0 1
xstack_sink stack_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
xstack_casn zref_copy vbcn stack_n 0 sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
vstack_p vload stack_vdd 0
xstack_source stack_p vbp stack_vdd stack_vdd sky130_fd_pr__pfet_01v8 w=52 l=4 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06
xstack_casp zref_copy vbcp stack_p stack_vdd sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=9 ad=17.4 as=17.4 pd=122.9 ps=122.9
xstack_tail stack_p vbnt stack_tail_s 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xstack_tail_r1 stack_tail_s stack_tail_r_1 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xstack_tail_r2 stack_tail_r_1 stack_tail_r_2 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xstack_tail_r3 stack_tail_r_2 0 0 sky130_fd_pr__res_high_po w=1.41 l=10.58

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
op
let r_b = -0.1/i(vrb_copy)
let iu_ua = v(xbias.rb)/r_b*1e6
let rb_kohm = r_b/1e3
let vbn_v = v(vbn)
let vbnt_v = v(vbnt)
let vbcn_v = v(vbcn)
let vbp_v = v(vbp)
let vbcp_v = v(vbcp)
let vzref_v = v(vzref)
let vzref_ratio = v(vzref)/v(vdd)
let ready_v = v(ready)
let unit_n_ua = -i(vunit_n)*1e6
let tail_ua = -i(vtail)*1e6
let source_unit_ua = i(vstack_p)/13*1e6
let casp_ua = @m.xstack_casp.msky130_fd_pr__pfet_01v8[id]*1e6
let casn_ua = @m.xstack_casn.msky130_fd_pr__nfet_01v8[id]*1e6
let casn_source_v = v(stack_n)
let source_vsd_v = v(vdd) - v(stack_p)
let source_margin_v = abs(@m.xstack_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xstack_source.msky130_fd_pr__pfet_01v8[vdsat])
let idd_ua = -i(vdd)*1e6
print iu_ua rb_kohm vbn_v vbnt_v vbcn_v vbp_v vbcp_v vzref_v vzref_ratio ready_v
print unit_n_ua tail_ua source_unit_ua casp_ua casn_ua casn_source_v source_vsd_v source_margin_v idd_ua

* power-down
let vdd_v = v(vdd)
alter ven dc=0
alter venb dc=$&vdd_v
op
let idd_pd_ua = -i(vdd)*1e6
let pd_vbn_v = v(vbn)
let pd_vbnt_v = v(vbnt)
let pd_vbcn_v = v(vbcn)
let pd_vbp_v = v(vbp)
let pd_vbcp_v = v(vbcp)
let pd_vzref_v = v(vzref)
let pd_ready_v = v(ready)
print idd_pd_ua pd_vbn_v pd_vbnt_v pd_vbcn_v pd_vbp_v pd_vbcp_v pd_vzref_v pd_ready_v
.endc

.end
