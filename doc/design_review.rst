Palvane design review
=====================

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and saw only the specification, the plan and the locked limits.
They worked through concrete cases by hand and ran no simulation. A second
reading of the plan against the specification added the cases R1 to R3. Each
finding below keeps its identifier, and the last column names the bench or run
that covers it and whether that run exists yet.

1. Findings of the first review
-------------------------------

The table lists each finding with its failing case, severity and fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The gain-error budget summed to 2.35 % against the 2 % row: 4 fF of
       summing-node coupling (1.96 %) plus finite gain at 66 dB (0.4 %).
     - serious
     - Coupling at most 1 fF a side, open-loop gain at least 72 dB, reset
       switch off conductance at most 4 pS, 0.8 % left for the rest.
     - Now: the gain bench on the schematic at every corner in both modes,
       and the stability bench printing the open-loop gain. Later: the gain
       bench on the extracted core with the coupling printed, and the planted
       layout fault.
   * - DR2
     - A leaking reset switch acts as a conductance across C2 over the 250 us
       of 2 kHz mode, up to 4.2 % of gain at ff_hot.
     - serious
     - T-switch of two series nMOS with a long inner device and its midpoint
       held at vref while open.
     - Now: the gain bench prints the off conductance and the constant leak
       of the held T-switch at every corner (DC run).
   * - DR3
     - Channel agreement rested on errors of 0.06 mV to 0.08 mV at the
       dither codes.
     - serious
     - True delay midway between DAC levels (1.480 us), tone phase 11.25
       degrees from every zero of ds/dt, decisions compared with the model
       fed the transistors' own code, e resolved to 10 uV.
     - Written, not yet working: the channel bench with that delay and
       phase prints e and both decisions per clock and the smallest settled
       e, but no run has yet completed with the logic counting, and the run
       at tighter tolerances is not made. Later: agreement against the model.
   * - DR4
     - The common-mode bench would judge 2 kHz mode at its Nyquist frequency,
       with a reading set by the tone's start phase.
     - serious
     - Both tones at fs/16, sine fit over 64 clocks, largest output
       excursion printed.
     - Now: the cmleak bench at every corner, both modes, ten mismatch
       samples; the run at two start phases 40 degrees apart.
   * - DR5
     - Truncating the code for the DAC read the ITD high by up to one step.
     - moderate
     - DAC level (itd + 8) >>> 4, clamped to plus and minus 127.
     - Now: the Icarus test of lms_update at 7, 8, -8, -9, 2047 and -2048.
       Later: the model sweep across one DAC step.
   * - DR6
     - A comparator offset makes a dead band of 0.16 us per mV.
     - moderate
     - Input pair of at least 16 um2 (1 mV one sigma); the model carries the
       offset.
     - Now: the comparator's input pair is 16 um2 a side; a scratch run of
       ten mismatch samples at tt gave -1.3 mV mean and 1.6 mV sigma. Later:
       that run as a bench and a figure, and the model's stretch row.
   * - DR7
     - The plan's noise total was mis-added.
     - moderate
     - Budget restated as at most 50 uV with every sampling capacitor.
     - Now: the noise bench at every corner.

2. Cases from a second reading of the plan
------------------------------------------

The cases below were found by reading the plan and the specification. Each
is entered in the project's own terms.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The channel only switches DAC bits 0 to 2 with positive sign, and the
       settle bench only checks settling, so exchanged upper weights, a
       negative code on the wrong side, or a scale 25 % off would pass every
       row; no row checks the C1d segment ratio in 2 kHz mode.
     - serious
     - Drive each bit and full code in both polarities and both modes on
       transistors and hold each step to k x 0.2277 us.
     - Open: the DAC-scale bench is listed in the pending list and not built
       yet.
   * - R2
     - An offset of e larger than the error at the dither codes stalls the
       loop near zero, and the model fed that offset stalls the same way, so
       agreement rows pass while the ITD is wrong at the slow and fast
       corners.
     - serious
     - Hold the transistor ITD to the known delay at every corner, and limit
       the offset of e under mismatch at every corner in both modes.
     - Now: the project row e_offset (cmleak, at most 2 mV, ten samples,
       every corner, both modes), which the design misses at ff_hot with
       42 mV in 2 kHz mode, so the case holds. The ITD row at ss_cold and
       ff_hot waits for a working channel and stands in the pending list.
   * - R3
     - A DC difference between MICP and MICN is amplified by 10 down to DC;
       5 mV puts 50 mV on e and stops the loop for any delay error below 8 us.
     - serious
     - Both pins AC-coupled and biased from one node, with a difference of at
       most 0.1 mV in the port table (0.16 us of dead band).
     - Now: the port table of the datasheet. Later: a channel run at 0.1 mV
       difference.
