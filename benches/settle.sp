Palvane settle: full-scale steps with the DAC at full code
* ------------------------------------------------------------------------------
* settle.sp
* Differential then common-mode step, every phase stretched four times
* ------------------------------------------------------------------------------
* Both stages, the DAC switches at full positive code, bias and reference
* run with bench phases four times slower than the mode's clock, each output
* pair loaded by its comparator. The output half a normal period into phi2 is
* what the strobe would see, and the output at the end of the stretched phi2
* is the settled value.

.param slow = 4
.include $ROOT/benches/phases.spice

* Common-mode step: 20 mV at 16 kHz and 30 mV at 2 kHz move the derivative
* output by its full swing in each mode.
.param cmstep = {fs_khz > 8 ? 20m : 30m}
.param dstep = 25m
.param ta = {2*tclk + half + 230n}
.param tb = {4*tclk + half + 230n}
.param tstop = {5*tclk}

* differential step for the phi2 at ta, back to zero before the phi1 ahead of tb
vdf    df    0 pwl(0 0 {ta} 0 {ta+10n} {dstep} {3*tclk+half/2} {dstep} {3*tclk+half/2+10n} 0)
vcm    cm    0 pwl(0 0 {tb} 0 {tb+10n} {cmstep})
bmp    mps   0 v = {vmid} + v(cm) + v(df)/2
bmn    mns   0 v = {vmid} + v(cm) - v(df)/2
rmp    mps   micp 1k
rmn    mns   micn 1k

* full positive code
vone   one   0 {vdd}
rsgn   0     sgn 100
rm0    one   m0  100
rm1    one   m1  100
rm2    one   m2  100
rm3    one   m3  100
rm4    one   m4  100
rm5    one   m5  100
rm6    one   m6  100

xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
xref   vdd 0 vref reference_divider
xgrad  micp micn vref phi1 phi1b phi1e phi2 phi2b
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+      outp outn vbp vcp vcn vdd 0 xi10_stage
xderiv micp micn vref fs16k phi1 phi1b phi1e phi2 phi2b
+      dout ddum vbp vcp vcn vdd 0 xi00_derivative
xdac   sgn m0 m1 m2 m3 m4 m5 m6 phi2 phi2b dout ddum vref
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 vdd 0 dac_switches
xcmpe  outp outn strobe err_pos vdd 0 comparator
xcmpd  ddum dout strobe ddt_pos vdd 0 comparator

.tran 0.2u {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(dout) v(ddum)
run
wrdata settle.dat v(outp) v(outn) v(dout) v(ddum)
.endc
.end
