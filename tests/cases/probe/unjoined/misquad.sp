* test top with the CMFB output apart from the sink gates
.subckt misquad VDD VSS a b
xvdba1 a b c d k1 k1 VDD VSS misquad_vdba
xvdba2 c d a b k2 k3 VDD VSS misquad_vdba
.ends misquad
