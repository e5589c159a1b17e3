Palvane datasheet
=================

1. Design
---------

Palvane estimates the interaural time difference between two opposite
microphones of a four-microphone array 10 mm across, where the largest ITD is
29.15 us. With x+ = s(t + tau/2) and x- = s(t - tau/2), the difference
x+ - x- is close to tau ds/dt. The gradient stage forms e = 10 (x+ - x-)
from the samples at the end of each half period, and the derivative stage
forms D = Gd (xcm[n] - xcm[n-1/2]) of the common mode. The DAC couples k units
of D into the n-side summing node, so at code k

    e = (2 tau C1 / C2 - k cu Gd T / (2 C2)) ds/dt,

which vanishes at tau = k cu Gd T / (4 C1). With cu = 2.168 fF, C1 = 999 fF
and Gd = C1d / C2d = 6.72, one DAC step is 0.2277 us at 16 kHz. The counter
steps by +1 when sgn(e) equals sgn(D) and by -1 otherwise, and its top bits,
rounded as (itd + 8) >>> 4 and clamped to plus and minus 127, set the DAC.

Every gain element is a cascoded pseudo-nMOS inverter in weak inversion,
reset through a T-switch in phi1 with its feedback capacitor on vref, so each
output settles around vref in phi2 and the amplifier's offset and flicker
noise cancel. A 1 pF capacitor on each T-switch midpoint holds that
amplifier's own trip point through phi2, so the open inner device has almost
no voltage across it.

2. Ports
--------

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

3. Blocks
---------

Each block is one subcircuit in ``spice/``.

=================  =============================================================
Cell               Contents
=================  =============================================================
cascode_inverter   input nMOS 1/4 um, nMOS cascode 2/8 um, pMOS cascode 2/1 um,
                   pMOS source 1/4 um; 230 nA at 16 kHz, a quarter at 2 kHz
xi10_stage         two amplifiers, C1 = 5 x 0.2 pF and C2 = 0.2 pF a side, input
                   and feedback transmission gates, reset T-switch of two
                   0.15/0.13 um nMOS with a 1 pF midpoint hold, both 7-bit DAC
                   arrays of 2.168 fF units with 17 dummy units on each summing
                   node; drawn (section 5)
xi00_derivative    two amplifiers; C1d of 16 x 42.3 fF in eight segments (seven
                   parked on vref at 2 kHz), C2d = 46 units and their 10 fF
                   wiring share, T-switches as in xi10_stage; the dummy's C1d
                   plates sit on vss
dac_switches       per bit and side a plate switch onto vref or the side's bus;
                   the buses rest on vref in phi1 and carry dout or ddum by sign
                   in phi2
comparator         StrongARM latch with 39 um2 input devices (28/1.4 um) and a
                   NOR output latch
bias_mirror        IBIAS mirror, 4:1 mode ratio, cascode biases from a replica on
                   an rhigh resistor, decoupling of every bias line
reference_divider  vref = VDD/2 from 2 x 2.4 Mohm rhigh with 20 pF
clock_phases       non-overlapping phi1 and phi2 with complements, phi1e, the
                   comparator strobe and the logic clock
=================  =============================================================

Every internal switching node of clock_phases, comparator and dac_switches
carries an estimated wire load (the kit's cparasitic at 0.15 fF a
micrometre of its expected length, 0.6 fF to 7 fF). The comparator's output
latch carries a nodeset, which gives the operating point a state to start
from and is overwritten by the first strobe.

4. Timing
---------

The clk edges set every phase. At the rising edge the strobe rises at once
and both comparators decide at the end of phi2. phi2 is held for a chain of
eight long-channel inverters and then falls, phi1e rises with it, and phi1
and the logic clock rise after the non-overlap gap. At the falling edge phi1e
falls at once, which is the sampling instant, phi1 falls after the same
chain, and phi2 rises after the gap. The table gives the clock bench's
figures from the clean-clone CI run of commit 3fca284 (extracted xi10 core,
wire loads on the digital nodes), with the decision time of a comparator
for a 10 uV input on the same strobe.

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

5. Layout
---------

The xi10 core is drawn by a KLayout script from the kit's PCells and is
184.0 um by 115.1 um. C1 and C2 of both sides form one row of twelve units
with common centroids, the two DAC arrays are interleaved column by column
inside a ring of dummy units, and the amplifiers, switches and T-switches
lie in one row below. Each dummy under a live column has its bottom plate
on vss, so that no unit sits beside a plate on its own summing node, and
every unit carries the same 0.22 fF of its column's TopMetal1 strip. C2d
carries that share as well, which keeps the DAC step. Each summing node runs on TopMetal1 away from its
output, with grounded Metal4 and vss tracks where they meet. The table gives
the extracted coupling (signoff extract, capacitance only, in the CI run of
commit 3fca284).

=================  =========
Net pair           Coupling
=================  =========
sump to outp       0.047 fF
sumn to outn       0.014 fF
sump to sumn       83.6 fF
=================  =========

The 84 fF between the two summing nodes comes from the adjacent DAC columns.
Both nodes are held at their trip points in phi2, so it loads each side's
feedback factor by a few percent and leaves the gain within 0.70 %
(core_gain, every corner, extracted).

.. image:: layout_xi10_stage.png

The logic is placed and routed on sg13g2_stdcell by the stock OpenROAD flow
on a die of 115.9 um by 115.9 um, inside the supply rings of the platform's
grid. It holds 192 cells in 2192 um2 (34 % of the core): 12 flip-flops,
3 clock buffers, 29 buffers from port buffering and timing repair and
148 other gates. The detailed router leaves no violations (``make flow`` at
commit 5448ca2). Its constraints clock lclk at the 62.5 us period of the
16 kHz mode, which covers the 2 kHz mode as well.

6. Results
----------

The results are listed in the README with the bench, corner and netlist of
each figure.
