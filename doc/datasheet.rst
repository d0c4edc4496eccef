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
       to 0.75 V (see Input common-mode range). The driver must sink R2's
       DC current, which flows out of each input pin (most at Q = 2 with a
       0.3 V common mode), so the input must be DC-coupled.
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
pins is 0.652 to 0.799, or -3.7 to -2.0 dB (ac.bp_peak_gain over every corner, Q setting and sample).
The lowpass gain at DC is the ratio of the two z swings and grows with Q.

.. image:: misquad_response.png

What "ready" covers
-------------------

Ready within 2 us of the falling edge of pd means that the output common
mode of both outputs is within 10 mV of its final value and the supply
current within 2 % of its final value (rows wake_cm and wake_bias, and own
row wake_cm_slow_high_supply at slow transistors, 1.98 V and -40 C). It does
not mean that a signal has reached its final amplitude. A tone present at
release builds up with the filter's own envelope time constant 2Q/w0, about
1.7 us at Q = 5 and 3.4 us at Q = 10, so at Q = 5 it is still short of its
final amplitude 2 us after release. The differential output 2 us after
release at Q = 10, with no input, reads at most 16.0 mV (wake.diff_residue_mv,
with mismatch, tt sample 5).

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
corner, HD3 at the bandpass pins at 400 mVpp reads -52.8 dBc on the
extracted cell without mismatch (``signoff sim signoff/misquad.toml hd3
--corner slow --samples 0 --at vincm=0.75``), against -54.1 to -56.2 dBc
over the slow samples at the benches' 0.5 V (row hd3).

Offset and supply rejection
---------------------------

Over the 8 mismatch samples at tt, slow and fast, the largest differential
DC offset read 11.2 mV at the bandpass pins and 11.8 mV at the lowpass
pins. It is set by mismatch, so other parts can read more (own rows offset
and offset_lp, limit 20 mV).

The z reference is 19/29 of VDD, filtered by a resistor chain and two MIM
units with a pole near 90 kHz, so the supply reaches the output common mode
at f0 with a gain of only 0.045 to 0.057 (offset.supply_cm_gain), against
0.58 with the bare divider. The differential PSRR at f0 reads 31.9 to
48.1 dB over the corners and samples (own row psrr, limit 40 dB, not met
and listed in ``signoff/pending``). On the schematic the same circuit reads
about 10 dB more, so the drawn cell adds a supply path of its own that is
not found yet.

A 10 % supply droop in 100 ns moves the output common mode by 91 to 92 mV
at tt (180 mV of droop), 75 to 78 mV at slow and 105 to 106 mV at fast,
because the z common mode is set at 19/29 of VDD and follows it once the
vzref filter has settled (about 1.8 us). The differential output moves by
at most 2.3 mV with mismatch (``supplystep`` bench of records/records.toml at tt, slow and fast
with 8 samples).

In-band linearity
-----------------

HD3 at 3 f0 understates what a receiver sees in band, because the bandpass
cuts 3 f0 by about 22 dB at Q = 5. Two tones at f0 - 20 kHz and f0 + 20 kHz
of 200 mVpp each at the bandpass pins give IM3 of -41.4 dBc at worst (fast
sample 2; -46.0 at tt and -45.6 at slow), that is an output intercept of
2.1 to 3.4 Vpp differential (own row im3, limit -40 dBc, ``im3`` bench). z2
reads within 0.5 dB of the pins, so the transconductors make it and the
followers do not.

Noise
-----

The integrated bandpass output noise over 0.5 to 2 MHz at Q = 5 reads
309.6 uV at tt against the stretch goal of 300 uV. It is an estimate from
``.noise``, which ngspice can give because the filter is continuous-time.

.. image:: misquad_noise.png

Characteristics
---------------

The table below is generated from the sign-off runs named in its first
line. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, R and C
high) and fast (ff, 1.98 V, 85 C, R and C low). Two own corners run the
rows that every corner runs and one row of their own each: slow_high_supply
(ss, 1.98 V, -40 C, R and C high), where z rises furthest after release,
holds the wake-up at Q = 2 with a 0.3 V input, and fast_cold (ff, 1.98 V,
-40 C, R and C low), where the CMFB crosses over highest, holds its phase
margin. The CMFB margin is read by double injection at the break between
cmc and the sink gates. Rows judged with mismatch run 8
fixed-seed samples at each corner. "Extracted misquad_vdba" means both
VDBA instances are the C-only extraction of the drawn cell, while the bias,
the switches, the passives and the routed control logic are their
schematics or netlists.

.. include:: datasheet_table.rst

Behavioural model
-----------------

The real-number model (model/misquad.sv) takes its transconductance, excess
phase, z-node resistance and capacitance, R2 and C, follower gain, clipping
levels and wake-up time from block simulations at the corner of the run.
Its Q at Q = 5 agrees with the whole filter within 0.43 % at tt (row
model_q, run of e988121). The long records below were made with ``make
records`` on the circuit of ef2b9a2, before the new error amplifier, the
quiet vzref, the IM3 redesign and the CMFB changes, and have not been
repeated since. There
the model agreed within 0.67 % over 1.62 to 1.98 V and -40 to 85 C
(doc/records/summary.rst).

.. image:: misquad_model_f0.png

.. image:: misquad_model_q.png

The model's HD3 at the bandpass pins at f0 and Q = 5 reads -70.5 dBc at
400 mVpp and stays below -40 dBc up to about 880 mVpp, where the z swing
clips (circuit of ef2b9a2). At 400 mVpp the present whole filter reads
-67.4 to -62.9 dBc over the tt mismatch samples (row hd3).

.. image:: misquad_model_hd3.png

Layout
------

The one drawn cell, misquad_vdba, holds the OTA, its CMFB and its followers.
It measures 162.0 x 60.8 um (9,855 um2), with a closed guard ring around
the input pair and tails and around the PMOS devices. Its extraction serves
both VDBA instances, and the 12.7 pF of MIM capacitors per z pair stay at
the top level. On the extraction at tt the cell's transconductance into the
z loads is 38.04 uS, a differential signal at z turns into common mode at
-74.3 dB, and a common-mode input gives 0.0063 uS of differential output
current (``vdba_gm`` bench of signoff/vdba.toml).

.. image:: misquad_vdba.png

Open items
----------

Every binding row of the specification is met at tt, slow and fast with
their mismatch samples. At slow_hot (ss, 1.62 V, 85 C) f0 falls below
0.72 MHz on the present circuit, failing the f0 row. These items stand in
``signoff/pending``, with their figures:

- PSRR (own row): 31.9 dB at worst against 40 dB, see Offset and supply
  rejection.
- Noise (stretch): 309.6 uV against 300 uV at tt. Four recorded attempts
  on the schematic read 417, 292, 309 and 307 uV. The folding sources carry
  about half of the noise, almost all thermal, and cannot lose current
  without losing the wake-up at slow with a 0.3 V input.
- Area: the drawn cell is 9,855 um2 against the 7,000 um2 aimed at.
- Input common mode at the slow corner: see Input common-mode range.
- Crossings of the ranges: the whole-circuit ac, wake, cmfb, startup and
  hd3 benches were run at the crossings without mismatch, and ac with 8
  samples at the two passive crossings, on the circuit before the new error
  amplifier, the quiet vzref, the IM3 redesign and the CMFB changes. The offset, noise, ring
  and supply benches have not been run there.
- f0 at the extreme crossings read 0.723 to 0.736 MHz (ff, high passives,
  85 C) and 1.255 to 1.288 MHz (ss, low passives, -40 C) with 8 samples on
  that circuit, inside 0.72 to 1.30 MHz but the lowest by only 0.4 %. At
  slow_hot (ss, 1.62 V, 85 C) f0 falls below 0.72 MHz on the present
  circuit, failing the f0 row. This waits for the f0 trim.
- Device margin at the hot crossings with a 1.62 V supply: the least
  VDS - VDSAT of the z-node devices at the peaks of 400 mVpp read -0.024 V
  (slow and hot) and -0.052 V (fast and hot) on that circuit, where HD3
  read -54.7 and -51.4 dBc.
- The f0 trim and the highpass, bandstop and allpass responses are not
  built.

The crossing figures come from ``make crossings`` runs recorded in
doc/crossings.rst.

Sources and runs
----------------

.. list-table::
   :header-rows: 1

   * - Figures
     - Source
     - Run
   * - Characteristics table, gain, offset, PSRR, IM3, noise, residue
     - whole filter with the extracted VDBA cell, corners and samples
     - ``signoff run`` of signoff/misquad.toml, margin.toml and vdba.toml
       at commit e988121
   * - z_margin
     - schematic
     - ``signoff run signoff/margin.toml`` at commit e988121
   * - Cell transconductance and common-mode conversions
     - extracted cell, tt
     - ``signoff run signoff/vdba.toml`` at commit e988121
   * - Response, wake-up and noise plots
     - whole filter with the extracted VDBA cell, tt, no mismatch
     - ``make plots`` at commit e988121
   * - Supply droop
     - whole filter with the extracted VDBA cell, corners and samples
     - ``signoff sim records/records.toml supplystep`` at commit ab7f876
   * - Model Q against the transistors, f0 and Q against supply and
       temperature, HD3 against amplitude
     - model, with parameters from block simulations on the extracted cell
     - ``make records`` at commit ef2b9a2
   * - Live Q change
     - whole filter with the extracted VDBA cell, tt, slow and fast
     - ``make records`` at commit ef2b9a2
   * - Input common mode at 0.75 V at the slow corner
     - whole filter with the extracted VDBA cell, no mismatch
     - ``signoff sim signoff/misquad.toml hd3 --corner slow --at
       vincm=0.75`` at commit e988121
   * - Crossings
     - whole filter with the extracted VDBA cell, margin on the schematic
     - ``make crossings`` at commit 6d66667, doc/crossings.rst
   * - Layout picture
     - drawn cell
     - ``make picture``
