.SUBCKT tiny y a VSS VDD
X_0_ a n1 VSS VSS VDD VDD y sky130_fd_sc_hd__nor2_1
.ENDS tiny
