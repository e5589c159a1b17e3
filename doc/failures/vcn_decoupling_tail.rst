Derivative settling missed in 2 kHz mode after wider vcn decoupling
===================================================================

Symptom
   The clean-clone CI run of commit e35d86d read settle_ddt at 0.104 %
   against 0.1 % at ss_cold in 2 kHz mode, where the CI run of commit
   e5e12d3 had read 0.051 % at worst. In 16 kHz mode it read 0.025 %.

Cause
   Commit e5454d7 raised vcn's decoupling from 5 pF to 10 pF and vbp's and
   vcp's from 1 pF to 2 pF, to hold the kicks of the derivative's amplifiers,
   which are eight units wide. vcn comes from a diode-connected replica on
   a resistor at a fixed 50 nA, so its time constant doubled with the
   capacitor, to about 64 us at ss_cold. In 2 kHz mode both derivative
   outputs still drifted by about 2.4 mV through the first 250 us of phi2
   and flattened only later, so the line fitted over the rest of the
   stretched phase missed the strobe value. Scratch copies of the settle
   deck, each with one change, separated the lines.

   ==========================  ==================  ==================
   Decoupling                  16 kHz, xi10 / ddt  2 kHz, xi10 / ddt
   ==========================  ==================  ==================
   vcn 10 pF, others 2 pF      0.023 / 0.025 %     0.025 / 0.104 %
   vcn 5 pF, others 2 pF       0.068 / 0.080 %     0.006 / 0.011 %
   vcn 5 pF, others 1 pF       0.068 / 0.080 %     0.006 / 0.012 %
   ==========================  ==================  ==================

   vbp and vcp make no difference, and vcn sets both modes. The same
   copies at the crossing corner ff_wcs show the kick itself. vcn rises by
   68 mV at the start of phi2 and recovers with about 20 us, and the xi10
   outputs follow it by 24 mV over the phase.

Fix
   vcn is back to 5 pF, which meets both settling rows at ss_cold with
   margin in both modes. vbp and vcp keep 2 pF, because with 1 pF the
   dac_scale run at ff_hot in 16 kHz mode stopped with "timestep too
   small" at node ibias, 3.97 ms into the run. The CI run of commit
   ceee264, with 1 pF on ibias, then stopped one cmleak sample at ff_hot in
   2 kHz mode in the same way (sample 5, 16.5 ms, a clock boundary where no
   source switches, step 5e-18 s). Copies of that run completed with 2 pF
   on ibias (e_offset 1.17 mV) and with 10 pF on vcn (1.17 mV), so ibias
   takes 2 pF as well. Neither stop was traced further than the node that
   ngspice named.

   A derivative amplifier with a 16/2 um nMOS cascode in place of 16/8 um,
   which cuts its gate charge by four, was tried as well. It read 0.022 %
   and 0.034 % at ss_cold in 16 kHz mode and 0.20 % and 0.27 % at ff_wcs,
   but the derivative stage's loop gain fell by 3 dB to 4 dB (29.5 dB at
   ff_hot), and dac_scale read the full code 0.84 % and 0.93 % short at
   ff_hot in 16 kHz mode against 0.61 % and 0.70 % before. It was not
   kept, and the crossing corner stays in the pending list.

Run
   The table's runs are copies of the settle deck of that CI run with the
   decoupling edited, run with ngspice outside the project. The figures of
   the fix are from ``signoff sim signoff/palvane.toml settle --corner
   ss_cold`` on the committed netlists.
