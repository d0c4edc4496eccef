* test top with a single VDBA
.subckt misquad VDD VSS a b
xvdba1 a b c d k1 k1 VDD VSS misquad_vdba
.ends misquad
