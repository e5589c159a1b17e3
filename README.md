# Palvane

Palvane is a one-axis gradient-flow acoustic bearing front end in IHP SG13G2
(sg13_lv devices, 1.2 V, 0 C to 70 C). It takes two opposite microphones of an
array 10 mm across and delivers a 12-bit interaural time difference (ITD) code,
LSB 14.23 ns, within 10 uW. Switched-capacitor stages with correlated double
sampling form the spatial gradient xi10 and the common-mode derivative, a
binary MIM DAC scales the derivative by the code and subtracts it from xi10,
and a sign-sign LMS counter steps the code until the error e vanishes. The
method follows Micropower Gradient Flow Acoustic Localizer (Stanačević and
Cauwenberghs, Sections II and III).

```
 MICP ──┬─────────────► xi10_stage (2 x cascode_inverter, C1/C2, DAC arrays) ──► outp, outn ─► comparator ─► err_pos ─┐
 MICN ──┤                        ▲ bottom plates                                                                      │
        │                  dac_switches ◄── sgn, m[6:0] ◄── lms_update (12-bit counter) ◄── lclk ─────────────────────┤
        │                        ▲ dout, ddum                                                                        │
        └─────────────► xi00_derivative (2 x cascode_inverter, C1d in 8 segments) ──► ddum, dout ─► comparator ─► ddt_pos
 IBIAS ─► bias_mirror ─► vbp, vcp, vcn        VDD ─► reference_divider ─► vref        CLK ─► clock_phases ─► phases
```

Each analog block is one hand-written SPICE subcircuit in `spice/`, and
`spice/palvane_analog.spice` joins them. The logic is `rtl/lms_update.sv`.
The datasheet is `doc/datasheet.rst`, the review of the plan
`doc/design_review.rst`, and every design failure met so far has a note in
`doc/failures/`.

## Results

The table gives each figure with the bench, corner and netlist that made it.
Every netlist is the schematic; the drawn core does not exist yet. The
figures come from one whole `signoff run` of a clean clone (through
`.ci/run`, 77 minutes). That run ended SIGNOFF FAIL on one item only: the
pending row of the stretch row model_itd, which gates nothing, so sign-off
asked for the row to go. The row was removed afterwards and the run was not
repeated; every other miss was on the pending list. Rows that are not met
or not built stand in `signoff/pending`, which sign-off prints with their
reasons.

| Figure | Limit | Result | Bench, corner, netlist |
|---|---|---|---|
| ITD error after convergence | at most 0.5 us | 0.185 us (code 92 against 104) | channel, tt, schematic |
| ITD error after convergence, slow and fast corners | at most 0.5 us (project row) | 0.003 / 0.185 us | channel, ss_cold / ff_hot, schematic |
| Logic slips of the channel | at most 0 (project row) | 0 / 0 / 0 | channel, tt / ss_cold / ff_hot, schematic |
| Newton iterations a clock of the channel | at most 3000 (project row) | 5879 / 5993 / 5542 | channel, tt / ss_cold / ff_hot, schematic; not met |
| phi2 hold over a comparator's decision time for 10 uV | at least 3 (project row) | 3.68 / 3.25 / 3.94 | clock, tt / ss_cold / ff_hot, schematic |
| Non-overlap gap of phi1 and phi2 | at least 3 ns (project row) | 4.08 / 5.12 / 3.65 ns | clock, tt / ss_cold / ff_hot, schematic |
| xi10 input noise, 100 Hz to 1 kHz, 16 kHz (estimate) | at most 100 uVrms | 49.8 / 54.8 / 52.2 uVrms | noise, tt / ss_cold / ff_hot, schematic |
| Common-mode leakthrough, 10 mismatch samples | at most -40 dB | -70.6 / -70.1 / -62.9 dB worst | cmleak, tt / ss_cold / ff_hot, both modes, schematic |
| Gradient gain error | at most 2 % | 0.43 / 0.44 / 1.08 % worst | gain, tt / ss_cold / ff_hot, both modes, schematic |
| Settling at the strobe, xi10 | at most 0.1 % | 0.052 % (16 kHz), 0.012 % (2 kHz) | settle, ss_cold, schematic |
| Settling at the strobe, derivative | at most 0.1 % | 0.040 % (16 kHz), 0.003 % (2 kHz) | settle, ss_cold, schematic |
| Phase margin, both amplifiers | at least 60 deg | 87.4 deg worst | stability, all corners, both modes, schematic |
| Open-loop gain over the output swing | at least 72 dB (project row) | 55.5 dB worst, 62.3 dB at mid-rail (tt, 16 kHz) | stability, all corners, schematic; not met |
| Offset of e, 10 mismatch samples | at most 2 mV (project row) | 1.02 / 0.58 / 42.1 mV worst | cmleak, tt / ss_cold / ff_hot, schematic; not met at ff_hot |
| Power at 16 kHz | at most 10 uW | 7.47 uW | power, tt, schematic and gate-level logic |
| Power at 2 kHz | at most 3 uW | 6.58 uW | power, tt, schematic and gate-level logic; not met |

At tt and ff_hot the code dithers between 87 and 95 over the last 64 clocks,
one DAC level below the true delay. A line fitted to e against D over those
clocks at tt crosses D = 0 at e = 0.73 mV, an offset of the error path that
flips the decisions where the residue of half a DAC step is smaller. At
ss_cold the code dithers between 103 and 105.

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, Icarus Verilog 13, Yosys with read_slang, tclsh 8.6 with
tcllib and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Commands

Both work on a fresh machine with nothing built before.

```
make channel   # the whole channel at tt on transistors: code trace and figures (about 70 minutes)
make check     # build, Tcl and Icarus tests, then signoff run on signoff/palvane.toml
```

`make gates-test` runs the synthesised logic as kit transistors for 41 clocks;
it takes about 13 minutes and is not part of `make check`.
