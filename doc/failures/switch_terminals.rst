Switch terminals swapped in the stages
======================================

Symptom
   The first operating point of xi10_stage and xi00_derivative with the bias
   did not converge, and forcing it with a shunt conductance gave nonsense:
   every output at VDD, vref at 1.05 V and 43 uA drawn from each microphone
   source.

Cause
   Every switch in both stages was written as ``x name a b gate bulk``. The
   kit's MOS subcircuits take ``d g s b``, so each switch had its gate on a
   signal node and its source on a clock line.

Fix
   Each switch line was rewritten as ``x name a gate b bulk`` and the
   operating point then converged at once, with the outputs at the reset
   level (0.268 V at tt). The DC run of the held stages is the first thing
   to look at after any edit of a switch.
