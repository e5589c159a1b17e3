Palvane dac_scale: delay per DAC code against one step of 0.2277 us
* ------------------------------------------------------------------------------
* dac_scale.sp
* Each DAC bit and full code under common-mode ramps
* ------------------------------------------------------------------------------
* Both stages, the DAC switches, bias, reference and both comparators run
* with bench phases. The common mode of the microphones ramps up by acm from
* the middle of phi1 to just past the strobe and falls back in the next
* phi1, up in every clock of the first pass and down in the second, so that
* each clock follows one of the same sign, as in a slow tone. A square wave
* would reverse, from clock to clock, the charge that each phase leaves on
* vref, which a slow tone never does. The code changes in the middle of
* phi1, and a group has two clocks, of which only the second is read. At
* 16 kHz vref still carries the last group's charge in the first clock. At
* 2 kHz the first clock of code -1 follows full code, and even at reltol
* 1e-6 it read the step 1.1 % off, against 0.1 % from the second clock.
*
* Groups in each pass:
*   0       settling, code zero
*   1, 2    code zero, x+ - x- of +adiff and -adiff
*   3..9    bit 0 to bit 6 alone, positive
*   10      full code, positive
*   11..17  bit 0 to bit 6 alone, negative
*   18      full code, negative
*   19      code zero, derivative segments of the other mode

.param slow = 1
.include $ROOT/benches/phases.spice

* 15 mV moves the 16 kHz derivative output by about 100 mV. At 2 kHz the
* xi10 common mode, five times xcm, sets the limit, so 35 mV keeps both
* outputs inside the window at 1.08 V. Code 1 moves e by only about 0.2 mV
* at 2 kHz, and x+ - x- of 5 mV put e of 50 mV on the code-zero clocks,
* whose few microvolts of numerical error moved code 1's step by up to 1 %.
.param acm    = {fs_khz > 8 ? 15m : 35m}
.param acmseg = {fs_khz > 8 ? acm : acm/8}
.param adiff  = {fs_khz > 8 ? 5m : 2m}
.param slot   = {2*tclk}
.param shift  = {tclk/4}
.param pass   = {20*slot}
.func  edge(j) {j*slot}
.param tstop  = {2*pass + 1u}

* Every pattern below is delayed by a quarter clock (td), so its edges and
* its repeat fall in the middle of phi1. With the repeat on a clock edge the
* 2 kHz run stopped at ss_cold with "timestep too small" just ahead of it.

* ------------------------------------------------------------------------------
* Microphones
* ------------------------------------------------------------------------------

* The amplifiers lag a moving input, and a step that settles before the
* strobe hides that lag. With steps the scale read within 0.2 % at tt while
* the channel, under a tone, balanced 3.4 % beyond the true delay. The ramp
* starts a quarter clock ahead of phi1e, so the reset switches carry a
* steady current when it opens.
vstep  stp   0 pulse(0 1 {tclk/4} {3*tclk/4+1u} {tclk/4-1u} 0 {tclk})
vacm   am    0 pwl(0 {acm} {edge(19)} {acm} {edge(19)+10n} {acmseg} {edge(20)} {acmseg}
+                  {edge(20)+10n} {-acm} {edge(39)} {-acm} {edge(39)+10n} {-acmseg}) td={shift}
vdf    df    0 pwl(0 0 {edge(1)} 0 {edge(1)+10n} {adiff} {edge(2)} {adiff}
+                  {edge(2)+10n} {-adiff} {edge(3)} {-adiff} {edge(3)+10n} 0 {pass} 0) r=0 td={shift}
bmp    mps   0 v = {vmid} + v(stp)*v(am) + v(df)/2
bmn    mns   0 v = {vmid} + v(stp)*v(am) - v(df)/2
rmp    mps   micp 1k
rmn    mns   micn 1k

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
.param von = {vdd}
vsgn   sgns  0 pwl(0 0 {edge(11)} 0 {edge(11)+10n} {von} {edge(19)} {von} {edge(19)+10n} 0
+                  {pass} 0) r=0 td={shift}
vm0    m0s   0 pwl(0 0 {edge(3)} 0 {edge(3)+10n} {von} {edge(4)} {von} {edge(4)+10n} 0
+                  {edge(10)} 0 {edge(10)+10n} {von} {edge(12)} {von} {edge(12)+10n} 0
+                  {edge(18)} 0 {edge(18)+10n} {von} {edge(19)} {von} {edge(19)+10n} 0
+                  {pass} 0) r=0 td={shift}
vm1    m1s   0 pwl(0 0 {edge(4)} 0 {edge(4)+10n} {von} {edge(5)} {von} {edge(5)+10n} 0
+                  {edge(10)} 0 {edge(10)+10n} {von} {edge(11)} {von} {edge(11)+10n} 0
+                  {edge(12)} 0 {edge(12)+10n} {von} {edge(13)} {von} {edge(13)+10n} 0
+                  {edge(18)} 0 {edge(18)+10n} {von} {edge(19)} {von} {edge(19)+10n} 0
+                  {pass} 0) r=0 td={shift}
vm2    m2s   0 pwl(0 0 {edge(5)} 0 {edge(5)+10n} {von} {edge(6)} {von} {edge(6)+10n} 0
+                  {edge(10)} 0 {edge(10)+10n} {von} {edge(11)} {von} {edge(11)+10n} 0
+                  {edge(13)} 0 {edge(13)+10n} {von} {edge(14)} {von} {edge(14)+10n} 0
+                  {edge(18)} 0 {edge(18)+10n} {von} {edge(19)} {von} {edge(19)+10n} 0
+                  {pass} 0) r=0 td={shift}
vm3    m3s   0 pwl(0 0 {edge(6)} 0 {edge(6)+10n} {von} {edge(7)} {von} {edge(7)+10n} 0
+                  {edge(10)} 0 {edge(10)+10n} {von} {edge(11)} {von} {edge(11)+10n} 0
+                  {edge(14)} 0 {edge(14)+10n} {von} {edge(15)} {von} {edge(15)+10n} 0
+                  {edge(18)} 0 {edge(18)+10n} {von} {edge(19)} {von} {edge(19)+10n} 0
+                  {pass} 0) r=0 td={shift}
vm4    m4s   0 pwl(0 0 {edge(7)} 0 {edge(7)+10n} {von} {edge(8)} {von} {edge(8)+10n} 0
+                  {edge(10)} 0 {edge(10)+10n} {von} {edge(11)} {von} {edge(11)+10n} 0
+                  {edge(15)} 0 {edge(15)+10n} {von} {edge(16)} {von} {edge(16)+10n} 0
+                  {edge(18)} 0 {edge(18)+10n} {von} {edge(19)} {von} {edge(19)+10n} 0
+                  {pass} 0) r=0 td={shift}
vm5    m5s   0 pwl(0 0 {edge(8)} 0 {edge(8)+10n} {von} {edge(9)} {von} {edge(9)+10n} 0
+                  {edge(10)} 0 {edge(10)+10n} {von} {edge(11)} {von} {edge(11)+10n} 0
+                  {edge(16)} 0 {edge(16)+10n} {von} {edge(17)} {von} {edge(17)+10n} 0
+                  {edge(18)} 0 {edge(18)+10n} {von} {edge(19)} {von} {edge(19)+10n} 0
+                  {pass} 0) r=0 td={shift}
vm6    m6s   0 pwl(0 0 {edge(9)} 0 {edge(9)+10n} {von} {edge(11)} {von} {edge(11)+10n} 0
+                  {edge(17)} 0 {edge(17)+10n} {von} {edge(19)} {von} {edge(19)+10n} 0
+                  {pass} 0) r=0 td={shift}
rsgn   sgns  sgn 100
rm0    m0s   m0  100
rm1    m1s   m1  100
rm2    m2s   m2  100
rm3    m3s   m3  100
rm4    m4s   m4  100
rm5    m5s   m5  100
rm6    m6s   m6  100

* derivative segments only; the bias keeps the mode's own setting
vseg   segs  0 pwl(0 {fsel} {edge(19)} {fsel} {edge(19)+10n} {vdd-fsel} {edge(20)} {vdd-fsel}
+                  {edge(20)+10n} {fsel} {pass} {fsel}) r=0 td={shift}
rseg   segs  fsseg 100

* ------------------------------------------------------------------------------
* Channel without the clock generator and the logic
* ------------------------------------------------------------------------------
.include $ROOT/benches/dac_path.spice

.tran 1u {tstop}

.control

* The 2 kHz phases float the summing nodes for 250 us, where the default
* chgtol moved the e of single bits by up to 2 %. At 16 kHz 1e-16 moved no
* code's e by more than 0.2 %, so the default stays there.
let mode = @vfs[dc]
if mode eq 0
  option chgtol=1e-17
end

set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(dout) v(ddum) v(strobe) v(phi1e) v(mps) v(mns) v(sgn) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(fsseg)
run
wrdata dac_scale.dat v(outp) v(outn) v(dout) v(ddum) v(strobe) v(phi1e) v(mps) v(mns) v(sgn) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(fsseg)
.endc
.end
