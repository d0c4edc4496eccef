.SUBCKT tiny y a VSS VDD
X_0_ a VSS VSS VDD VDD n\[0\] sky130_fd_sc_hd__buf_4
X_1_ n\[0\] VSS VSS VDD VDD n0 sky130_fd_sc_hd__buf_4
X_2_ n0 VSS VSS VDD VDD y sky130_fd_sc_hd__buf_4
.ENDS tiny
