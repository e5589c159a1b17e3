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
   stopped in each of two tries. It cost about 1.5 times the iterations (5500
   to 6000 a clock). The edges of the fourth cause replaced it once the
   channel sweep had run every input at the default chgtol without a stop.

Fourth cause: a step along a linear source edge
   With chgtol at 1e-15 the specification's case ran at every corner, but
   other inputs at ss_cold stopped at a rising clk edge (a lower tone in
   clock 4, a negative delay in clock 133 with 1 fF on the digital nodes).
   Every stop had the same history. From the start of the 10 ns linear clk
   ramp the step doubled (0.28, 0.56, 1.13 and 2.26 ns in one run), and the
   next step, of 3.6 ns to 4.5 ns, carried the input buffer of clock_phases
   across its threshold and failed with no retry recovering. A linear ramp
   has no curvature, so the truncation error gives no warning before a gate
   flips, and the kit's PSP source calls no $limit, so nothing bounds one
   Newton step's voltage change. The same edges also flipped the output
   latch of the clock bench's probe comparator at tt and ff_hot while its
   strobe was low, once the digital nodes carried wire loads, a numerical
   flip that a tighter chgtol or reltol also removed.

   Fix: every clk edge is a raised cosine over 10 ns with a corner every
   1 ns (benches/frame.spice), so no step through an edge exceeds 1 ns, and
   the lead sources ahead of each edge are gone. The logic's bridges switch
   in 1 ns between two breakpoints, at the corner's supply. The channel runs
   at the default chgtol and with trtol restored to 7 (``set xtrtol=7``).
   With these edges the clock bench reads a hold margin of 3.90 at tt and
   3.79 at ff_hot with no flip, and the channel takes 2839 and 2930
   iterations a clock at tt and ff_hot over 192 clocks (commit 9a60030,
   outside CI), against 5689 to 6090 before. The channel sweep (six inputs
   at ss_cold and ff_hot, in the runs document) completed all 12 runs at
   2835 to 2991 iterations a clock.

   The device that failed first was looked for in one stop, reproduced
   with the old deck (linear clk edges, lead sources, chgtol 1e-15) at
   ss_cold with a 600 Hz tone. It stopped at 250.004 us, the rising clk edge
   of clock 5. The last steps doubled from 0.028 ns at the start of the
   ramp to 1.79 ns, the last accepted point lay 3.56 ns into the ramp with
   clk at 0.38 V, and the next step of about 3.6 ns had to carry clk across
   the input buffer's threshold and, through ck and the strobe gate, start
   both comparators' latches, all in one Newton solve. With ``set ngdebug``
   ngspice reports every node NaN at the first convergence test of that
   step (it names ibias, the first node of the matrix) and records no
   device or node as the cause, so the solution was already NaN after the
   first linear solve, and a NaN from one device's evaluation spreads to
   every node in that solve. Which of the devices switching in that step
   evaluated first to NaN cannot be read from ngspice's output. The stop is
   set by the step, not by one device. Each of these changes alone took the
   same input through clock 6: one more source corner 5 ns into the edge,
   1 fF on ckb alone, the comparators' wire loads alone, and clock_phases'
   wire loads alone. Internal edges are transistor edges with wire loads,
   whose curvature the truncation error does see, and the sweep shows no
   stop on them.
