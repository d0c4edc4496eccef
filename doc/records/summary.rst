Model records
=============

Written by `make records` (model/records.py) from commit ef2b9a2, which runs

- ``signoff sim signoff/misquad.toml model --corner tt --samples 0 --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 -j 4 --out build/records``
- ``signoff sim records/records.toml qswitch --corner tt,slow,fast --samples 0 --out build/records_qswitch``

Every model parameter comes from the model bench's block simulations at the tt corner, at
each supply and temperature, with the VDBA cell as its C-only extraction. The figures are
from the model, except the transistor-level columns and the live Q change, which come from
the whole filter with the extracted VDBA cell in the same runs.

Q = 5 against the transistors
-----------------------------

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Temperature (C)
     - Model f0 (MHz)
     - Model Q
     - Transistor f0 (MHz)
     - Transistor Q
     - Q error (%)
   * - 1.62
     - -40
     - 0.9589
     - 4.797
     - 0.9549
     - 4.823
     - 0.52
   * - 1.62
     - 27
     - 0.9457
     - 4.837
     - 0.9419
     - 4.859
     - 0.44
   * - 1.62
     - 85
     - 0.9289
     - 4.773
     - 0.9256
     - 4.805
     - 0.67
   * - 1.8
     - -40
     - 0.9679
     - 4.869
     - 0.9639
     - 4.891
     - 0.43
   * - 1.8
     - 27
     - 0.9503
     - 4.892
     - 0.9463
     - 4.922
     - 0.61
   * - 1.8
     - 85
     - 0.9262
     - 4.877
     - 0.9224
     - 4.902
     - 0.52
   * - 1.98
     - -40
     - 0.9769
     - 4.925
     - 0.9729
     - 4.944
     - 0.39
   * - 1.98
     - 27
     - 0.9573
     - 4.951
     - 0.9534
     - 4.974
     - 0.46
   * - 1.98
     - 85
     - 0.9312
     - 4.947
     - 0.9273
     - 4.967
     - 0.40

Over the grid, the model's f0 at the three Q settings spans 0.9260 to 0.9771 MHz (model_supply_temperature.csv).

HD3 against amplitude
---------------------

At 1.8 V and 27 C with Q = 5 and the tone at the model's f0, HD3 at the bp pins reads -70.5 dBc at 400 mVpp (model_hd3.csv).
It first exceeds -40 dBc at 892 mVpp.

Live Q change
-------------

The bp output common mode when qsel1 rises (Q = 2 to 10) and falls again, whole filter with
the extracted VDBA cell, no tone, from the qswitch bench of records/records.toml. The bump is
the largest distance from the new level, and the settling time ends within 10 mV of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bump, 2 to 10 (mV)
     - Settled (us)
     - Bump, 10 to 2 (mV)
     - Settled (us)
   * - fast
     - 65.6
     - 0.37
     - 62.4
     - 0.39
   * - slow
     - 41.9
     - 0.49
     - 41.7
     - 0.50
   * - tt
     - 54.1
     - 0.43
     - 51.8
     - 0.45

Failures
--------

None.
