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

The table follows section 5 of the datasheet and gives the worst figure of
each row at each corner (tt / ss_cold / ff_hot), over both modes and every
mismatch sample. Every figure comes from one whole sign-off of a clean
clone of commit ea9ed93 through `.ci/run` (SIGNOFF OPEN on
signoff/palvane.toml with every miss on the pending list, SIGNOFF PASS on
signoff/xi10_stage.toml). "Extracted" means the drawn xi10 core with every
other block as its schematic and estimated wire loads on the digital
nodes, and "model" means the real-number model with parameters from block
runs at the same corner. Rows that are not met or not built stand in
`signoff/pending`, which sign-off prints with their reasons.

| Row | Limit | tt / ss_cold / ff_hot | Netlist, bench |
|---|---|---|---|
| channel_itd_tt, channel_itd_corners | at most 0.5 us | 0.009 / 0.007 / 0.005 us (code 104 against 104) | extracted, channel |
| channel_agree | at least 95 % | 96.9 / 100 / 95.8 % | model against extracted, channel |
| channel_code | at most 20 steps | 0 / 0 / 0 | model against extracted, channel |
| logic_slips (project) | at most 0 | 0 / 0 / 0 | extracted, channel |
| channel_iterations (project) | at most 3000 | 2896 / 2897 / 2987 | extracted, channel |
| model_xi10 | at most 2 % of full scale | 0.24 / 0.23 / 0.27 % | model against extracted, model_xi10 |
| model_itd (stretch) | at most 1 us rms | 0.34 us at tt | model, model_itd |
| noise_xi10 (estimate) | at most 100 uVrms | 49.8 / 30.4 / 47.7 uVrms | extracted, noise |
| gain_xi10 | at most 2 % | 0.49 / 0.50 / 0.63 % | extracted, gain |
| core_gain | at most 2 % | 0.49 / 0.50 / 0.69 % | extracted core alone, core_gain |
| cm_leak | at most -40 dB | -69.9 / -66.5 / -65.7 dB | extracted, cmleak |
| e_offset (project) | at most 2 mV | 1.20 / 0.70 / 2.75 mV, not met | extracted, cmleak |
| settle_xi10, settle_ddt | at most 0.1 % | 0.068 % and 0.080 % at ss_cold | extracted, settle |
| pm_xi10, pm_ddt | at least 60 deg | 80.8 deg worst | schematic, stability |
| a0_amp (project) | at least 72 dB | 61.3 / 48.1 / 62.5 dB, not met | schematic, stability |
| clock_hold (project) | at least 3 | 3.93 / 3.25 / 3.81 | extracted, clock |
| clock_gap (project) | at least 3 ns | 4.99 / 6.52 / 4.33 ns | extracted, clock |
| comparator_offset (project) | at most 3 mV | 1.99 / 1.59 / 2.64 mV | schematic, comparator |
| dac_scale (project) | at most 1 % | 0.48 / 0.70 / 0.69 % | extracted, dac_scale |
| dac_linearity (project) | at most 0.5 steps | 0.22 / 0.21 / 0.25 steps | extracted, dac_scale |
| dac_map (project) | at most 0 plates | 0 / 0 / 0 | extracted, dac_map |
| d_offset (stretch) | at most 3.2 mV | 1.28 / 1.05 / 2.81 mV | extracted, doffset |
| power_16k, power_2k | at most 10 uW, 3 uW | 5.25 uW, 1.94 uW at tt | extracted with the flow's logic netlist, power |
| lms_bench, lms_reset | at most 0 | 0 failures, 0 unknown outputs | RTL in Icarus |
| lms_route, lms_slack_slow, lms_slack_fast | 0 violations, slack at least 0 | 0, 0.561 ns, 0.232 ns | routed logic, lms_flow |

The datasheet gives the power by part, the model's parameters at each
corner, its delay sweeps, the ITD error at 29 us and against amplitude,
and the plots. The plots in `doc/` were drawn by `make plots` with PLOT_RUN
set to the signoff folder of that CI run, the amplitude plot by
`make itd-amplitude` with RUN set to it, and the layout picture by
`make layout-plot`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, Icarus Verilog 13, Yosys with read_slang, OpenROAD,
OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh 8.6 with tcllib, KLayout
with its Python module in `$PYTHON_EXE`, gnuplot (for the plots and their
tests) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Commands

The first three work on a fresh machine with nothing built before.

```
make flow            # the stock OpenROAD flow on lms_update into build/flow (about a minute)
make channel         # the whole channel at tt on transistors and the model: code trace and figures (about 17 minutes)
make channel-sweep   # the channel at ss_cold and ff_hot for the inputs of tests/cases/channel_sweep.txt
make check           # build, Tcl tests, the layout, then signoff run on both configurations
make plots           # the datasheet's plots from the logs of a finished signoff run (PLOT_RUN)
make accuracy        # the channel at ss_cold and ff_hot for tests/cases/accuracy.txt, against the model's balance point
make itd-amplitude   # the model's ITD error against microphone amplitude from a finished signoff run (RUN)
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
