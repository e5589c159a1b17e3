Derivative comparator staircase that never crossed
==================================================

Symptom
   The channel bench stopped in its parameter run with "the staircase did
   not cross the comparator's trip point". The derivative comparator
   decided ddt_pos = 1 for every step of D from -0.51 mV to +0.72 mV, and
   then for every step from -2.96 mV to +1.33 mV, at tt.

Cause
   Without mismatch the derivative comparator trips well below zero: at
   -2.96 mV at tt and -4.48 mV at ff_hot, read against D 20 ns ahead of the
   strobe. The error comparator on the xi10 outputs trips at -0.13 mV and
   -0.26 mV in the same runs. Which difference between dout and ddum sets
   the derivative's kick (dout and ddum feed the two DAC buses, and ddum is
   the dummy amplifier's output) was not separated. In the channel D stays
   above 22 mV at every strobe, so the offset moves no decision there.

Fix
   The staircase now steps D from -21 mV to +3 mV in 31 clocks (0.8 mV a
   step) and e from -0.9 mV to +0.3 mV (0.04 mV a step). A staircase that
   does not cross still stops the bench, because a trip point outside the
   range would otherwise be read as its edge.

Run
   Channel at tt and ff_hot through ``signoff sim``, outside CI: the first
   range with the staircase of commit 82378e6, the second in the working
   tree after it, and the range above from commit f97ee56.
