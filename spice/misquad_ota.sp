* misquad_ota: degenerated NMOS-input folded-cascode transconductor
.subckt misquad_ota inp inn outp outn cmc vbnt vbcn vbp vbcp VDD VSS

* input pair, 14 uA each
* Low-threshold devices give the tail sinks about 0.12 V more room at the slow corner.
xm_inp fn inp sp VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 64 um2 for matching
xm_inn fp inn sn VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to xm_inp

* tail sinks
* vbnt is a unit with four times the tail resistor behind it, so the tails mirror it exactly.
xm_tailp sp vbnt tp VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, long for flicker and matching
xm_tailn sn vbnt tn VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matched to xm_tailp
xr_tailp1 tp r_tailp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ 8.1k, 0.11 V, what the slow corner leaves
xr_tailp2 r_tailp_1 r_tailp_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_tailp3 r_tailp_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_tailn1 tn r_tailn_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ matched to xr_tailp
xr_tailn2 r_tailn_1 r_tailn_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_tailn3 r_tailn_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.58

* degeneration 2Rs in two halves
* Every resistor in the cell is a chain of the 2.71k unit segment that is
* drawn, heads included, and R_B in the bias cell is 11 of the same segments.
xr_degp1 sp r_degp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ Rs = 19.0k, with the body effect Gm = 38.8 uS
xr_degp2 r_degp_1 r_degp_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degp3 r_degp_2 r_degp_3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degp4 r_degp_3 r_degp_4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degp5 r_degp_4 r_degp_5 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degp6 r_degp_5 r_degp_6 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degp7 r_degp_6 sm VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degn1 sm r_degn_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ matched half
xr_degn2 r_degn_1 r_degn_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degn3 r_degn_2 r_degn_3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degn4 r_degn_3 r_degn_4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degn5 r_degn_4 r_degn_5 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degn6 r_degn_5 r_degn_6 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_degn7 r_degn_6 sn VSS sky130_fd_pr__res_high_po w=1.41 l=10.58

* folding sources
xm_srcp fp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=4 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 $ 13 units, high VSG for low gm/I
xm_srcn fn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=4 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 $ matched to xm_srcp

* PMOS cascodes
xm_pcasp outp vbcp fp VDD sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=9 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ about 28 uA at tt, wide for a low VDSAT at the fast corner
xm_pcasn outn vbcp fn VDD sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=9 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ matched to xm_pcasp

* NMOS cascodes
xm_ncasp outp vbcn kp VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ L = 1 for output resistance
xm_ncasn outn vbcn kn VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matched to xm_ncasp

* output sinks
* cmc drives all of them through 13.6k, which takes most of their noise and mismatch.
xm_cmp kp cmc dp VSS sky130_fd_pr__nfet_01v8 w=9 l=0.6 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ 9 fingers, small gate keeps the cmc pole high
xm_cmn kn cmc dn VSS sky130_fd_pr__nfet_01v8 w=9 l=0.6 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ matched to xm_cmp
xr_cmp1 dp r_cmp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ 13.6k, 0.38 V at 28 uA
xr_cmp2 r_cmp_1 r_cmp_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_cmp3 r_cmp_2 r_cmp_3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_cmp4 r_cmp_3 r_cmp_4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_cmp5 r_cmp_4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_cmn1 dn r_cmn_1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58 $ matched to xr_cmp
xr_cmn2 r_cmn_1 r_cmn_2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_cmn3 r_cmn_2 r_cmn_3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_cmn4 r_cmn_3 r_cmn_4 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
xr_cmn5 r_cmn_4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.58

.ends misquad_ota
