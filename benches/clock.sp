Palvane clock: phase timing under the whole circuit's load
* ------------------------------------------------------------------------------
* clock.sp
* Phase hold, non-overlap gaps and comparator decision time
* ------------------------------------------------------------------------------
* The whole analog top level runs from a bench clock with the code at zero,
* so clock_phases drives its real switch and comparator loads. A third
* comparator on the strobe net sees 10 uV, the smallest error that the
* channel resolves, and its decision time is set against the hold.

.param fs_khz = 16
.include $ROOT/benches/frame.spice

* microphones at rest
vmp    mps   0 {vmid}
vmn    mns   0 {vmid}
rmp    mps   micp 1k
rmn    mns   micn 1k

* code zero
vcode  codes 0 0
rsgn   codes sgn 100
rm0    codes m0  100
rm1    codes m1  100
rm2    codes m2  100
rm3    codes m3  100
rm4    codes m4  100
rm5    codes m5  100
rm6    codes m6  100

xdut   micp micn ibias clk fs16k sgn m0 m1 m2 m3 m4 m5 m6
+      err_pos ddt_pos lclk vdd 0 palvane_analog
.include $ROOT/spice/palvane_analog.spice

* decision probe: +10 uV at the first strobe, -10 uV at the second
vprb   prb   0 pwl(0 5u {1.5*tclk} 5u {1.5*tclk+1u} -5u)
bprp   prp   0 v = {vmid} + v(prb)
bprn   prn   0 v = {vmid} - v(prb)
xprobe prp prn xdut.strobe qprobe vdd 0 comparator

* ------------------------------------------------------------------------------
* Second clock: strobe and phi2 end, phi1 starts, then the clk fall before it
* ------------------------------------------------------------------------------
.control
save v(vdd) v(xdut.strobe) v(xdut.phi1) v(xdut.phi2) v(xdut.phi1e) v(qprobe)
tran 1u 126u
let vh = v(vdd)[0] / 2
meas tran hold   trig v(xdut.strobe) val=$&vh rise=2 targ v(xdut.phi2) val=$&vh fall=2
meas tran gap21  trig v(xdut.phi2)   val=$&vh fall=2 targ v(xdut.phi1) val=$&vh rise=2
meas tran gap12  trig v(xdut.phi1)   val=$&vh fall=2 targ v(xdut.phi2) val=$&vh rise=2
meas tran early  trig v(xdut.phi1e)  val=$&vh fall=2 targ v(xdut.phi1) val=$&vh fall=2
meas tran decide trig v(xdut.strobe) val=$&vh rise=2 targ v(qprobe)    val=$&vh fall=last
let hold_ns = hold * 1e9
let gap_ns = min(gap21, gap12) * 1e9
let early_ns = early * 1e9
let decide_ns = decide * 1e9
let hold_margin = hold / decide
echo "hold_ns = $&hold_ns"
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "decide_ns = $&decide_ns"
echo "hold_margin = $&hold_margin"
.endc

.end
