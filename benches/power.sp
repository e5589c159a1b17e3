Palvane power: both modes, bias and gate-level logic included
* ------------------------------------------------------------------------------
* power.sp
* Supply power over four clocks in each mode
* ------------------------------------------------------------------------------
* Every block draws from the one vdd: both stages, the DAC switches, both
* comparators, bias and reference on bench phases; clock_phases from CLK
* with its outputs on 0.3 pF each; and the synthesised logic as kit cells,
* clocked like lclk and driving the DAC switches. The IBIAS source hangs on
* vdd, so its 100 nA is counted.

.param slow = 1
.param fs_khz = 16
.include $ROOT/benches/phases.spice
.include $ROOT/build/logic/stdcells.spice
.include $ROOT/build/logic/lms_update.spice

.param tstop = {6*tclk + 1u}

* tone at fs/16 with the channel's ITD, so the logic and the DAC move
.param ftone = {1/(16*tclk)}
.param halftau = 0.74u
vmp    mps   0 sin({vmid} 0.1 {ftone} 0 0 {16.875 + 360*ftone*halftau})
vmn    mns   0 sin({vmid} 0.1 {ftone} 0 0 {16.875 - 360*ftone*halftau})
rmp    mps   micp 1k
rmn    mns   micn 1k

* signal path
xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
xref   vdd 0 vref reference_divider
xgrad  micp micn vref phi1 phi1b phi1e phi1eb phi2 phi2b
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+      outp outn vbp vcp vcn vdd 0 xi10_stage
xderiv micp micn vref fs16k phi1 phi1b phi1e phi1eb phi2 phi2b
+      dout ddum vbp vcp vcn vdd 0 xi00_derivative
xdac   sgn m0 m1 m2 m3 m4 m5 m6 phi2 phi2b dout ddum vref
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 vdd 0 dac_switches
xcmpe  outp outn strobe err_pos vdd 0 comparator
xcmpd  ddum dout strobe ddt_pos vdd 0 comparator

* clock generator with the phase-line loads
vclk   clks  0 pulse({vdd} 0 {tclk/2} 10n 10n {tclk/2-10n} {tclk})
rclk   clks  clk 100
xclk   clk cphi1 cphi1b cphi1e cphi1eb cphi2 cphi2b cstrobe clclk vdd 0 clock_phases
cl1    cphi1   0 0.3p
cl2    cphi1b  0 0.3p
cl3    cphi1e  0 0.3p
cl4    cphi1eb 0 0.3p
cl5    cphi2   0 0.3p
cl6    cphi2b  0 0.3p
cl7    cstrobe 0 0.1p
cl8    clclk   0 0.05p

* logic, clocked with phi1 like lclk
vrst   rsts  0 pwl(0 0 {tclk/4} 0 {tclk/4+10n} {vdd})
rrst   rsts  rst_n 100
xlogic phi1 rst_n err_pos ddt_pos
+      itd0 itd1 itd2 itd3 itd4 itd5 itd6 itd7 itd8 itd9 itd10 itd11
+      sgn m0 m1 m2 m3 m4 m5 m6 vdd 0 lms_update_gates

.tran 1u {tstop}

.control
save i(vdd) v(vdd)

* 16 kHz: clocks 2 to 6
run
let supply = -v(vdd) * i(vdd)
let t0 = 2 * 62.5e-6
let t1 = 6 * 62.5e-6
meas tran p16 avg supply from=$&t0 to=$&t1
let p16_uw = p16 * 1e6
echo "p16_uw = $&p16_uw"

* 2 kHz
alterparam fs_khz = 2
reset
run
let supply = -v(vdd) * i(vdd)
let t0 = 2 * 500e-6
let t1 = 6 * 500e-6
meas tran p2 avg supply from=$&t0 to=$&t1
let p2_uw = p2 * 1e6
echo "p2_uw = $&p2_uw"
.endc
.end
