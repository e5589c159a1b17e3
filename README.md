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
`spice/palvane_analog.spice` joins them. The logic is `rtl/lms_update.sv`,
placed and routed on sg13g2_stdcell by the stock OpenROAD flow from the
design configuration and constraints in `flow/lms_update/`.
The xi10 core is also drawn: `layout/xi10_stage.py` writes its GDS from the
kit's PCells, and every bench simulates its extracted netlist. The datasheet,
the design review and a note on every design failure met so far are in
`doc/`.

## Results

The table gives each figure with the bench, corner and netlist that made it.
"Extracted" means the drawn xi10 core with every other block as its
schematic, with estimated wire loads on the digital nodes. The figures come
from one whole sign-off of a clean clone of commit 3fca284 through
`.ci/run` (17 minutes of wall time and 103 CPU-minutes on 8 cores, SIGNOFF
PASS on signoff/xi10_stage.toml and SIGNOFF OPEN on signoff/palvane.toml
with every miss on the pending list), except where a row names another
run. Rows that are not met or not built stand in `signoff/pending`, which
sign-off prints with their reasons.

| Figure | Limit | Result | Bench, corner, netlist |
|---|---|---|---|
| ITD error after convergence | at most 0.5 us | 0.007 us (code 104 against 104, dithering 103 to 104) | channel, tt, extracted |
| ITD error after convergence, slow and fast corners | at most 0.5 us (project row) | 0.007 / 0.005 us (codes 104 / 104) | channel, ss_cold / ff_hot, extracted |
| Logic slips of the channel | at most 0 (project row) | 0 / 0 / 0 | channel, tt / ss_cold / ff_hot, extracted |
| Newton iterations a clock of the channel | at most 3000 (project row) | 2841 / 2830 / 2931 | channel, tt / ss_cold / ff_hot, extracted |
| Channel at six other inputs, 192 clocks | completes (design review M2) | 12 of 12 completed, 2835 to 2991 iterations a clock | channel sweep, ss_cold and ff_hot, extracted (commit 9a60030), outside CI |
| ITD error with the microphones' DC levels 0.1 mV apart | none (design review R3) | 0.185 us (code 92) | channel, tt, schematic (commit be57133), outside CI |
| phi2 hold over a comparator's decision time for 10 uV | at least 3 (project row) | 3.90 / 3.26 / 3.79 | clock, tt / ss_cold / ff_hot, extracted |
| Non-overlap gap of phi1 and phi2 | at least 3 ns (project row) | 4.99 / 6.52 / 4.33 ns | clock, tt / ss_cold / ff_hot, extracted |
| xi10 input noise, 100 Hz to 1 kHz, 16 kHz (estimate) | at most 100 uVrms | 35.7 / 69.6 / 47.6 uVrms | noise, tt / ss_cold / ff_hot, extracted |
| Gradient gain error | at most 2 % | 0.50 / 0.51 / 0.64 % worst of both modes | gain, tt / ss_cold / ff_hot, extracted |
| Gradient gain error of the drawn core alone | at most 2 % | 0.50 / 0.51 / 0.70 % worst of both modes | core_gain, tt / ss_cold / ff_hot, extracted (signoff/xi10_stage.toml, SIGNOFF PASS) |
| Extracted coupling, summing node to output | at most 1 fF a side (design review DR1) | 0.047 fF (p), 0.014 fF (n) | gain, extracted |
| Common-mode leakthrough, 10 mismatch samples | at most -40 dB | -76.0 / -73.1 / -73.5 dB worst of both modes | cmleak, tt / ss_cold / ff_hot, extracted |
| Offset of e, 10 mismatch samples | at most 2 mV (project row) | 1.58 / 1.24 / 1.93 mV worst (2 kHz) | cmleak, tt / ss_cold / ff_hot, extracted |
| Offset of D, 10 mismatch samples | at most 3.2 mV (stretch row) | 0.99 / 1.06 / 1.45 mV worst (2 kHz) | doffset, tt / ss_cold / ff_hot, extracted |
| Settling at the strobe, xi10 and derivative | at most 0.1 % | 0.025 % and 0.051 % worst of both modes | settle, ss_cold, extracted |
| Phase margin, both amplifiers | at least 60 deg | 87.4 deg worst | stability, all corners, both modes, schematic |
| Open-loop gain over the output swing | at least 72 dB (project row) | 48.1 dB worst (ss_cold, 2 kHz), 62.8 dB at tt, 16 kHz | stability, all corners, schematic; not met |
| Comparator input offset, 10 mismatch samples | at most 3 mV (project row) | 1.99 / 1.59 / 2.64 mV | comparator, tt / ss_cold / ff_hot, schematic |
| DAC step against k x 0.2277 us | at most 1 % (project row) | 0.18 / 0.99 / 0.999 % (16 kHz), 0.27 / 0.76 / 1.44 % (2 kHz) | dac_scale, tt / ss_cold / ff_hot, extracted; not met |
| DAC bit against its share of the full code | at most 0.5 steps (project row) | 0.023 / 0.046 / 0.34 steps worst of both modes | dac_scale, tt / ss_cold / ff_hot, extracted |
| DAC plates off their node, every bit and both signs | at most 0 (project row) | 0 / 0 / 0 (dout 94 to 100 mV from vref) | dac_map, tt / ss_cold / ff_hot, extracted |
| Power at 16 kHz | at most 10 uW | 2.03 uW | power, tt, extracted and the flow's logic netlist (commit 5448ca2, `signoff sim signoff/palvane.toml power --corner tt`) |
| Power at 2 kHz | at most 3 uW | 1.12 uW | power, tt, extracted and the flow's logic netlist (same run) |
| Routing violations of the logic | at most 0 | 0 | lms_flow, routed lms_update (commit 5448ca2, `make flow`, then `signoff sim signoff/palvane.toml lms_flow --corner tt`) |
| Worst setup or hold slack of the logic, 5 % derate | at least 0 ns | 0.561 / 0.232 ns | lms_flow, slow / fast Liberty with the flow's SPEF (same run) |

The power divides as the table shows (power, tt, extracted, the run of
commit 5448ca2 above).

| Part | 16 kHz | 2 kHz |
|---|---|---|
| Signal path, bias, reference and DAC | 1.889 uW | 1.073 uW |
| Comparators | 0.022 uW | 0.004 uW |
| clock_phases | 0.049 uW | 0.010 uW |
| Logic, the flow's netlist | 0.068 uW | 0.033 uW |

The DAC scale misses its row at ff_hot in 2 kHz mode (1.44 %) and sits at
0.99 % and 0.999 % at ss_cold and ff_hot in 16 kHz mode. The kit's capacitor
corners scale the cparasitic that stands for C2d's wiring share, while the
extracted wiring of the DAC units stays fixed, which moves the scale by
about 0.8 % at ss_cold and ff_hot. In 2 kHz mode the figures were 1.38 /
1.66 / 2.80 % in the run before the wire loads went onto the DAC switches
and comparators and the bench phases' lead corners were merged; which of
the two moved them was not separated. The bits agree with their binary
shares of the full code (DAC bit row above).

The channel's error decisions at ff_hot go against e for e down to
-0.34 mV. That offset is the strobe's kickback into the xi10 outputs, not
the comparator's own offset or the instant at which e is read (failure note
"Error decisions against e at ff_hot").

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, Icarus Verilog 13, Yosys with read_slang, OpenROAD,
OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh 8.6 with tcllib, KLayout
with its Python module in `$PYTHON_EXE` and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Commands

All three work on a fresh machine with nothing built before.

```
make flow            # the stock OpenROAD flow on lms_update into build/flow (about a minute)
make channel         # the whole channel at tt on transistors: code trace and figures (about 15 minutes)
make channel-sweep   # the channel at ss_cold and ff_hot for the inputs of tests/cases/channel_sweep.txt
make check           # build, Tcl tests, the layout, then signoff run on both configurations
```

`make channel-sweep` runs each case with its own signoff output folder under
build/sweep, SWEEP_JOBS (4) at a time, and prints where each code settled.
It took 31 minutes with six jobs on 8 cores and is not part of `make check`. The
channel bench reads its input from PALVANE_TAU_US, PALVANE_TONE_HZ,
PALVANE_AMP_V and PALVANE_CLOCKS, by default the specification's case. The
project must sit in a path without capitals, because ngspice lowercases the
path that d_cosim opens.

`make flow` took 61 s of wall time and 73 s of CPU time at commit 5448ca2,
and `make gates-test`, which runs the flow's netlist as kit transistors for
41 clocks, took 8.5 minutes with 10 of 10 checks passed. Neither of these
times was taken in CI. gates-test is not part of `make check`.
