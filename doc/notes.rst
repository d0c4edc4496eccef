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
15 mV, 3.5 uA of core current), while Q = 2 found the live one. The switch
was removed, and the CMFB loads no shared bias line. The benches now check
that bias-good is high at every operating point they measure, and the wake
bench compares the end of its transient with the live operating point.

Slow common-mode wake-up
------------------------

The first CMFB settled the output common mode in 2.3 us (bp) and 4.1 us (lp)
at tt against the 2 us limit. Two causes were found. The integrator capacitor
went to VSS, so when the clamps opened it started empty, about 0.8 V below its
balanced level, and was charged by about 1 uA. And the sink control of the
first VDBA ran into its end, so z1 could only be pulled down at about
0.3 V/us. The integrator capacitor is now a 1.27 pF MIM from the zero resistor
to the balanced node g3, so it starts from the balanced state. The sink
reference carries two units, so the controlled sinks can reach twice their
balanced current. The loop crossover went from 0.83 MHz to 2.1 to 3.4 MHz
with the PI zero near a quarter of it. Six steps were tried on single runs
before the one that was kept. The ``wake`` bench now gives 0.49 us (bp) and
0.90 us (lp) at tt and a worst case of 1.22 us over every corner and
8 mismatch samples.

Common-mode offset under mismatch
---------------------------------

Under the fixed-seed mismatch samples the z common mode spread from 1.10 to
1.33 V at tt, although the loop gain was ample. The PMOS error amplifier has
two separate tails bridged by its degeneration resistors, so half the
difference of the tail currents flows through the bridge and appears as an
input offset of dI R/2. With small tails (W=2 L=0.5) and 2 x 255 kOhm this was
about 58 mV per sigma. The level-shift sinks of the sense and reference paths
added more through the 43 kOhm sense resistance. The tails are now W=16 L=2
and the shift sinks W=4.5 L=4, and the bridge is 2 x 110 kOhm. The spread at
tt is 1.224 to 1.249 V over 8 samples.

Wrong operating point at Q = 10
-------------------------------

With the first CMFB, slow mismatch sample 3 found an operating point at Q = 10
with z1 at 1.55 V and z2 at 0.21 V, and its ring-down grew (-0.075 Np per
cycle). The sample resolves at every Q with the present CMFB (z1 1.07 V,
z2 1.09 V), and every ring-down decays by 0.32 Np per cycle or more. The
mechanism was not isolated. The large common-mode offset above is the likely
cause, since it took z1 and z2 to the ends of their windows at the slow
corner.

Output noise far above the plan
-------------------------------

The ``noise`` bench read 910 uV at tt (799 uV slow, 1009 uV fast) with the
first capacitor units, and reads 900 uV at tt with the present ones, against the
300 uV stretch target and the plan's 220 uV. A ranking of the .noise
contributions on a copy of the bench put about 98% of it in the OTA current
sources: the controlled output sinks (50%), the tail sinks (20%), the folding
sources (16%) and the fixed sinks (13%). Flicker noise is 57% of the total,
because a W=2 L=1 nfet unit of this kit has its flicker corner near 5 MHz at
3.5 uA. The plan assumed degenerated current sources, and none of them are
degenerated yet. On copies, 0.2 V of degeneration on the NMOS sinks and tails,
0.15 V on the PMOS sources and larger controlled sinks brought the figure to
about 330 uV at tt. That needs a degenerated vbn reference and shifted cascode
biases in the bias cell, so it waits for a change of the bias interface.
