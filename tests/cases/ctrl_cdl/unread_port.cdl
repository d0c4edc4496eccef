.SUBCKT tiny y a b VSS VDD
X_0_ a VSS VSS VDD VDD y sky130_fd_sc_hd__buf_4
.ENDS tiny
