# Misquad

Misquad is a fully differential second-order bandpass filter IP for SKY130 at 1.8 V, the IF channel filter of a duty-cycled receiver. The centre frequency is near 1 MHz, Q is 2, 5 or 10 from two pins, and the filter is ready 2 us after power-down is released. It is built from two voltage differencing buffered amplifiers (VDBAs) after the two-VDBA universal biquad of "Tunable Mixed-Mode Voltage Differencing Buffered Amplifier-Based Universal Filter with Independently High-Q Factor Controllability" (Section 3), made fully differential. Each transconductance is set by source degeneration on the same res_high_po as R2, and a constant-gm bias tracks that resistor, so Q becomes a resistor ratio and f0 an RC product.

```
                      R2 string (z2 - t2 - t5 - t10), NMOS tap switches on the input side
  inp/inn --1k--> [ misquad_switches ] ---------------------------+
                                                                  |
        +-------------------------------- z2 (C2 to VSS) ---------+---> followers ---> bpp/bpn
        |                                   ^
        |  +--> [ OTA1, -Gm1 ] --> z1 ------+---> followers ---> lpp/lpn (crossed)
        |  |        (C1 to VSS)             |
        +--+                      [ OTA2, +Gm2 ] <-- z1
           z2                  each OTA with its own PI CMFB on its followers' outputs

  [ misquad_bias ]  constant-gm beta multiplier, start-up, vzref = 19/29 VDD, bias-good
  [ misquad_ctrl ]  pd, qsel[1:0], ready -> en, en_b, clamp, sel_q2, sel_q5, sel_q10 (kit cells)
```

With w0 = sqrt(Gm1 Gm2 / C1 C2), the bandpass output is z2 = (s / R2 C2) / (s^2 + s / R2 C2 + w0^2) times the input, unity at f0 for every Q, and Q = R2 sqrt(Gm1 Gm2 C2 / C1).

## Results

Every figure in this table comes from one `signoff run signoff/misquad.toml` of commit 6d66667, with both VDBAs as the C-only extraction of the drawn misquad_vdba cell and the bias, switches and control as schematic netlists. Row z_margin comes from `signoff run signoff/margin.toml` of the same commit, on the schematic, because it probes devices by name. "Typical" is the tt corner without mismatch, or the range over the 8 fixed-seed mismatch samples at tt where the row is judged with mismatch. "Worst" covers tt, slow (ss, 1.62 V, -40 C, R and C high) and fast (ff, 1.98 V, 85 C, R and C low), with their samples. The rows below the line of specification rows are the project's own. Rows still open stand in `signoff/pending`.

| Row | Bench figure | Limit | Typical | Worst, every corner and sample | Netlist |
|---|---|---|---|---|---|
| function_typical | ac.f0_mhz | 0.72 to 1.3 MHz | 0.9418 to 0.9494 MHz | 0.9418 to 0.9494 | extracted VDBA |
| function | ac.f0_mhz | 0.72 to 1.3 MHz | 0.9418 to 0.9494 MHz | 0.7528 to 1.215 | extracted VDBA |
| f0 | ac.f0_mhz | 0.72 to 1.3 MHz | 0.9398 to 0.9587 MHz | 0.7506 (slow sample 8) to 1.225 (fast sample 1) | extracted VDBA |
| q5 | ac.q5 | 4.4 to 5.6 | 4.870 to 4.970 | 4.717 (slow sample 8) to 5.014 (fast sample 1) | extracted VDBA |
| f0_shift | ac.f0_shift_pct | <= 3 % | 0.798 to 0.827 % | 0.849 (slow sample 8) | extracted VDBA |
| wake_cm | wake.cm_settle_us | <= 2 us | 1.188 to 1.412 us | 1.739 (slow sample 7) | extracted VDBA |
| wake_bias | wake.bias_settle_us | <= 2 us | 0.665 to 0.840 us | 0.918 (slow sample 7) | extracted VDBA |
| hd3 | hd3.hd3_dbc | <= -40 dBc | -87.7 to -81.4 dBc | -63.0 (fast sample 5) | extracted VDBA |
| idd_active | supply.idd_active_ua | <= 400 uA | 301.3 to 342.1 uA | 342.1 (tt sample 5) | extracted VDBA |
| idd_powerdown | supply.idd_pd_ua | <= 1 uA | judged at fast only | 0.0037 (fast sample 6) | extracted VDBA |
| cmfb_pm | cmfb.pm_deg | >= 55 deg | 60.8 to 69.1 deg | 59.0 (fast sample 7) | extracted VDBA |
| loop_stability | ring.decay_np | >= 0 Np | 0.324 to 0.336 Np | 0.323 (fast sample 7) | extracted VDBA |
| startup | startup.bias_settle_us | <= 2 us | 0 to 0.823 us | 0.941 (slow sample 7) | extracted VDBA |
| noise | noise.bp_noise_uvrms | <= 300 uV (stretch) | 302.7 uV, missed | 302.7 (tt) | extracted VDBA |
| model_q | model.q_error_pct | <= 5 % | not built yet | | |
| ctrl_bench | ctrl.failures | <= 0 | 0 of 697,422 checks failed, on the RTL and on the routed netlist alike | | RTL and routed control |
| ctrl_reset | ctrl.unknown_outputs | <= 0 | 0 of 384 outputs (64 power-down states, 6 outputs), on the RTL and on the routed netlist alike | | RTL and routed control |
| ctrl_slack_slow | ctrl_flow.slack_slow_ns | >= 0 ns | 0.762 ns (hold; setup 3.535 ns), ss_n40C_1v60 | | routed control |
| ctrl_slack_fast | ctrl_flow.slack_fast_ns | >= 0 ns | 0.315 ns (hold; setup 5.266 ns), ff_100C_1v95 | | routed control |
| ctrl_route | ctrl_flow.violations | <= 0 | 0 (detailed-route DRC and antenna) | | routed control |
| vdba_area | misquad_vdba.area_um2 | reported (stretch) | 8,772 um2 | | drawn cell |
| function_input_cm_low | ac.f0_mhz at 0.3 V input | 0.72 to 1.3 MHz | 0.9417 to 0.9494 MHz | 0.7528 to 1.215 | extracted VDBA |
| wake_cm_input_cm_low | wake.cm_settle_us at 0.3 V input | <= 2 us | 1.225 to 1.451 us | 1.798 (slow) | extracted VDBA |
| cmfb_pm_input_cm_low | cmfb.pm_deg at 0.3 V input | >= 55 deg | 61.0 to 68.0 deg | 59.2 (fast) | extracted VDBA |
| offset | offset.bp_offset_mv | <= 20 mV | 0.47 to 8.35 mV | 8.63 (fast sample 8) | extracted VDBA |
| offset_lp | offset.lp_offset_mv | <= 20 mV | 0.98 to 9.93 mV | 10.10 (slow sample 2) | extracted VDBA |
| z_margin | margin.z_margin_min_v | >= 0 V | 0.075 V | 0.020 (fast) | schematic only |
| vdba_gm (signoff/vdba.toml) | vdba_gm.gm_us | 36.9 to 40.7 uS at tt | 38.33 uS | | extracted VDBA |

The same run prints figures that no row judges. The pin gain at f0 (ac.bp_peak_gain) reads 0.700 to 0.787, the PSRR at f0 (offset.psrr_db) 29.4 to 42.5 dB, bias-good comes 0.24 to 0.50 us after release (wake.ready_us), and the output common mode settles within 1.56 us of the end of a 1 us power-on ramp with pd low (startup.poweron_cm_settle_us). The crossings of the specification's ranges are in doc/crossings.rst.

The three ctrl_flow rows come from `signoff sim signoff/misquad.toml ctrl_flow` of commit 37b81fe, on the control logic placed and routed by OpenROAD-flow-scripts in a 40 x 40 um die, each corner timed with its library alone, a 10 ns virtual clock, 0.25 pF on every output and a 5% derate. No port has a flow buffer: each qsel pin drives its NOR2 alone, which the bench checks. The flow sizes the three sel buffers up from buf_2 to buf_4, whose limit at the slow library (0.26 pF) covers that load where buf_2's (0.15 pF) does not. The two ctrl rows come from `signoff sim signoff/misquad.toml ctrl` of commit 805e6bc, on the stand-in model described under Control logic.

Since commit 805e6bc the whole-circuit benches simulate the routed control netlist in place of the synthesised one. Without mismatch the figures are unchanged: ac at tt still reads f0 0.9418 to 0.9494 MHz and q5 4.922, wake at slow with a 0.3 V input common mode still settles in 1.798 us, and the active current at fast without mismatch reads 432.2 uA with either netlist. The power-down current at fast rises by about 0.4 nA, the leakage of the larger routed cells. The control's transistors take part in the mismatch draws, though, so every sample now draws differently and the sample figures above will move in the next whole run. On that commit the tt samples read f0 0.9436 to 0.9589 MHz, q5 4.867 to 4.947 and idd_active 325.5 to 358.3 uA, idd_powerdown reads at most 0.0036 uA at fast, and wake_cm and wake_bias read at most 1.625 and 0.815 us at slow.

## Design at a glance

| Block | File | Main figures at tt (block benches in benches/blocks/, schematic, no mismatch) |
|---|---|---|
| Bias | spice/misquad_bias.sp | constant-gm beta multiplier, K = 16, R_B of 11 unit segments (29.9 kOhm), I_U = 3.47 uA, vzref = 19/29 of VDD (1.178 V), timed wake-up boost on vbp, bias-good at 0.6 of the core current, 34.8 uA in all, bias-good 0.29 us after release |
| OTA | spice/misquad_ota.sp | NMOS-input folded cascode, low-threshold input pair W=16 L=0.5 at 14.4 uA, bridged 2Rs of 2 x 7 unit segments, Gm 39.2 uS, 13 folding source units (42 uA), about 28 uA per output branch, every output sink under CMFB control, output resistance 17.2 MOhm |
| CMFB | spice/misquad_cmfb.sp | resistive sense of the follower outputs with a 0.15 V level shift, replica follower reference, degenerated PMOS error amplifier, PI integrator preset while the clamps are closed, crossover 3.1 to 3.5 MHz with 63 to 69 deg |
| Followers | spice/misquad_follower.sp | NMOS source followers, W=16 L=0.5 at 13 uA |
| Switches | spice/misquad_switches.sp | NMOS tap switches W=96 L=0.15 (about 12 Ohm), NMOS z clamps W=4 L=0.5 |
| Top level | spice/misquad.sp | 2 x 3.18 pF MIM per z node, R2 strings of res_high_po w=1.41 |
| Control | rtl/misquad_ctrl.sv | 13 kit cells as routed (6 buf_4, 3 nor2_1, nor3b_2, nand2b_1, and2_1, inv_1) and 13 tap cells, qsel gated by NOR2 with pd |

The drawn VDBA cell measures 150.6 x 58.2 um (8,772 um2) against the plan's 5,000 um2. The bias cell draws 34.8 uA against the plan's 30 uA, and the CMFB crosses over at 2.2 to 4.0 MHz over the corners (extracted) rather than 0.7 to 1.2 MHz, because the faster loop is what brings the wake-up under 2 us. The design notes in doc/notes.rst explain each change, and doc/design_review.rst lists every review finding with the test or run that covers it.

## Layout

One VDBA cell, misquad_vdba, is drawn, and its extraction serves both instances in every whole-circuit bench. `layout/misquad_vdba.py` holds the device primitives (MOSFET rows, res_high_po segment rows, the MIM, taps and via stacks) and the top cell. The transconductor region (`layout/misquad_vdba_ota.py`) has the input pair in a common-centroid ABBA row with end dummies, interdigitated tails, folding sources, cascodes and output sinks, and the degeneration, tail and sink resistor segments interleaved p and n with dummies at the row ends. The common-mode region (`layout/misquad_vdba_cmfb.py`) holds the CMFB, with its sense and reference chains interleaved four ways, and the output followers. Both regions are routed with `layout/misquad_vdba_region.py`, whose board keeps each met1 and met2 wire clear of other nets and which also draws the resistor chains and the edge trunks that carry the met2 ports. The two regions sit side by side and share zp, zn, vbp, VDD and VSS on met3 tracks above them. `make` draws the cell into build/layout/, and `make picture` renders doc/misquad_vdba.png. `signoff/vdba.toml` judges the cell alone: DRC in the kit's KLayout deck and in Magic's full rules, LVS with Magic and Netgen, its extraction and its transconductance into the z loads.

![misquad_vdba](doc/misquad_vdba.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, driven through 1 kOhm per side, common mode 0.3 to 0.75 V (at the slow corner the common mode plus the signal peak must stay at or below 0.75 V, where a tap switch reads 278 Ohm) |
| pd | input | power-down, active high |
| qsel0, qsel1 | input | 00 selects Q = 2, 01 selects Q = 5, 10 and 11 select Q = 10; may float while pd is high |
| bpp, bpn | output | bandpass output, for 1 pF and 100 kOhm to VSS per side |
| lpp, lpn | output | lowpass output, same load |

## Gain and readiness

The bandpass transfer is unity at f0 at the z2 nodes, inside the loop. The pins see it through the source followers, whose gain is 0.78 to 0.80, so the bandpass gain at f0 at the pins is -2.1 to -3.1 dB over the corners, Q settings and samples (extracted VDBA cell). The ac bench prints it as bp_peak_gain.

"Ready within 2 us" covers the output common mode (within 10 mV of final) and the bias current (within 2 %), from the falling edge of pd. A tone that is present at release builds up with the filter's own envelope time constant 2Q/w0, so at Q = 5 it is still 27 to 55 % short of its final amplitude 2 us after a power-down pulse. Switching Q while active moves the bandpass common mode by 50 to 107 mV for about 0.5 us.

## Datasheet plots

`make plots` draws the datasheet's plots into doc/ with scripts/datasheet_plots.py. The first three come from `signoff sim` runs at tt without mismatch, on the whole filter with the extracted VDBA cell. The others come from long records of the behavioural model in doc/records/, which `make records` writes, and `make plots` stops with the name of any record that is missing. Each plot states its source below the axes.

| Plot | Data | Commit of the run |
|---|---|---|
| doc/misquad_response.png | bandpass and lowpass gain at the pins at Q = 2, 5 and 10, from the ac bench (ac_q0.dat to ac_q2.dat) | 0343e0f |
| doc/misquad_wake.png | bp and lp output common mode and supply current from pd release at Q = 2, from the wake bench (wake.dat) | 0343e0f |
| doc/misquad_noise.png | differential output noise density at the bp pins at Q = 5, from the noise bench (noise_bp.dat) | 0343e0f |
| doc/misquad_model_hd3.png | HD3 at the bp pins against the differential output amplitude at f0, Q = 5 | records not made yet |
| doc/misquad_model_f0.png, doc/misquad_model_q.png | f0 and Q against temperature, a curve for each supply and a panel for each qsel setting | records not made yet |

The records are CSV files with a header line, and their columns are read by name:

| File | Columns | Rows |
|---|---|---|
| doc/records/model_hd3.csv | amplitude_mvpp, hd3_dbc | differential amplitude at the bp pins (mVpp) and HD3 there (dBc), in any order, each amplitude once |
| doc/records/model_supply_temperature.csv | vdd, temp, qsel, f0_mhz, q | a full grid of supply (V) and temperature (C) at each qsel setting (00, 01, 10), each point once |

## Control logic

rtl/misquad_ctrl.sv decodes the pins into the bias enables, the z clamps and the R2 tap switches:

| pd | qsel1, qsel0 | en | en_b | clamp | sel_q2 | sel_q5 | sel_q10 |
|---|---|---|---|---|---|---|---|
| 1 | any, including X or floating | 0 | 1 | 1 | 0 | 0 | 0 |
| 0 | 00 | 1 | 0 | 1 until bias-good (ready), then 0 | 1 | 0 | 0 |
| 0 | 01 | 1 | 0 | 1 until bias-good, then 0 | 0 | 1 | 0 |
| 0 | 1x | 1 | 0 | 1 until bias-good, then 0 | 0 | 0 | 1 |

The whole-circuit benches simulate the routed netlist. `make` runs flow/ctrl_flow.sh, which places and routes the logic with the stock OpenROAD flow and writes its CDL with power pins, and copies the CDL and the routed Verilog into build/ctrl/. We keep them there because the ctrl_flow bench empties build/ctrl_flow/ when it runs. scripts/ctrl_cdl.py then writes build/ctrl/misquad_ctrl.spice in the port order of xctrl in spice/misquad.sp, with bus bits such as qsel[0] renamed qsel0. It stops if a cell's pins differ in name or order between the platform's CDL and the kit's SPICE netlist, if a port is missing or reaches no cell, or if an inner net reaches only one pin. The netlist holds the 13 logic cells and 13 tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1, which has no devices). The flow's fill cells are left out of the CDL by OpenROAD and have no devices in the kit's netlist either, and sky130hd places no decap cells. Every cell of the netlist must be listed in [library] cells of signoff/misquad.toml and signoff/margin.toml, because signoff supplies only the listed kit cells and ngspice stops on any other.

Bench ctrl (tb/ctrl_bench.sh) runs a self-checking testbench and a reset test in Icarus, each on the RTL and on the routed Verilog, with the kit's functional cell models. The testbench (tb/misquad_ctrl_tb.sv) ties ready to the bias_good output of the real-number model and drives pd and qsel through power-down with qsel at X and floating, release, every qsel code, live Q changes, a pd pulse shorter than the bias wake-up and a pd pulse while the clamp still waits. It checks the table in the middle of every 1 ns model step, that the clamp opens no sooner than 0.9 of the bias wake-up after the last release, and that bp and lp stay at zero while clamped. It also checks that a tone at f0 passes at Q = 2, and that the ratio of the gain at f0 to the larger gain an octave away rises from Q = 2 to 5 to 10 (about 3.2, 7.6 and 15). The reset test (tb/misquad_ctrl_reset.sv) holds pd high from time zero and steps ready and both qsel bits through 0, 1, X and Z, 64 states in all. Its figure unknown_outputs counts the outputs, over those states, that are X or Z or not at the table's level.

## Behavioural model

model/misquad.sv is a real-number model of the filter driven by the control outputs (en, clamp and the three tap selects). It keeps the loop as two differential state equations, advanced by the trapezoidal rule at each step of a 5 ns clock (1 ns in the control testbench):

    Ct z1' = -Gb (z2 - tau z2') - z1 / Rz
    Ct z2' =  Ga (z1 - tau z1') - z2 / Rz + (vin - z2) / (R2 + Rswitch + Rsource)

Ct is C + Cz per side, and Ga and Gb are the secant transconductances of i = Gm v (1 + a3 v^2), held to |i| <= Imax, at the OTA inputs. The pins see beta z2 and -beta z1, the z swing clips at z_clip, bias-good rises T_BIAS after en, and the output common mode is taken as settled T_SETTLE after the clamps open.

Bench model (model/model_bench.py) takes every parameter from block simulations at the corner of the run, through the sign-off's header and netlist, with the VDBA cell as its C-only extraction:

| Deck | What it simulates | Parameters |
|---|---|---|
| model/misquad_q5.sp | the whole filter, AC at Q = 5 | transistor_f0_mhz, transistor_q5, and the frequency at which the others are measured |
| model/vdba_ac.sp | one bias cell loading two VDBA cells; one with a differential test current into z, one with its z pair shorted for AC | Gm and its phase (tau), Rz and Cz of the z pair, the input capacitance (added to Cz), beta |
| model/passives.sp | the R2 strings and capacitor units as designed, with the tap switches | R2 to each tap, the switch's share, C |
| model/vdba_dc.sp | slow ramps of differential input and of z current | a3 from a fit of the input sweep, Imax where it levels off, z_clip where the z pair's own incremental loss reaches that of the Q = 10 string |
| model/wake.sp | bias, control and both VDBA cells with their capacitors and clamps, from pd release | T_BIAS, T_SETTLE |

It then sweeps the model in Icarus (model/misquad_model_bench.sv) and prints q_error_pct, the model's Q at Q = 5 against the whole filter's. At tt it reads 0.61 % (model Q 4.892, transistors 4.922, f0 0.950 against 0.946 MHz; `signoff sim signoff/misquad.toml model --corner tt` of commit 4f7a396). The string in model/passives.sp is written once more on purpose, so a slip in the top level's R2 shows as a Q error: the planted fault tests/faults/r2_q5_segment_length.patch gives the middle segment the first one's length and row model_q reads 25 %.

`make records` runs the long records on the model: the model bench at each supply (1.62, 1.8, 1.98 V) and temperature (-40, 27, 85 C) of the tt corner, the model's f0 and Q at every Q setting there, HD3 against amplitude at 1.8 V and 27 C, and the whole filter's common-mode bump when Q is switched live (bench qswitch of records/records.toml). model/records.py writes the CSV files and doc/records/summary.rst, failures included.

## Datasheet table

`make table` writes doc/datasheet_table.rst with scripts/datasheet_table.py from build/signoff/NAME/spec/values.csv of the last `signoff run` of misquad, margin and vdba, and stops with the name of any file that is missing or of a run that was not whole. Each row gives its limit, Min and Max over every corner and sample, Typ at tt, the corner and sample of the worst value and the netlists it was measured on. report.json does not record the commit, so TABLE_RUN names the runs, for example `make table TABLE_RUN="signoff runs of commit 1577024"`. The table in doc/ comes from `signoff run signoff/misquad.toml` of commit 1577024 alone, so z_margin and vdba_gm read "not in this run" there.

## Use

    make          # routes the control logic and writes its netlist (about 50 s from clean), the loop-break copy for the cmfb bench and the VDBA layout
    make sim      # the ac bench at the typical corner: f0 and Q at each qsel setting
    make check    # the script tests, then signoff run on every configuration in signoff/
    make crossings   # outside CI: the whole-circuit benches at the crossings of the ranges
    make ctrl_flow   # the control logic through the OpenROAD flow into build/ctrl_flow/, with its slacks and routing violations
    make records     # outside CI: the long records on the model and the live Q change, in doc/records/
    make plots       # outside CI: the datasheet plots in doc/
    make table TABLE_RUN="..."   # outside CI: doc/datasheet_table.rst from the last signoff run of each configuration

`make check` is the test command that CI runs (`.ci/run`). It prints `signoff/pending`, the list of what is not met or not built yet, before the sign-off run. The crossings and their figures are in doc/crossings.rst.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs the benches at the corners and with mismatch, and judges every row of `signoff/misquad.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails stands in `signoff/pending` |
| ngspice 45 | every bench, run by signoff |
| Yosys | synthesis of the control logic onto sky130_fd_sc_hd, inside the OpenROAD flow |
| OpenROAD and OpenROAD-flow-scripts (platform sky130hd, under $FLOW_HOME) | places and routes the control logic without port buffers, and times it at the slow and fast libraries, run by signoff |
| Python 3 (standard library) | the writer of the routed control netlist, the loop-break generator and the waveform measurements |
| matplotlib 3.11.2 | the datasheet plots, installed by CI and by `make plots` |
| KLayout 0.30 (klayout.db in Python) | draws the VDBA cell and renders its picture; its kit deck checks DRC |
| Magic 8.3 and Netgen 1.5 | DRC in the full rules, extraction and LVS, run by signoff |
| Icarus Verilog 13 | the real-number model's tests, and the control testbench and reset test of bench ctrl |
| SKY130 PDK under $PDK_ROOT | sky130_fd_pr devices and sky130_fd_sc_hd cells |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file: misquad_bias, misquad_ota, misquad_cmfb, misquad_follower, misquad_vdba, misquad_switches and the top level misquad |
| layout/ | the klayout.db scripts that draw misquad_vdba, and the script of its picture |
| model/ | misquad.sv, the real-number model, its Icarus bench, the block decks and model_bench.py of bench model, and records.py of `make records` |
| rtl/, flow/ | misquad_ctrl.sv and its OpenROAD flow: configuration, constraints, runner and slack report |
| tb/ | the control testbench, its reset test and ctrl_bench.sh, the command of bench ctrl |
| records/ | the configuration that `make records` runs for the live Q change |
| benches/ | the sign-off decks (ac, ring, wake, hd3, margin, supply, cmfb, startup, noise, offset), their fixture, and block benches in benches/blocks/, run from their folder with `ngspice -b` |
| scripts/ | ctrl_cdl.py (SPICE netlist of the routed control logic), ctrl_flow_figures.py (figures of the control flow), probe_netlist.py (generated loop-break copy), measure.py (waveform figures), datasheet_plots.py (datasheet plots), datasheet_table.py (datasheet table) |
| signoff/ | misquad.toml (the whole filter, with the extracted VDBA cell), the locked misquad.limits.toml, vdba.toml (the drawn cell alone), margin.toml (device margins on the schematic), pending |
| crossings/ | the configuration that `make crossings` runs, with the crossing corners |
| tests/ | tests of the scripts and of the layout's primitives and regions, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, design notes, crossings, the picture of the layout (generated by `make picture`), the datasheet plots (generated by `make plots`), the min, typ and max table (generated by `make table`) |
