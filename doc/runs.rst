Palvane runs outside CI
=======================

These runs were made once, outside CI, and are recorded here with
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

The committed channel deck was run at tt outside signoff, once with its own
options (reltol 1e-4, chgtol 1e-15) and once with reltol 2e-5 and the
default chgtol, and the two per-clock traces were compared. All 192 pairs of
decisions are equal, and so is every code. The table gives the figures.

================================  ===========================  ============
Figure                            reltol 1e-4, chgtol 1e-15    reltol 2e-5
================================  ===========================  ============
itd_err_us                        0.185                        0.185
final_code                        92                           92
smallest settled e (mV)           0.045                        0.044
iterations a clock                5879                         5747
================================  ===========================  ============

The two traces of e differ by at most 5.2 uV over the 192 clocks, inside the
10 uV to which the channel must resolve e. Two other tries at tighter
tolerances stopped with "timestep too small" at a clk edge, at reltol 5e-5
in clock 136 and at reltol 3e-5 at the first clk fall (see the failure note
on whole-circuit transients).

3. Channel with a DC difference between the microphones
-------------------------------------------------------

Not run yet.
