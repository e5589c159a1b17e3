# ------------------------------------------------------------------------------
# power.tcl
# Supply power in both modes, summed over four transients
# ------------------------------------------------------------------------------
# The supply currents of the parts add, so each part runs in its own
# transient at the mode's clock. The IBIAS source hangs on vdd, so its
# 100 nA is counted once, in the core.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

set logic_netlist [file join $root build flow results ihp-sg13g2 lms_update base 6_final.cdl]
set logic_cells [file join $root build logic stdcells.spice]

foreach path [list $logic_netlist $logic_cells] {
    if {![file exists $path]} {
        error "power: $path is missing (make all)"
    }
}

# The flow's CDL orders the ports by name. Each is mapped onto this bench's
# node, so that a changed port list stops the bench.
proc logic_nodes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    if {![regexp -line {^\.SUBCKT lms_update (.*)$} $text -> ports]} {
        error "power: no .SUBCKT lms_update in $path"
    }
    set names {clk lclk rst_n rst_n err_pos err_pos ddt_pos ddt_pos dac_neg sgn VDD vdd VSS 0}
    set nodes [lmap port $ports {
        if {[dict exists $names $port]} {
            dict get $names $port
        } elseif {[regexp {^itd\[(\d+)\]$} $port -> bit] && $bit < 12} {
            string cat itd $bit
        } elseif {[regexp {^dac_mag\[(\d+)\]$} $port -> bit] && $bit < 7} {
            string cat m $bit
        } else {
            error "power: unexpected port $port of lms_update in $path"
        }
    }]
    if {[llength [lsort -unique $nodes]] != 26 || [llength $nodes] != 26} {
        error "power: lms_update in $path has ports $ports"
    }
    return $nodes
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

proc clock_period {fs_khz} {
    expr {$fs_khz > 8 ? 62.5e-6 : 500e-6}
}

# Average over clocks 2 to 6, after the analog start-up.
proc measure {name deck fs_khz} {
    global dir
    set tclk [clock_period $fs_khz]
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

# ------------------------------------------------------------------------------
# Logic stimulus
# ------------------------------------------------------------------------------

# PWL points of a 10 ns edge pattern. edges is a list of start times and
# levels (0 or 1), starting from level first.
proc pwl_points {first edges} {
    set level [expr {$first ? "{vdd}" : 0}]
    set points [list 0 $level]
    foreach {start high} $edges {
        lappend points [format %.9g $start] $level
        set level [expr {$high ? "{vdd}" : 0}]
        lappend points [format %.9g [expr {$start + 10e-9}]] $level
    }
    join $points { }
}

# lclk follows phi1, which falls 200 ns after the clk fall and rises 225 ns
# after the clk rise. The comparators decide on the strobe, 2 ns after the
# clk rise, so err_pos moves 10 ns after it and is quiet until the next one.
# The reset is released at a quarter period, as in the channel.
proc logic_edges {tclk clocks} {
    set clock {}
    set error {}
    for {set k 0} {$k < $clocks} {incr k} {
        if {$k > 0} {
            lappend error [expr {$k * $tclk + 10e-9}] [expr {$k % 2}]
            lappend clock [expr {$k * $tclk + 225e-9}] 1
        }
        lappend clock [expr {($k + 0.5) * $tclk + 200e-9}] 0
    }
    dict create lclk $clock err_pos $error rst_n [list [expr {$tclk / 4}] 1]
}

# Corners 1 us, 100 ns and 10 ns ahead of every edge, for an unloaded
# source. The kit flip-flops stopped with "timestep too small" when an edge
# came straight after a long step.
proc lead_points {edges} {
    set corners {}
    dict for {name times} $edges {
        foreach {start high} $times {
            foreach ahead {1e-6 100e-9 10e-9} {
                if {$start - $ahead > 0} {
                    lappend corners [format %.9g [expr {$start - $ahead}]]
                }
            }
        }
    }
    set points {0 0}
    set level 0
    foreach time [lsort -real -unique $corners] {
        set level [expr {1 - $level}]
        lappend points $time $level
    }
    join $points { }
}

# ------------------------------------------------------------------------------
# Logic part
# ------------------------------------------------------------------------------

# The flow's netlist is clocked at the mode's rate. err_pos toggles every
# clock with ddt_pos low, so the counter steps between 0 and -1 and every
# counter bit changes on every clock. Clocks 1 and 2 hold one step each
# way, and the static figure is taken over the last quarter period, after
# the outputs have settled.
proc logic_power {fs_khz} {
    global dir vdd logic_netlist logic_cells
    set tclk [clock_period $fs_khz]
    set edges [logic_edges $tclk 3]
    set nodes [logic_nodes $logic_netlist]
    set deck "[header $fs_khz]
rib    ibias vdd 1
.include $logic_cells
.include $logic_netlist
vlck   lcks  0 pwl([pwl_points 1 [dict get $edges lclk]])
rlck   lcks  lclk 100
vrst   rsts  0 pwl([pwl_points 0 [dict get $edges rst_n]])
rrst   rsts  rst_n 100
verr   errs  0 pwl([pwl_points 0 [dict get $edges err_pos]])
rerr   errs  err_pos 100
rddt   0     ddt_pos 100
vlead  lead  0 pwl([lead_points $edges])
xlogic [lrange $nodes 0 12]
+      [lrange $nodes 13 end] lms_update

* the DAC switches' input buffers, about 2 fF a pin
csgn   sgn   0 2f
cm0    m0    0 2f
cm1    m1    0 2f
cm2    m2    0 2f
cm3    m3    0 2f
cm4    m4    0 2f
cm5    m5    0 2f
cm6    m6    0 2f

* The default chgtol exceeds the charge on the flip-flops' inner nodes.
* The run stopped with 'timestep too small' at reset release without this,
* and at clock edges with 1e-15 or 1e-16.
.options chgtol=1e-17

.tran [format %.9g [expr {$tclk / 100}]] [format %.9g [expr {3 * $tclk + 1e-6}]]
.control
save i(vdd) v(vdd) v(itd0) v(itd11)
run
let supply = -v(vdd) * i(vdd)
meas tran pavg avg supply from=[format %.9g $tclk] to=[format %.9g [expr {3 * $tclk}]]
meas tran pstatic avg supply from=[format %.9g [expr {2.75 * $tclk}]] to=[format %.9g [expr {3 * $tclk}]]
meas tran bit0_odd find v(itd0) at=[format %.9g [expr {1.5 * $tclk}]]
meas tran bit0_even find v(itd0) at=[format %.9g [expr {2.5 * $tclk}]]
meas tran bit11_odd find v(itd11) at=[format %.9g [expr {1.5 * $tclk}]]
meas tran bit11_even find v(itd11) at=[format %.9g [expr {2.5 * $tclk}]]
let p_uw = pavg * 1e6
let static_nw = pstatic * 1e9
echo \"p_uw = \$&p_uw\"
echo \"static_nw = \$&static_nw\"
echo \"bit0_even = \$&bit0_even\"
echo \"bit0_odd = \$&bit0_odd\"
echo \"bit11_even = \$&bit11_even\"
echo \"bit11_odd = \$&bit11_odd\"
.endc
.end
"
    set log [bench::ngspice $dir logic_$fs_khz $deck]

    # count 0 after an even clock, -1 after an odd one
    foreach bit {bit0 bit11} {
        if {[bench::value $log ${bit}_even] > $vdd / 2 || [bench::value $log ${bit}_odd] < $vdd / 2} {
            error "logic_$fs_khz: the counter did not step between 0 and -1 ($bit)"
        }
    }
    list [bench::value $log p_uw] [bench::value $log static_nw]
}

# ------------------------------------------------------------------------------
# Both modes
# ------------------------------------------------------------------------------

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
xgrad  micp micn vref phi1 phi1b phi1e phi2 phi2b
+      dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6
+      dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+      outp outn vbp vcp vcn vdd 0 xi10_stage
xderiv micp micn vref fs16k phi1 phi1b phi1e phi2 phi2b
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
    # clock_phases from CLK with its phase lines loaded
    set clock "[header $fs_khz]
rib    ibias vdd 1
vclk   clks  0 pulse({vdd} 0 {tclk/2} 10n 10n {tclk/2-10n} {tclk})
rclk   clks  clk 100
xclk   clk cphi1 cphi1b cphi1e cphi2 cphi2b cstrobe clclk vdd 0 clock_phases
cl1    cphi1   0 0.3p
cl2    cphi1b  0 0.3p
cl3    cphi1e  0 0.3p
cl5    cphi2   0 0.3p
cl6    cphi2b  0 0.3p
cl7    cstrobe 0 0.1p
cl8    clclk   0 0.05p
"
    set parts [dict create]
    foreach part {core compare clock} {
        dict set parts $part [measure $part [set $part] $fs_khz]
    }
    lassign [logic_power $fs_khz] logic_uw static_nw
    dict set parts logic $logic_uw

    set mode [expr {$fs_khz > 8 ? "p16" : "p2"}]
    foreach part {core compare clock logic} {
        meas::figure ${mode}_${part}_uw [dict get $parts $part]
    }
    meas::figure ${mode}_logic_static_nw $static_nw
    meas::figure ${mode}_uw [tcl::mathop::+ {*}[dict values $parts]]
}
