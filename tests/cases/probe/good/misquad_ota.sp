* test OTA
.subckt misquad_ota inp inn outp outn cmc VDD VSS
r1 inp outp 1k
.ends misquad_ota
