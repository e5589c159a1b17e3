Measurement traps in the first bench runs
=========================================

Repeated time points
   Two cmleak samples failed in their post script because wrdata prints time
   with nine digits and two points around a breakpoint came out equal, which
   the interpolation refuses. bench::distinct now keeps the later point of
   each such pair before any sampling, with a test.

Settling against a drifting output
   The first settle figures (0.8 % and 4 %) were not settling. After the
   strobe the outputs drift by a few tenths of a millivolt over the
   stretched phase, and the first script took the end of the stretched phase
   as the settled value and the output's own small move as the step. The
   settled value is now a line fitted over the rest of the stretched phase
   and taken back to the strobe, and the error is held to the stage's
   full-scale swing.

Slow transients from the default step
   ngspice caps its internal step at the print step when no maximum is
   given, and the first stage runs used 20 ns, which took ten times longer
   than needed. The benches print at 1 us (0.2 us for settle) and let the
   truncation error set the step.
