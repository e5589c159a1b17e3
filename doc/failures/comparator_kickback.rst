Error decisions against e at ff_hot
===================================

Symptom
   In the channel at ff_hot (specification's case, extracted core, no
   mismatch) the error comparator decided err_pos = 1 in 18 of 192 clocks
   while e read between -0.06 mV and -0.34 mV. It decided err_pos = 0 for
   every e of -0.389 mV and below. At tt 6 decisions went against e, all
   within 0.012 mV of zero, and at ss_cold none. A model fed the channel's
   codes without this offset would differ in about 18 decisions, 90.6 %
   against the 95 % of channel_agree.

Cause
   It is not the instant at which e is read. The channel bench now reads e
   both 20 ns and 1 ns ahead of the strobe, and the two differ by at most
   1.3 uV in those clocks, with the same 18 decisions against either. Nor is
   it the comparator's own offset. The comparator bench without mismatch at
   ff_hot reads a threshold of +0.0125 mV after a low and -0.0125 mV after a
   high decision, which is its search resolution.

   It is the kickback of the strobe into the xi10 outputs. When the tail
   turns on, the 39 um2 input pair pulls both outputs down by about 330 mV
   within 0.3 ns (outp from 0.666 V to 0.337 V in clock 100), and the two
   outputs do not fall alike. In clock 100 e moved from -0.343 mV before the
   strobe to +0.05 mV to +0.35 mV during the first 2 ns of the decision, and
   the latch resolved high. In clock 125, at -0.392 mV, e stayed below zero
   through the kick and the latch resolved low. The error path therefore
   carries an offset of about +0.36 mV at ff_hot that only the whole
   channel shows, since the comparator bench drives the comparator from
   ideal sources through 1 kohm.

Fix
   Not made in the circuit. Which difference between the two sides sets the
   unequal kick (the DAC units on the n-side summing node at the dither
   codes, the extracted output wiring, or the two amplifiers' output
   conductances) is not separated. A preamplifier or a switch that isolates
   the xi10 outputs from the latch during regeneration would cut the kick
   itself.

   The model carries the part that its code-zero staircase reads. Its
   parameter run ends with a staircase of e at code zero on the xi10
   outputs with the comparator in place and the bench's own phases, and
   the trip point read against e 20 ns ahead of the strobe is -0.235 mV at
   ff_hot (datasheet, section 6, CI run of commit ea9ed93), short of the
   whole channel's 0.36 mV. At the specification's 100 mV case the model's
   decisions agree with the transistors' in 95.8 % of clocks at ff_hot
   (channel_agree, same run); below it the model understates the error
   (datasheet, section 6).

Run
   Channel at ff_hot, 192 clocks, at commit 9a60030 (wire loads on the
   three digital blocks, default chgtol, trtol 7), run outside CI, and the
   comparator bench at ff_hot with no mismatch
   (``signoff sim ... comparator --corner ff_hot --samples 0``) at the same
   commit.
