Cascode bias left the input device in triode
============================================

Symptom
   The first amplifier gave 31 dB to 51 dB of open-loop gain at tt instead of
   the 72 dB budget, and the gain fell further at the ends of the output
   swing.

Cause
   The nMOS cascode bias came from a plain diode of small W/L. In weak
   inversion its gate voltage exceeded the cascode's by only 60 mV to 90 mV,
   so the input device saw about 0.06 V to 0.13 V of drain voltage. The
   kit's nMOS has an intrinsic gain under 15 there, against 35 to 50 at
   0.2 V. A longer cascode did not help for the same reason.

Fix
   vcn is now a replica of the cascode at the amplifier's current density
   standing on an rhigh resistor fed from a fixed 50 nA, so the input device
   keeps about 0.2 V whatever the threshold corner, and the cascode is
   8 um long. The open-loop gain is now about 62 dB at mid swing. The 72 dB
   budget is still missed; the reason and the figure stand in the pending
   list.
