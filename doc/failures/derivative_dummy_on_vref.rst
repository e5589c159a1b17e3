Derivative dummy read the ripple of vref
========================================

Symptom
   The offset of D, then printed by the cmleak bench, was about 6 mV at tt in
   16 kHz mode in every mismatch sample, against a D of 32 mV peak, and
   0.4 mV at 2 kHz. In the first DAC scale runs, steps that alternated in
   sign read the scale 4 % to 5 % apart from steps of one sign.

Cause
   vref is a 2 x 2.4 Mohm divider with 20 pF, so it recovers from each
   phase's kick with a time constant of about 25 us. At 16 kHz it was still
   0.93 mV apart at the two sampling instants of a clock. The dummy side of
   the derivative stage had its C1d plates on vref, so it sampled that step
   and D carried Gd times it (6.45 x 0.93 mV).

Fix
   The dummy's C1d plates sit on vss, which no switch loads. The same
   16 kHz sample then read 0.30 mV of D offset. A divider of half the
   resistance, tried first, still left 2.3 mV and cost 0.3 uW.
