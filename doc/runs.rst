Palvane runs outside CI
=======================

These runs were made once, outside CI, and are recorded here with
their settings. Each names its bench, corner and netlist. Sections 1 and 2
ran on the schematic of every block; sections 3 and 4 name their netlists.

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

The channel deck was run at tt on the schematic of every block (the circuit
of commit be57133), once as committed and once with the microphone sources'
DC levels 0.1 mV apart (x+ 50 uV above vdd/2 and x- 50 uV below), the
largest difference that the datasheet allows. The first run went through
``signoff sim``, the second through the same bench script with the two
source lines edited, side by side. The table gives the figures.

================================  ==============  ==================
Figure                            DC levels equal  0.1 mV apart
================================  ==============  ==================
itd_err_us                        0.037            0.185
final_code                        100              92
codes over the last 64 clocks     96 to 104        87 to 95
mean of the last 64 codes         101.4            91.0
logic_slips                       0                0
smallest settled e (mV)           0.101            0.103
iterations a clock                5966             5928
wall time (min)                   81               80
================================  ==============  ==================

The 0.1 mV difference moved the converged code by 10.4 codes (0.148 us),
close to the 0.16 us dead band per 0.1 mV that the datasheet gives for a
1 kHz, 100 mV tone, and the ITD error stays inside 0.5 us.

4. Crossing corners
-------------------

Each block's shortest bench was run with ``signoff sim`` on a scratch
configuration that includes the project's and adds four corners, which the
table defines. The supply of the two slow corners is 1.08 V.

==============  =======  =======  ======  ===========
Corner          Devices  Supply   Temp    Passives
==============  =======  =======  ======  ===========
ss_hot          ss       1.08 V   70 C    wcs
ff_cold_low     ff       1.08 V   0 C     bcs
ss_bcs          ss       1.08 V   0 C     bcs
ff_wcs          ff       1.32 V   70 C    wcs
==============  =======  =======  ======  ===========

The xi10 stage is the extracted netlist of the drawn core, and every other
block is its schematic. The table gives the worst figure of both modes at
each corner.

=========================  ==========  ===========  ==========  ==========  =========
Figure (bench)             ss_hot      ff_cold_low  ss_bcs      ff_wcs      Limit
=========================  ==========  ===========  ==========  ==========  =========
clock.hold_margin          3.58        4.12         3.31        3.85        >= 3
clock.gap_ns               6.51        4.21         5.60        3.91        >= 3
gain.xi10_err_pct          0.631       0.470        0.557       0.652       <= 2
settle.xi10_pct            0.035       0.023        0.050       0.066       <= 0.1
settle.ddt_pct             0.055       0.031        0.065       0.222       <= 0.1
stability.xi10_pm_deg      87.97       87.54        87.04       87.85       >= 60
stability.ddt_pm_deg       89.12       88.89        88.43       89.15       >= 60
stability.a0_min_db        44.96       54.32        61.72       51.76       >= 72
comparator.offset_mv       1.99        1.89         1.64        2.71        <= 3
=========================  ==========  ===========  ==========  ==========  =========

The first gain run at ff_wcs in 2 kHz mode stopped with "timestep too small"
at 500.008 us, while the error comparator decided right after a 1 us step.
The bench phases now carry unloaded sources whose corners lead every strobe
rise and phi1e fall by 1 us, 100 ns and 10 ns, and the run above completed
with them.

The clock and comparator rows were run again after the comparator's input
pair was enlarged (commit e7f27d8), and the other rows are from the circuit
before that change. The comparator figure is the worst of 10 mismatch
samples on its schematic. At ss_bcs one trial of sample 3 stopped with
"timestep too small" at a strobe fall, so that figure is the worst of the
nine complete samples, and the case stands in the pending list. Before the
change the comparator read 2.84, 2.69, 2.34 and 3.79 mV at the four
corners. The dac_scale bench was not run at the crossing
corners, because it misses its row at the sign-off corners on the drawn
core already.

settle.ddt_pct misses 0.1 % at ff_wcs in 2 kHz mode. The specification sets
the settling rows at ss_cold only, so this case stands in the pending list
with its figure. a0_min_db falls to 45.0 dB at ss_hot in 2 kHz mode, below
its 48.1 dB at the sign-off corners, and stays pending with a0_amp.
