Misquad datasheet
=================

Misquad is a fully differential second-order bandpass filter for SKY130 at
1.8 V, made as the intermediate-frequency channel filter of a duty-cycled
receiver. The centre frequency is near 1 MHz, Q is 2, 5 or 10 from two pins,
and the filter is ready within 2 us of leaving power-down. A lowpass output
of the same biquad is brought out as well.

The filter is built from two voltage differencing buffered amplifiers in the
two-VDBA universal biquad. Each transconductance is set by source
degeneration on the same res_high_po as the Q resistor R2, and the bias is a
constant-gm cell that tracks that resistor, so Q is a resistor ratio and f0
is an RC product. With w0 = sqrt(Gm1 Gm2 / C1 C2), the bandpass transfer at
the z2 nodes is (s / R2 C2) / (s^2 + s / R2 C2 + w0^2), unity at f0 for
every Q, and Q = R2 sqrt(Gm1 Gm2 C2 / C1).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - Differential input, driven through 1 kOhm per side. Common mode 0.3
       to 0.75 V (see Input common-mode range).
   * - pd
     - input
     - Power-down, active high.
   * - qsel0, qsel1
     - input
     - Q select. May float while pd is high.
   * - bpp, bpn
     - output
     - Bandpass output, for 1 pF and 100 kOhm to VSS per side.
   * - lpp, lpn
     - output
     - Lowpass output, same load.

Modes
-----

.. list-table::
   :header-rows: 1

   * - pd
     - qsel1, qsel0
     - State
     - Supply current
   * - 1
     - any, including floating
     - power-down, z nodes clamped to VSS, every tap switch open
     - at most 1 uA at the fast corner and 85 C
   * - 0
     - 00
     - active, Q = 2
     - at most 400 uA at typical
   * - 0
     - 01
     - active, Q = 5
     -
   * - 0
     - 10 or 11
     - active, Q = 10
     -

After pd falls, the bias starts and raises bias-good. The z clamps stay
closed until then, so both integrators start from zero together. Q can be
changed while the filter is active.

Gain at the pins
----------------

The bandpass transfer is unity at f0 at the z2 nodes, inside the loop. The
pins see it through NMOS source followers, so the bandpass gain at f0 at the
pins is 0.692 to 0.786, or -3.2 to -2.1 dB (ac.bp_peak_gain over every corner, Q setting and sample).
The lowpass gain at DC is the ratio of the two z swings and grows with Q.

.. image:: misquad_response.png

What "ready" covers
-------------------

Ready within 2 us of the falling edge of pd means that the output common
mode of both outputs is within 10 mV of its final value and the supply
current within 2 % of its final value (rows wake_cm and wake_bias). It does
not mean that a signal has reached its final amplitude. A tone present at
release builds up with the filter's own envelope time constant 2Q/w0, about
1.7 us at Q = 5 and 3.4 us at Q = 10, so at Q = 5 it is still short of its
final amplitude 2 us after release. The differential output 2 us after
release at Q = 10, with no input, reads 0.8 to 17.2 mV (wake.diff_residue_mv,
with mismatch).

.. image:: misquad_wake.png

Changing Q while active
-----------------------

A live change of qsel moves the bandpass output common mode for a short
time, because the DC current in R2 changes. From the qswitch record on the
whole filter with the extracted VDBA cell (doc/records/summary.rst):

.. list-table::
   :header-rows: 1

   * - Corner
     - Bump, Q = 2 to 10
     - Bump, Q = 10 to 2
     - Within 10 mV after
   * - slow
     - 41.9 mV
     - 41.7 mV
     - 0.50 us
   * - tt
     - 54.1 mV
     - 51.8 mV
     - 0.45 us
   * - fast
     - 65.6 mV
     - 62.4 mV
     - 0.39 us

An earlier review run on the first schematic circuit read 50 to 107 mV for
about 0.5 us.

Input common-mode range
-----------------------

The input common mode may be 0.3 to 0.75 V. The own rows
function_input_cm_low, wake_cm_input_cm_low and cmfb_pm_input_cm_low hold
the filter at 0.3 V at every corner. The tap switches are NMOS with their
gates at VDD, so at the slow corner (1.62 V, -40 C) a switch passes an input
only up to about 0.75 V instantaneous. There the common mode plus the signal
peak must stay at or below 0.75 V. With a 0.75 V common mode at the slow
corner, HD3 at the bandpass pins read -61.7 dBc at 200 mV peak and -49.6 dBc
at 400 mVpp (first circuit, schematic, review run).

Offset and supply rejection
---------------------------

The differential DC offset is at most 12.1 mV at the bandpass pins and
9.4 mV at the lowpass pins over every corner and 8 mismatch samples (own
rows offset and offset_lp, limit 20 mV). The supply rejection at f0 reads
31.7 to 53.7 dB over the corners and samples (offset.psrr_db), because the z reference is 19/29 of VDD and
reaches the output common mode, and mismatch turns part of it differential.

Noise
-----

The integrated bandpass output noise over 0.5 to 2 MHz at Q = 5 reads
302.7 uV at tt against the stretch goal of 300 uV. It is an estimate from
``.noise``, which ngspice can give because the filter is continuous-time.

.. image:: misquad_noise.png

Characteristics
---------------

The table below is generated from the sign-off runs named in its first
line. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C
high) and fast (ff, 1.98 V, 85 C, R and C low). Rows judged with mismatch run
8 fixed-seed samples at each corner. "Extracted misquad_vdba" means both
VDBA instances are the C-only extraction of the drawn cell, while the bias,
the switches, the passives and the routed control logic are their
schematics or netlists.

.. include:: datasheet_table.rst

Behavioural model
-----------------

The real-number model (model/misquad.sv) takes its transconductance, excess
phase, z-node resistance and capacitance, R2 and C, follower gain, clipping
levels and wake-up time from block simulations at the corner of the run.
Its Q at Q = 5 agrees with the whole filter within 0.61 % at tt (row
model_q), and within 0.67 % over 1.62 to 1.98 V and -40 to 85 C
(doc/records/summary.rst). The long records below use the model.

.. image:: misquad_model_f0.png

.. image:: misquad_model_q.png

The model's HD3 at the bandpass pins at f0 and Q = 5 reads -70.5 dBc at
400 mVpp and stays below -40 dBc up to about 880 mVpp, where the z swing
clips. At 400 mVpp the whole filter reads -87.1 to -72.7 dBc over the tt
mismatch samples (row hd3), so the model, which has no mismatch and takes
its cubic term from a fit of the OTA's DC curve over 0 to 0.5 V, sits near
the worst of them.

.. image:: misquad_model_hd3.png

Layout
------

The one drawn cell, misquad_vdba, holds the OTA, its CMFB and its followers.
It measures 150.6 x 58.2 um (8,772 um2). Its extraction serves both VDBA
instances, and the 12.7 pF of MIM capacitors per z pair stay at the top
level.

.. image:: misquad_vdba.png

Open items
----------

Every binding row of the specification is met at every corner with its
mismatch samples, and the sign-off run named in the table ends SIGNOFF PASS.
The stretch row on noise is missed by 0.9 %. These items stand in
``signoff/pending``, with their figures:

- Noise (stretch): 302.7 uV against 300 uV at tt. Three recorded attempts on
  the schematic read 417, 292 and 309 uV. The folding sources carry 44 % of
  the noise, almost all thermal, and have no headroom left for more
  degeneration.
- Input common mode at the slow corner: see Input common-mode range.
- Crossings of the ranges: the whole-circuit ac, wake, cmfb, startup and
  hd3 benches were run at the crossings (slow and hot, fast and hot or cold
  at 1.62 V, slow transistors with low passives, fast transistors with high
  passives) without mismatch, and ac with 8 samples at the two passive
  crossings. The offset, noise, ring and supply benches have not been run
  there.
- f0 at the extreme crossings reads 0.723 to 0.736 MHz (ff, high passives,
  85 C) and 1.255 to 1.288 MHz (ss, low passives, -40 C) with 8 samples,
  all inside 0.72 to 1.30 MHz but the lowest by only 0.4 %. A longer
  mismatch run would put values outside, so this waits for an f0 trim.
- Device margin at the hot crossings with a 1.62 V supply: the least
  VDS - VDSAT of the z-node devices at the peaks of 400 mVpp reads -0.024 V
  (slow and hot) and -0.052 V (fast and hot), where HD3 reads -54.7 and
  -51.4 dBc, still well inside the -40 dBc limit.
- The CMFB error amplifier is one degenerated PMOS pair after a resistive
  average of the outputs, not a differential-difference amplifier, because
  the average already forms the common mode and a second pair would add
  offset, noise and a pole inside the loop.

The crossing figures come from ``make crossings`` runs recorded in
doc/crossings.rst.

Sources and runs
----------------

.. list-table::
   :header-rows: 1

   * - Figures
     - Source
     - Run
   * - Characteristics table, gain, offset, PSRR, noise, residue
     - whole filter with the extracted VDBA cell, corners and samples
     - ``signoff run`` of signoff/misquad.toml, margin.toml and vdba.toml
       at commit 996e3d5
   * - z_margin
     - schematic
     - ``signoff run signoff/margin.toml`` at commit 996e3d5
   * - Response, wake-up and noise plots
     - whole filter with the extracted VDBA cell, tt, no mismatch
     - ``make plots`` at commit 996e3d5
   * - Model Q against the transistors, f0 and Q against supply and
       temperature, HD3 against amplitude
     - model, with parameters from block simulations on the extracted cell
     - ``make records`` at commit ef2b9a2
   * - Live Q change
     - whole filter with the extracted VDBA cell, tt, slow and fast
     - ``make records`` at commit ef2b9a2
   * - Input common mode at 0.75 V at the slow corner
     - schematic, first circuit
     - review run, doc/design_review.rst
   * - Crossings
     - whole filter with the extracted VDBA cell, margin on the schematic
     - ``make crossings``, doc/crossings.rst
   * - Layout picture
     - drawn cell
     - ``make picture``
