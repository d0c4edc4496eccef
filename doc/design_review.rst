Design review
=============

The plan was reviewed before design work by readers who had only the
specification, the locked limits and the plan, and who worked failing cases
by hand. A second reading of the plan later added cases S-1 to S-5. The table
keeps each finding, what was done about it and the test or run that covers
it. A finding whose test is not built yet says so, and its part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - Followers inside the two-integrator loop drive the pin loads. Their
       output pole (15 to 27 MHz) adds lag, so Q = 5 reads 7 to 11 and Q = 10
       has right-half-plane poles at the fast corner.
     - serious
     - Each OTA takes its input from the other VDBA's z nodes. The followers
       drive only the pins, outside the loop.
     - ``ring`` bench, row loop_stability; ``ac`` bench, rows q5 and
       function at every corner.
   * - DR-2
     - A PMOS follower VSG of 1.07 to 1.20 V drops the z nodes to 0.0 to 0.2 V
       at the slow corner, where the sinks leave saturation and Q collapses.
     - serious
     - No PMOS gate-source stack in the signal path. NMOS-input folded
       cascode with z at 0.69 VDD, NMOS followers for the pins.
     - ``ac`` bench prints the z common mode and the VDS - VDSAT margin of
       every device on a z node at each corner.
   * - DR-3
     - R2 carries 12 to 21 uA of DC current at Q = 2. A proportional CMFB with
       a 1 MHz unity gain has only 40 to 50 uS, so the z2 common mode moves
       by 0.2 to 0.4 V.
     - serious
     - PI CMFB, whose DC transconductance measured 4.3 mS on the block
       bench. The OTA output branch carries about 30 uA a side (see S-5).
     - ``ac`` bench prints z2 common mode minus vzref at each qsel setting.
   * - DR-4
     - Transmission-gate tap switches at a 0.9 V input common mode have tens
       of kOhm at the slow corner, and the capacitor shorts at the z level
       have the same problem.
     - serious
     - NMOS-only tap switches on the input side with gates at VDD, NMOS
       clamps from each z node to VSS.
     - ``ac`` bench prints the Ron of the selected tap switch at each
       setting and corner.
   * - DR-5
     - The plan's own values put the typical f0 at 0.987 MHz, not 0.95 MHz,
       and small MIM units widen the corner spread.
     - moderate
     - C_total counted with the z-node parasitics, MIM units of 39.7 um, so
       the typical f0 reads 0.948 to 0.956 MHz.
     - row function_typical and row f0 at the fast corner.
   * - DR-6
     - A noise factor of 5 is below what the input pair alone costs.
     - moderate
     - Noise factor budgeted at 10 with degenerated current sources.
     - ``noise`` bench, stretch row noise.
   * - DR-7
     - Three CMFB poles at 4x the unity gain give 48 deg, not 65 deg.
     - minor
     - Every non-dominant pole well above the crossover. The crossover was
       later raised to 2.1 to 3.4 MHz to meet the wake-up time (S-2), and the
       margin was kept at 64 deg or more over the corners and samples.
     - ``cmfb`` bench, row cmfb_pm with 8 samples, and its unity-gain
       frequency.
   * - DR-8
     - Followers inside the loop starve at the slow corner and move f0 and Q.
     - moderate
     - Resolved by DR-1. The follower sinks are sized for the pin load at
       the slow corner.
     - row f0 at the slow corner.
   * - DR-9
     - A floating qsel in power-down sits at the trip point of the first
       logic cell and draws 10 to 40 uA.
     - moderate
     - Each qsel pin enters the logic only through a kit NOR2 with pd,
       kept through synthesis.
     - ``supply`` bench prints idd_pd_ua with both qsel pins at VDD/2
       through 1 kOhm, judged by row idd_powerdown.
   * - DR-10
     - Releasing the capacitor shorts before the OTAs are biased leaves a
       differential state of about 30 mV.
     - minor
     - The z clamps open on bias-good.
     - ``wake`` bench prints diff_residue_mv at 2 us at Q = 10.
   * - S-1
     - A sample whose bias never starts passes wake_cm, wake_bias and
       startup, because the final values are then also zero.
     - serious
     - ``wake`` compares the end of the transient with the live operating
       point of the same sample and measures nothing when they differ, when
       that point has no bias current or when bias-good never rises.
       ``startup`` prints its final bias current and ready level.
     - ``wake`` and ``startup`` benches.
   * - S-2
     - The PI CMFB winds up behind the clamps and cannot settle in 2 us.
     - serious
     - The CMFB takes the clamp signal (hold). While it is high, the
       integrator capacitor is emptied and returns to the balanced node g3, so
       the loop starts from its final state once the bias is up. The loop was
       made faster (crossover 2.1 to 3.4 MHz, PI zero near a quarter of it).
       The worst case is now 1.22 us.
     - row wake_cm at every corner with 8 samples, and row
       wake_cm_input_cm_low.
   * - S-3
     - The stock flow buffers every input port, so a buffer sits ahead of
       each qsel NOR2 and draws crowbar current with qsel floating.
     - serious
     - Not built yet. The flow of the control logic must turn off input
       buffering, and the benches must then use its routed netlist.
     - pending until the flow exists.
   * - S-4
     - Rows f0, q5, f0_shift and hd3 bind with extracted VDBA cells but are
       judged on the schematic.
     - moderate
     - Not built yet. The benches must load the extracted misquad_vdba once
       it is drawn.
     - own pending item ``extracted_vdba``.
   * - S-5
     - At 0.3 V input common mode and the slow corner, OTA2's sinks run out
       of current at Q = 2.
     - moderate
     - The folding sources carry 15 units (about 52 uA) so that the output
       branch keeps about 30 uA a side. Two sink units are fixed and seven
       are under CMFB control, and the CMFB can drive the controlled units to
       twice their balanced current.
     - own rows function_input_cm_low, wake_cm_input_cm_low and
       cmfb_pm_input_cm_low run ``ac``, ``wake`` and ``cmfb`` with a 0.3 V
       input common mode at every corner, without mismatch.
