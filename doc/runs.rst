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

Not run yet: the channel does not complete at reltol 1e-4 (see the failure
note on whole-circuit transients), so there is no run whose decisions could
be compared.

3. Channel with a DC difference between the microphones
-------------------------------------------------------

Not run yet, for the same reason.
