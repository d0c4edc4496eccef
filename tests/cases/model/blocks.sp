* Blocks of a test case
.subckt block a b VDD VSS
r1 a b 1k
.ends block
