Logic under d_cosim held its outputs at zero
============================================

Symptom
   The one channel run that completed (192 clocks at reltol 5e-5, tt,
   outside CI) kept every ITD bit and every DAC bit at 0 V for the whole run,
   although both comparators decided every clock and their outputs swung
   rail to rail. The code therefore never left 0, against 104 counts for the
   1.480 us delay. ngspice printed no d_cosim error, and the compiled design
   was in place.

Cause
   Not found yet. The same wrapper and design counted as expected in a short
   deck with pulse sources on clk, err_pos and ddt_pos. What differs in the
   channel is that clk, rst_n and the decisions come from transistor outputs
   and that the run is long; a held reset or a clock the adc_bridge never
   sees would both give this picture.

Fix
   None yet. The channel bench now fails when ngspice reports that d_cosim
   could not load the design, and the next step is to record the d_cosim
   input nodes in the channel run.
