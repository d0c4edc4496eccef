* test VDBA without a separate sink-gate port
.subckt misquad_vdba inp inn zp zn cmc VDD VSS
r1 inp zp 1k
.ends misquad_vdba
