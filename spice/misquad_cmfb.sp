* misquad_cmfb: PI common-mode loop of one VDBA
.subckt misquad_cmfb wp wn vzref cmc hold vbn vbcn vbp vbcp en en_b VDD VSS

* en, vbcn and vbcp are not used inside. They keep the port list of the cell,
* and power-down reaches this block through vbn, vbp and en_b.

* sense of wp and wn
* Both the sensed level and the reference are pulled down by one unit through
* matched resistors, so the PMOS pair keeps its tail saturated at the slow corner.
xr_senp wp s VSS sky130_fd_pr__res_high_po w=0.35 l=85.3 $ 86k, 0.15 V shift, light pin load
xr_senn wn s VSS sky130_fd_pr__res_high_po w=0.35 l=85.3 $ matched to xr_senp
xm_shs s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, same as the reference shift

* reference from vzref
xm_rep VDD vzref wref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one follower finger at follower current density
xr_refa wref sref VSS sky130_fd_pr__res_high_po w=0.35 l=85.3 $ same segment as the sense side
xr_refb wref sref VSS sky130_fd_pr__res_high_po w=0.35 l=85.3 $ same segment as the sense side
xm_shr sref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm_shs

* error amplifier
xm_eas x s ea ea sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, low VSG at the slow corner
xm_ear g3 sref eb eb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm_eas
xm_tla ea vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about half a unit
xm_tlb eb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm_tla
xr_ea ea em VSS sky130_fd_pr__res_high_po w=0.35 l=255 $ 2 x 255k, sets the loop crossover
xr_eb em eb VSS sky130_fd_pr__res_high_po w=0.35 l=255 $ matched half

* loads and V to I
* xm_vi copies the load xm_lda, so x = g3 is the balanced integrator state.
xm_lda g3 g3 la VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low VGS keeps the hold switch conducting
xm_ldb x g3 lb VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm_lda
xm_vi cmc x lc VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm_lda
xr_la la VSS VSS sky130_fd_pr__res_high_po w=0.35 l=79 $ 80k, lowers the V to I gain
xr_lb lb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=79 $ matched to xr_la
xr_lc lc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=79 $ matched to xr_la

* integrator
xr_z x y VSS sky130_fd_pr__res_high_po w=0.35 l=149.5 $ 150k, PI zero near a quarter of crossover
xm_ci VSS y VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=5 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7 $ 4.3 pF gate capacitor, inverted at every corner

* sink gate
xm_ref cmc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, xm_vi takes its share
xm_dio cmc cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about half a unit, sets the mirror gain

* hold preset
xm_hx x hold g3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ integrator to its balanced state
xm_hs s hold sref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ zero error while clamped

* power-down
xm_off cmc en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only parks cmc

.ends misquad_cmfb
