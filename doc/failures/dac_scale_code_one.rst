DAC scale of code 1 in 2 kHz mode set by the clock before it
============================================================

Symptom
   The clean-clone CI run of commit e35d86d read dac_scale at 1.57 % for
   code +1 at ss_cold in 2 kHz mode, against 1 %. Every other code there
   read within 0.48 %. Copies of the same run that changed only the bias
   decoupling read code +1 anywhere from -1.05 % to +1.57 % and code -1
   from -0.98 % to +0.29 %, while codes 2 to 127 moved by 0.3 % at most.

Cause
   Code 1 moves e by only about 0.41 mV between its two clocks (ramp up and
   ramp down), so 1 % of it is 4 uV of e. In 2 kHz mode a group was one
   clock, so code +1 was read in the clock that follows e of -50 mV (the
   code-zero group with x+ - x- of -5 mV) and code -1 in the clock that
   follows full code. The same deck (ss_cold, 2 kHz, groups of one clock)
   at four tolerances gives the trace below.

   ============================  ==========  ==========
   Tolerance                     Code +1     Code -1
   ============================  ==========  ==========
   reltol 1e-4 (the bench)       -1.050 %    -0.659 %
   reltol 1e-5                   +1.255 %    +0.286 %
   reltol 1e-5, vntol 1e-7       +0.858 %    -0.171 %
   reltol 1e-6, vntol 1e-7       -0.020 %    +1.129 %
   ============================  ==========  ==========

   At the bench's tolerance the reading scatters by about 2 % with
   changes that should not move it, because repeated clocks of one state
   differ by 0.5 uV to 2.6 uV of e there. At 1e-6 code +1 reads -0.02 %,
   but code -1 still reads 1.1 % off. Read from the second clock of a
   group (below) it reads +0.09 %, so the first clock after full code
   carries some of that state into e.

Fix
   A group now has two clocks in 2 kHz mode as well, and only the second is
   read, as the bench already did at 16 kHz for vref's recovery. Read this
   way, two copies that differ in vbp's and vcp's decoupling agree at code
   1 within 0.15 % (+0.72 % and +0.57 %, -0.64 % and -0.70 % at ss_cold;
   +0.23 % and +0.25 %, -0.42 % and -0.46 % at ff_hot). At reltol 1e-6
   the same two-clock deck reads code +1 at -0.11 % and code -1 at +0.09 %,
   but at the bench's tolerance it still read code +1 0.96 % short at tt.

   The rest of the scatter comes from the code-zero clocks. The slope at
   code zero is fitted together with the gradient gain from clocks with
   x+ - x- of +5 mV and -5 mV, which carry e of 50 mV, and their few
   microvolts of error at reltol 1e-4 move code 1's step by about 1 %. In
   2 kHz mode x+ - x- is now 2 mV. With it the bench reads code +1 and
   code -1 at +0.30 % and -0.40 % at tt and -0.01 % and +0.09 % at ss_cold,
   against -0.81 % and +0.12 %, +0.57 % and -0.70 % with 5 mV on the same
   netlists. A run at reltol 1e-6 took 23 minutes against about 8, and the
   2 kHz runs with two clocks a group take twice as long as with one.

Run
   The tolerance rows and the two-clock copies are scratch copies of the
   dac_scale deck of that CI run with the bias decoupling restored (commit
   after e35d86d), run with ngspice outside the project. The figures of the
   fix at every corner are from ``signoff sim signoff/palvane.toml
   dac_scale``.
