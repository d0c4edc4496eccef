* The cells of bench ac
* misquad_vdba
.subckt misquad_vdba inp inn zp zn
.ends misquad_vdba
