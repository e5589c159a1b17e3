Palvane gain: xi10 gradient gain against 2 C1/C2
* ------------------------------------------------------------------------------
* gain.sp
* Slow differential ramp through the gradient stage
* ------------------------------------------------------------------------------
* The gradient stage runs with bench phases, its bias and reference, and the
* DAC at code zero (every plate on vref), loaded by the error comparator.

.param slow = 1
.include $ROOT/benches/phases.spice

* ramp of x+ - x- from -20 mV to +20 mV over 24 clocks, common mode held
.param nclk = 24
.param tramp = {nclk*tclk}
.param tstop = {(nclk + 1)*tclk + 1u}
vdp    dp    0 pwl(0 -10m {tclk} -10m {tclk+tramp} 10m)
bmp    mps   0 v = {vmid} + v(dp)
bmn    mns   0 v = {vmid} - v(dp)
rmp    mps   micp 1k
rmn    mns   micn 1k

xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
xref   vdd 0 vref reference_divider
xdut   micp micn vref phi1 phi1b phi1e phi2 phi2b
+      vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+      outp outn vbp vcp vcn vdd 0 xi10_stage
xcmpe  outp outn strobe err_pos vdd 0 comparator

* step cap as in cmleak
.param tmax = {fs_khz > 8 ? 1u : 4u}
.tran 1u {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames

save v(outp) v(outn) v(strobe) v(micp) v(micn)
run
wrdata gain.dat v(outp) v(outn) v(strobe) v(micp) v(micn)
.endc
.end
