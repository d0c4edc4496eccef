* misquad_cmfb: PI common-mode loop of one VDBA
.subckt misquad_cmfb wp wn vzref cmc hold vbn vbcn vbp vbcp en en_b VDD VSS

* en, vbcn and vbcp are not used inside. They keep the port list of the cell,
* and power-down reaches this block through vbn, vbp and en_b.

* sense of wp and wn, one chain a side
* We use the first form of the differential-difference amplifier: each pin
* has its own chain and shift sink and its own pair, and there is no
* averaging node. The chains therefore no longer form a divider between the
* pins, and the pins see only a gate each for the differential signal.
xr_sena1 wp r_sena_1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32 $ 43k, 0.15 V shift at one unit, half the RC of 86k into the pair gate
xr_sena2 r_sena_1 r_sena_2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_sena3 r_sena_2 r_sena_3 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_sena4 r_sena_3 sa VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_senb1 wn r_senb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32 $ matched to xr_sena
xr_senb2 r_senb_1 r_senb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_senb3 r_senb_2 r_senb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_senb4 r_senb_3 sb VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xm_sha sa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xm_shb sb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm_sha

* reference from vzref
xm_rep VDD vzref wref VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two follower fingers at follower current density
xr_refa1 wref r_refa_1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32 $ same chain as the sense side
xr_refa2 r_refa_1 r_refa_2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_refa3 r_refa_2 r_refa_3 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_refa4 r_refa_3 sref VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_refb1 wref r_refb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32 $ same chain as the sense side
xr_refb2 r_refb_1 r_refb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_refb3 r_refb_2 r_refb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xr_refb4 r_refb_3 sref VSS sky130_fd_pr__res_high_po w=0.35 l=10.32
xm_shr sref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ one unit for each reference chain

* differential-difference error amplifier
* Pair A compares the sensed wp with the reference and pair B the sensed wn,
* and both share one load, so x follows (sa - sref) + (sb - sref). Whatever
* the amplifier adds, offset and noise of either pair included, reaches the
* OTA only through cmc, which drives both output sinks alike, so it moves the
* common mode alone. A tail mismatch flows through its bridge and shows up
* as an input offset of dI R/2, so the tails are drawn long.
xm_eaa x sa ea ea sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair A, sensed wp, own well, small gate on the sense chain
xm_eab g3 sref eb eb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair A, reference
xm_eba x sb fa fa sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair B, sensed wn
xm_ebb g3 sref fb fb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair B, reference
xm_tla ea vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter unit, keeps 50 mV of headroom at the slow corner
xm_tlb eb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm_tla
xm_tlc fa vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm_tla
xm_tld fb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm_tla
xr_ea1 ea r_ea_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64 $ 2 x 108k a pair
xr_ea2 r_ea_1 r_ea_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_ea3 r_ea_2 r_ea_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_ea4 r_ea_3 r_ea_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_ea5 r_ea_4 em VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_eb1 em r_eb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64 $ matched half
xr_eb2 r_eb_1 r_eb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_eb3 r_eb_2 r_eb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_eb4 r_eb_3 r_eb_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_eb5 r_eb_4 eb VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_fa1 fa r_fa_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64 $ same bridge for pair B
xr_fa2 r_fa_1 r_fa_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_fa3 r_fa_2 r_fa_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_fa4 r_fa_3 r_fa_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_fa5 r_fa_4 fm VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_fb1 fm r_fb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64 $ matched half
xr_fb2 r_fb_1 r_fb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_fb3 r_fb_2 r_fb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_fb4 r_fb_3 r_fb_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_fb5 r_fb_4 fb VSS sky130_fd_pr__res_high_po w=0.35 l=20.64

* loads and V to I
xm_lda g3 g3 la VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low VGS keeps the hold switch conducting
xm_ldb x g3 lb VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm_lda
xr_la1 la r_la_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64 $ 86k, degenerates the load mirror
xr_la2 r_la_1 r_la_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_la3 r_la_2 r_la_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_la4 r_la_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_lb1 lb r_lb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64 $ matched to xr_la
xr_lb2 r_lb_1 r_lb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_lb3 r_lb_2 r_lb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xr_lb4 r_lb_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.64
xm_vi cmc x lc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ smallest gate, because the pole at x sets the phase margin
xr_lc1 lc r_lc_1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.0 $ 2 x 5.9k, keeps the crossover far enough under the cmc pole at ff and -40 C
xr_lc2 r_lc_1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.0

* integrator
* xc_int returns to g3, not to VSS. It is empty while held, and when the bias
* comes up g3 carries it to the balanced level of x, so the loop starts near
* its final state instead of charging the capacitor from zero. Its current
* is mirrored back into x by xm_ldb, so the network acts as xr_z/2 in series
* with twice xc_int.
xr_z1 x r_z_1 VSS sky130_fd_pr__res_high_po w=0.35 l=25.8 $ 215k, PI zero near a sixth of crossover
xr_z2 r_z_1 r_z_2 VSS sky130_fd_pr__res_high_po w=0.35 l=25.8
xr_z3 r_z_2 r_z_3 VSS sky130_fd_pr__res_high_po w=0.35 l=25.8
xr_z4 r_z_3 r_z_4 VSS sky130_fd_pr__res_high_po w=0.35 l=25.8
xr_z5 r_z_4 r_z_5 VSS sky130_fd_pr__res_high_po w=0.35 l=25.8
xr_z6 r_z_5 r_z_6 VSS sky130_fd_pr__res_high_po w=0.35 l=25.8
xr_z7 r_z_6 r_z_7 VSS sky130_fd_pr__res_high_po w=0.35 l=25.8
xr_z8 r_z_7 y VSS sky130_fd_pr__res_high_po w=0.35 l=25.8
xc_int y g3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, smallest allowed unit


* sink gate
* The diode carries 10.5 uA through the same 0.43 V of degeneration as the
* controlled sinks, so the cmc node stays low-impedance and its pole far above
* the loop crossover. xm_ref lets the sinks reach more than twice their
* balanced current.
xm_ref cmc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 6 units
xm_dio cmc cmc dd VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 3 fingers against 9 in the OTA
xr_dio1 dd r_dio_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ 3 x the 13.6k of each OTA sink
xr_dio2 r_dio_1 r_dio_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio3 r_dio_2 r_dio_3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio4 r_dio_3 r_dio_4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio5 r_dio_4 r_dio_5 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio6 r_dio_5 r_dio_6 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio7 r_dio_6 r_dio_7 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio8 r_dio_7 r_dio_8 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio9 r_dio_8 r_dio_9 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio10 r_dio_9 r_dio_10 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio11 r_dio_10 r_dio_11 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio12 r_dio_11 r_dio_12 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio13 r_dio_12 r_dio_13 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio14 r_dio_13 r_dio_14 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_dio15 r_dio_14 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.58

* hold preset
xm_hx x hold g3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the integrator
xm_hsa sa hold sref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ zero error while clamped
xm_hsb sb hold sref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm_hsa

* anti-windup
* While z slews up after the clamps open, cmc sits at its floor and the
* amplifier's whole current would drive x on towards VDD and charge xc_int far
* past its final level. Once x stands a threshold above cmc, xm_aw steers that
* current into the load diode instead, so g3 stays up and the mirror holds x.
xm_aw g3 cmc x VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold to act at the slow corner, 0.4 V or more from conducting at balance

* power-down
xm_off cmc en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only parks cmc

.ends misquad_cmfb
