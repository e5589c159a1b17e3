Drawn DAC array reads 13 % to 16 % long
=======================================

Symptom
   On the extracted xi10 core every DAC code from 2 up balances a delay 8 %
   to 15 % longer than k x 0.2277 us, and code 64 reads 12.7 % to 15.5 %
   long at the three corners in both modes (dac_scale). On the schematic
   core the same bench reads 0.55 % at tt in 16 kHz mode.

Cause
   The extracted netlist couples each bit's bottom-plate net to its own
   summing node by 12 % to 17 % of the bit's capacitance (dacn6 to sumn
   23.5 fF against 64 units of 2.168 fF). Each column's TopMetal1 strip,
   which joins the top plates, is 1.64 um wide and crosses every unit's
   Metal5 bottom plate of 2.35 um by 3.0 um, so the coupling grows with the
   unit count like the bit itself. Bit 0 reads only 1 % to 3 % long because
   its net also couples 0.22 fF to the other side's summing node.

   The table gives the coupling of each p-side net to sump in the extracted
   netlist (signoff extract), against the bit's own MIM capacitance.

   ========  ===========  ===========
   Net       Coupling     Of the bit
   ========  ===========  ===========
   dacp1     0.64 fF      14.7 %
   dacp2     1.10 fF      12.7 %
   dacp3     2.44 fF      14.0 %
   dacp4     4.04 fF      11.6 %
   dacp5     8.08 fF      11.6 %
   dacp6     23.4 fF      16.8 %
   botp      6.64 fF      0.66 %
   fbp       1.37 fF      0.68 %
   ========  ===========  ===========

   C1 and C2 (botp, fbp) carry the same share, so the gradient gain holds,
   but the small DAC units carry about 0.3 fF each, so the DAC against C1
   reads long, and the spread from bit to bit alone exceeds 1 %.

Fix
   Not made yet. A scratch layout with each unit's Metal5 plate cut from
   3.0 um to 2.35 um tall, the MIM's own enclosure, brought dacp6 from
   23.4 fF to 17.1 fF and dacp4 from 4.04 fF to 3.66 fF (signoff extract
   only), so most of the coupling stays. TopMetal1 is at least 1.64 um wide
   and Metal5 must enclose the 1.15 um MIM by 0.6 um, so each unit keeps at
   least 2.5 um2 of TopMetal1 over its own bottom plate. The array must
   therefore make that coupling the same for every unit, with the bit
   tracks and buses kept out from under the strips, and the derivative's
   C2d must take the remaining uniform share into the step. dac_scale stands in
   the pending list with its figures, and so does the DAC fault, which no
   failing row can catch.
