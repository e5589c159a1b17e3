The flow's CDL target stopped on a missing SDC
==============================================

Symptom
   The first flow run asked ORFS for the CDL target (6_final.cdl) alone.
   Synthesis, placement, routing and the final report all ran, and then
   OpenROAD stopped with STA-0340, unable to open 6_final.sdc. Asking for
   6_final.sdc as a target of its own stopped make at once, with no rule
   for 5_1_grt.sdc.

Cause
   In the stock ORFS Makefile the CDL rule depends on 6_final.v only, while
   its script (cdl.tcl) also loads 6_final.sdc. That file is written by the
   copy steps of the finish target, and its chain of copy rules cannot be
   started from the file name alone.

Fix
   scripts/flow.tcl asks for finish first and then for the CDL, in one make
   call, and checks that the database, SDC, SPEF and CDL all exist before
   it reports success.
