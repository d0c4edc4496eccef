Crossings
=========

The benches run in CI at tt, slow (ss, 1.62 V, -40 C, R and C high) and fast
(ff, 1.98 V, 85 C, R and C low). The rows that every corner runs also run at
the own corners slow_high_supply (ss, 1.98 V, -40 C, R and C high), with own
row wake_cm_slow_high_supply, and fast_cold (ff, 1.98 V, -40 C, R and C
low), with own row cmfb_pm_fast_cold, each with 8 samples. The crossings of the specification's ranges
were run once outside CI with ``make crossings``, which runs the ``ac``,
``wake``, ``cmfb``, ``startup`` and ``hd3`` benches through
``crossings/crossings.toml`` with the extracted VDBA cell, and the
``margin`` bench through ``crossings/margin.toml`` on the schematic, all
without mismatch. The ``wake`` and ``cmfb`` benches ran there with the input
common mode at 0.3 V only, the case of the own rows wake_cm_input_cm_low and
cmfb_pm_input_cm_low. The ``ac`` bench was also run with 8 mismatch samples
at the two crossings that set the f0 range. The ``offset``, ``noise``,
``ring`` and ``supply`` benches and the block benches in ``benches/blocks``
were not run at the crossings.

The figures below are from commit 6d66667. Their CMFB margins were read by a
series voltage source alone, which reads 3.6 to 11.9 deg above the double
injection that the ``cmfb`` bench now uses (runs of commit e988121).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - f0 (MHz)
     - Q at Q = 5
     - f0 shift (%)
     - CM settle, 0.3 V input (us)
     - CMFB margin, 0.3 V input (deg)
     - HD3 (dBc)
     - Least z margin, schematic (V)
   * - slow_hot
     - ss, 1.62 V, 85 C, high
     - On the present circuit f0 at slow_hot falls below 0.72 MHz at every
       Q setting, failing the f0 row.
     - 4.83
     - 0.85
     - 1.48
     - 59.9
     - -54.7
     - -0.024
   * - fast_hot_low_supply
     - ff, 1.62 V, 85 C, low
     - 1.203 to 1.214
     - 4.74
     - 0.90
     - 1.09
     - 58.7
     - -51.4
     - -0.052
   * - fast_cold_low_supply
     - ff, 1.62 V, -40 C, low
     - 1.243 to 1.253
     - 4.85
     - 0.81
     - 1.28
     - 61.3
     - -76.0
     - 0.096
   * - slow_low_passives
     - ss, 1.62 V, -40 C, low
     - 1.259 to 1.270
     - 4.80
     - 0.87
     - 1.24
     - 60.9
     - -64.1
     - 0.091
   * - fast_high_passives
     - ff, 1.98 V, 85 C, high
     - 0.725 to 0.730
     - 5.00
     - 0.75
     - 1.82
     - 63.4
     - -89.4
     - 0.075

The ``startup`` bench settled with the bias live and bias-good high at every
crossing. The bias current was within 2 % of final 0.42 to 0.87 us after the
end of the 100 ns and 1 us ramps, and the output common mode settled 0.76 to
1.26 us after the end of the 1 us ramp. Bias-good rose at 1.24 to 1.39 V of
supply on the 1 ms ramp. With the input common mode at 0.3 V and at 0.75 V,
the slow_low_passives crossing gave the same f0, Q and shift as at 0.5 V
within 0.1 %.

On the present circuit f0 at slow_hot falls below 0.72 MHz at every Q
setting, failing the f0 row. With 8 mismatch samples, f0 at
slow_low_passives reads 1.255 to 1.288 MHz,
and at fast_high_passives 0.723 to 0.736 MHz, so all 48 values lie inside
0.72 to 1.30 MHz, the lowest by 0.4 %. The whole spread is x1.780 against
the window's x1.806, and the sample sigma of f0 is about 0.8 % at the upper
crossing, so a longer mismatch run would put values outside. The case stays
listed in ``signoff/pending`` as ``crossing_f0`` until the planned f0 trim
exists. On the schematic, before the cell was drawn, the same runs read 0.728
to 1.301 MHz, with 2 values outside. The extraction's wiring capacitance
moved f0 down by about 1 %.

At the two hot crossings with a 1.62 V supply, the least VDS - VDSAT of the
z-node devices at the peaks of the 400 mVpp tone is negative (-0.024 V at
slow_hot, -0.052 V at fast_hot_low_supply, on the schematic). There VDD - z
is only 0.56 V, and the hot PMOS folding sources and cascodes need more room
than at the CI corners. The tone is compressed to 0.36 to 0.38 Vpp at the
pins, and HD3 reads -51.4 dBc at worst on the extraction, still 11 dB inside
-40 dBc. The own row z_margin is judged at the CI corners only, so this
stays listed in ``signoff/pending`` as ``crossing_z_margin``.
