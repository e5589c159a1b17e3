Gate-level logic draws 5.5 uW at rest
=====================================

Symptom
   In the power bench the synthesised lms_update, 130 kit cells, drew a
   static 4.6 uA (5.49 uW) with its clock held low, which alone breaks the
   3 uW row in 2 kHz mode. The analog part, comparators and clocks take
   1.09 uW there.

Cause
   Not found yet. It is far more than 130 low-voltage cells should leak at
   27 C, so a cell input held between the rails, a contention in the
   flip-flops after their reset, or an error in the bench (an input left on
   a slow source) is more likely than leakage.

Fix
   None yet; power_2k stands in the pending list with its figure.
