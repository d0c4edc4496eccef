.subckt tiny a0 a1 y VDD VSS
X_0_ a0 a1 VSS VSS VDD VDD n0 sky130_fd_sc_hd__nor2_1
Xu_buf n0 VSS VSS VDD VDD y sky130_fd_sc_hd__buf_4
XTAP_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
.ends tiny
