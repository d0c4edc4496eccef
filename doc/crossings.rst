Crossings
=========

The benches run in CI at tt, slow (ss, 1.62 V, -40 C, R and C high) and fast
(ff, 1.98 V, 85 C, R and C low). The crossings of the specification's ranges
were run once outside CI with ``make crossings``, which runs the ``ac``,
``wake``, ``cmfb``, ``startup``, ``hd3`` and ``margin`` benches through
``crossings/crossings.toml`` without mismatch, on the schematic. The
``wake`` and ``cmfb`` benches ran there with the input common mode at 0.3 V
only, the case of the own rows wake_cm_input_cm_low and
cmfb_pm_input_cm_low. The ``ac`` bench was also run with 8 mismatch samples
at the two crossings that set the f0 range. The ``offset``, ``noise``,
``ring`` and ``supply`` benches and the block benches in ``benches/blocks``
were not run at the crossings.

The figures below are from the commit that last changed this file.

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
     - Least z margin (V)
   * - slow_hot
     - ss, 1.62 V, 85 C, high
     - 0.737 to 0.744
     - 4.97
     - 0.86
     - 1.73
     - 59.4
     - -55.2
     - -0.025
   * - fast_hot_low_supply
     - ff, 1.62 V, 85 C, low
     - 1.213 to 1.224
     - 4.90
     - 0.90
     - 1.11
     - 57.4
     - -52.5
     - -0.053
   * - fast_cold_low_supply
     - ff, 1.62 V, -40 C, low
     - 1.253 to 1.264
     - 5.02
     - 0.82
     - 1.27
     - 59.9
     - -74.8
     - 0.096
   * - slow_low_passives
     - ss, 1.62 V, -40 C, low
     - 1.272 to 1.283
     - 4.99
     - 0.87
     - 1.25
     - 59.5
     - -63.9
     - 0.090
   * - fast_high_passives
     - ff, 1.98 V, 85 C, high
     - 0.729 to 0.735
     - 5.16
     - 0.76
     - 1.83
     - 61.5
     - -80.0
     - 0.074

The ``startup`` bench settled with the bias live and bias-good high at every
crossing. The bias current was within 2 % of final 0.54 to 0.96 us after the
end of the 100 ns and 1 us ramps, and the output common mode settled 0.85 to
1.51 us after the end of the 1 us ramp. Bias-good rose at 1.24 to 1.39 V of
supply on the 1 ms ramp. With the input common mode at 0.3 V and at 0.75 V,
the slow_low_passives crossing gave the same f0, Q and shift as at 0.5 V
within 0.1 %.

With 8 mismatch samples, f0 at slow_low_passives reads 1.269 to 1.301 MHz,
and 2 of its 24 values lie above 1.30 MHz. At fast_high_passives it reads
0.728 to 0.741 MHz, all inside. The whole spread is x1.786 against the
window's x1.806, and the sample sigma of f0 is about 0.7 %, so no centring of
f0 keeps the tails inside. The case stays listed in ``signoff/pending`` as
``crossing_f0`` until the planned f0 trim exists.

At the two hot crossings with a 1.62 V supply, the least VDS - VDSAT of the
z-node devices at the peaks of the 400 mVpp tone is negative (-0.025 V at
slow_hot, -0.053 V at fast_hot_low_supply). There VDD - z is only 0.56 V, and
the hot PMOS folding sources and cascodes need more VDSAT than at the CI
corners. The tone is compressed to 0.36 to 0.38 Vpp at the pins, and HD3
reads -52.5 dBc at worst, still 12 dB inside -40 dBc. The own row z_margin is
judged at the CI corners only, so this stays listed in ``signoff/pending`` as
``crossing_z_margin``.
