.SUBCKT tiny y a VSS VDD
X_0_ VSS VSS VDD VDD y a sky130_fd_sc_hd__conb_1
.ENDS tiny
