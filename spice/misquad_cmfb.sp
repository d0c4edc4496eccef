* misquad_cmfb: PI common-mode loop of one VDBA
.subckt misquad_cmfb wp wn vzref cmc hold vbn vbcn vbp vbcp en en_b VDD VSS

* en, vbcn and vbcp are not used inside. They keep the port list of the cell,
* and power-down reaches this block through vbn, vbp and en_b.

* sense of wp and wn
* Both the sensed level and the reference are pulled down by one unit through
* matched resistors, so the PMOS pair keeps its tail saturated at the slow corner.
xr_senp wp s VSS sky130_fd_pr__res_high_po w=0.35 l=85.3 $ 86k, 0.15 V shift, light pin load
xr_senn wn s VSS sky130_fd_pr__res_high_po w=0.35 l=85.3 $ matched to xr_senp
xm_shs s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one unit of current, long for matching

* reference from vzref
xm_rep VDD vzref wref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one follower finger at follower current density
xr_refa wref sref VSS sky130_fd_pr__res_high_po w=0.35 l=85.3 $ same segment as the sense side
xr_refb wref sref VSS sky130_fd_pr__res_high_po w=0.35 l=85.3 $ same segment as the sense side
xm_shr sref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ matched to xm_shs

* error amplifier
* A tail mismatch flows through the bridge and shows up as an input offset of
* dI R/2, so the tails are drawn long and large.
xm_eas x s ea ea sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, low VSG at the slow corner
xm_ear g3 sref eb eb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm_eas
xm_tla ea vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ about half a unit, long for matching
xm_tlb eb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to xm_tla
xr_ea ea em VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ 2 x 110k, sets the loop crossover
xr_eb em eb VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ matched half

* loads and V to I
xm_lda g3 g3 la VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low VGS keeps the hold switch conducting
xm_ldb x g3 lb VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm_lda
xr_la la VSS VSS sky130_fd_pr__res_high_po w=0.35 l=79 $ 80k, degenerates the load mirror
xr_lb lb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=79 $ matched to xr_la
xm_vi cmc x lc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate keeps the x pole high
xr_lc lc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=31.6 $ 32k, V to I gain

* integrator
* xc_int returns to g3, not to VSS. It is empty while held, and when the bias
* comes up g3 carries it to the balanced level of x, so the loop starts near
* its final state instead of charging the capacitor from zero. Its current
* is mirrored back into x by xm_ldb, so the network acts as xr_z/2 in series
* with twice xc_int.
xr_z x y VSS sky130_fd_pr__res_high_po w=0.35 l=180 $ 180k, PI zero near a quarter of crossover
xc_int y g3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, smallest allowed unit

* estimated wire loads: bottom plate of xc_int, 625 um2 of met3 at about
* 0.02 fF/um2 to substrate, plus its route
cw_g3 g3 VSS 15f

* sink gate
* xm_ref lets the controlled sinks reach more than twice their balanced
* current, so the loop can pull z down about as fast as the folding sources
* push it up.
xm_ref cmc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units, headroom above the balanced sinks
xm_dio cmc cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about half a unit, sets the mirror gain

* hold preset
xm_hx x hold g3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the integrator
xm_hs s hold sref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ zero error while clamped

* power-down
xm_off cmc en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only parks cmc

.ends misquad_cmfb
