Gate-level logic draws 5.5 uW at rest
=====================================

Symptom
   In the power bench the synthesised lms_update, 130 kit cells, drew a
   static 4.6 uA (5.49 uW) with its clock held low, which alone breaks the
   3 uW row in 2 kHz mode. The analog part, comparators and clocks take
   1.09 uW there.

Cause
   Found in a review of the bench, not yet mended. The logic deck's err_pos
   source keeps alternating every 200 ns through the window that is taken as
   leakage, so the counter's next-state logic switches there and its energy
   is read as static current, then counted at full weight in both modes.

Fix
   Not in yet. An err_pos that alternates only while the clock runs left the
   window quiet, but the kit's flip-flops then stopped the run with
   "timestep too small" at 405 ns, so the bench was kept as it was and
   power_2k stands in the pending list with its figure and this reason.
