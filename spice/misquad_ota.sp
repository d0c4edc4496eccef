* misquad_ota: degenerated NMOS-input folded-cascode transconductor
.subckt misquad_ota inp inn outp outn cmc vbn vbcn vbp vbcp VDD VSS

* input pair, 14 uA each
xm_inp fn inp sp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ gm tracks the bias at 3.5 uA per 4 um
xm_inn fp inn sn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to xm_inp

* tail sinks
xm_tailp sp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, 14 uA
xm_tailn sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matched to xm_tailp

* degeneration 2Rs in two halves
xr_degp sp sm VSS sky130_fd_pr__res_high_po w=1.41 l=81.3 $ Rs = 19.0k, with the body effect Gm = 38.8 uS
xr_degn sm sn VSS sky130_fd_pr__res_high_po w=1.41 l=81.3 $ matched half

* folding sources
* 15 units rather than 13, because the L = 0.5 unit loses about 15% of its
* current with 0.25 V across it instead of its own VSG.
xm_srcp fp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 45.5 uA at 0.25 V across it
xm_srcn fn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matched to xm_srcp

* PMOS cascodes
xm_pcasp outp vbcp fp VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 31.5 uA at 8 um per unit
xm_pcasn outn vbcp fn VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ matched to xm_pcasp

* NMOS cascodes
xm_ncasp outp vbcn kp VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ L = 1 for output resistance, bias W/L per unit
xm_ncasn outn vbcn kn VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matched to xm_ncasp

* output sinks
* Two units a side stay on vbn, below the lowest sink current of OTA2 at Q = 2.
* cmc drives the other seven.
* Single-finger units, because w=4 l=1 nf=2 falls outside the kit's model bins.
xm_fixp1 kp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed unit
xm_fixp2 kp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed unit
xm_fixn1 kn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed unit
xm_fixn2 kn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed unit
xm_cmp kp cmc VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 7 units under common-mode control
xm_cmn kn cmc VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ matched to xm_cmp

.ends misquad_ota
