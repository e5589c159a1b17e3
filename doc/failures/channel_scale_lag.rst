Channel balanced 3 % to 4 % beyond the true delay
=================================================

Symptom
   Read from e at the peak of D at its two dither levels, the channel's
   balance point for the specification's case lay at DAC level 6.77
   against the true 6.50 at ss_cold, about 4 % beyond the true delay, and
   3.4 % at tt and 2.8 % at ff_hot. A negative delay near level -5 read
   4 % beyond as well. The dac_scale bench read the scale within 0.2 % to
   1.0 %, and the model, whose parameters come from a tone on the DAC path
   with bench phases, read about 4 % beyond over the whole range at 16 kHz.

Cause
   Not clock_phases. dac_scale with clock_phases in place of the bench
   phases read the full code at -0.036 % and -0.110 % at tt at 16 kHz,
   against -0.042 % and -0.117 % with bench phases.

   It is the stimulus. dac_scale stepped the common mode 1 us into phi2,
   so every stage had settled long before the strobe. A tone moves through
   the whole phase, and each amplifier lags a moving input by its
   closed-loop time constant. The x part of e arrives at the start of phi2,
   while the DAC's share builds up with D through phi2, so the xi10 outputs
   ramp until the strobe. The lags of both stages shorten the span of the
   derivative that the DAC subtracts, and the loop needs a larger code for
   the same delay. dout also drives the selected DAC units into the xi10
   summing node, so the derivative's lag grew with the code. With the
   common mode ramping through phi2, dac_scale read the scale 3.1 % short
   at code 1 and 7.9 % short at full code at tt in 16 kHz mode (1.2 % to
   3.1 % in 2 kHz mode), with the linearity at 1.43 steps.

   A ramp that started only 1 us ahead of phi1e read 6.3 % to 10.9 %
   short, because the reset switches had not settled to the ramp's current
   when phi1e opened them. The bench's ramp starts a quarter clock ahead.

Fix
   The derivative's amplifier is a cascode_inverter eight times as wide
   (derivative_amplifier), which cuts the lag's growth with the code (at
   four times the width the scale still read 2.6 % to 4.1 % short at tt).
   C1d is 3.1 % larger at 16 kHz and 1.3 % at 2 kHz for the lag that
   remains. C2d's wiring share no longer scales with the capacitor corner,
   as the extracted wiring of the DAC units does not. dac_scale now ramps
   the common mode and holds the channel's scale.

Run
   The ramp, the late ramp, four times the width and clock_phases were
   scratch copies of the dac_scale deck on the netlists of commit 122dce1,
   run with ngspice outside the project. After the fix the CI run of
   commit ea9ed93 reads the full code 0.37 % to 0.69 % short in 16 kHz
   mode and within 0.31 % in 2 kHz mode (dac_scale), the model's 16 kHz
   range within 0.11 us of the true delay (model_itd, tt), and the
   channel's code 104 at every corner, as the model's.
