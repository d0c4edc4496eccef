.subckt tiny a b0 b1 y z VDD VSS
Xu_gate b0 a VSS VSS VDD VDD Y_1 sky130_fd_sc_hd__nor2_1
Xg1 b1 VSS VSS VSS VDD VDD n8 sky130_fd_sc_hd__nor2_1
Xu_y_buf Y_1 VSS VSS VDD VDD y sky130_fd_sc_hd__buf_2
Xu_z_buf n8 VSS VSS VDD VDD z sky130_fd_sc_hd__buf_2
.ends tiny
