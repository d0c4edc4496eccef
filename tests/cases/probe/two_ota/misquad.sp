* test top
.subckt misquad VDD VSS a b
xvdba1 a b c d VDD VSS misquad_vdba
xvdba2 c d a b VDD VSS misquad_vdba
.ends misquad
