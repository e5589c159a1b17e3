Palvane runs outside CI
=======================

These runs were made once by hand, outside CI, and are recorded here with
their settings. Each names its bench, corner and netlist. Every netlist is the
schematic.

1. Common-mode leakthrough at two tone start phases
---------------------------------------------------

The cmleak deck was run with ngspice directly at tt, 16 kHz, without
mismatch, at tone start phases of 0 and 40 degrees, and its post script read
both runs. The table gives the figures.

=====================  ===========  ============
Figure                 0 degrees    40 degrees
=====================  ===========  ============
leak_db                -84.33       -82.44
gain_diff              9.9095       9.9096
e_offset_mv            0.033        0.041
outp_excursion_mv      99.9         98.6
=====================  ===========  ============

The two leak figures differ by 1.9 dB, against the 1 dB that the design
review asks for. Both lie more than 40 dB below the -40 dB limit, where the
leak is a few microvolts of e and the residue of the simulator's tolerance
is of the same size, so the spread is not a phase dependence of the
measurement at the limit. It is not yet shown at a leak near the limit, and
the 2 kHz mode was not run at two phases.

2. Channel at tighter tolerances
--------------------------------

The channel bench was run outside CI at tt with reltol 2e-5 (the sign-off
options use 1e-4), everything else as committed at the time, and its
per-clock trace was set against the sign-off run at tt. All 192 pairs of
decisions are equal, and so is every code. The table gives the figures.

================================  ============  =============
Figure                            reltol 1e-4   reltol 2e-5
================================  ============  =============
itd_err_us                        0.185         0.185
final_code                        92            92
smallest settled e (mV)           0.044         0.044
largest difference of e (uV)      7.4 (all 192 clocks), 4.0 (last 64)
iterations a clock                3456          5747
================================  ============  =============

The reltol 1e-4 run predates the step-shortening sources of frame.spice,
which the reltol 2e-5 run has. A run at reltol 5e-5 stopped at clock 136
with "timestep too small" at a clk edge, and one at 3e-5 stopped at the first
clk fall (see the failure note on whole-circuit transients).

3. Channel with a DC difference between the microphones
-------------------------------------------------------

Not run yet.
