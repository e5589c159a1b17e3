Palvane cmleak: common-mode leakthrough into xi10
* ------------------------------------------------------------------------------
* cmleak.sp
* Common-mode tone, then differential tone, at fs/16
* ------------------------------------------------------------------------------
* The gradient stage runs on its own, with bench phases, its bias and
* reference, and the DAC at code zero (every plate on vref). 100 fF a side
* stands in for the error comparator, the middle of its input capacitance
* after a decision (105 fF to 210 fF); with the comparator itself the
* transient stops now and then with "timestep too small". The differential
* tone is 10 mV a side (e = 200 mV), inside the 250 mV full scale, so the
* leak is taken per volt of input.

.param slow = 1
.include $ROOT/benches/phases.spice

.param ftone = {1/(16*tclk)}
.param phase_deg = 0
.param acm = 0.1
.param adiff = 0.01
.param nsettle = 4
.param nfit = 64
.param tswitch = {(nsettle + nfit) * tclk}
.param tstop = {(2*nsettle + 2*nfit + 1) * tclk}

bcm    cm    0 v = {acm} * sin(2*pi*{ftone}*time + {phase_deg}*pi/180) * (time < {tswitch} ? 1 : 0)
bdf    df    0 v = {adiff} * sin(2*pi*{ftone}*time + {phase_deg}*pi/180) * (time < {tswitch} ? 0 : 1)
bmp    mps   0 v = {vmid} + v(cm) + v(df)
bmn    mns   0 v = {vmid} + v(cm) - v(df)
rmp    mps   micp 1k
rmn    mns   micn 1k

xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
xref   vdd 0 vref reference_divider
xdut   micp micn vref phi1 phi1b phi1e phi1eb phi2 phi2b
+      vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+      outp outn vbp vcp vcn vdd 0 xi10_stage
xlcp   outp 0 cap_cmim w=8.1u l=8.1u
xlcn   outn 0 cap_cmim w=8.1u l=8.1u

.tran 1u {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(strobe) v(vref)
run
wrdata cmleak.dat v(outp) v(outn) v(strobe) v(vref)
.endc
.end
