* Top level of a test case whose include is missing
.include nothere.sp
.subckt top a VDD VSS
.ends top
