Crossings
=========

The benches run in CI at tt, slow (ss, 1.62 V, -40 C, R and C high) and fast
(ff, 1.98 V, 85 C, R and C low). The crossings of the specification's ranges
were run once outside CI with ``make crossings``, which runs the ``ac``,
``wake``, ``cmfb`` and ``startup`` benches through ``crossings/crossings.toml``
without mismatch, on the schematic. The block benches in ``benches/blocks``
were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - f0 (MHz)
     - Q at Q = 5
     - f0 shift (%)
     - CM settle (us)
     - CMFB margin (deg)
     - Least z margin (V)
   * - slow_hot
     - ss, 1.62 V, 85 C, high
     - 0.756 to 0.763
     - 4.80
     - 0.93
     - 1.17
     - 66.9
     - 0.121
   * - fast_hot_low_supply
     - ff, 1.62 V, 85 C, low
     - 1.240 to 1.252
     - 4.73
     - 0.97
     - 0.85
     - 64.3
     - 0.082
   * - fast_cold_low_supply
     - ff, 1.62 V, -40 C, low
     - 1.302 to 1.314
     - 4.87
     - 0.88
     - 0.80
     - 64.6
     - 0.223
   * - slow_low_passives
     - ss, 1.62 V, -40 C, low
     - 1.329 to 1.341
     - 4.89
     - 0.93
     - 0.74
     - 63.9
     - 0.220
   * - fast_high_passives
     - ff, 1.98 V, 85 C, high
     - 0.749 to 0.755
     - 4.92
     - 0.84
     - 1.24
     - 68.1
     - 0.211

The start-up bench settled at once with the bias live and bias-good high at
every crossing. With the input common mode at 0.3 V and at 0.75 V, the
slow_low_passives crossing gave the same f0, Q and shift as at 0.5 V.

Two crossings put f0 above the 1.30 MHz limit. Low passives at -40 C give
1.30 to 1.34 MHz, about 1.35 times the tt value, mostly from the passives.
That leaves no room in an untrimmed design, so the case is listed in
``signoff/pending``
as ``crossing_f0`` until the planned f0 trim exists. The PMOS cascode margin
at the fast corner with a 1.62 V supply and 85 C is the thinnest seen
(0.082 V), below the 0.12 V of z swing at the Q = 5 level, so HD3 there is
the next figure to check.
