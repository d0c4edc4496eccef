* test VDBA with two OTAs
.subckt misquad_vdba inp inn zp zn VDD VSS
xota1 inp inn zp zn cmc VDD VSS misquad_ota
xota2 inp inn zp zn cmc VDD VSS misquad_ota
.ends misquad_vdba
