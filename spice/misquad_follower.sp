* misquad_follower: NMOS source followers from z to the w pins
.subckt misquad_follower zp zn wp wn vbn VDD VSS

xm_folp VDD zp wp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 13 uA with the pin load, replica density
xm_foln VDD zn wn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to xm_folp

* sinks, 2 units a side
* Single-finger units, matched to the vbn unit.
xm_sinkp1 wp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, saturated at the slow w level
xm_sinkp2 wp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xm_sinkn1 wn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xm_sinkn2 wn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

.ends misquad_follower
