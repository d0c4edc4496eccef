Crossings
=========

The benches run in CI at tt, slow (ss, 1.62 V, -40 C, R and C high) and fast
(ff, 1.98 V, 85 C, R and C low). The crossings of the specification's ranges
were run once outside CI with ``make crossings``, which runs the ``ac``,
``wake``, ``cmfb``, ``startup`` and ``hd3`` benches through
``crossings/crossings.toml`` without mismatch, on the schematic, with the
integrating capacitors at 39.7 um units. The block benches in
``benches/blocks`` were not run at the crossings, and no mismatch sample was
run there.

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
     - HD3 (dBc)
   * - slow_hot
     - ss, 1.62 V, 85 C, high
     - 0.730 to 0.737
     - 4.80
     - 0.90
     - 1.16
     - 66.6
     - 0.121
     - -69.6
   * - fast_hot_low_supply
     - ff, 1.62 V, 85 C, low
     - 1.198 to 1.210
     - 4.73
     - 0.94
     - 0.84
     - 64.1
     - 0.082
     - -61.9
   * - fast_cold_low_supply
     - ff, 1.62 V, -40 C, low
     - 1.258 to 1.269
     - 4.86
     - 0.86
     - 0.78
     - 64.4
     - 0.223
     - -73.6
   * - slow_low_passives
     - ss, 1.62 V, -40 C, low
     - 1.284 to 1.296
     - 4.88
     - 0.91
     - 0.73
     - 63.8
     - 0.220
     - -77.6
   * - fast_high_passives
     - ff, 1.98 V, 85 C, high
     - 0.723 to 0.729
     - 4.91
     - 0.81
     - 1.21
     - 67.8
     - 0.211
     - -84.9

The start-up bench settled at once with the bias live and bias-good high at
every crossing. With the input common mode at 0.3 V and at 0.75 V, the
slow_low_passives crossing gave the same f0, Q and shift as at 0.5 V.

Every crossing keeps f0 inside 0.72 to 1.30 MHz, but only just. Low passives
at -40 C give 1.296 MHz and high passives at 85 C give 0.723 MHz, both within
0.5% of the limits, while the mismatch samples at the CI corners spread f0 by
about 1.5% around their nominal. The passives alone set most of this spread,
so the case stays listed in ``signoff/pending`` as ``crossing_f0`` until the
planned f0 trim exists. The PMOS cascode margin at the fast corner with a
1.62 V supply and 85 C is the thinnest seen (0.082 V), and HD3 is worst there
too (-61.9 dBc), still far inside -40 dBc.
