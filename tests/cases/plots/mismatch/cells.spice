* The cells of bench ac
* misquad_vdba, extracted by Magic
.subckt misquad_vdba inp inn zp zn
.ends misquad_vdba
