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

  [ misquad_bias ]  constant-gm beta multiplier, start-up, vzref = 0.69 VDD, bias-good
  [ misquad_ctrl ]  pd, qsel[1:0], ready -> en, en_b, clamp, sel_q2, sel_q5, sel_q10 (kit cells)
```

With w0 = sqrt(Gm1 Gm2 / C1 C2), the bandpass output is z2 = (s / R2 C2) / (s^2 + s / R2 C2 + w0^2) times the input, unity at f0 for every Q, and Q = R2 sqrt(Gm1 Gm2 C2 / C1).

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, driven through 1 kOhm per side, common mode 0.3 to 0.75 V (see the limits below) |
| pd | input | power-down, active high |
| qsel0, qsel1 | input | 00 selects Q = 2, 01 selects Q = 5, 10 and 11 select Q = 10; may float while pd is high |
| bpp, bpn | output | bandpass output, for 1 pF and 100 kOhm to VSS per side |
| lpp, lpn | output | lowpass output, same load |

## Use

    make          # builds the control netlist and the loop-break copy for the cmfb bench
    make sim      # the ac bench at the typical corner: f0 and Q at each qsel setting
    make check    # the script tests, then signoff run on every configuration in signoff/

`make check` is the test command that CI runs (`.ci/run`).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs the benches at the corners and with mismatch, and judges every row of `signoff/misquad.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails stands in `signoff/pending` |
| ngspice 45 | every bench, run by signoff |
| Yosys with read_slang | synthesis of the control logic onto sky130_fd_sc_hd |
| Python 3 (standard library) | the control netlist generator, the loop-break generator and the waveform measurements |
| SKY130 PDK under $PDK_ROOT | sky130_fd_pr devices and sky130_fd_sc_hd cells |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file: misquad_bias, misquad_ota, misquad_cmfb, misquad_follower, misquad_vdba, misquad_switches and the top level misquad |
| rtl/, flow/ | misquad_ctrl.sv and its Yosys script |
| benches/ | the sign-off decks (ac, ring, wake, hd3, supply, cmfb, startup, noise), their fixture, and block benches in benches/blocks/ |
| scripts/ | ctrl_spice.py (generated control netlist), probe_netlist.py (generated loop-break copy), measure.py (waveform figures) |
| signoff/ | misquad.toml, the locked misquad.limits.toml, pending |
| tests/ | tests of the scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, design notes |
