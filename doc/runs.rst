Palvane runs outside CI
=======================

These runs were made once, outside CI, and are recorded here with
their settings. Each names its bench, corner and netlist. Section 1 ran on
the schematic of every block, and the other sections name their netlists.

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

The channel bench was run at tt for 192 clocks with ``signoff sim`` at
commit 9a60030, once at the options that the channel uses (reltol 1e-4 from
the configuration, the default chgtol, trtol 7) and once at reltol 2e-5,
chgtol 1e-15 and trtol 1, and the two per-clock traces were compared. All
192 pairs of decisions are equal, and so is every code. The table gives the
figures.

================================  ==================  ======================
Figure                            Channel's options   Tighter tolerances
================================  ==================  ======================
itd_err_us                        0.007               0.007
final_code                        104                 104
smallest settled e (mV)           0.0108              0.0090
decisions against e               6                   6
iterations a clock                2839                11696
run time (min)                    13.5                59
================================  ==================  ======================

The two traces of e differ by at most 3.7 uV over the 192 clocks, both read
20 ns and 1 ns ahead of the strobe, and D by at most 6.9 uV, inside the
10 uV to which the channel must resolve e. The same comparison on the
circuit before these changes (reltol 1e-4 with chgtol 1e-15 against reltol
2e-5) had found every decision equal and e within 5.2 uV.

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

Two of these cases were run once more after the derivative amplifier was
made eight units wide. The comparator bench at ss_bcs, on the schematic at
commit e5454d7, completed every trial of all ten samples, with 1.61 mV at
worst. The settle bench at ff_wcs was run with ``signoff sim`` on the
scratch configuration at commit e5454d7 (vcn 10 pF), and from copies of the
settle deck of the CI run of commit e35d86d with its corner lines and the
decoupling of commit 1fadf52 (vcn 5 pF). The table gives both. Before the
wider amplifier the corner read 0.066 % and 0.222 % at worst over both
modes (table above).

========================  ===================  ===================
Decoupling of vcn         16 kHz, xi10 / ddt   2 kHz, xi10 / ddt
========================  ===================  ===================
10 pF                     0.25 / 0.33 %        0.35 / 1.03 %
5 pF                      0.78 / 1.01 %        0.32 / 0.89 %
========================  ===================  ===================

In 16 kHz mode the derivative's amplifiers kick vcn by 68 mV at the start of
phi2, and the outputs follow its recovery (failure note "Derivative settling
missed in 2 kHz mode after wider vcn decoupling"). In 2 kHz mode vcn has settled 200 us into phi2, and the
outputs drift on a curve while each T-switch midpoint sits 7 mV to 14 mV
from its summing node. The case stays in the pending list.

5. Channel sweep
----------------

``make channel-sweep`` ran the channel bench for 192 clocks at ss_cold and
ff_hot at the six inputs of tests/cases/channel_sweep.txt, six runs at a
time, at commit 9a60030 (the raised-cosine clk edges with a corner every
1 ns, bridges with 1 ns edges at the corner's supply, wire loads on the
digital nodes, the default chgtol and trtol 7). The xi10 stage is the
extracted netlist of the drawn core, and every other block is its
schematic. The true code is the delay over 14.23 ns, and the ITD error is
the mean of the last 64 codes against the true delay. The table gives each
run.

==========  =======  ========  =======  ======  =========  ===========  =======  ==============  =======  =========
Case        Corner   Delay     Tone     Peak    Result     Iterations   Final    Last 64 codes   True     ITD error
                     (us)      (Hz)     (mV)               a clock      code                     code     (us)
==========  =======  ========  =======  ======  =========  ===========  =======  ==============  =======  =========
neg_1k      ss_cold  -1.137    1000     100     completed  2852         -88      -89 to -88      -79.9    0.123
neg_1k      ff_hot   -1.137    1000     100     completed  2867         -76      -81 to -73      -79.9    0.041
low_250     ss_cold  0.683     250      100     completed  2848         56       51 to 57        48.0     0.102
low_250     ff_hot   0.683     250      100     completed  2848         56       40 to 67        48.0     0.083
low_200     ss_cold  1.252     200      100     completed  2835         88       86 to 92        88.0     0.000
low_200     ff_hot   1.252     200      100     completed  2852         104      68 to 116       88.0     0.089
high_4k     ss_cold  -1.594    4000     40      completed  2877         -104     -105 to -104    -112.0   0.107
high_4k     ff_hot   -1.594    4000     40      completed  2943         -104     -105 to -103    -112.0   0.114
mid_2k      ss_cold  -0.398    2000     60      completed  2887         -24      -25 to -24      -28.0    0.049
mid_2k      ff_hot   -0.398    2000     60      completed  2991         -24      -26 to -24      -28.0    0.046
third_1k    ss_cold  1.480     1000     33      completed  2837         104      103 to 104      104.0    0.007
third_1k    ff_hot   1.480     1000     33      completed  2869         92       87 to 95        104.0    0.185
==========  =======  ========  =======  ======  =========  ===========  =======  ==============  =======  =========

Every run completed with no logic slip, and each took 15 to 16 minutes
with six side by side. No input stopped at the default chgtol, so the
channel deck uses it. For a pure tone the loop dithers at the DAC level
boundary nearest its balance point, so a delay that lies on a level reads up
to half a level plus one code (0.128 us) away. Every run but one reads
inside that bound. The 200 Hz tone at ff_hot wanders over 48 codes, because
the error slope at 200 Hz is a fifth of that at 1 kHz and the strobe's
kickback at ff_hot (failure note "Error decisions against e at ff_hot") is
an offset of about 0.36 mV, so many decisions near balance go against e
(105 of 192). The tone at a third of full scale at ff_hot is the run
outside the bound. Its delay lies on a level boundary, where the full-scale
tone reads 0.005 us, but it stalls one DAC level low (0.185 us) for the same
reason, as the design review found before these changes.

6. Error decisions at ff_hot
----------------------------

The channel bench was run at ff_hot for 192 clocks at commit 9a60030 in the
specification's case, with the xi10 stage extracted. It prints e read 20 ns
and 1 ns ahead of every strobe. The error comparator decided against e in
18 clocks, the same 18 for either reading, with e between -0.058 mV and
-0.344 mV, and it decided err_pos = 0 for every e of -0.389 mV and below.
The comparator bench without mismatch at ff_hot, at the same commit, reads
thresholds of +0.0125 mV and -0.0125 mV after a low and a high decision,
its search resolution. The offset therefore lies in the strobe's kickback
into the xi10 outputs, which the failure note "Error decisions against e at
ff_hot" traces.

7. Model comparison without the 2 kHz chgtol
--------------------------------------------

The model's block runs set chgtol to 1e-17 in 2 kHz mode, as the DAC bench
does. model_xi10 was run at tt with ``signoff sim`` once with the option, at
commit 82378e6, and once with it removed, in a copy of the tree of commit
88d7b64, whose model_xi10 bench and block runs are those of 82378e6. The
table gives both runs, each with the machine's other cores busy.

=====================  ===============  ===============
Figure                 chgtol 1e-17     default chgtol
=====================  ===============  ===============
err_pct_fs, 16 kHz     1.2153 %         1.2153 %
err_pct_fs, 2 kHz      0.1480 %         0.1485 %
Wall time, both modes  4 min 12 s       3 min 4 s
=====================  ===============  ===============

The 2 kHz figure moves by 0.0005 % of full scale, and the run is about a
minute shorter. The option stays, because the DAC bench found that the
default moved the e of single bits by up to 2 % in 2 kHz mode, and the
model's steps are fitted from the same kind of run.

8. Offset of e under the end dummies' mismatch draws
-----------------------------------------------------

The CI run of commit e35d86d read e_offset at 2.75 mV for mismatch sample
10 at ff_hot in 2 kHz mode, against 2 mV, where earlier runs had read
1.93 mV at worst. The cmleak bench of that sample was run again from a copy
of its deck with one change each, with ngspice outside the project. The
table gives the three runs.

==========================================  ==========  ==========
Netlist of the xi10 stage                   e_offset    Leakthrough
==========================================  ==========  ==========
Extracted with the end dummies (CI run)     2.745 mV    -65.7 dB
Extracted before the dummies (122dce1)      1.164 mV    -96.9 dB
With the two dummy capacitors deleted       1.202 mV    -101.7 dB
==========================================  ==========  ==========

Deleting the dummies, whose plates are both on vss, changes nothing
electrically. It only gives every device after them in the extracted
netlist the mismatch values that the same sample drew before. The 2.75 mV
is therefore another draw of the same distribution, not a change of the
circuit. Its ten samples at ff_hot in 2 kHz mode spread with 1.36 mV rms,
and two of them exceed 2 mV, so e_offset stands in the pending list. Raising
vcn's decoupling from 5 pF to 10 pF moved sample 10 by 4 uV.


9. Accuracy run
---------------

``make accuracy`` ran the channel bench for 192 clocks at ss_cold and
ff_hot at the four inputs of tests/cases/accuracy.txt, two runs at a time,
from a clean clone of commit 1fadf52. Its circuit differs from that of the
datasheet's CI run only in 1 pF rather than 2 pF on ibias. The xi10 stage
is the extracted netlist of the drawn core, and every other block is its
schematic. Each run also closes the model's loop on the parameters of its
own corner (model bias). The true code is the delay over 14.23 ns, and the
ITD bias is the mean of the last 64 codes less the true delay. The table
gives each run.

===========  =======  ========  =====  ======  ==========  ========  ======  ===========  =======  =========  ==========  =========
Case         Corner   Delay     Tone   Peak    Iterations  Against   True    Last 64      Mean     ITD bias   Model bias  Agreement
                      (us)      (Hz)   (mV)    a clock     e         code    codes        code     (us)       (us)        (%)
===========  =======  ========  =====  ======  ==========  ========  ======  ===========  =======  =========  ==========  =========
acc_pos_1k   ss_cold  1.300     1000   100     2912        0         91.3    87 to 88     87.5     -0.055     -0.055      100
acc_pos_1k   ff_hot   1.300     1000   100     3010        21        91.3    87 to 89     87.6     -0.053     -0.053      98.4
acc_neg_1k   ss_cold  -1.050    1000   100     2908        0         -73.8   -73 to -72   -72.5    +0.018     +0.018      100
acc_neg_1k   ff_hot   -1.050    1000   100     3011        10        -73.8   -73 to -71   -72.4    +0.020     +0.016      94.8
acc_pos_500  ss_cold  0.800     500    100     2941        9         56.2    55 to 57     55.6     -0.009     -0.009      100
acc_pos_500  ff_hot   0.800     500    100     2957        63        56.2    50 to 58     54.6     -0.023     -0.012      81.8
acc_third    ss_cold  -1.420    1000   33      2905        19        -99.8   -105 to -103 -104.4   -0.066     -0.066      99.5
acc_third    ff_hot   -1.420    1000   33      2935        95        -99.8   -95 to -87   -91.0    +0.125     +0.125      98.4
===========  =======  ========  =====  ======  ==========  ========  ======  ===========  =======  =========  ==========  =========

Every run completed with no logic slip, in 15 to 17 minutes each. The
transistors settle where the model settles on the same corner's
parameters, within 0.004 us in seven runs and 0.011 us in the 500 Hz run
at ff_hot, whose decisions go against e in 63 clocks because the error
slope at 500 Hz is half that at 1 kHz and the strobe's kickback at ff_hot
is an offset of about 0.24 mV. The loop dithers about the DAC level
boundary nearest its balance point, so every run reads within half a
level and one code (0.128 us) of the true delay. The tone at a third of
full scale at ff_hot dithers about code -88, the next boundary toward zero
from the nearest one (-104), and reads 0.125 us, as the model does. The two full-scale 1 kHz runs at ff_hot
took 3010 and 3011 iterations a clock, just above the 3000 that the
project's channel_iterations row holds for the specification's case.
