Palvane datasheet
=================

1. Description
--------------

Palvane estimates the interaural time difference (ITD) between two opposite
microphones of a four-microphone array 10 mm across, where the largest ITD
is 29.15 us. It is built in IHP SG13G2 with sg13_lv devices, runs from
1.2 V and draws 5.3 uW in 16 kHz mode and 1.9 uW in 2 kHz mode, and
delivers a 12-bit code with an LSB of 14.23 ns. The method is the gradient
flow of Micropower Gradient Flow Acoustic Localizer, Sections II and III.

With x+ = s(t + tau/2) and x- = s(t - tau/2), the difference x+ - x- is
close to tau ds/dt. The gradient stage forms e = 10 (x+ - x-) from the
samples at the end of each half period, and the derivative stage forms
D = Gd (xcm[n] - xcm[n-1/2]) of the common mode. The DAC couples k units of
D into the n-side summing node, so at code k

    e = (2 tau C1 / C2 - k cu Gd T / (2 C2)) ds/dt,

which vanishes at tau = k cu Gd T / (4 C1). With cu = 2.168 fF, C1 = 999 fF
and Gd = C1d / C2d = 6.72, one DAC step is 0.2277 us at 16 kHz. Both
stages lag a moving input, which shortens the span of D that the DAC
subtracts, so C1d is drawn 3.1 % larger in 16 kHz mode and 1.3 % larger in
2 kHz mode to keep that step under a tone. The counter steps by +1 when
sgn(e) equals sgn(D) and by -1 otherwise, and its top bits, rounded as
(itd + 8) >>> 4 and clamped to plus and minus 127, set the DAC.

Every gain element is a cascoded pseudo-nMOS inverter in weak inversion,
reset through a T-switch in phi1 with its feedback capacitor on vref, so each
output settles around vref in phi2 and the amplifier's offset and flicker
noise cancel. A 1 pF capacitor on each T-switch midpoint holds that
amplifier's own trip point through phi2, so the open inner device has almost
no voltage across it.

The block diagram shows the signal path and the loop.

::

   MICP --+--> xi10_stage (C1/C2, DAC arrays) --> outp, outn --> comparator --> err_pos --+
   MICN --+                ^ bottom plates                                                |
          |          dac_switches <-- sgn, m[6:0] <-- lms_update (12-bit counter) <-------+
          |                ^ dout, ddum                                                   |
          +--> xi00_derivative (C1d in 8 segments) --> ddum, dout --> comparator --> ddt_pos
   IBIAS --> bias_mirror     VDD --> reference_divider --> vref     CLK --> clock_phases

2. Pins
-------

The pins are listed below.

=========  =========  ==========================================================
Pin        Direction  Function
=========  =========  ==========================================================
VDD, VSS   supply     1.2 V nominal, 1.08 V to 1.32 V
MICP       analog in  x(+1,0), AC-coupled, biased from the same node as MICN
MICN       analog in  x(-1,0), AC-coupled, biased from the same node as MICP
IBIAS      analog in  100 nA into an nMOS diode, in both modes
CLK        digital    16 kHz or 2 kHz, 50 % duty cycle within 1 %
FS16K      digital    static: high for 16 kHz and full bias, low for 2 kHz
RST_N      digital    clears the ITD counter, active low; rises while CLK is
                      high, at least 1 us after the CLK edge
ITD[11:0]  digital    ITD code, two's complement, LSB 14.23 ns
=========  =========  ==========================================================

The microphone pins sit near VDD/2 with 100 mV peak full scale. Their DC
levels must differ by at most 0.1 mV: the gradient stage amplifies x+ - x- by
10 down to DC, and at a 1 kHz, 100 mV tone every 0.1 mV of difference is a
dead band of 0.16 us around the true delay. Both pins must therefore be
AC-coupled and biased from one node.

3. Operating conditions
-----------------------

The IP is specified over the conditions in the table. The three sign-off
corners are the typical one and the two ends of process, supply and
temperature.

====================  =============================================================
Condition             Range
====================  =============================================================
Supply                1.08 V to 1.32 V
Temperature           0 C to 70 C
Input                 100 mV peak full scale a microphone, 1 kohm source
Band, 16 kHz mode     100 Hz to 1.5 kHz
Band, 2 kHz mode      50 Hz to 300 Hz
Bias                  100 nA into IBIAS
Corner tt             tt devices, typical passives, 1.20 V, 27 C
Corner ss_cold        ss devices, wcs passives, 1.08 V, 0 C
Corner ff_hot         ff devices, bcs passives, 1.32 V, 70 C
====================  =============================================================

4. Blocks
---------

Each block is one subcircuit in ``spice/``, and the logic is
``rtl/lms_update.sv``.

====================  =============================================================
Cell                  Contents
====================  =============================================================
cascode_inverter      input nMOS 1/4 um, nMOS cascode 2/8 um, pMOS cascode 2/1 um,
                      pMOS source 1/4 um; 230 nA at 16 kHz, a quarter at 2 kHz
derivative_amplifier  cascode_inverter eight times as wide, so that its lag behind
                      a moving input does not grow with the DAC load
xi10_stage            two amplifiers, C1 = 5 x 0.2 pF and C2 = 0.2 pF a side, input
                      and feedback transmission gates, reset T-switch of two
                      0.15/0.13 um nMOS with a 1 pF midpoint hold, both 7-bit DAC
                      arrays of 2.168 fF units with 17 dummy units on each summing
                      node; drawn (section 9)
xi00_derivative       two derivative amplifiers; C1d of 16 units in eight
                      segments (seven parked on vref at 2 kHz), 42.8 fF for
                      segment 0 and 43.7 fF for the others, C2d = 46 units and
                      their 10 fF wiring share at every corner, T-switches as in
                      xi10_stage; the dummy's C1d plates sit on vss
dac_switches          per bit and side a plate switch onto vref or the side's bus;
                      the buses rest on vref in phi1 and carry dout or ddum by sign
                      in phi2
comparator            StrongARM latch with 39 um2 input devices (28/1.4 um) and a
                      NOR output latch
bias_mirror           IBIAS mirror, 4:1 mode ratio, cascode biases from a replica on
                      an rhigh resistor, decoupling of 5 pF on vcn and 2 pF on
                      ibias, vbp and vcp
reference_divider     vref = VDD/2 from 2 x 2.4 Mohm rhigh with 20 pF
clock_phases          non-overlapping phi1 and phi2 with complements, phi1e, the
                      comparator strobe and the logic clock
lms_update            saturating 12-bit counter and the rounded, clamped DAC level;
                      192 cells of sg13g2_stdcell after the stock OpenROAD flow
====================  =============================================================

Every internal switching node of clock_phases, comparator and dac_switches
carries an estimated wire load (the kit's cparasitic at 0.15 fF a
micrometre of its expected length, 0.6 fF to 7 fF). The comparator's output
latch carries a nodeset, which gives the operating point a state to start
from and is overwritten by the first strobe.

5. Results
----------

Every figure in this section comes from one whole sign-off of a clean clone
of commit ea9ed93 through ``.ci/run`` (the CI run below), unless a line
names another run. The transistor figures simulate the drawn xi10 core as
extracted (capacitance only) with every other block as its schematic and
estimated wire loads. Model figures use the real-number model with
parameters from block runs at the same corner. The table gives the worst
figure of each row at each corner, over both modes and every mismatch
sample where the row has them. A dash marks a corner at which the row is
not judged.

=====================  ==============  ==========  ==========  ==========  ===========  ===========
Row                    Limit           tt          ss_cold     ff_hot      Netlist      Bench
=====================  ==============  ==========  ==========  ==========  ===========  ===========
channel_itd_tt         <= 0.5 us       0.009       --          --          extracted    channel
channel_itd_corners    <= 0.5 us       --          0.007       0.005       extracted    channel
channel_agree          >= 95 %         96.9        100         95.8        model vs.    channel
                                                                           extracted
channel_code           <= 20 steps     0           0           0           model vs.    channel
                                                                           extracted
logic_slips            <= 0 clocks     0           0           0           extracted    channel
channel_iterations     <= 3000         2896        2897        2987        extracted    channel
model_xi10             <= 2 % FS       0.24        0.23        0.27        model vs.    model_xi10
                                                                           extracted
model_itd (stretch)    <= 1 us rms     0.34        --          --          model        model_itd
noise_xi10             <= 100 uVrms    49.8        30.4        47.7        extracted    noise
gain_xi10              <= 2 %          0.49        0.50        0.63        extracted    gain
cm_leak                <= -40 dB       -69.9       -66.5       -65.7       extracted    cmleak
e_offset               <= 2 mV         1.20        0.70        2.75        extracted    cmleak
settle_xi10            <= 0.1 %        --          0.068       --          extracted    settle
settle_ddt             <= 0.1 %        --          0.080       --          extracted    settle
pm_xi10                >= 60 deg       88.1        87.5        87.8        schematic    stability
pm_ddt                 >= 60 deg       83.9        80.8        83.7        schematic    stability
a0_amp                 >= 72 dB        61.3        48.1        62.5        schematic    stability
clock_hold             >= 3            3.93        3.25        3.81        extracted    clock
clock_gap              >= 3 ns         4.99        6.52        4.33        extracted    clock
comparator_offset      <= 3 mV         1.99        1.59        2.64        schematic    comparator
dac_scale              <= 1 %          0.48        0.70        0.69        extracted    dac_scale
dac_linearity          <= 0.5 steps    0.22        0.21        0.25        extracted    dac_scale
dac_map                <= 0 plates     0           0           0           extracted    dac_map
d_offset (stretch)     <= 3.2 mV       1.28        1.05        2.81        extracted    doffset
power_16k              <= 10 uW        5.25        --          --          extracted,   power
                                                                           flow logic
power_2k               <= 3 uW         1.94        --          --          extracted,   power
                                                                           flow logic
lms_bench              <= 0 failures   0           --          --          RTL          lms_bench
lms_reset              <= 0 outputs    0           --          --          RTL          lms_reset
lms_route              <= 0            0           --          --          routed       lms_flow
lms_slack_slow         >= 0 ns         0.561       --          --          routed       lms_flow
lms_slack_fast         >= 0 ns         0.232       --          --          routed       lms_flow
core_gain              <= 2 %          0.49        0.50        0.69        extracted    core_gain
=====================  ==============  ==========  ==========  ==========  ===========  ===========

Rows channel_itd_tt, channel_agree, channel_code, model_xi10, model_itd,
noise_xi10, cm_leak, gain_xi10, settle_xi10, settle_ddt, pm_xi10, pm_ddt,
power_16k, power_2k and the lms rows are the specification's, and
core_gain is the drawn core's own configuration. The others are the
project's. model_itd and d_offset are stretch rows, which are printed and
gate nothing. The sign-off of palvane.toml ended SIGNOFF OPEN, with 27 of
29 spec items passed and a0_amp and e_offset on the pending list
(section 10), and its three planted faults caught: DAC bits 2 and 3
swapped (dac_map, 8 plates), the select of DAC bit 5 taken from bit 4
(model_xi10, 2.5 % to 10.2 % of full scale over the corners and modes) and
a counter that wraps at the top (lms_bench). The sign-off of
xi10_stage.toml ended SIGNOFF PASS, with its layout fault caught. The whole
CI run took 44.6 minutes of wall time and 192.3 CPU-minutes on six cores,
while the accuracy run of the runs document and scratch simulations
shared the machine's other two cores.

The channel runs 192 clocks of the specification's case, a 1 kHz, 100 mV
tone at 1.480 us (code 104), in 16 kHz mode from reset, with the logic
under co-simulation. The code climbs one step a clock until it nears code
104, with a pause near code 90 at ff_hot, and then dithers about the true
code. The plot shows the trace at each corner from the CI run.

.. image:: channel_code.png

The channel's error decisions agree with the model's, fed the
transistors' own code, in 186, 192 and 184 of 192 clocks at tt, ss_cold
and ff_hot. The model takes each comparator's trip point from its
parameter run (-0.15 mV, -0.07 mV and -0.24 mV for the error comparator),
and the decisions that go against e read 6, 0 and 15 clocks. With 0.1 mV
added to the model's e, the recorded case of the design review's DR3,
agreement is 96.9 %, 96.4 % and 100 %. The model's own closed loop ends on
code 104 at every corner, as the transistors do.

The noise is an estimate: ngspice has no periodic noise analysis, so the
noise bench adds the .noise of each stage held in its amplify phase to
the sampled kT/C of the netlist's capacitors. The plot gives the
input-referred density at tt. The tt figure read 35.7 uVrms in the CI run
of commit e5e12d3, 70.9 uVrms in that of commit e35d86d and 49.8 uVrms
here, while the circuit changed only in the derivative stage and the bias
decoupling. The noise deck finds its operating point only through
ngspice's transient fallback at tt (section 10), which may set it.

.. image:: noise_spectrum.png

The power divides as the table shows (power, tt, the CI run). The two
derivative amplifiers, eight units wide, draw most of the signal path's
share.

=======================================  ========  ========
Part                                     16 kHz    2 kHz
=======================================  ========  ========
Signal path, bias, reference and DAC     5.115 uW  1.892 uW
Comparators                              0.022 uW  0.004 uW
clock_phases                             0.049 uW  0.010 uW
Logic, the flow's netlist                0.068 uW  0.033 uW
Total                                    5.253 uW  1.938 uW
=======================================  ========  ========

6. Model
--------

The real-number model in ``model/`` is SystemVerilog and runs in Icarus.
Each block is a module that follows its equation at the phase edges:

- xi10_stage holds x+ and x- at the fall of phi1e and forms
  e = (Gx/2) ((x+[n-1/2] - x-[n]) - (x-[n-1/2] - x+[n])) + e0 - q at the
  strobe, one term for each side's C1.
- xi00_derivative gives D = Gd (xcm[n] - xcm[n-1/2]) + D0.
- dac gives the charge q = k s (1 - d \|k\|) D for level k, with the step s
  and droop d of the polarity in use.
- comparator decides e > t (and D > t) 5 ns after the strobe.
- lms_update is the RTL itself.

The parameters come from a block run of the DAC path (both stages, the DAC
switches, both comparators, bias and reference, with bench phases) at the
same corner and mode, which every model bench makes for itself. The run
holds a tone period at code zero and half a period at each of +7, -7,
+127 and -127 under a tone at fs/16 at 2 us in 16 kHz mode, and six
clocks at zero and three a level under a tone at fs/8 in 2 kHz mode. A
line fit against the model with unit gains gives Gx, e0, Gd and D0, and a
fit on the remainder gives s and d for each sign. In 16 kHz mode a
staircase at code zero follows, with e in 0.04 mV steps and D in 0.8 mV steps, and the
comparators' trip points t are read there against e and D 20 ns ahead of
the strobe, so they carry the strobe's kickback. Gx and Gd are read at the
strobe, so they also carry the settling residue (at most 0.080 % at
ss_cold, settle), which has no parameter of its own. The table gives the
16 kHz parameters of the channel bench in the CI run.

=====================  ==========  ==========  ==========
Parameter              tt          ss_cold     ff_hot
=====================  ==========  ==========  ==========
Gx                     9.949       9.939       9.944
e0 (mV)                -0.076      -0.037      -0.126
Gd                     6.288       6.376       6.181
D0 (mV)                0.052       -0.017      0.128
s, positive            0.011545    0.011379    0.011718
d, positive            7.0e-6      1.3e-5      6.9e-6
s, negative            0.011530    0.011362    0.011699
d, negative            2.7e-6      6.4e-6      6.3e-7
t, error (mV)          -0.147      -0.066      -0.235
t, derivative (mV)     -1.39       +0.24       -2.12
=====================  ==========  ==========  ==========

The scale that these parameters give, Gd s / Gx, lies within 0.2 % of the
tt value at every corner, since a larger Gd at ss_cold goes with a smaller
step. The error comparator's trip point and e0 together are the error
path's systematic offset. The model carries the trip points that its
staircase reads at code zero with the bench's own phases (10 ns edges
through 100 ohm) into the ITD error against amplitude below.

model_xi10 compares the model with the transistors on the xi10 output in a
second run of the same path with a tone at 0.7 of the first, 80 mV, at
-7 us, and a level that changes every two clocks through both polarities
up to full code. The worst difference is 0.24 %, 0.23 % and 0.27 % of the
250 mV full scale in 16 kHz mode and 0.07 %, 0.02 % and 0.22 % in 2 kHz
mode.

model_itd runs the model at tt on seeded broadband noise, 35 mV rms over
100 Hz to 1.5 kHz with independent microphone noise 35 dB below, at eight
delays from -19.3 us to 18.4 us for 4096 clocks each. The ITD error over
the last 1024 clocks is 0.34 us rms. The same bench sweeps a 1 kHz tone
across DAC level 6 in eighths of a step, 192 clocks each, and a tone over
the whole range in both modes, 2400 clocks each. The plot gives the
settled code less the true delay (model_itd, tt, the CI run).

.. image:: itd_transfer.png

In 16 kHz mode the settled code stays within 0.11 us of the true delay
over the whole range, and the sweep across level 6 reads within 0.40
steps at all nine points. In 2 kHz mode the 250 Hz tone settles short by
up to 0.54 us at 28 us (1.9 %), against 0.27 us before C1d was enlarged
for 2 kHz mode, while dac_scale under a ramp reads the full code within
0.31 % there (section 10).

The ITD error that each corner's DAC scale implies at a delay of 29 us is
the full code's error in dac_scale times 29 us. The table gives it for the
positive and the negative full code (dac_scale, the CI run). A scale that
reads short makes the code read long.

=========  ==================  ==================
Corner     16 kHz mode (us)    2 kHz mode (us)
=========  ==================  ==================
tt         +0.108 / +0.132     +0.042 / +0.072
ss_cold    +0.139 / +0.158     +0.009 / +0.030
ff_hot     +0.175 / +0.200     +0.065 / +0.090
=========  ==================  ==================

The error path's systematic offset (e0 and the error comparator's trip
point) is a dead band around the true delay that grows as the tone gets
quieter or lower. ``make itd-amplitude`` runs the model from reset for
4096 clocks at every corner, from 1.8 mV to 100 mV peak, on the
parameters of the CI run, and reads the mean code of the last 1024
clocks. The table gives the error at 1.48 us (and at 28.5 us for the
1 kHz tone) with the measured offsets, at 100 mV and 10 mV peak, and at
100 mV with the mismatch budget added to e (the root sum of squares of
the worst e_offset and comparator_offset samples at that corner, 1.6 mV to
3.8 mV), whichever sign is worse.

=========  ==================  ==================  ==================  ==================  ==============
Corner     1 kHz, 16 kHz       1 kHz at 28.5 us    200 Hz, 16 kHz      200 Hz, 2 kHz       1 kHz, with
           100 / 10 mV (us)    100 / 10 mV (us)    100 / 10 mV (us)    100 / 10 mV (us)    budget (us)
=========  ==================  ==================  ==================  ==================  ==============
tt         -0.007 / -0.185     +0.074 / +0.047     0.000 / +0.664      -0.007 / -0.448     -0.441
ss_cold    -0.007 / -0.005     +0.072 / -0.104     -0.008 / -0.122     -0.007 / -0.690     -0.213
ff_hot     -0.007 / -0.185     +0.072 / -0.104     +0.004 / +1.794     -0.220 / -1.385     -0.441
=========  ==================  ==================  ==================  ==================  ==============

At ff_hot the whole channel's error offset is about 0.36 mV (failure note
"Error decisions against e at ff_hot"), larger than the model's trip point
of -0.235 mV (the parameter table of this section), so the ff_hot entries
below 100 mV understate the transistors' error: the channel sweep's 33 mV
tone already reads 0.185 us there (runs document, section 5, commit
9a60030).

With the measured offsets the full-scale tone reads within half a DAC
level and one code (0.128 us) at every corner and tone, except the 2 kHz
mode at ff_hot. The mismatch budget, which the comparators' own offsets
dominate, widens the dead band to 0.2 us to 0.4 us at 1 kHz and to more
than 1 us at 200 Hz. The plot gives the worst of the measured case and
both signs of the budget at 1.48 us for every corner and tone (make
itd-amplitude on the CI run).

.. image:: itd_amplitude.png

7. Logic
--------

lms_update is checked in Icarus by lms_bench, which compares every output
twice a clock with a reference written from the update and DAC equations.
It covers every sign pair, both saturation ends, the DAC level and sign at
7, 8, -8, -9, 2047 and -2048 and at every code on a walk over the range,
asynchronous resets in mid-count and 24,000 seeded random clocks, and it
runs a second lms_update inside the model's closed loop and checks each of
its updates. lms_reset starts every input unknown and counts unknown
output bits at twelve instants around reset. The table gives the figures
of the CI run.

================================  ==========
Figure                            Value
================================  ==========
lms_bench failures                0
lms_reset unknown outputs         0
Routing violations                0
Worst slack, slow corner          0.561 ns
Worst slack, fast corner          0.232 ns
================================  ==========

The stock OpenROAD flow (``make flow``) places and routes the logic on
sg13g2_stdcell at the slow and fast corners. Its constraints clock lclk at
the 62.5 us period of 16 kHz mode, which covers 2 kHz mode as well, with a
5 % derate. The decisions must settle 10 ns before the lclk edge, RST_N
must rise between 900 ns and half a period after it, and the code must
settle within half a period, before phi2 uses it. Hold is the worst check
at both corners. The power bench and ``make gates-test`` take the logic
from the flow's own CDL netlist.

8. Timing
---------

The clk edges set every phase. At the rising edge the strobe rises at once
and both comparators decide at the end of phi2. phi2 is held for a chain of
eight long-channel inverters and then falls, phi1e rises with it, and phi1
and the logic clock rise after the non-overlap gap. At the falling edge phi1e
falls at once, which is the sampling instant, phi1 falls after the same
chain, and phi2 rises after the gap. The table gives the clock bench's
figures from the CI run, with the decision time of a comparator for a
10 uV input on the same strobe.

==========================  =======  =======  =======
Figure                      tt       ss_cold  ff_hot
==========================  =======  =======  =======
Hold after strobe (ns)      19.5     23.4     18.5
Decision for 10 uV (ns)     5.00     7.19     4.89
Hold over decision          3.90     3.26     3.79
Shorter gap (ns)            4.99     6.52     4.33
phi1e ahead of phi1 (ns)    20.2     24.2     19.1
==========================  =======  =======  =======

The project holds the hold at three decision times or more and both gaps at
3 ns or more, at every corner.

9. Layout
---------

The xi10 core is drawn by a KLayout script from the kit's PCells and is
208.0 um by 115.1 um. C1 and C2 of both sides form one row of twelve units
with common centroids and a dummy unit at each end, the two DAC arrays are
interleaved column by column inside a ring of dummy units, and the
amplifiers, switches and T-switches lie in one row below. The end dummies
give the outer units of the row a neighbour on both sides, so that they
etch as the inner units do. Both of their plates are on vss, and LVS drops
them. Each dummy under a live column of the DAC has its bottom plate on
vss, so that no unit sits beside a plate on its own summing node, and
every unit carries the same 0.22 fF of its column's TopMetal1 strip. C2d
carries that share as well, which keeps the DAC step. Each summing node
runs on TopMetal1 away from its output, with grounded Metal4 and vss
tracks where they meet, and rises at the block's edge outside the end
dummies. The table gives the extracted coupling (capacitance only,
core_gain and the extracted netlist of the sign-off of xi10_stage.toml at
commit 24e82bd).

=================  =========
Net pair           Coupling
=================  =========
sump to outp       0.047 fF
sumn to outn       0.014 fF
sump to sumn       83.6 fF
=================  =========

The 84 fF between the two summing nodes comes from the adjacent DAC columns.
Both nodes are held at their trip points in phi2, so it loads each side's
feedback factor by a few percent and leaves the gain within 0.69 %
(core_gain, every corner, extracted).

The end dummies, with the risers moved out past them, lower core_gain by
about 0.005 % at every corner and in both modes, and add 3.3 fF and
4.3 fF of extracted wiring to sump and sumn. The coupling figures above
did not change. The table gives core_gain from
``signoff run signoff/xi10_stage.toml`` at commit 122dce1, before the
dummies, and at commit 24e82bd, with them. Both runs ended SIGNOFF PASS,
with no DRC violation, LVS matched and the layout fault caught.

=========  ======  ==========  ================
Corner     Mode    Before (%)  With dummies (%)
=========  ======  ==========  ================
tt         16 kHz  0.499       0.494
tt         2 kHz   0.475       0.470
ss_cold    16 kHz  0.506       0.501
ss_cold    2 kHz   0.460       0.456
ff_hot     16 kHz  0.565       0.561
ff_hot     2 kHz   0.698       0.693
=========  ======  ==========  ================

.. image:: layout_xi10_stage.png

The logic is placed and routed on a die of 115.9 um by 115.9 um, inside
the supply rings of the platform's grid. It holds 192 cells in 2192 um2
(34 % of the core): 12 flip-flops, 3 clock buffers, 29 buffers from port
buffering and timing repair and 148 other gates (``make flow`` at commit
5448ca2).

10. Not met
-----------

Every item that is not met stands in ``signoff/pending``, which sign-off
prints with its reason. The rows and findings below are open.

- a0_amp, the project's open-loop gain row, reads 48.1 dB at ss_cold in
  2 kHz mode and 61.3 dB to 63.5 dB elsewhere against 72 dB. The kit's
  nMOS reaches an intrinsic gain of only 35 to 50 at 0.2 V, so a single
  telescopic stage stops near 65 dB at mid-rail and falls where the nMOS
  cascode loses headroom. Three attempts are recorded in the failure note
  "Amplifier open-loop gain short of 72 dB", and a regulated cascode met
  the row at tt and ss_cold but read 58.7 dB at ff_hot. The gain-error
  rows it budgets for are met with margin (gain_xi10 0.63 % worst against
  2 %).
- e_offset, the project's row for the offset of e under mismatch, reads
  2.75 mV and 2.41 mV for two of ten samples at ff_hot in 2 kHz mode
  against 2 mV. The samples drew new values when the end dummies joined
  the extracted netlist, and the same sample on the netlist before them
  reads 1.16 mV (runs document, section 8).
- The comparators' own offsets set most of the dead band with mismatch.
  An auto-zeroed preamplifier was read by a reviewer before any design
  work and was not built (design review, section 6).
- In 2 kHz mode the model settles up to 0.54 us short at 28 us for a
  250 Hz tone, while dac_scale under a ramp reads the full code within
  0.31 %. The difference was not traced.
- Settling at the crossing corner ff_wcs reads 0.78 % and 1.01 % in
  16 kHz mode, the run times above the plan's 3 minutes (model_itd
  7.3 minutes, power 4.7 minutes, dac_scale about 4 minutes in 2 kHz mode
  before its groups took two clocks,
  the channel about 16 minutes a corner, in the CI run of commit e35d86d)
  and two bench details stand in the pending list with their reasons.
