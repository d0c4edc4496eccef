* Control of a test case
.subckt control a VDD VSS
r1 a VDD 1meg
.ends control
