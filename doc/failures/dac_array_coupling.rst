Drawn DAC array reads 13 % to 16 % long
=======================================

Symptom
   On the first drawn xi10 core every DAC code from 2 up balanced a delay 8 %
   to 15 % longer than k x 0.2277 us, and code 64 read 12.7 % to 15.5 % long
   at the three corners in both modes (dac_scale). On the schematic core the
   same bench read 0.55 % at tt in 16 kHz mode.

Cause
   Two parts, found in the extracted netlist (signoff extract).

   Each column's TopMetal1 strip, which joins the top plates, is 1.64 um
   wide and crosses every unit's Metal5 bottom plate, so each unit carries
   about 0.22 fF of its own summing node beside its 2.168 fF MIM. The kit's
   minimum TopMetal1 width and the MIM's Metal5 enclosure leave at least
   2.5 um2 of that overlap on every unit, and a scratch layout with the plates
   cut to the enclosure (2.35 um tall) only took dacp6 from 23.4 fF to
   17.1 fF. This share is the same on every unit.

   The dummies were drawn with their bottom plates tied up to their own
   strip, so every dummy plate in a live column sat on that column's summing
   node, beside active plates. Bit 6 fills the rows next to the dummy rows
   and bit 3 sits next to the centre dummy, so those bits took extra
   coupling (dacp6 to sump 23.4 fF, 16.8 % of the bit, against 11.6 % for
   bits 4 and 5), and the spread from bit to bit alone exceeded 1 %.

Fix
   The dummies under a live strip now have their bottom plates on vss
   (through the shield below the array, a Metal4 strap along the top row and
   a stub in the centre row), and the schematic carries them as 17 dummy
   units on each summing node. Each bit's coupling to its own summing node
   less its coupling to the other one is now 0.217 fF to 0.221 fF a unit for
   every bit (extracted).

   The uniform share stays, because the step is set by the ratio of the DAC
   unit to C2d, which is built of 46 such units. The derivative is not drawn
   yet, so its schematic carries the same share as a 10 fF wire load across
   C2d, and the C1d unit went from 5.23 um to 5.255 um to take up the last
   1 % that the step read short at tt, which was not split into its parts.

   The table gives the attempts, each with dac_scale (signoff sim, both
   modes) on the extracted core. The first took the plates to the MIM's own
   enclosure and was read in the extraction only.

   ========================================  ==================  ==================
   Attempt                                   16 kHz              2 kHz
   ========================================  ==================  ==================
   First drawn array                         14.0 / 12.7 / 15.5  14.1 / 13.2 / 15.0
   Plates 2.35 um tall                       dacp6 to sump 17.1 fF (extraction only)
   Dummies on vss, C2d share 10 fF           1.13 (tt)           2.26 (tt)
   C1d unit 5.205 um                         2.05 (tt)           2.86 (tt)
   C1d unit 5.255 um                         0.26 / 1.04 / 1.01  1.45 / 2.13 / 1.17
   ========================================  ==================  ==================

   Figures are the worst step error in percent at tt / ss_cold / ff_hot.
   The 5.205 um unit moved the step the wrong way, because the balanced
   delay grows with the derivative's gain. With the 5.255 um unit every
   code at tt in 16 kHz mode lies within 0.26 % of its step, and each bit
   agrees with its binary share of the full code within 0.05 steps in these
   runs (dac_linearity, read at 16 kHz at every corner and at 2 kHz at tt).
   In the CI run below, the full code at ff_hot in 2 kHz mode read 0.5 %
   short of the bits' sum, so bit 6 was 0.34 steps off its share there. The row is still missed for
   two reasons. The whole scale moves by about -0.9 % at ss_cold and +0.9 %
   at ff_hot. The kit's capacitor corners scale both the MIM area term and
   the cparasitic device by 1.1 (wcs, ss_cold) or 0.9 (bcs, ff_hot), but
   the extracted wiring of the DAC units is written as plain capacitors that
   stay fixed, so C2d's share moves with the corner and the DAC unit's share
   does not. That accounts for 0.8 % of the move, by the capacitor values
   alone. In 2 kHz mode code 1 alone departs from the other codes by 1 % to
   3 % of its step, about 8 uV of e, and its sign changed between two runs
   of nearly the same circuit (at ff_hot, +1 read 0.35 % long in the run
   above and 2.2 % short in the CI run after the comparator's change), which
   was not traced. The 2 kHz run
   with the 5.205 um unit, repeated at tt with reltol 1e-5, moved codes +1
   and -1 by 0.35 % and 0.22 % and the full code by 0.001 %, so the
   simulator's tolerance is not the whole of it. The clean-clone CI run of
   commit e7f27d8 read 0.21 / 1.05 / 0.96 % at 16 kHz and 1.38 / 1.66 /
   2.80 % at 2 kHz, and dac_scale stays in the pending list with those
   figures.

