Operating point through the transient fallback at ss_cold
=========================================================

Symptom
   After the wire loads went onto the digital nodes, the clock bench and
   the channel at ss_cold found their operating point only through
   ngspice's transient fallback. Dynamic gmin stepping reached 1e-12 S and
   failed on the last step, and true gmin and source stepping failed too.
   signoff noted it for the clock bench. The channel showed it at ss_cold in
   the specification's case and in two of the six sweep inputs. The same
   decks without the loads had converged by gmin stepping.

Cause
   The comparator's NOR output latch holds either state while the strobe is
   low, so from a flat start Newton has three solutions to choose from, the
   metastable one included, and the last gmin step fails there. The
   capacitors do not enter the DC solution, but they change the matrix and
   its pivots, which was enough to tip a marginal convergence.

Fix
   The comparator sets a nodeset on its latch (qt low, qb high). With it the
   operating point of the clock bench and of the channel at ss_cold
   converges by dynamic gmin stepping (``signoff sim`` and the CI decks of
   commit 3c3e627 run with ``op`` alone), the clock bench reads a hold margin
   of 3.26 at ss_cold as before, and the comparator bench reads the same
   offsets. The first strobe sets the latch in every bench, so the guessed
   state is never read. The channel sweep ran before this change.

   The noise bench's held-stage deck (noise_amplify) also falls back to a
   transient operating point at tt and ss_cold, as it did before these
   changes, because its summing nodes are held on capacitors alone in phi2.
   It is not mended yet.
