* misquad_ota: degenerated NMOS-input folded-cascode transconductor
.subckt misquad_ota inp inn outp outn cmc vbnt vbcn vbp vbcp VDD VSS

* input pair, 17 uA each
* Low-threshold devices give the tail sinks about 0.12 V more room at the slow corner.
xm_inp fn inp sp VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ wide for a low VGS, which leaves the tails room at slow
xm_inn fp inn sn VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ matched to xm_inp

* tail sinks
* vbnt is one unit over 12 unit segments. Each tail is five units over two
* longer segments of 12/5 of that resistance, so it mirrors vbnt at the same drop.
xm_tailp sp vbnt tp VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units, the pair current that IM3 needs
xm_tailn sn vbnt tn VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ matched to xm_tailp
xr_tailp1 tp r_tailp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=13.0 $ 6.5k, 0.11 V, what the slow corner leaves
xr_tailp2 r_tailp_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.0
xr_tailn1 tn r_tailn_1 VSS sky130_fd_pr__res_high_po w=1.41 l=13.0 $ matched to xr_tailp
xr_tailn2 r_tailn_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.0

* degeneration 2Rs in two halves
* Every resistor in the cell is written as its drawn segments, heads included.
* R_B in the bias cell is 11 segments of l=10.58. These are a little longer to
* centre Gm with the larger pair current, which moves the heads' share of Rs
* from 10.3% to 9.9%.
xr_degp1 sp r_degp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2 $ Rs = 19.6k, with the body effect Gm = 38.7 uS
xr_degp2 r_degp_1 r_degp_2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degp3 r_degp_2 r_degp_3 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degp4 r_degp_3 r_degp_4 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degp5 r_degp_4 r_degp_5 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degp6 r_degp_5 r_degp_6 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degp7 r_degp_6 sm VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degn1 sm r_degn_1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2 $ matched half
xr_degn2 r_degn_1 r_degn_2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degn3 r_degn_2 r_degn_3 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degn4 r_degn_3 r_degn_4 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degn5 r_degn_4 r_degn_5 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degn6 r_degn_5 r_degn_6 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
xr_degn7 r_degn_6 sn VSS sky130_fd_pr__res_high_po w=1.41 l=11.2

* folding sources
xm_srcp fp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=4 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 14 units, the fewest that keep the wake-up at slow with a 0.3 V input
xm_srcn fn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=4 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ matched to xm_srcp

* PMOS cascodes
xm_pcasp outp vbcp fp VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 $ about 28 uA at tt, narrow enough that VSG rises faster than VDSAT, for margin at fast
xm_pcasn outn vbcp fn VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 $ matched to xm_pcasp

* NMOS cascodes
xm_ncasp outp vbcn kp VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ L = 1 for output resistance, narrow for margin at fast
xm_ncasn outn vbcn kn VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ matched to xm_ncasp

* output sinks
* cmc drives all of them through 13.6k, which takes most of their noise and mismatch.
xm_cmp kp cmc dp VSS sky130_fd_pr__nfet_01v8 w=18 l=1.2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 9 fingers, 21.6 um2 of gate against flicker
xm_cmn kn cmc dn VSS sky130_fd_pr__nfet_01v8 w=18 l=1.2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ matched to xm_cmp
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
