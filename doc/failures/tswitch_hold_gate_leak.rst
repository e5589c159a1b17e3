Trip-point hold charged by gate current
=======================================

Symptom
   The first hold of the T-switch midpoint followed the review's example: a
   1 pF capacitor sampled from the amplifier output in phi1 through a
   0.15/1 um switch, and driving the midpoint in phi2 through a 0.15/0.5 um
   nMOS with its gate on phi1eb. At ff_hot in 2 kHz mode the hold rose by
   62 mV over a 250 us phi2, the inner device then leaked onto the summing
   node, and e_offset reached 24.3 mV in the cmleak bench (10 samples,
   schematic, worst sample 3).

Cause
   The drive switch is on through phi2 with 1.19 V across its thin oxide, and
   its gate current, 271 pA at ff_hot from an operating-point run of the
   device alone, flows into the hold. The two off devices that face the
   output (0.47 V across) add 35 pA to 40 pA each at L = 1 um, where the
   kit's long device has the lower threshold, against 3.9 pA at
   L = 0.13 um.

Fix
   No device that is on through phi2 touches the hold. The hold capacitor
   sits on the midpoint itself, and both T-switch devices are 0.15/0.13 um,
   so the outer device leaks 3.9 pA (about 1 mV on 1 pF in a 2 kHz phase)
   and the inner one conducts 74 fA per millivolt. With the outer device's
   few kilohms the hold acts on the output side of the reset loop.
