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

Pin kick at the phase edges
   The strobe and phi1e edges kick the microphone pins by about 7 mV for
   about 20 ns through the input switches and the 1 kohm source resistors.
   Reading the pins at those edges made the gradient gain read 9.62 instead
   of 9.96 in the first DAC scale runs, and the scale about 3.6 % long. The
   dac_scale bench reads the source nodes ahead of the resistors, and e
   20 ns ahead of the strobe.

A step at a strobe
   cmleak changed its tone from common mode to differential exactly at a
   strobe, and the step landed between two time points. The interpolated
   sample at that strobe read each T-switch midpoint 52 mV off its summing
   node and bent one point of the common-mode fit. The tones now change over
   mid-phase, half a clock from any strobe.

Solver tolerance in 2 kHz mode
   At the default chgtol one DAC bit read -1.4 % against -0.3 % for its
   neighbours at 2 kHz, and came into line only at chgtol 1e-17, which the
   dac_scale deck sets in that mode. A run whose code patterns repeated
   exactly on a clock edge (20 ms) stopped with "timestep too small", so
   every pattern is delayed by a quarter clock. A ramp in place of the
   common-mode steps scattered dout by 4 mV from clock to clock at the
   default chgtol and was dropped. That ramp run also suggested that the
   derivative lags a ramp by about 2 us (D about 7 mV short at tt, 16 kHz);
   it was one run and is not confirmed.

Noise bench on the extracted core
   The noise bench summed only the capacitor devices on each summing node,
   so on the extracted core it left out the wire capacitors (54 fF to vss
   and 90 fF between the two summing nodes). It now reads every capacitor
   on both summing nodes and takes the frozen charge of each node against
   every far node, the coupling between the two summing nodes in both. The
   figure at tt is 35.7 uVrms with this change and the DAC dummies of the
   same commit, against 33.8 uVrms before both.

Step cap and the 2 kHz offset of e
   In 2 kHz mode e drifts through the 250 us of phi2 at a rate set by the
   largest step that ngspice may take, not by the circuit: -2.2 uV/us with
   a 1 us cap, -0.9 uV/us at 250 ns, -0.8 uV/us at 4 us and about zero at
   10 us (cmleak, tt, one mismatch sample, commit a578362). The same sample
   read an offset of e of 0.29, 0.52, 0.27 and 0.10 mV at those caps, so
   e_offset in 2 kHz mode is not resolved to better than about 0.5 mV at any
   of them. The cmleak and gain decks cap the step at 4 us in 2 kHz mode,
   where the 250 ns cap agrees within 0.02 mV, and keep 1 us at 16 kHz. The
   DAC bench keeps its 1 us cap, because 4 us moved dac_linearity from 0.029
   to 0.119 steps, and doffset keeps 1 us, because 4 us moved the offset of
   D by 0.16 mV where 1 us and 250 ns agree within 2.5 uV.
