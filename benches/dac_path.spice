* ------------------------------------------------------------------------------
* dac_path.spice
* Derivative, DAC switches and gradient stage for DAC benches
* ------------------------------------------------------------------------------
* Needs the bench phases, the pins micp, micn, sgn, m0 to m6 and the
* derivative's segment pin fsseg.

xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
xref   vdd 0 vref reference_divider
xgrad  micp micn vref phi1 phi1b phi1e phi2 phi2b
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+      outp outn vbp vcp vcn vdd 0 xi10_stage
xderiv micp micn vref fsseg phi1 phi1b phi1e phi2 phi2b
+      dout ddum vbp vcp vcn vdd 0 xi00_derivative
xdac   sgn m0 m1 m2 m3 m4 m5 m6 phi2 phi2b dout ddum vref
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 vdd 0 dac_switches
xcmpe  outp outn strobe err_pos vdd 0 comparator
xcmpd  ddum dout strobe ddt_pos vdd 0 comparator

* wire loads as in the top level
xwref  vref  0 cparasitic c=60f
xwdp6  dacp6 0 cparasitic c=8f
xwdn6  dacn6 0 cparasitic c=8f
