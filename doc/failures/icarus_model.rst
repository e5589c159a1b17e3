Icarus traps met in the channel model
=====================================

Symptom
   Three faults of the first model run, each silent or misleading:

   - Every parameter kept its default. vvp printed "%cmp/u operand width
     mismatch" for each line of the parameter file.
   - A package task called as ``acoustic_source::set_tone(...)`` in a
     statement was a syntax error in lms_bench.
   - The model's error comparator decided err_pos = 0 in clock 1 for
     e = +7.7 mV.

Cause
   Icarus 13 reads ``$fscanf`` with ``%s`` into a string variable as an
   empty string, and a ``case`` on that string then compares vectors of
   width zero. A scoped task call as a statement does not parse. The
   comparator used ``decision <= #5 (in > trip)``, which evaluates its
   right-hand side at the strobe edge, before the stage's own process on
   the same edge has set e.

Fix
   The parameter name is read into a vector and cast to a string, and an
   if-else chain compares it. The task is imported by name. The comparator
   waits 5 ns and then decides, so every stage has settled.

Run
   The model in Icarus in the working tree before commit 82378e6, and
   lms_bench through ``signoff sim`` before commit e4e5a6e, outside CI.
