* test VDBA
.subckt misquad_vdba inp inn zp zn VDD VSS
xota inp inn zp zn cmc VDD VSS misquad_ota $ the transconductor
xcmfb zp zn cmc VDD VSS misquad_cmfb
.ends misquad_vdba
