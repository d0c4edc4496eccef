Design notes
============

Short notes on the design failures met so far, each with its cause and fix.

Tap switch at 0.75 V input at the slow corner
---------------------------------------------

An NMOS tap switch with its gate at VDD has 0.87 V of gate drive at 1.62 V
and -40 C with a 0.75 V input, against a threshold of about 0.85 V with body
bias. A W=16 switch gave 157 Ohm at tt but about 5 kOhm there. The switch was
widened to W=96 (12 fingers), which gives 278 Ohm at 0.75 V at the slow corner
and 13 to 26 Ohm at tt, so the switch adds little to R2. Above 0.75 V at the
slow corner Ron still climbs (1.3 kOhm at 0.8 V), so the input common mode
plus the signal peak must stay at or below 0.75 V there. A transmission gate
does not help, because the PMOS is off over the same range. This stands in
``signoff/pending`` as ``input_cm_range``.

Bias-good held low by the CMFB preset
-------------------------------------

While the clamps are closed, the first CMFB preset tied its output cmc to vbn
through a switch. The CMFB output current then flowed into vbn, moved vbn and,
through the vbp branch whose sink is on vbn, lowered vbp by 30 mV. The
bias-good comparator compares a vbp source with 0.8 of the core current, so it
stayed low, the clamps stayed closed and the preset stayed on. The operating
point at Q = 5 and Q = 10 found this state at tt (ready low, z nodes at
15 mV, 3.5 uA of core current), while Q = 2 found the live one. The preset
must hold cmc on a replica of its own and never load a shared bias line.
