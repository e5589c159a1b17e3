Whole-circuit transients stop with "timestep too small"
=======================================================

Symptom
   With clock_phases driving both comparators, the transients of the whole
   circuit stopped after 2 to 17 clocks with "Timestep too small" at a phase
   edge. ngspice blamed a different pin net from run to run (ibias, micp,
   clk, fs16k) or recorded no cause. The same blocks ran for the full length
   when the phases and the strobe came from bench sources.

First cause: an RC ramp in clock_phases
   The 200 ns hold was a 10 um long inverter ramping a 0.66 pF MIM into the
   next inverter. At ss_cold the step grew to 24 ns to 70 ns along that
   ramp, and the step that crossed the next gate's threshold turned the
   Newton solution to NaN in every device, after which every retry failed.
   The two non-overlap gaps were 25 ns to 50 ns ramps into NOR gates in the
   same way. An RC delay into a Schmitt trigger, tried earlier, did not help
   and also broke the operating point.

   Fix: clock_phases was rebuilt so that every gate input sees an edge of
   2 ns to 6 ns. The hold is a chain of eight long-channel inverters, each
   loaded only by the next, and each gap follows its driven phase through two
   more. The hold is sized from the comparators' decision time (6.6 ns for
   10 uV at ss_cold) with a margin of three, which the clock bench holds as a
   project row at every corner, together with the gaps.

Second cause: a long step onto a clk edge
   With the new generator the clock deck at ss_cold and the channel at
   ss_cold (and at tt with reltol 3e-5) still stopped, each time exactly at
   a falling clk edge (93.75 us and 343.75 us), with the step at 1.25e-18 s.
   The saved nodes at the edge were smooth, with nothing near a gate
   threshold. The steps before it were 1 us, the last one 0.92 us to land on
   the edge, and from that point no step converged. The same deck ran
   through with a 100 ns maximum step, or with one more source corner 16 us
   earlier, so the failure follows the step history into the edge and not a
   node of the circuit. Why Newton fails from that point was not found
   inside ngspice.

   Fix: frame.spice carries three unloaded sources with corners 1 us, 100 ns
   and 10 ns ahead of every clk edge, so ngspice shortens its step before
   each edge. This adds about 25 time points a clock.

Third cause: a NaN step that no shorter step recovers from
   With both fixes above, one run in a few still stopped at a random clk
   edge: the channel at tt at clock 34, 30 ns after a clk fall, and the
   clock deck at ss_cold once. The devices' own figures after the stop were
   NaN everywhere. ngspice's OSDI interface (read in its public source)
   evaluates each retry at the solution vector that the failed attempt left
   behind, where its built-in devices use a predictor from the accepted
   points, so once one attempt turns the solution to NaN every shorter step
   starts from NaN. Which device produced the first NaN was not found. The
   default chgtol of 1e-14 C leaves the truncation error of every node below
   about 10 fF unchecked, and clock_phases, the comparators and the gate
   stacks have many such nodes.

   Fix: the channel deck sets chgtol to 1e-15. With it the channel ran all
   192 clocks at tt, ss_cold and ff_hot, where without it one corner of three
   stopped in each of two tries. It costs about 1.5 times the iterations (5500
   to 6000 a clock), so the channel's iteration budget of 3000 is missed and
   stands in the pending list.
