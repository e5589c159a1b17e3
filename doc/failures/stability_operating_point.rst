Stability operating point reached only through the transient fallback
=====================================================================

Symptom
   signoff noted that the stability bench's operating point converged only
   through ngspice's transient fallback, so the loop gain could have been
   linearised around an unsettled point. With the midpoint hold capacitors
   of the T-switch the ff_hot point in 2 kHz mode came out so far off that
   the loop gain fell below one at 10 Hz.

Cause
   In phi2 each summing node had only a 1 Tohm path to its servo, which is
   of the order of the open T-switch's leak, the new midpoint capacitor had
   no DC path at all, and the open-loop amplifier's sweep began with its
   output at a rail.

Fix
   Each summing node now has a current-source servo that holds its output
   at vref, and a second one pulls each midpoint to its summing node. Both
   sense through a 1e12 s filter, so the AC analysis does not see them. The
   bias lines and loop nodes get nodesets, and the open-loop sweep is centred
   on the summing node's own level in 5 uV steps. The operating point now
   converges by plain Newton at every corner and mode.

   Two other DC paths failed first. Inductors of 1e12 H made the AC matrix
   ill-conditioned and the loop-gain phase jumped by 10 degrees from point
   to point above 20 kHz. Driving the open-loop amplifier's input straight
   from the summing node let its swing reach the loop through the shared
   bias lines, and gave a false loop-gain peak near 3 kHz.

   The 0.2 mV step of the earlier sweep put only one or two points across
   the whole output swing, so it read the open-loop gain up to 26 % low at
   mid-rail and misplaced both ends. At 5 uV steps the worst over the swing
   is 48.1 dB (ss_cold, 2 kHz) and 64.9 dB at mid-rail (tt, 16 kHz).
