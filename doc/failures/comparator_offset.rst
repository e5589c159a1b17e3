Comparator offset over 3 mV at ff_hot
=====================================

Symptom
   The comparator bench (10 mismatch samples, schematic) read 3.79 mV at
   ff_hot against the project's 3 mV, with 2.91 mV at tt and 2.34 mV at
   ss_cold. The threshold sigma over the samples was 1.29 mV at tt and
   1.62 mV at ff_hot, against the plan's 1 mV.

Cause
   The input pair was sized as 16 um2 for 1 mV. The kit's mismatch model
   gives 3.9 mV um for the nMOS threshold, which is 0.98 mV for one 16 um2
   device and 1.38 mV for the difference of the pair, so the sizing left
   out a factor of the square root of two. Two further terms were found by
   shifting one device at a time in a copy of the bench at ff_hot. The
   cross-coupled nMOS count at 0.21 mV per mV of their own threshold
   difference. The four reset pMOS (0.15/0.5 um) still conduct on the strobe
   edge and fight the pair, and their width mismatch alone (2.7 % at
   0.15 um) put about 0.8 mV sigma into the offset.

Fix
   Three attempts, each run with 10 samples at every corner (comparator) and
   with the clock bench for the hold, are listed in the table. The last is
   kept: input pair 28/1.4 um (39 um2), cross-coupled nMOS 8/1 um and reset
   pMOS 0.15/0.75 um.

   =========================================  ========  ========  ========  ===============
   Attempt                                    tt        ss_cold   ff_hot    Hold over decision
   =========================================  ========  ========  ========  ===============
   Before (16 um2 pair)                       2.91 mV   2.34 mV   3.79 mV   3.36 (ss_cold)
   22/1.5 um pair, resets 0.15/2 um           2.39 mV   2.04 mV   2.94 mV   3.27 (ss_cold)
   28/1.4 um pair, 8/1 um latch, resets 2 um  2.09 mV   1.79 mV   2.61 mV   -6.74 (ff_hot)
   As above, resets 0.15/0.75 um              2.04 mV   1.64 mV   2.71 mV   3.32 / 3.99 / 3.84
   =========================================  ========  ========  ========  ===============

   Longer cross-coupled devices were not kept, because 4/2 um took 11.2 ns
   to decide for 10 uV at ss_cold, which leaves no hold margin of three.
   The input capacitance of each comparator input rose from 30.7 fF to
   64.5 fF (tt, strobe low), and its charge a strobe from 2.48 pC to
   2.78 pC.

   The hold figure of the second attempt is not a circuit failure. The clock
   bench's probe comparator flipped its output latch within one 254 ps step,
   2.5 ns ahead of the strobe, with both latch inputs low. The decision is
   read at the last fall of the probe output, so the flip read as -2.6 ns.
   The same deck at reltol 1e-5 gave a margin of 3.76. The flip came with
   the 2 um resets and is gone with the 0.75 um ones.
