Logic under d_cosim held its outputs at zero
============================================

Symptom
   The one channel run that completed in the first landing (192 clocks at
   reltol 5e-5, tt, outside CI) kept every ITD bit and every DAC bit at 0 V
   for the whole run, although both comparators decided every clock and
   their outputs swung rail to rail. The code never left 0, against 104
   counts for the 1.480 us delay.

Cause
   The counter never left X. Icarus under d_cosim applies the inputs of
   t = 0 before the ``always_ff @(posedge clk or negedge rst_n)`` block waits
   on its edges, so a reset that is low from t = 0 gives no falling edge. In
   the channel RST_N rises at 15.6 us and the logic clock first rises at
   62.7 us, so no clock edge comes while the reset is low either. d_cosim
   reports an output only when it changes, so X reads as 0 V.

Fix
   The lms_cosim wrapper holds the reset seen by the logic high for the first
   10 ns (an OR of the pin with a start pulse), so the pin's own low level
   then arrives as a falling edge. With that change the code steps by one a
   clock from the first logic clock. The channel prints logic_slips, the
   clocks at which the code did not move by the step that both decisions
   ask for.

Second cause: a path with capitals
   A copy of the project in a folder named with capitals ran the channel
   with every logic output at 0 V. ngspice lowercases the deck, the path in
   d_cosim's sim_args included, so Icarus could not open the compiled design
   and d_cosim went on with no inputs and no outputs ("Unable to open input
   file" and "mismatched XSPICE/co-simulator input counts: 4/0" in the log).
   The channel bench already failed on those lines. It now also refuses a
   project path with capitals before it starts, and the README says so.
