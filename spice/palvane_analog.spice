* ------------------------------------------------------------------------------
* palvane_analog.spice
* Palvane analog top level
* ------------------------------------------------------------------------------
.subckt palvane_analog micp micn ibias clk fs16k sgn m0 m1 m2 m3 m4 m5 m6
+ err_pos ddt_pos lclk vdd vss

* ------------------------------------------------------------------------------
* bias, reference and clocks
* ------------------------------------------------------------------------------
xbias  ibias fs16k vbp vcp vcn vdd vss bias_mirror
xref   vdd vss vref reference_divider
xclk   clk phi1 phi1b phi1e phi2 phi2b strobe lclk vdd vss clock_phases

* ------------------------------------------------------------------------------
* signal path
* ------------------------------------------------------------------------------
xgrad  micp micn vref phi1 phi1b phi1e phi2 phi2b
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+      outp outn vbp vcp vcn vdd vss xi10_stage
xderiv micp micn vref fs16k phi1 phi1b phi1e phi2 phi2b
+      dout ddum vbp vcp vcn vdd vss xi00_derivative
xdac   sgn m0 m1 m2 m3 m4 m5 m6 phi2 phi2b dout ddum vref
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 vdd vss dac_switches

* error sign: e = outp - outn; derivative sign: D = ddum - dout
xcmpe  outp outn strobe err_pos vdd vss comparator
xcmpd  ddum dout strobe ddt_pos vdd vss comparator

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
xwref  vref   vss cparasitic c=60f
xwdp0  dacp6  vss cparasitic c=8f
xwdn0  dacn6  vss cparasitic c=8f
xwph1  phi1   vss cparasitic c=40f
xwph2  phi2   vss cparasitic c=40f
xwph1e phi1e  vss cparasitic c=20f
xwstb  strobe vss cparasitic c=15f

.ends palvane_analog
