Palvane design review
=====================

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and saw only the specification, the plan and the locked limits.
They worked through concrete cases by calculation and ran no simulation. A second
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
     - Now: the gain bench and core_gain on the extracted core at every
       corner in both modes, each printing the extracted coupling of both
       sides (0.047 fF and 0.014 fF), the stability bench printing the
       open-loop gain, and the planted layout fault of about 4 fF a side,
       which core_gain catches.
   * - DR2
     - A leaking reset switch acts as a conductance across C2 over the 250 us
       of 2 kHz mode, up to 4.2 % of gain at ff_hot.
     - serious
     - T-switch of two series nMOS with a long inner device and its midpoint
       held at vref while open.
     - Now: superseded by L3 and C1. The midpoint holds its own amplifier's
       trip point, and the cmleak bench prints each midpoint less its summing
       node at the end of phi2, at the circuit's own operating point.
   * - DR3
     - Channel agreement rested on errors of 0.06 mV to 0.08 mV at the
       dither codes.
     - serious
     - True delay midway between DAC levels (1.480 us), tone phase 11.25
       degrees from every zero of ds/dt, decisions compared with the model
       fed the transistors' own code, e resolved to 10 uV.
     - Now: the channel bench with that delay and phase runs at every
       corner and prints e and both decisions per clock and the smallest
       settled e; a run at reltol 2e-5 outside CI gave the same 192
       decisions, with e within 5.2 uV. The bench feeds the model the
       transistors' code and prints channel_agree (96.9 / 100 / 95.8 %) and
       channel_code (0 / 0 / 0 steps), with the model's parameters from a
       block run at the same corner, and the recorded case of 0.1 mV more
       in the model's e (96.9 / 96.4 / 100 %), in the clean-clone CI run
       of commit ea9ed93.
   * - DR4
     - The common-mode bench would judge 2 kHz mode at its Nyquist frequency,
       with a reading set by the tone's start phase.
     - serious
     - Both tones at fs/16, sine fit over 16 clocks (one tone period, down
       from 64 since the derivative stage and the comparator loads made each
       clock about four times dearer), largest output excursion printed.
     - Now: the cmleak bench at every corner, both modes, ten mismatch
       samples; the run at two start phases 40 degrees apart.
   * - DR5
     - Truncating the code for the DAC read the ITD high by up to one step.
     - moderate
     - DAC level (itd + 8) >>> 4, clamped to plus and minus 127.
     - Now: the lms_bench bench in Icarus, which checks the DAC outputs at
       every code from -2048 to 2047, and at 7, 8, -8, -9, 2047 and -2048
       against values worked by hand. The model_itd bench sweeps the true
       delay across DAC level 6 in eighths: all nine points read within
       0.40 steps (model_itd, tt, clean-clone CI run of commit ea9ed93).
       Before the scale was mended (M8), 6 6/8 and 6 7/8 read 0.71 and
       0.59 steps off.
   * - DR6
     - A comparator offset makes a dead band of 0.16 us per mV.
     - moderate
     - Input pair of at least 16 um2 (1 mV one sigma); the model carries the
       offset.
     - Now: the comparator bench (10 mismatch samples at every corner) and
       the project row comparator_offset, at most 3 mV. The pair is 39 um2 a
       side, since 16 um2 gave 1.38 mV sigma for the pair's difference.
       The model carries each comparator's trip point from a staircase on
       the loaded path, and model_itd reads 0.34 us rms on broadband noise
       at 35 dB SNR (stretch row, tt, CI run of commit ea9ed93).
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
     - Now: the dac_scale bench drives each bit and the full code in both
       polarities and modes on the extracted core (row dac_scale, met at
       0.48 / 0.70 / 0.69 % in the CI run of commit ea9ed93), prints the C1d segment ratio at 2 kHz, and holds
       each bit to its binary share of the full code (row dac_linearity).
       The fault with bits 2 and 3 exchanged reads 4.00 steps there, and
       sign-off catches it with the short routing bench dac_map (eight
       plates off their node).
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
       42 mV in 2 kHz mode, so the case holds. The project row
       channel_itd_corners holds the ITD at ss_cold and ff_hot.
   * - R3
     - A DC difference between MICP and MICN is amplified by 10 down to DC;
       5 mV puts 50 mV on e and stops the loop for any delay error below 8 us.
     - serious
     - Both pins AC-coupled and biased from one node, with a difference of at
       most 0.1 mV in the port table (0.16 us of dead band).
     - Now: the port table of the datasheet. Later: a channel run at 0.1 mV
       difference.

3. Findings of the review of the first landing
----------------------------------------------

The first landing was reviewed by reading its netlists, benches and logs, by
a clean-clone run of CI and by short diagnostic runs. The table lists each
finding. L3 corrects the plan's own fix for DR2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The logic never left reset under d_cosim: a reset low from t = 0 gives
       Icarus no falling edge, so the counter stayed X and read as 0 V.
     - serious
     - The lms_cosim wrapper holds the logic's reset high for the first
       10 ns, so the pin's low level arrives as an edge.
     - Now: the channel counts from the first logic clock, and prints
       logic_slips, the clocks where the code did not take the step that
       both decisions ask for.
   * - L2
     - The 200 ns RC ramp of clock_phases stopped whole-circuit runs at
       ss_cold and doubled the iterations of a clock.
     - serious
     - Every gate input in clock_phases sees an edge of a few nanoseconds:
       a hold of eight long-channel inverters sized from the comparators'
       decision time at ss_cold with a margin of three, and gaps of two
       more.
     - Now: the clock bench holds the hold margin and both gaps as project
       rows at every corner, and the channel runs on the real generator.
   * - L3
     - A T-switch midpoint on vref leaks 29 pA to 69 pA at ff_hot, unequal
       between the sides, and moves e by up to 42 mV in 2 kHz mode.
     - serious
     - Each midpoint held at its own amplifier's trip point, with the
       off-state current or the float time cut further in 2 kHz mode.
     - Now: every T-switch holds its midpoint on its own 1 pF capacitor,
       with both devices 0.15/0.13 um. The cmleak bench prints e_offset (a
       project row at every corner in both modes, 10 samples) and each
       midpoint less its summing node at the end of phi2, and the doffset
       bench prints the same for the derivative stage with the offset of D
       (a stretch row, 10 samples). e_offset is met at every corner.
   * - L4
     - The power bench read the logic's switching as leakage.
     - moderate
     - The logic clocked at the mode's rate with quiet inputs between edges.
     - Now: the power bench runs the gate netlist at the mode's clock and
       reads its static current after the outputs settle; power_2k is met.
   * - L5
     - cmleak, gain and settle load each output with 100 fF, not the
       comparator.
     - moderate
     - The real comparators as loads, once the channel runs.
     - Now: cmleak, gain, settle and doffset load each output pair with
       its comparator.
   * - L6
     - The stability bench's operating point converged only through the
       transient fallback.
     - moderate
     - A DC path that lets the operating point converge.
     - Now: filtered current-source servos and nodesets; the operating
       point converges by plain Newton at every corner and mode, and each
       summing node's and output's level is printed.
   * - L7
     - The channel cost about 45 minutes a corner (4341 Newton iterations a
       clock).
     - moderate
     - L2 first, then xtrtol=3, and at most 3000 iterations a clock.
     - Now: trtol 7 in the channel deck with corners through every source
       edge (M2), 2841 / 2830 / 2931 iterations a clock at tt / ss_cold /
       ff_hot in the clean-clone CI run of commit 3fca284, so the row is
       met.
   * - L8
     - A hand-written converter turns the gate netlist into SPICE.
     - minor
     - The power bench takes the logic from the flow's netlist.
     - Now: the stock OpenROAD flow writes the routed logic's CDL netlist,
       which the power bench and the gate-level test include as it is,
       with the kit's cell SPICE. The converter is removed.
   * - L9
     - The channel's post-processing failed on repeated time points and took
       longer than the simulation.
     - serious
     - Repeated points removed once, and every clock's levels looked up in
       one call per vector.
     - Now: bench::levels with tests on a table with repeated points, and
       the channel completing in CI.

4. Review of the changes
------------------------

The fixes for L2, L3 and L7 change the architecture, so they were reviewed
again by calculation. The table lists the four faults found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - One shared trip-point replica leaves about 5 mV sigma of e in 2 kHz
       mode, because the trip points of two amplifiers differ by 2.9 mV.
     - serious
     - Each midpoint follows its own amplifier, for example a hold capacitor
       sampled in phi1.
     - Now: the hold sits on the midpoint itself. A hold driven through a
       switch that is on in phi2 failed, because that switch's gate current
       charges the hold (failure note "Trip-point hold charged by gate current").
   * - C2
     - A midpoint held above every summing node draws the outer device's
       leak into whatever holds it.
     - serious
     - The outer device at least the inner device's W/L, and the hold sized
       for the summed leak.
     - Now: both devices are 0.15/0.13 um, where the kit's nMOS leaks least
       at ff_hot (3.9 pA with 0.47 V across, against 40 pA at L = 1 um), and
       the cmleak bench prints each midpoint less its summing node.
   * - C3
     - 2000 iterations a clock left the clock generator about 100.
     - serious
     - The budget is 3000 iterations a clock, and a hold that ends phi2 once
       both comparators have decided is preferred.
     - Now: met at 2830 to 2931 a clock with the edges of M2. The hold that
       ends phi2 on both decisions was not built, because the budget is
       met without it and the hold chain's 16 transitions take about 80 of
       the 600 accepted time points a clock.
   * - C4
     - An RC into a Schmitt trigger had already failed here.
     - serious
     - Every gate input in clock_phases sees an edge of a few nanoseconds,
       the gaps included.
     - Now: the new clock_phases and the clock bench.

5. Review of the third landing
------------------------------

The landing that brought the corners, the mismatch and the drawn core was
read again as a whole, and the channel was run at other inputs at ss_cold
and ff_hot. The table lists the eight findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - CI took 65 to 106 of the landing's 120 minutes on 8 cores, about 280
       CPU-minutes, and a later machine may have only 2 cores.
     - serious
     - Fewer iterations a clock in the channel, one short DAC bench with
       the DAC fault aimed at it, nothing simulated that no figure reads,
       and the whole CI within 150 CPU-minutes.
     - Now: channel_iterations at every corner, the DAC fault aimed at the
       short routing bench dac_map, and the wall and CPU time that .ci/run
       prints at its end. With the model's benches, the flow and two more
       faults, the clean-clone CI run of commit 88d7b64 took 37 minutes and
       183 CPU-minutes on 8 cores. A shorter 2 kHz parameter run and
       comparison brought the run of commit e5e12d3 to 36 minutes and
       169 CPU-minutes on six cores. With the wider derivative amplifier
       and two clocks a group in dac_scale, the run of commit ea9ed93 took
       44.6 minutes and 192.3 CPU-minutes on six cores while two more
       cores ran the accuracy run.
   * - M2
     - The channel stopped at a rising clk edge at ss_cold for inputs other
       than the specification's, when one step carried the input buffer of
       clock_phases across its threshold along the linear 10 ns ramp.
     - serious
     - Corners through every source edge, wire loads on the digital nodes,
       and the default chgtol only once a sweep shows no stop at it.
     - Now: clk edges with a corner every 1 ns, bridges with 1 ns edges,
       wire loads in clock_phases, comparator and dac_switches, and
       ``make channel-sweep`` (six inputs at ss_cold and ff_hot, in the runs
       document). The channel completes at every corner in CI.
   * - M3
     - The logic's bridges drove 1.2 V and switched at 0.6 V at every
       corner.
     - moderate
     - Levels and thresholds from the corner's supply.
     - Now: benches/lms_cosim.spice takes both from the deck's vdd, and the
       channel runs at every corner.
   * - M4
     - Open-loop gain of 48 dB against the project's 72 dB, with no recorded
       attempt.
     - moderate
     - Three recorded attempts, or the analysis that shows 72 dB out of
       reach.
     - Now: three attempts in the failure note "Amplifier open-loop gain
       short of 72 dB" (a longer pMOS cascode, a lower vcn, a regulated
       nMOS cascode), none kept. The regulated cascode reads 74.7 dB at
       ss_cold but 58.7 dB at ff_hot in 2 kHz mode. a0_amp stays in the
       pending list with 48.1 dB.
   * - M5
     - The DAC scale reads up to 2.80 % (ff_hot, 2 kHz), which is 0.8 us at
       a delay of 29 us.
     - moderate
     - Trace code 1 at 2 kHz, make C2d's wiring share follow the corners,
       and give the full-range ITD error that each corner's scale implies.
     - Now: the bench ramps the common mode through phi2 as a tone does,
       reads the second clock of each group in both modes and takes 2 mV
       of x+ - x- in 2 kHz mode, and C2d's wiring share stays fixed over
       the corners (failure notes "Channel balanced 3 % to 4 % beyond the
       true delay" and "DAC scale of code 1 in 2 kHz mode set by the clock
       before it"). Code 1 in 2 kHz mode, traced at reltol 1e-6, reads
       -0.11 % and +0.09 %. dac_scale reads 0.48 %, 0.70 % and 0.69 % at
       tt, ss_cold and ff_hot in the CI run of commit ea9ed93, which the
       datasheet turns into an ITD error of +0.04 us to +0.20 us at
       29 us.
   * - M6
     - The C1 and C2 row of the drawn core has no end dummies.
     - minor
     - A dummy unit at each end of the row.
     - Now: a dummy unit at each end of the row with both plates on vss,
       which LVS drops, and the summing risers moved out past them (layout
       picture). core_gain from ``signoff run signoff/xi10_stage.toml``
       reads 0.499 / 0.475 % at tt, 0.506 / 0.460 % at ss_cold and
       0.565 / 0.698 % at ff_hot (16 / 2 kHz) at commit 122dce1 without the
       dummies, and 0.494 / 0.470 %, 0.501 / 0.456 % and 0.561 / 0.693 %
       at commit 24e82bd with them. Both runs ended SIGNOFF PASS.
   * - M7
     - A helper's brief went out without the style paragraph and the
       language rules.
     - minor
     - Every helper's brief starts with the shared helper preamble, whole.
     - Process only, no test.
   * - M8
     - Inside the channel the balance point lies 3 % to 4 % beyond the true
       delay, and at ff_hot 18 error decisions went against e of -0.06 mV
       to -0.34 mV.
     - moderate
     - Separate the ff_hot offset, then trace the channel's scale with
       clock_phases and judge an accuracy run against the model.
     - Now: the ff_hot offset is the strobe's kickback into the xi10
       outputs (failure note "Error decisions against e at ff_hot"), of
       which the model carries the part its code-zero staircase reads as
       the error comparator's trip point. The scale
       came from both stages' lag behind a moving input, which steps in
       dac_scale hid (failure note "Channel balanced 3 % to 4 % beyond the
       true delay"). A derivative amplifier eight units wide and a C1d 3.1 %
       larger put the model's 16 kHz range within 0.11 us of the true delay
       (model_itd, tt, CI run of commit ea9ed93), and the accuracy run at
       ss_cold and ff_hot settles on the model's balance point within
       0.011 us at four inputs (runs document, section 9).

6. Review of a preamplifier ahead of the comparators
-----------------------------------------------------

The comparators' own offsets set most of the loop's dead band under
mismatch: the error comparator reads up to 2.64 mV at ff_hot, where the
xi10 stage's own offset of e reads 0.95 mV at 16 kHz, and the derivative
comparator trips at -3.0 mV to -4.5 mV of D in the loaded path. An
auto-zeroed preamplifier was proposed ahead of each latch: input switches
to vref in phi1 and to the stage outputs in phi2, an nMOS pair of gain 8
to 10 in weak inversion, and series capacitors from its outputs to the
latch inputs that store its offset while the latch inputs are held in
phi1. It was read before any design work by a reviewer with no part in
it, who worked the cases below with operating points, AC runs and short
transients at the worst corners. The proposal was not built, and the
offset removal stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The latch's input pair has 65 fF of gate capacitance with the
       strobe low and 435 fF to 487 fF while it decides (ss_cold, ff_hot).
       Through a 100 fF series capacitor the latch gets 0.35 to 0.42 of
       the preamplifier's swing while it regenerates (0.24 to 0.30 with
       50 fF), so a gain of 10 acts as 2.4 to 4.2.
     - serious
     - A storage capacitor four to five times the pair's deciding gate
       capacitance, or the offset stored at the preamplifier's input so
       that it drives the latch directly, with the gain to the latch shown
       at every corner in the comparator bench.
     - Not built.
   * - P2
     - Diode-connected pMOS loads give a gain of 1.6 to 1.7 at every
       corner. rhigh loads sized for 10 at ss_cold give 7.9 at tt and 5.3
       at ff_hot, and a tail taken from vbp follows the mode to 75 nA at
       2 kHz, where the gain falls to 1.6 at ff_hot. With P1 the error
       comparator's offset referred to e would be about 1.4 mV at 16 kHz
       and 4.6 mV at 2 kHz at ff_hot, worse than now.
     - serious
     - A tail from a fixed tap of ibias and a gain that holds at ff_hot,
       for example a current that tracks UT/R.
     - Not built.
   * - P3
     - Each latch input draws 21 pA of gate current at ff_hot with the
       strobe low, against 0.2 pA through the open storage switch, so the
       stored level drifts 32 mV over the 250 us hold in 2 kHz mode. A 3 %
       difference between the two gates would leave 1 mV to 1.4 mV at the
       latch, and the kit does not model gate-current mismatch.
     - moderate
     - A larger storage capacitor, or a latch pair with negligible gate
       current, simulated with the two gate currents set apart.
     - Not built.

The reviewer found the phase order sound (the storage switches open at the
fall of phi1e, 198 ns before phi1 falls, while the preamplifier's inputs
are still on vref), the preamplifier settled long before the strobe, the
injection mismatch of minimum switches a few hundredths of a millivolt at
e, the decision 9 ns after the strobe at ss_cold, and the power about
0.8 uW. Whether the derivative comparator's trip would go at all depends
on its cause, which is not separated: unequal loads on dout and ddum would
not be removed by a preamplifier.
