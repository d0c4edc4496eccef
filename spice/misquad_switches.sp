* Misquad R2 tap switches and z-node clamps

* The tap switches are sized for the slow corner, where a 0.75 V input leaves
* the gate only just above threshold (0.87 V of VGS with 0.75 V of body bias), so
* Ron at typical is far below the 150 Ohm allowed in R2. Each has 12 fingers of
* 8 um with the six drains on the tap side, so the unselected taps in the middle
* of a string carry the smaller junction. Junctions use a 0.29 um diffusion length.
* The clamps keep L = 0.5 so that they stay off with 1.37 V across them at 85 C.
* VDD has no device on it and stays in the port list to match the other blocks.

.subckt misquad_switches inp inn t2p t5p t10p t2n t5n t10n z1p z1n z2p z2n
+ sel_q2 sel_q5 sel_q10 clamp VDD VSS

* tap switches, positive side
xsw_t2p t2p sel_q2 inp VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06   $ under 300 Ohm at 0.75 V, slow
xsw_t5p t5p sel_q5 inp VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06   $ same as the Q = 2 switch
xsw_t10p t10p sel_q10 inp VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06   $ same as the Q = 2 switch

* tap switches, negative side
xsw_t2n t2n sel_q2 inn VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06   $ matches the positive side
xsw_t5n t5n sel_q5 inn VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06   $ matches the positive side
xsw_t10n t10n sel_q10 inn VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06   $ matches the positive side

* z clamps
xcl_z1p z1p clamp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 6.5 pF to VSS in tens of ns
xcl_z1n z1n clamp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58     $ matches z1p clamp
xcl_z2p z2p clamp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58     $ matches z1p clamp
xcl_z2n z2n clamp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58     $ matches z1p clamp

* Estimated wire loads: about 40 um of metal 1 or 2 a node at 0.12 fF/um.
cw_inp inp VSS 5f
cw_inn inn VSS 5f
cw_t2p t2p VSS 5f
cw_t5p t5p VSS 5f
cw_t10p t10p VSS 5f
cw_t2n t2n VSS 5f
cw_t5n t5n VSS 5f
cw_t10n t10n VSS 5f
cw_z1p z1p VSS 5f
cw_z1n z1n VSS 5f
cw_z2p z2p VSS 5f
cw_z2n z2n VSS 5f

.ends misquad_switches
