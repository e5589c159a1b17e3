Gate-level logic read as 5.5 uW at rest
=======================================

Symptom
   In the power bench the synthesised lms_update, 130 kit cells, drew a
   static 4.6 uA (5.49 uW) with its clock held low, which alone broke the
   3 uW row in 2 kHz mode.

Cause
   The logic deck's err_pos source kept alternating every 200 ns through the
   window that was taken as leakage, so the counter's next-state logic
   switched there and its energy was read as static current.

Fix
   The gate netlist now runs at the mode's own clock, with lclk following
   phi1, err_pos moving 10 ns after each clk rise and quiet until the next
   one, and the static current read in the last quarter period after the
   outputs settle. The kit's flip-flops stopped with "timestep too small" at
   clock edges with chgtol 1e-15 or 1e-16, so the logic deck runs at
   chgtol 1e-17 with an unloaded source whose corners lead every edge by
   1 us, 100 ns and 10 ns. The logic now takes 21.5 nW static, 66 nW at
   16 kHz and 28 nW at 2 kHz (power, tt), and power_2k is met.
