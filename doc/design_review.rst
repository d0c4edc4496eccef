Design review
=============

The plan was reviewed before design work by readers who had only the
specification, the locked limits and the plan, and who worked failing cases
by hand. A second reading of the plan later added cases S-1 to S-5. The first
whole circuit was then run through cases that its own benches did not run
(R-1 to R-8), and the plan for its current sources and the drawn cell was
read once more (P-1 to P-5). The plan for the trim, the other responses
and the CMFB error amplifier was read next (T-1 to T-5), and the drawn
circuit was run through cases of its own (E-1 to E-16). The tables keep each finding, what was done
about it and the test or run that covers it. A finding whose test is not
built yet says so, and its part stands in ``signoff/pending``.

Figures quoted in the first three tables without another source come from
``signoff run signoff/misquad.toml`` of commit 6d66667, with the extracted
VDBA cell and the other blocks as schematics, at tt, slow and fast with 8
fixed mismatch samples each, and row z_margin from ``signoff/margin.toml``
of the same commit, on the schematic. The last table's figures come from
the runs of commit e988121 named in the README.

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
       drive only the pins, outside the loop. The model carries the OTA's
       remaining excess phase as a delay tau on each transconductance.
     - ``ring`` bench, row loop_stability; ``ac`` bench, rows q5 and
       function at every corner; the ``model`` bench prints the tau it
       extracts at f0 (tau_ns) and row model_q compares the model's Q with
       the whole filter's.
   * - DR-2
     - A PMOS follower VSG of 1.07 to 1.20 V drops the z nodes to 0.0 to 0.2 V
       at the slow corner, where the sinks leave saturation and Q collapses.
     - serious
     - No PMOS gate-source stack in the signal path. NMOS-input folded
       cascode with z at 19/29 of VDD, NMOS followers for the pins.
     - ``ac`` bench prints the z common mode. The schematic-only ``margin``
       bench prints the least VDS - VDSAT of the z-node devices at the
       peaks of the 400 mVpp hd3 tone, judged by own row z_margin (0.020 V
       at fast, 0.075 V at tt, 0.123 V at slow).
   * - DR-3
     - R2 carries 12 to 21 uA of DC current at Q = 2. A proportional CMFB with
       a 1 MHz unity gain has only 40 to 50 uS, so the z2 common mode moves
       by 0.2 to 0.4 V.
     - serious
     - PI CMFB, whose DC common-mode transconductance reads 24.8 mS on the
       block bench ``benches/blocks/vdba_op.sp`` (tt). The OTA output branch
       carries about 28 uA a side (see S-5).
     - ``ac`` bench prints z2 common mode minus vzref at each qsel setting
       (-16 to +8 mV over every corner and sample).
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
       later raised to meet the wake-up time (S-2). In the runs of commit
       e988121 it reads 2.3 to 4.7 MHz, the cmc pole 15 to 32 MHz (P-2), and
       the margin by double injection 58.8 deg or more over the corners and
       samples.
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
       made faster (crossover now 2.2 to 4.0 MHz, PI zero near a quarter of
       it). The worst case now reads 1.74 us, and 1.80 us with a 0.3 V input.
     - row wake_cm at every corner with 8 samples, and row
       wake_cm_input_cm_low.
   * - S-3
     - The stock flow buffers every input port, so a buffer sits ahead of
       each qsel NOR2 and draws crowbar current with qsel floating.
     - serious
     - The flow runs with ``DONT_BUFFER_PORTS=1``, and every whole-circuit
       bench simulates its routed netlist (the flow's CDL, written into
       build/ctrl/ by ``make``).
     - ``ctrl_flow`` bench checks that each qsel pin drives its NOR2 alone;
       ``supply`` bench, row idd_powerdown with qsel floating, on the routed
       netlist.
   * - S-4
     - Rows f0, q5, f0_shift and hd3 bind with extracted VDBA cells but are
       judged on the schematic.
     - moderate
     - misquad_vdba is drawn, and every whole-circuit bench of
       ``signoff/misquad.toml`` simulates its C-only extraction for both
       instances.
     - rows f0, q5, f0_shift and hd3 at every corner with 8 samples, on the
       extraction.
   * - S-5
     - At 0.3 V input common mode and the slow corner, OTA2's sinks run out
       of current at Q = 2.
     - moderate
     - The folding sources carry 13 units (about 42 uA at tt), so the output
       branch keeps about 28 uA a side. Every output sink is under CMFB
       control, and the sink reference of six source units lets the CMFB
       drive them to more than twice their balanced current.
     - own rows function_input_cm_low, wake_cm_input_cm_low and
       cmfb_pm_input_cm_low run ``ac``, ``wake`` and ``cmfb`` with a 0.3 V
       input common mode at every corner, without mismatch.

Review of the first circuit, by simulation
------------------------------------------

The first whole circuit met every binding row that had a bench. It was then
run, on a copy, through power-on ramps, pd pulses, live Q switching, an
overload at Q = 10, an input common-mode step, noise by device, HD3 against
amplitude, f0 with mismatch at the extreme crossings, PSRR, CMRR, DC offset
with mismatch and the pin gains. No dead or latched state appeared.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R-1
     - Differential DC offset over 8 samples: sigma 29 mV at every corner,
       bp up to 56 mV, lp up to 60 mV. The lossless integrator forces z2 to
       OTA1's input-referred offset, current-source mismatch over Gm.
     - serious
     - Current sources degenerated and long, every output sink under CMFB
       control behind 0.38 V of degeneration, tails on their own line vbnt,
       folding sources of 13 W=4 L=4 units, a low-threshold input pair of
       W=16 L=0.5. The worst offset now reads 8.6 mV (bp) and 10.1 mV (lp).
     - ``offset`` bench, own rows offset and offset_lp (20 mV, every sample,
       every corner).
   * - R-2
     - Noise 900 uV at tt, Q = 5, 0.5 to 2 MHz, 98% from the current
       sources, 58% flicker.
     - serious (stretch row)
     - The same redesign, in three recorded attempts (417, 292 and 309 uV,
       doc/notes.rst). The folding sources now carry 44% of the noise, almost
       all thermal, and have no headroom left for degeneration.
     - ``noise`` bench, stretch row noise (302.7 uV with the extracted
       cell, 309.5 uV on the schematic). Stands in ``signoff/pending`` as
       noise_stretch with that figure.
   * - R-3
     - The startup bench ramped over 10 us and measured from the end of the
       ramp, so it read 0 in every sample and could not fail.
     - serious
     - ``startup`` powers the whole filter on with pd low on 100 ns, 1 ms
       and 1 us supply ramps, measures each from the end of its ramp, and
       measures nothing unless the case ends at the live operating point of
       the same sample with bias-good high. The 100 ns ramp first read
       2.11 us at slow sample 6 and showed that the wake-up boost missed a
       power-on (doc/notes.rst). It now reads 0.94 us at worst.
     - row startup at every corner with 8 samples. The bench also prints
       the output common mode's settling on the 1 us ramp
       (poweron_cm_settle_us, 1.56 us at worst).
   * - R-4
     - PSRR at f0 down to 21 dB and CMRR down to 33.5 dB under mismatch at
       tt. About 0.6 V/V of supply reaches the output common mode through
       vzref.
     - moderate
     - Better matching (R-1). PSRR now reads 29.4 to 42.5 dB over every
       corner and sample. CMRR has no bench, and the review figure stands.
     - ``offset`` bench prints psrr_db and supply_cm_gain.
   * - R-5
     - f0 with mismatch at the extreme crossings: 0.7151 and 1.3151 MHz,
       outside 0.72 to 1.30 MHz. The passives alone give x1.686, against the
       window's x1.806.
     - moderate
     - None in the filter. It stays listed until the f0 trim exists.
     - crossings run with 8 samples at slow_low_passives and
       fast_high_passives (doc/crossings.rst), pending item crossing_f0.
   * - R-6
     - The pin gain at f0 is -2.1 to -2.8 dB. Unity at f0 holds at z2 only.
     - minor
     - The README states the pin gain.
     - ``ac`` bench prints bp_peak_gain (0.700 to 0.787).
   * - R-7
     - "Ready in 2 us" covers the common mode and the bias. A tone present
       at release builds up with the filter's own 2Q/w0, and Q switching
       moves the bp common mode for about 0.5 us.
     - minor
     - The datasheet states what ready covers and the common-mode bump of a
       live Q change.
     - ``wake`` bench, rows wake_cm and wake_bias; the ``qswitch`` bench of
       ``make records`` measures the bump and its settling at tt, slow and
       fast (doc/records/summary.rst).
   * - R-8
     - Bias-good rose at 0.65 to 0.96 V of supply on a slow ramp while the
       bias current was a few % of final, so the clamps could open early.
     - minor
     - Left as it is, because it is harmless. The clamps only hold the z
       nodes at VSS, the CMFB starts from its held state, and the power-on
       is measured against the live operating point of the same sample, so
       an early release can only show as a longer settling, which the bench
       would catch. On the 1 ms ramp bias-good now rises at 1.26 to 1.42 V
       of supply with 35 to 61 % of the final current, after the bias-good
       reference was lowered to 0.6 of the core current.
     - ``startup`` bench prints ready_rise_vdd and ready_rise_current_pct
       on the 1 ms ramp.

Review of the plan for the current sources and the drawn cell
-------------------------------------------------------------

One reader, with the specification, the plan and the netlists, worked by
hand calculation before the current sources were redesigned.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P-1
     - Larger current sources load the bias lines, so bias-good comes late
       and wake_cm misses, while wake_bias, which read R_B, stays green.
     - serious
     - A timed wake-up boost on the vbp branch (six more diode and six more
       sink units for about 0.5 us after release or power-on), with no
       static current. wake_bias now reads the filter's own supply current,
       which is what the OTAs receive. ready_us reads 0.24 to 0.50 us.
     - ``wake`` bench, rows wake_cm (1.74 us at worst) and wake_bias
       (0.92 us at worst), and ready_us at every corner.
   * - P-2
     - A degenerated cmc diode drops the cmc pole to the CMFB crossover.
     - serious
     - The diode runs through the same degeneration as the sinks, with three
       fingers against nine in each OTA. Read from the two injections as
       (1 + Tv)/(1 + Ti), the cmc pole lies at 15 to 32 MHz, lowest for
       VDBA2 at Q = 2 with a 0.3 V input, and the V-to-I degeneration of
       2 x 5.9 kOhm keeps the crossover 4.4 to 10.6 times below it.
     - ``cmfb`` bench by double injection, runs of commit e988121: rows
       cmfb_pm (60.0 deg), cmfb_pm_fast_cold (58.8 deg) and
       cmfb_pm_input_cm_low (58.8 deg), unity_mhz 2.3 to 4.7 MHz. The
       drawn cell's wiring at the error amplifier output first cost 1.9 deg
       (doc/notes.rst).
   * - P-3
     - Device probes in the whole-circuit benches end in an error on a flat
       extraction.
     - serious
     - The whole-circuit benches that will run on the extraction read node
       voltages and the filter's supply current only. Device margins and
       the tap switches' Ron moved to the ``margin`` bench, which runs on the
       schematic.
     - every whole-circuit bench of ``signoff/misquad.toml`` runs on the
       extraction; the ``margin`` bench and own row z_margin run in
       ``signoff/margin.toml`` on the schematic.
   * - P-4
     - The cmfb bench's loop-break copy was rebuilt from the schematic's
       blocks, so it could never simulate the extraction.
     - serious
     - misquad_vdba has the ports cmc and cmc_ota, joined at the top level,
       and ``scripts/probe_netlist.py`` puts the injection source between
       them, outside the cell.
     - ``cmfb`` bench on the extraction, rows cmfb_pm and
       cmfb_pm_input_cm_low, and the tests of probe_netlist.py.
   * - P-5
     - Each res_high_po device adds a head of about 278 Ohm, so drawn
       segments raise Rs by about 1.4 kOhm and f0 at slow falls to the
       limit, while LVS merges the series segments and passes.
     - serious
     - Every resistor is written as the segments that are drawn, each of
       the 2.71 kOhm unit (w=1.41 l=10.58) in the OTA, and R_B is 11 of the
       same unit.
     - rows f0 and q5 at slow on the extraction (0.751 MHz and 4.72 at
       worst). The planted
       fault ``rs_whole_length`` doubles every degeneration segment and is
       caught by row function_typical.

Review of the plan for the trim, the other responses and the CMFB error amplifier
---------------------------------------------------------------------------------

One reader, with the specification, the plan's sections on the f0 trim, the
highpass, bandstop and allpass responses and the CMFB error amplifier, and
the netlists, worked by hand calculation. The trim and the modes are not
built yet (``f0_trim`` and ``modes`` in ``signoff/pending``), so these rows
name the test that will cover each finding when its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T-1
     - A trim bank sized on 3.4 pF a node puts f0 at 1.35 to 2.54 MHz at
       tt, because each z node carries 6.45 pF with its parasitics.
     - serious
     - The bank spans 4.5 to 8.6 pF a node (C_lsb about 132 fF), with
       C_fixed and the MSB in units of 25 um or more and every bit's switch
       at tau of 0.25 ns or less.
     - Comes with the f0 trim, not built: the trim bench at every corner
       and sample, and the ac bench at the reset code (rows f0 and q5).
   * - T-2
     - In highpass and bandstop the joined R2 taps float at z2's common
       mode, where no switch with its gate at a rail conducts, so R2 opens
       and the filter oscillates.
     - serious
     - The joined taps meet on a node returned to VSS through a
       diode-connected NMOS that carries R2's DC current.
     - Comes with the modes, not built: highpass and bandstop benches at
       slow with 8 samples, and the ring bench in those modes.
   * - T-3
     - A pfet_01v8 second pair on OTA1 runs out of headroom at slow and
       cold, and its tail current folded into the controlled sinks takes
       their margin.
     - serious
     - A pfet_01v8_lvt pair with its own fixed, degenerated NMOS sinks at
       the folding nodes; its tail's VSD at slow sets the stated input
       common-mode range of those modes.
     - Comes with the modes, not built: z_margin on the schematic in every
       mode, and the mode benches at slow.
   * - T-4
     - The notch budget added the far-plate switches' lag to the
       transconductors' lag, but the two cancel at the notch, leaving 5.5 to
       6 mrad against the 6.3 mrad that a 30 dB notch allows.
     - serious
     - A deliberate res_high_po resistor in the far-plate path cancels the
       transconductors' lag at tt. In bandpass the far plates return to VSS
       through a low-resistance switch outside it.
     - Comes with the modes, not built: bandstop bench at every corner with
       8 samples, and q5 at the reset code.
   * - T-5
     - Running the specification's rows at each corner's trimmed code would
       judge an untrimmed limit on a trimmed part.
     - serious
     - Every bench that judges a row of the specification runs at the reset
       code. Only the trim and mode rows use a searched code.
     - Comes with the f0 trim, not built: the ac bench prints the code it
       ran at, and the trim bench judges the trimmed rows.

Review of the drawn circuit, by simulation and extraction
--------------------------------------------------------

Three readers ran cases that the benches did not run, on copies of the
circuit with the extracted VDBA cell: large-signal and mode changes, noise,
PSRR, spread and linearity, and the drawn cell's layout and extraction.
Their figures are without mismatch unless stated. The figures in the last
column come from the sign-off runs of commit e988121, unless the row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E-1
     - The input pair's and the tails' dummies were tied to sp and tp, one
       side only, so sp carried 15.66 um2 of junction against 5.80 um2 on
       sn, and the cell converted a common-mode input into a differential
       output current of 0.056 uS.
     - serious
     - Every dummy of the pair, the tails and the cascodes is tied to a
       rail (VSS, or VDD for the PMOS cascodes).
     - The ``vdba_gm`` bench of ``signoff/vdba.toml`` prints cm_to_dm_us on
       the extraction: 0.0063 uS at tt.
   * - E-2
     - wp and wn had different neighbours (wp-g3 4.43 fF, wn-g3 0.27 fF), so
       a differential signal at z became common mode at -54.6 dB.
     - serious
     - The CMFB region is drawn mirrored about its axis, pair A and the wp
       sense on one side, pair B and the wn sense on the other. wp and wn
       run between zp and zn, away from g3, and the followers and their
       sinks are interleaved.
     - The ``vdba_gm`` bench prints dm_to_cm_db on the extraction:
       -74.3 dB at tt.
   * - E-3
     - No closed guard ring. The input pair sat 1.7 um from the PMOS
       cascodes' well with one shared tap strip, and the CMFB resistors and
       the MIM were up to 34 um from a p-tap.
     - serious
     - A closed p-tap ring around the input pair and tails, closed n-tap
       rings around the folding sources and the PMOS cascodes, and p-tap
       rings and columns around the CMFB resistor rows (every CMFB unit segment within 6.8 um of a wired p-tap; the OTA's resistor rows are still up to 10.7 um from one). The MIM
       capacitors stay at the top level, which is not drawn yet.
     - DRC in the kit's KLayout deck and Magic's full rules and LVS of
       ``signoff/vdba.toml``; the rings are drawn by ``ring()`` in
       ``layout/devices.py`` and tested in ``tests/test_layout.py``.
   * - E-4
     - The input pair was common-centroid along x only, with inp on the
       bottom gate bars and inn on the top, and the resistor groups'
       centroids were off by a third and a fifth of a pitch.
     - moderate
     - A two-row ABBA over BAAB pair with both gates landed alike, and
       every resistor group ordered so that its p and n centroids coincide
       exactly. The layout script refuses an order whose centroids differ.
     - As E-1, and ``tests/test_layout.py`` on the orders.
   * - E-5
     - 51 % of the 8,772 um2 cell was routing or empty, and the layout code
       was 1,447 lines with an import cycle.
     - moderate
     - The device primitives are in the leaf module ``layout/devices.py``,
       the wiring in ``layout/wiring.py`` (which imports only the
       primitives), one script a region, and ``layout/misquad_vdba.py``
       only assembles. The regions abut. The cell measures 9,855 um2 against the 7,000 um2 aimed at, because the larger input pair, the second amplifier pair, the rings and the tap columns added area; it stands in ``signoff/pending`` as vdba_area_aim.
     - misquad_vdba.area_um2 of ``signoff/vdba.toml``;
       ``tests/test_layout_imports.py`` checks that no layout module
       imports a cell.
   * - E-6
     - PSRR at f0 read 29.4 to 29.8 dB in the worst of 8 samples at every
       corner, because vzref = 19/29 of VDD hands the ripple to the output
       common mode.
     - serious
     - vzref is filtered by a resistor chain and MIM (a pole near 90 kHz)
       and precharged during the wake-up boost by a divider of the same
       ratio. The remaining path at slow runs through vbp and vbcp. A cascoded bias core with its own sink line for vbp and vbcp read 40.7 dB on the schematic but 37.1 dB at worst on the extraction, and was not kept. The extraction reads about 10 dB below the schematic.
     - Own row psrr: 31.9 dB at worst (slow), 19 of 24 samples below 40 dB, listed in ``signoff/pending``.
   * - E-7
     - With 32 samples at the extreme crossings, 7 of 64 samples put f0
       outside 0.72 to 1.30 MHz.
     - serious
     - Physical. The f0 trim is the fix, and crossing_f0 stays listed for
       the untrimmed row.
     - Comes with the f0 trim, not built (``f0_trim`` in
       ``signoff/pending``): the trim bench at the crossings with 32
       samples.
   * - E-8
     - Noise 302.7 uV against the 300 uV stretch row.
     - moderate
     - A fourth recorded attempt, weighed with E-10 (doc/notes.rst). The
       folding sources carry about half the noise and their current cannot
       fall, so the row stays open.
     - ``noise`` bench, stretch row noise: 309.6 uV at tt, listed in ``signoff/pending``.
   * - E-9
     - The model's f0 does not follow the Q setting, and model/passives.sp
       returns a negative switch resistance at slow.
     - moderate
     - Comes with the f0 trim, which changes the same capacitance in the
       model.
     - Comes with the f0 trim, not built: the model bench at Q = 2 and 10
       and a test of the switch measurement.
   * - E-10
     - Two tones at f0 +- 20 kHz of 200 mVpp each gave IM3 of -40.2 dBc at
       tt and -37.5 dBc at slow, while HD3 reads far lower because the
       bandpass cuts 3 f0.
     - serious
     - The OTAs make it (z2 reads within 0.5 dB of the pins). Five tail
       units instead of four, a W=64 pair with Rs re-centred for the same
       Gm, and narrower cascodes (doc/notes.rst).
     - ``im3`` bench and own row im3: -41.4 dBc at worst (fast), -46.0 at tt, -45.6 at slow, 8 samples each.
   * - E-11
     - A tone at f0 comes within 1 dB only 7.6 to 9.3 us after release at
       Q = 10.
     - moderate
     - Comes with the f0 trim: the logic wakes the filter at Q = 2 and
       steps to the selected Q.
     - Comes with the f0 trim, not built: the settle bench and its row.
   * - E-12
     - With a 0.75 V input common mode at slow, HD3 reads -51.5 dBc against
       -76.9 dBc at 0.3 V, because the tap switch cuts off at the signal
       peaks.
     - minor
     - Stays stated in the datasheet (``input_cm_range`` in
       ``signoff/pending``).
     - ``signoff sim signoff/misquad.toml hd3 --corner slow --samples 0
       --at vincm=0.75``: -52.8 dBc at 400 mVpp, against -54.1 to -56.2 dBc over the slow samples at 0.5 V.
   * - E-13
     - The output common mode follows VDD (98 mV for a 180 mV droop), with
       a 6.9 mV differential glitch at slow.
     - minor
     - Stated in the datasheet. The z common mode is set at 19/29 of VDD,
       so it follows a droop once the vzref filter has settled.
     - ``supplystep`` bench of ``records/records.toml``: ``signoff sim records/records.toml supplystep --corner tt,slow,fast
       --samples 8``: the common mode moves 91 to 92 mV for a 180 mV droop
       at tt, the differential output 2.3 mV at most (slow).
   * - E-14
     - Power-on on a 1 us ramp at slow settles the output common mode 2.40
       us from the start of the ramp (1.40 us after its end).
     - minor
     - Stated: the startup row counts from the end of the ramp.
     - ``startup`` bench, poweron_cm_settle_us: 3.76 us at worst (fast) from the end of the 1 us ramp, while row startup reads 0.92 us.
   * - E-15
     - ss, 1.98 V, -40 C, Q = 2, 0.3 V input: the CMFB integrator winds up
       while z slews after the clamps open, and wake_cm reads 2.12 us.
     - serious
     - A low-threshold PMOS feeds g3 from x while cmc sits at its floor.
     - Own row wake_cm_slow_high_supply, 8 samples: 1.407 us.
   * - E-16
     - ff, 1.98 V, -40 C: double injection reads 53.9 deg, and 51.6 deg for
       VDBA2 with a 0.3 V input, where the series source read 62 to 66 deg.
     - serious
     - V-to-I degeneration from 7.6k to 2 x 5.9k lowers the crossover 22 %.
     - Own row cmfb_pm_fast_cold, 8 samples: 58.8 deg.
