Palvane gain: xi10 gradient gain against 2 C1/C2
* ------------------------------------------------------------------------------
* gain.sp
* Slow differential ramp through the gradient stage
* ------------------------------------------------------------------------------
* The gradient stage runs with bench phases, its bias and reference, and the
* DAC at code zero (every plate on vref). 100 fF a side stands in for the
* error comparator, as in the cmleak bench.

.param slow = 1
.include $ROOT/benches/phases.spice

* ramp of x+ - x- from -20 mV to +20 mV over 24 clocks, common mode held
.param nclk = 24
.param tramp = {nclk*tclk}
.param tstop = {(nclk + 2)*tclk}
vdp    dp    0 pwl(0 -10m {tclk} -10m {tclk+tramp} 10m)
bmp    mps   0 v = {vmid} + v(dp)
bmn    mns   0 v = {vmid} - v(dp)
rmp    mps   micp 1k
rmn    mns   micn 1k

xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
xref   vdd 0 vref reference_divider
xdut   micp micn vref phi1 phi1b phi1e phi1eb phi2 phi2b
+      vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+      outp outn vbp vcp vcn vdd 0 xi10_stage
xlcp   outp 0 cap_cmim w=8.1u l=8.1u
xlcn   outn 0 cap_cmim w=8.1u l=8.1u

* ------------------------------------------------------------------------------
* reset T-switch, held open: off conductance from output to summing node
* ------------------------------------------------------------------------------
vtout  tout  0 0.6
vtsum  tsum  0 0.3
vtref  tref  0 {vmid}
xtsw1  tout  0     tmid  0 sg13_lv_nmos w=0.3u  l=0.13u
xtsw2  tmid  0     tsum  0 sg13_lv_nmos w=0.15u l=1u
xtsw3  tmid  vdd   tref  0 sg13_lv_nmos w=0.3u  l=0.13u

.tran 1u {tstop}

.control
set wr_singlescale
set wr_vecnames

* off conductance and constant leak at the summing node, output at vref
dc vtout 0.3 0.9 0.01
let ileak = i(vtsum)
let goff = deriv(ileak)
let vm = v(tref)
meas dc goff_mid find goff at=$&vm
meas dc ileak_mid find ileak at=$&vm
let goff_ps = abs(goff_mid) * 1e12
let leak_pa = abs(ileak_mid) * 1e12
echo "roff_ps = $&goff_ps"
echo "tswitch_leak_pa = $&leak_pa"

save v(outp) v(outn) v(strobe) v(micp) v(micn)
run
wrdata gain.dat v(outp) v(outn) v(strobe) v(micp) v(micn)
.endc
.end
