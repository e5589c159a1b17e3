Model against transistors at large DAC levels
=============================================

Symptom
   The first cut of model_xi10 read 1.80 % of full scale at tt in 16 kHz
   mode against the 2 % limit. The model's e was 2.5 mV to 4.5 mV larger
   than the transistors' at levels +127 and -127 and 1.2 mV at +64, while
   every level up to 45 agreed within 0.6 mV.

Cause
   The parameter run held one small level a sign (+7 and -7), and the model
   took a single step a sign from it. The transistors' step per level falls
   slightly with the level in 16 kHz mode, and the comparison run changes
   the level by up to 254 every two clocks.

Fix
   The parameter run now holds half a tone period at each of +7, -7, +127
   and -127 (three clocks each in 2 kHz mode), and the fit takes a step
   and a droop per level for each sign
   (dac_step_pos, dac_droop_pos, dac_step_neg, dac_droop_neg). The droop
   reads 1.1e-5 to 1.7e-5 a level at 16 kHz, about 0.2 % at full level.
   model_xi10 then read 1.22 % at tt. The largest differences left, 2.5 mV
   to 3.0 mV, fall at full level reached from a level of the other sign.
   The model holds nothing from one clock to the next, and whether the
   reference's recovery from the levels before sets them was not
   separated.

Run
   model_xi10 at tt, both modes, through ``signoff sim``, outside CI: the
   first cut in the working tree before commit 82378e6, and the fit with
   the droop at that commit.
