* misquad_bias: constant-gm bias, start-up, power-down, z reference and bias-good

.subckt misquad_bias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready

* beta multiplier core
* K = 16 gives gm R_B = 2.0, the flattest gm R_B over the corners of K = 4, 8 and 16, and less offset error than K = 8.
xcore_ref n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm reference device
xcore_k1 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 1
xcore_k2 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 2
xcore_k3 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 3
xcore_k4 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 4
xcore_k5 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 5
xcore_k6 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 6
xcore_k7 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 7
xcore_k8 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 8
xcore_k9 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 9
xcore_k10 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 10
xcore_k11 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 11
xcore_k12 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 12
xcore_k13 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 13
xcore_k14 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 14
xcore_k15 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 15
xcore_k16 p1 n1 rb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 16, unit 16
xcore_rb1 rb core_rb_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ R_B, 11 of the OTA's unit segments, I_U = 3.5 uA at tt
xcore_rb2 core_rb_1 core_rb_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb3 core_rb_2 core_rb_3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb4 core_rb_3 core_rb_4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb5 core_rb_4 core_rb_5 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb6 core_rb_5 core_rb_6 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb7 core_rb_6 core_rb_7 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb8 core_rb_7 core_rb_8 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb9 core_rb_8 core_rb_9 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb10 core_rb_9 core_rb_10 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_rb11 core_rb_10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xcore_pdiode p1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for mirror accuracy
xcore_pmirror n1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches core diode

* core power-down
xcore_off_p p1 en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small park switch
xcore_off_n n1 en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small park switch

* start-up
* The pull-up gate is tied to vbcn. It is strong while the core is off and nearly off once vbcn is up (2 nA at tt, 60 nA at fast).
xstart_pull_en pull en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the sense device
xstart_pull_bias kick vbcn pull VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the sense device
xstart_sense kick n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full I_U overpowers the pull-up
xstart_off kick en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds kick low when off
xstart_kick p1 kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limits the start-up overshoot

* vbn
xvbn_copy vbn p1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one I_U
xvbn_cascode vbn vbcn vbn_sink VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xvbn_diode vbn_sink vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xvbn_off vbn en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park switch

* vbnt
xvbnt_copy vbnt p1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one I_U
xvbnt_diode vbnt vbnt vbnt_sink VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xvbnt_res1 vbnt_sink vbnt_res_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ 4 x the tail chain
xvbnt_res2 vbnt_res_1 vbnt_res_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res3 vbnt_res_2 vbnt_res_3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res4 vbnt_res_3 vbnt_res_4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res5 vbnt_res_4 vbnt_res_5 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res6 vbnt_res_5 vbnt_res_6 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res7 vbnt_res_6 vbnt_res_7 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res8 vbnt_res_7 vbnt_res_8 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res9 vbnt_res_8 vbnt_res_9 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res10 vbnt_res_9 vbnt_res_10 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res11 vbnt_res_10 vbnt_res_11 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_res12 vbnt_res_11 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xvbnt_off vbnt en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park switch

* vbcn
* The resistor lifts the sink level by the drop across the controlled output
* sinks' degeneration, with the same current and resistor types behind it.
xvbcn_copy vbcn p1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one I_U
xvbcn_cascode vbcn vbcn cnm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica at the OTA's density
xvbcn_triode cnm vbcn cnr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, sets sink headroom
xvbcn_lift cnr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=128 $ 129k, 0.45 V at I_U
xvbcn_off vbcn en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park switch

* vbp
* The sink is a pair of vbn units, so the sources get the same current as the
* sinks at every corner. It has no cascode, because vbp sits at only 0.24 V
* at the slow corner, where a cascode put both devices in triode and cut the
* current to about 0.8 I_U.
xvbp_sink vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two I_U for the heavy load
xvbp_cascode vbp vbcp vbp_source VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ two cascode units
xvbp_diode vbp_source vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two source units
* wake-up boost
* vbp carries about 1,200 um2 of source gates. For about 0.5 us after
* release or power-on, six more diode units and six more sink units join its
* branch, so vbp charges four times faster towards the same level. The boost
* is timed by a small current discharging a capacitor rather than ended by
* bias-good, because a loop through bias-good leaves the simulator without an
* operating point. The capacitor goes to VDD, so a power-on with pd low
* starts it charged just as a release from power-down does, and the
* precharge device can take en, a rail signal in every operating point.
* Both delay and boost scale with I_U.
xdelay_pre delay en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharged in power-down
xdelay_sink delay vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about I_U/10
xdelay_cap delay VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, about 0.3 us to the inverter threshold at tt
xdelay_inv_p delay_b delay VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, short crowbar on the slow edge
xdelay_inv_n delay_b delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xboost_inv_p boost_on delay_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge for both halves
xboost_inv_n boost_on delay_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sharp edge for both halves

* The boost devices are switched at their gates, both by the same sharp
* edge, so the extra diode never runs without its extra sink and no node
* floats between two off devices once the delay has run out.
xboost_diode vbp boost_gp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 6 source units
xboost_gp_on boost_gp boost_on vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode while the delay runs
xboost_gp_off boost_gp boost_on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off afterwards
xboost_sink vbp boost_gn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 6 units
xboost_gn_on boost_gn boost_on vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors vbn while the delay runs
xboost_gn_off boost_gn delay_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off afterwards
xvbp_off vbp en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park switch

* vbcp
* vbcp gets twice I_U because it cascodes the vbp diode and must settle ahead of vbp during wake-up.
xvbcp_copy vbcp n1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two I_U
xvbcp_triode cpm vbcp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, sets source headroom
xvbcp_cascode vbcp vbcp cpm VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ two cascode units at the OTA density
xvbcp_off vbcp en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park switch

* bias-good detector
xgood_source good vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one source unit
xgood_sink good n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.98 ps=5.98 $ 0.6 of the core current, room for four mirror steps of mismatch
xgood_hold good kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no ready while kicking
xgood_off good en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park switch

* starved inverter and output inverter
xgood_inv_p good_b good VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds good_b high until good
xgood_inv_n good_b good starve VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic
xgood_starve starve vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limits crowbar to I_U
xready_p ready good_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few logic inputs
xready_n ready good_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a few logic inputs

* z reference divider
xzref_on ztop en_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide, keeps ratio error small
xzref_t1 ztop zt1 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t2 zt1 zt2 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t3 zt2 zt3 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t4 zt3 zt4 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t5 zt4 zt5 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t6 zt5 zt6 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t7 zt6 zt7 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t8 zt7 zt8 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t9 zt8 zt9 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_t10 zt9 zdiv VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 10 above vzref
xzref_b1 zdiv zb1 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b2 zb1 zb2 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b3 zb2 zb3 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b4 zb3 zb4 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b5 zb4 zb5 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b6 zb5 zb6 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b7 zb6 zb7 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b8 zb7 zb8 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b9 zb8 zb9 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b10 zb9 zb10 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b11 zb10 zb11 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b12 zb11 zb12 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b13 zb12 zb13 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b14 zb13 zb14 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b15 zb14 zb15 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b16 zb15 zb16 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b17 zb16 zb17 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b18 zb17 zb18 VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref
xzref_b19 zb18 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=130 $ divider unit, 19 below vzref

* z reference filter
* The divider alone hands 19/29 of any supply ripple to vzref and so to the
* z common mode, where mismatch turns it differential. The series chain and
* the two MIM units put a pole near 90 kHz on vzref. That is far too slow for
* the wake-up, so the precharge divider below charges it.
xzref_f1 zdiv zf1 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28 $ 12 x 43k, carries no DC current, so the level is the divider's
xzref_f2 zf1 zf2 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f3 zf2 zf3 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f4 zf3 zf4 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f5 zf4 zf5 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f6 zf5 zf6 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f7 zf6 zf7 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f8 zf7 zf8 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f9 zf8 zf9 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f10 zf9 zf10 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f11 zf10 zf11 VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_f12 zf11 vzref VSS sky130_fd_pr__res_high_po w=0.35 l=41.28
xzref_ca vzref VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit
xzref_cb vzref VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ second unit

* z reference precharge
* While the wake-up boost runs, and only with en high, a divider of the same
* ratio in the OTA's 2.71k segment drives vzref directly (23 uA at tt). The
* top switch opens on pre_b and the bottom one an inverter later, and in that
* gap vzref falls by about 8 mV/ns, so both edges are kept sharp. What is
* left, within 5 mV 1 us after release at every corner, decays through the
* filter.
xpre_nand_pa pre_b en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, en only falls in power-down
xpre_nand_pb pre_b boost_on VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge on the top switch
xpre_nand_na pre_b en pre_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic
xpre_nand_nb pre_s boost_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic
xpre_inv_p pre pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the bottom switch
xpre_inv_n pre pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp falling edge
xpre_on ptop pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ with xpre_off, the precharged level lands within 2.4 mV of the divider's
xpre_off pbot pre VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sized against xpre_on for the ratio
xpre_t1 ptop pt1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ precharge unit, 10 above vzref
xpre_t2 pt1 pt2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_t3 pt2 pt3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_t4 pt3 pt4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_t5 pt4 pt5 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_t6 pt5 pt6 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_t7 pt6 pt7 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_t8 pt7 pt8 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_t9 pt8 pt9 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_t10 pt9 vzref VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b1 vzref pb1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ precharge unit, 19 below vzref
xpre_b2 pb1 pb2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b3 pb2 pb3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b4 pb3 pb4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b5 pb4 pb5 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b6 pb5 pb6 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b7 pb6 pb7 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b8 pb7 pb8 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b9 pb8 pb9 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b10 pb9 pb10 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b11 pb10 pb11 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b12 pb11 pb12 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b13 pb12 pb13 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b14 pb13 pb14 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b15 pb14 pb15 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b16 pb15 pb16 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b17 pb16 pb17 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b18 pb17 pb18 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xpre_b19 pb18 pbot VSS sky130_fd_pr__res_high_po w=1.41 l=10.58

* estimated wire loads
* About 300 um of minimum-width metal to the two VDBAs at 0.1 fF/um.
cwire_vbn vbn VSS 30f
cwire_vbnt vbnt VSS 30f
cwire_vbcn vbcn VSS 30f
cwire_vbp vbp VSS 30f
cwire_vbcp vbcp VSS 30f
cwire_vzref vzref VSS 30f

.ends misquad_bias
