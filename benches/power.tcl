# ------------------------------------------------------------------------------
# power.tcl
# Supply power in both modes, summed over three transients
# ------------------------------------------------------------------------------
# The supply currents of the parts add, so each part runs in its own
# transient: the signal path with bias and reference on bench phases, both
# comparators deciding every clock on the bench strobe, and clock_phases from
# CLK with its phase lines loaded, each averaged over clocks 2 to 6 of the
# mode. The IBIAS source hangs on vdd, so
# its 100 nA is counted. The synthesised logic runs as kit cells at 20 MHz
# with 0.2 ns steps, because the kit's flip-flops latch wrongly or stop the
# run at longer steps; its energy per clock and its leakage give its power
# at the mode's clock.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

foreach path [list [file join $root build logic lms_update.spice] [file join $root build logic stdcells.spice]] {
    if {![file exists $path]} {
        error "power: $path is missing (make synth)"
    }
}

proc header {fs_khz} {
    global env root vdd
    return "* Palvane power
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.param vdd = $vdd
.param fs_khz = $fs_khz
.param slow = 1
.include [file join $root benches phases.spice]
"
}

proc measure {name deck fs_khz} {
    global dir
    set tclk [expr {$fs_khz > 8 ? 62.5e-6 : 500e-6}]
    append deck "
.tran 1u [format %.9g [expr {6 * $tclk + 1e-6}]]
.control
save i(vdd) v(vdd)
run
let supply = -v(vdd) * i(vdd)
meas tran pavg avg supply from=[format %.9g [expr {2 * $tclk}]] to=[format %.9g [expr {6 * $tclk}]]
let p_uw = pavg * 1e6
echo \"p_uw = \$&p_uw\"
.endc
.end
"
    bench::value [bench::ngspice $dir ${name}_$fs_khz $deck] p_uw
}

# Four clocks at 20 MHz from 250 ns, then the clock held low for the leakage.
proc logic_clock {} {
    set points {0 0}
    for {set clock 0} {$clock < 4} {incr clock} {
        set rise [expr {250 + 50 * $clock}]
        lappend points ${rise}n 0 [expr {$rise + 10}]n {{vdd}} [expr {$rise + 25}]n {{vdd}} [expr {$rise + 35}]n 0
    }
    join $points { }
}

# Energy per clock and leakage; the mode only sets how often it clocks.
proc logic_energy {deck} {
    global dir
    append deck "
.tran 0.2n 1.2u 0 0.2n
.control
save i(vdd) v(vdd)
run
let supply = -v(vdd) * i(vdd)
meas tran energy integ supply from=250n to=450n
meas tran leak avg supply from=0.8u to=1.2u
let clock_fj = (energy / 4 - leak * 50e-9) * 1e15
let leak_nw = leak * 1e9
echo \"clock_fj = \$&clock_fj\"
echo \"leak_nw = \$&leak_nw\"
.endc
.end
"
    set log [bench::ngspice $dir logic $deck]
    list [bench::value $log clock_fj] [bench::value $log leak_nw]
}

set logic "[header 16]
rib    ibias vdd 1
.include [file join $root build logic stdcells.spice]
.include [file join $root build logic lms_update.spice]
vlck   lcks  0 pwl([logic_clock])
rlck   lcks  lclk 100
vrst   rsts  0 pwl(0 0 60n 0 70n {vdd})
rrst   rsts  rst_n 100
verr   errs  0 pulse(0 {vdd} 75n 10n 10n 90n 200n)
rerr   errs  err_pos 100
rddt   0     ddt_pos 100
xlogic lclk rst_n err_pos ddt_pos
+      itd0 itd1 itd2 itd3 itd4 itd5 itd6 itd7 itd8 itd9 itd10 itd11
+      sgn m0 m1 m2 m3 m4 m5 m6 vdd 0 lms_update_gates
* the DAC switches' input buffers, about 2 fF a pin
csgn   sgn   0 2f
cm0    m0    0 2f
cm1    m1    0 2f
cm2    m2    0 2f
cm3    m3    0 2f
cm4    m4    0 2f
cm5    m5    0 2f
cm6    m6    0 2f
"
lassign [logic_energy $logic] clock_fj leak_nw
meas::figure logic_clock_fj $clock_fj
meas::figure logic_leak_nw $leak_nw

foreach fs_khz {16 2} {
    set ftone [expr {$fs_khz > 8 ? 1e3 : 125.0}]
    set phase_p [expr {16.875 + 360.0 * $ftone * 0.74e-6}]
    set phase_n [expr {16.875 - 360.0 * $ftone * 0.74e-6}]

    # signal path, with a code that moves each clock
    set core "[header $fs_khz]
vmp    mps   0 sin({vmid} 0.1 $ftone 0 0 $phase_p)
vmn    mns   0 sin({vmid} 0.1 $ftone 0 0 $phase_n)
rmp    mps   micp 1k
rmn    mns   micn 1k
vcode  codes 0 pulse(0 {vdd} {tclk/4} 10n 10n {tclk} {2*tclk})
rsgn   0     sgn 100
rm0    codes m0 100
rm1    codes m1 100
rm2    codes m2 100
rm3    0     m3 100
rm4    0     m4 100
rm5    0     m5 100
rm6    0     m6 100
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
xlcp   outp 0 cap_cmim w=8.1u l=8.1u
xlcn   outn 0 cap_cmim w=8.1u l=8.1u
xlcd   dout 0 cap_cmim w=8.1u l=8.1u
xlcm   ddum 0 cap_cmim w=8.1u l=8.1u
"
    # both comparators deciding every clock, inputs alternating by 1 mV
    set compare "[header $fs_khz]
rib    ibias vdd 1
vin    ins   0 pulse({vmid-0.5m} {vmid+0.5m} {tclk/2} 10n 10n {tclk} {2*tclk})
rin    ins   inp 10k
vref   inn   0 {vmid}
xcmpe  inp inn strobe err_pos vdd 0 comparator
xcmpd  inn inp strobe ddt_pos vdd 0 comparator
"
    # The bench phases are ideal and only vdd is measured. The IBIAS source
    # returns straight to vdd here, so it is counted once, in the core.
    set clock "[header $fs_khz]
rib    ibias vdd 1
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
"
    set parts [dict create]
    foreach part {core compare clock} {
        dict set parts $part [measure $part [set $part] $fs_khz]
    }
    dict set parts logic [expr {($leak_nw * 1e-9 + $clock_fj * 1e-15 * $fs_khz * 1e3) * 1e6}]
    set total [tcl::mathop::+ {*}[dict values $parts]]
    foreach part {core compare clock logic} {
        meas::figure ${part}_${fs_khz}_uw [dict get $parts $part]
    }
    meas::figure [expr {$fs_khz > 8 ? "p16_uw" : "p2_uw"}] $total
}
