Amplifier outputs hit the rail between phi2 and phi1
====================================================

Symptom
   In the first whole-circuit run every amplifier output jumped to about
   1.12 V for the 25 ns gap between the fall of phi2 and the rise of phi1,
   and then slewed down to its reset level.

Cause
   When phi2 opens, C2 leaves the output and the amplifier has no feedback
   until the reset switch closes with phi1e, so its output runs to a rail.
   Each such swing also kicks the shared cascode bias.

Fix
   phi1e is now clk and not phi2. It still falls early with clk, which sets
   the sampling instant, but it rises as phi2 falls, with no gap, so the
   reset switch catches each output at once. Closing the reset switch while
   phi2 is still ending is harmless, because the comparators have already
   latched.
