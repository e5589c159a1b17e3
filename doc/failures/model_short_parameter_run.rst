Shorter parameter run in 16 kHz mode
====================================

Symptom
   With ten clocks at code zero and six at each level in place of a tone
   period and half periods, the channel's agreement with the model fell
   from 100 % to 97.4 % at tt and ss_cold (98.4 % at ff_hot both times), and
   the recorded case of 0.1 mV more in e from 97.4 % to 94.3 %.

Cause
   The zero-code clocks then cover five eighths of a tone period, and the
   first of them still carry the start of the stages and the reference.
   The fits moved: Gx from 9.952 to 9.999, D0 from +0.02 mV to -0.36 mV and
   the positive droop from 1.6e-5 to 9.4e-5 a level, at tt.

Fix
   16 kHz mode keeps the whole tone period at zero and half a period a
   level. Only 2 kHz mode, where a clock costs about three times as much,
   runs six clocks at zero and three a level, which moved model_xi10 at
   2 kHz from 0.15 % to 0.20 % of full scale at tt and from 0.24 % to 0.33 %
   at ff_hot, against the 2 % limit.

Run
   The clean-clone CI run of commit a52706b, stopped by hand after its
   spec stage, against that of commit 88d7b64, channel and model_xi10 at
   every corner. The 2 kHz figures after the fix are from the CI run of
   commit e5e12d3.
