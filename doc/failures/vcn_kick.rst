Cascode gate charge kicked the shared vcn line
==============================================

Symptom
   vcn, the nMOS cascode bias shared by the four amplifiers, moved by
   140 mV at every phase edge with 1 pF of decoupling.

Cause
   Each 2 um by 8 um cascode swings between triode in reset and saturation
   in phi2, which moves about 35 fC of gate charge an amplifier onto a line
   driven only by a 50 nA replica.

Fix
   vcn now has 5 pF of cap_cmim to vss, which holds the kick under 30 mV,
   and vbp, vcp and the ibias pin have 1 pF each.
