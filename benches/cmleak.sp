Palvane cmleak: common-mode leakthrough into xi10
* ------------------------------------------------------------------------------
* cmleak.sp
* Common-mode tone, then differential tone, at fs/16
* ------------------------------------------------------------------------------
* The gradient stage runs with bench phases, its bias and reference, and the
* DAC at code zero (every plate on vref), loaded by the error comparator. The
* derivative stage's offset has its own bench (doffset), which sign-off runs
* beside the channel, so this one stays short ahead of it.
* The differential tone is 10 mV a side (e = 200 mV), inside the 250 mV full
* scale, so the leak is taken per volt of input.

.param slow = 1
.include $ROOT/benches/phases.spice

.param ftone = {1/(16*tclk)}
.param phase_deg = 0
.param acm = 0.1
.param adiff = 0.01
.param nsettle = 3
.param nfit = 16
.param tswitch = {(nsettle + nfit + 0.5) * tclk}
.param tstop = {tswitch + (nsettle + nfit - 0.5) * tclk + 1u}

* The tones change over mid-phase, half a clock from any strobe, because the
* step lands between two time points and would blur the strobe next to it.

bcm    cm    0 v = {acm} * sin(2*pi*{ftone}*time + {phase_deg}*pi/180) * (time < {tswitch} ? 1 : 0)
bdf    df    0 v = {adiff} * sin(2*pi*{ftone}*time + {phase_deg}*pi/180) * (time < {tswitch} ? 0 : 1)
bmp    mps   0 v = {vmid} + v(cm) + v(df)
bmn    mns   0 v = {vmid} + v(cm) - v(df)
rmp    mps   micp 1k
rmn    mns   micn 1k

xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
xref   vdd 0 vref reference_divider
xdut   micp micn vref phi1 phi1b phi1e phi2 phi2b
+      vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+      outp outn vbp vcp vcn vdd 0 xi10_stage
xcmpe  outp outn strobe err_pos vdd 0 comparator

* The step is capped at 1 us at 16 kHz and at 4 us at 2 kHz. Through the
* 250 us of a 2 kHz phi2, e drifts at a rate that follows the cap (-2.2 uV/us
* at 1 us, -0.9 at 250 ns, -0.8 at 4 us), a numerical effect, so a smaller
* cap there costs time and buys no accuracy.
.param tmax = {fs_khz > 8 ? 1u : 4u}
.tran 1u {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(strobe) v(vref) v(xdut.midp) v(xdut.sump) v(xdut.midn) v(xdut.sumn)
run
wrdata cmleak.dat v(outp) v(outn) v(strobe) v(vref) v(xdut.midp) v(xdut.sump) v(xdut.midn) v(xdut.sumn)
.endc
.end
