* Top level of a test case
.include blocks.sp
.include control.spice

.subckt top a b VDD VSS
xblock a b VDD VSS block
xcontrol a VDD VSS control
.ends top
