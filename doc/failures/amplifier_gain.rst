Amplifier open-loop gain short of 72 dB
=======================================

Symptom
   The open-loop copy of cascode_inverter in the stability bench reads
   a0_min_db of 48.1 dB at ss_cold in 2 kHz mode and 55.0 dB in 16 kHz
   mode, against the 72 dB that the gain-error budget asks at a feedback
   factor of 0.13. At mid-rail it reads 64.6 dB to 65.6 dB at tt and
   ss_cold.

Design
   The stack is an nMOS input of 1/4 um, an nMOS cascode of 2/8 um on vcn,
   a pMOS cascode of 2/1 um on vcp and a pMOS source of 1/4 um on vbp, all
   in weak inversion. The amplifier carries 230 nA at tt in 16 kHz mode and
   60 nA in 2 kHz mode. vcn is a cascode replica at the 16 kHz current
   density standing on an rhigh resistor (950 um), so the input device's
   drain (ncas) sits near 0.21 V in 16 kHz mode and 45 mV higher in 2 kHz
   mode, where the cascode runs at a quarter of that density.

Cause
   The nMOS side sets the output resistance. Read from the operating point
   of xampo at outo = vref and vref +/- 0.22 V, the nMOS side gives 0.13 G
   to 1.7 G and the pMOS side 1.2 G to 210 G, so the gain is gm of the input
   times the nMOS side alone except at the top of the swing. Both nMOS
   devices reach gm/gds of only 34 to 47 at 0.2 V to 0.4 V of drain
   voltage, which caps one telescopic stage near 65 dB.

   At the bottom of the swing the nMOS cascode leaves saturation. At
   ss_cold the output is then 0.32 V, and the cascode has 0.105 V (16 kHz)
   and 0.060 V (2 kHz) across it against a saturation voltage of 0.12 V and
   0.105 V. Its gm/gds falls to 13 and 5, and the gain to 55.0 dB and
   48.1 dB. At the top of the swing the pMOS cascode has 0.07 V to 0.14 V
   against 0.10 V to 0.12 V and its side falls to 1.2 G to 9.4 G, which
   costs up to 1 dB. The input device and the pMOS source stay saturated
   everywhere.

   The table gives the operating point at ss_cold, where the figure is
   worst.

   ==========  ======  =======  ========  ========  ======  =======  ======
   Mode        End     Device   vds (V)   vdsat     gm/gds  nMOS     pMOS
                                          (V)               side     side
   ==========  ======  =======  ========  ========  ======  =======  ======
   16 kHz      low     xmcn     0.105     0.119     13      0.13 G   12.7 G
   16 kHz      high    xmcp     0.109     0.106     31      0.53 G   1.16 G
   2 kHz       low     xmcn     0.060     0.105     4.9     0.16 G   164 G
   2 kHz       mid     xmcn     0.273     0.103     42      1.21 G   92.5 G
   2 kHz       high    xmcp     0.070     0.097     12      1.55 G   3.22 G
   ==========  ======  =======  ========  ========  ======  =======  ======

Attempts
   Each attempt changed one thing on top of commit e35d86d and was read
   with ``signoff sim signoff/palvane.toml stability`` at tt and ss_cold,
   both modes, on the schematic. None was kept. The table gives
   a0_min_db, with a0_db (mid-rail) in parentheses.

   ===========================  ============  ============  ============  ============
   Attempt                      tt 16 kHz     tt 2 kHz      ss_cold       ss_cold
                                                            16 kHz        2 kHz
   ===========================  ============  ============  ============  ============
   Before                       62.8 (64.9)   61.3 (65.6)   55.0 (64.6)   48.1 (65.4)
   a. pMOS cascode 2/2 um       62.8 (64.9)   61.3 (65.6)   55.0 (64.5)   48.1 (65.5)
   b. vcn resistor 650 um       62.0 (64.3)   64.0 (65.9)   62.6 (64.6)   63.5 (65.7)
   c. regulated nMOS cascode    79.6 (87.8)   82.6 (89.3)   74.7 (87.3)   78.4 (93.3)
   ===========================  ============  ============  ============  ============

   The phase margins stayed between 80.8 and 89.1 degrees for both stages
   in every run, against 60.

   a. A 2 um pMOS cascode lifts the top end in 2 kHz mode (a_hi from 1640 to
   1810 at ss_cold) but leaves the bottom end, which sets the figure. At
   4 um it squeezed the pMOS source in 16 kHz mode and the ss_cold
   operating point failed.

   b. A shorter vcn resistor lowers vcn and ncas by about a third of the
   resistor's drop and gives the cascode its headroom. 650 um was the best
   of 550 um to 950 um. The input device loses the same drain voltage and
   its own gm/gds falls, so the whole swing settles near 62 dB to 64 dB. At 550 um the ss_cold
   operating point in 2 kHz mode failed.

   c. An auxiliary common-source stage (nMOS 4/4 um from ncas, loaded by a
   0.5/8 um pMOS on vbp) drives the cascode's gate. ncas is then the
   auxiliary device's gate-source voltage, 0.14 V to 0.20 V, and the
   auxiliary stage takes 65 nA in 16 kHz mode and 17 nA in 2 kHz mode at
   tt. The new node needs a .nodeset in the cell, because without it the
   bench's operating point went through gmin stepping to a state with the
   xi10 summing node at -0.74 V. At tt and ss_cold the row is met, the
   pMOS cascode at the top of the swing now setting the figure. Settling at
   ss_cold still passes on the schematic (settle_xi10 0.071 % and 0.054 %,
   against 0.032 % and 0.020 % before). settle_ddt reads 0.108 % in 2 kHz
   mode, as it does without the change on the schematic (0.112 %). The
   gain bench gives 0.035 % at tt, read from its post before the post
   refused a netlist without the drawn xi10 stage. power needs the logic
   netlist and was not run. The auxiliary stages add about 0.16 uW at
   16 kHz for the two xi10 amplifiers.

   Attempt c fails at ff_hot. There the auxiliary device's threshold is
   lower, ncas falls under the input device's saturation voltage, and the
   figure is 70.1 dB in 16 kHz mode and 58.7 dB in 2 kHz mode, where the
   auxiliary current is a quarter, against 62.5 dB and 63.5 dB before. Its level follows the threshold, where
   vcn's resistor does not.

   The bench sweeps the input in 5 uV steps, which put about 0.1 V of
   output between two points at a gain of 20000. A scratch copy with 2 nV
   steps read the worst end at tt in 16 kHz mode as 80.2 dB against the
   bench's 79.6 dB. At ss_cold the 2 nV sweep was too noisy at reltol 1e-4
   to give a figure.

Finite-gain error
   At a feedback factor of 0.13 the closed-loop error is 1/(1 + 0.13 A).
   The table gives it against e at a full scale of +/-250 mV.

   ============================  ==========  ========  ==========
   Open-loop gain                Error       e error   Source
   ============================  ==========  ========  ==========
   48.1 dB (now, ss_cold)        2.94 %      7.4 mV    Before
   62.0 dB                       0.61 %      1.5 mV    Attempt b
   72 dB (budget)                0.19 %      0.48 mV
   74.7 dB                       0.14 %      0.35 mV   Attempt c
   ============================  ==========  ========  ==========

Conclusion
   One telescopic stage on this kit stops near 65 dB at mid-rail, and no
   change of length or bias lifts it to 72 dB over the swing. Attempt b
   gives the best figure without new devices, 62.0 dB worst. Only the
   regulated cascode reaches 72 dB, and only at tt and ss_cold. Before it can
   be kept, its auxiliary stage needs a level that does not follow the
   threshold (for example a differential auxiliary amplifier against a
   replica of ncas), the derivative amplifier needs its own auxiliary stage
   sized for eight times the cascode gate, and the drawn xi10 stage needs
   the two new devices. The circuit stays as it was.
