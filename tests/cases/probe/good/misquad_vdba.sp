* test VDBA
.subckt misquad_vdba inp inn zp zn cmc cmc_ota VDD VSS
r1 inp zp 1k
.ends misquad_vdba
