* test top
.subckt misquad VDD VSS a b
xvdba1 a b c d k1 k1 VDD VSS misquad_vdba $ first cell
xvdba2 c d a b k2 k2 VDD VSS misquad_vdba
rload a VSS 1k
.ends misquad
