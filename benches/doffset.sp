Palvane doffset: offset of the derivative output D
* ------------------------------------------------------------------------------
* doffset.sp
* Derivative stage at a constant common mode
* ------------------------------------------------------------------------------
* The derivative stage runs with bench phases, its bias and reference, both
* microphones on vdd/2 and its outputs loaded by the derivative comparator.
* D = ddum - dout at each strobe is then its offset alone.

.param slow = 1
.include $ROOT/benches/phases.spice

.param nclk = 8
.param tstop = {nclk * tclk + 1u}

vmp    mps   0 {vmid}
vmn    mns   0 {vmid}
rmp    mps   micp 1k
rmn    mns   micn 1k

xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
xref   vdd 0 vref reference_divider
xderiv micp micn vref fs16k phi1 phi1b phi1e phi2 phi2b
+      dout ddum vbp vcp vcn vdd 0 xi00_derivative
xcmpd  ddum dout strobe ddt_pos vdd 0 comparator

.tran 1u {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(ddum) v(strobe) v(xderiv.midd) v(xderiv.sumd) v(xderiv.midm) v(xderiv.summ)
run
wrdata doffset.dat v(dout) v(ddum) v(strobe) v(xderiv.midd) v(xderiv.sumd) v(xderiv.midm) v(xderiv.summ)
.endc
.end
