Whole-circuit transients stop with "timestep too small"
=======================================================

Symptom
   With clock_phases driving both comparators, the transients of the whole
   circuit stop after 2 to 17 clocks with "Timestep too small" at a phase
   edge (100 ns to 300 ns after a clk edge). ngspice blames a different pin
   net from run to run (ibias, micp, clk, fs16k) or records no cause. The
   same blocks run for the full length when the phases and the strobe come
   from bench sources, and clock_phases runs alone.

What was tried
   Integration method and tolerances (gear and trap, reltol 2e-5 to 1e-3,
   chgtol, abstol, vntol, trtol and the XSPICE trtol override), KLU,
   rshunt, a larger maximum step, gmin, a bench capacitor and a resistive
   source on IBIAS, ideal resistors in place of rhigh, cap_cmim without its
   series resistor, a slower strobe edge, a later strobe end, and a second
   clock generator built around an RC delay and a Schmitt trigger. None
   removed the failure; the Schmitt-trigger version also made the operating
   point fail and was dropped. Only gear at reltol 1e-4 ran ten clocks
   reliably, and the channel still stopped at clock 17 that way.

Cause
   Not found. The failure needs clock_phases and the comparators together,
   and it moves with every change of step control, which points at a
   numerical interaction of the regenerative latches and the PSP model
   rather than at a single net. At reltol 5e-5 the channel ran all 192
   clocks in 55 minutes once, outside CI; at 1e-4 it stops at about clock 19.

Fix so far
   The block benches (gain, settle, cmleak, power) drive the phases and the
   strobe from bench sources with 10 ns edges through 100 ohm, which ran
   cleanly at every setting tried. The channel keeps the real clock_phases,
   as it must, and stays open until it completes.
