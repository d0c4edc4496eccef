* Sign-off netlist of a test case, holding the block
.subckt block a b VDD VSS
r1 a b 1k
.ends block
