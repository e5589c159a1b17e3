# ------------------------------------------------------------------------------
# settle.tcl
# Error at the strobe against the stretched phase's end
# ------------------------------------------------------------------------------
# The strobe comes half a normal period after phi2 starts; the bench
# stretches every phase four times. After the strobe an output only drifts
# (leakage, the input's own slope), so the settled value at the strobe is a
# straight line fitted over the rest of the stretched phase and taken back to
# the strobe. The error is held to the stage's full-scale output swing in that
# mode: 125 mV a side for xi10, 130 mV and 33 mV for the derivative.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]

set dir    $env(SIGNOFF_DIR)
set fs_khz $env(SIGNOFF_FS_KHZ)
set normal [expr {$fs_khz > 8 ? 62.5e-6 : 500e-6}]
set tclk   [expr {4 * $normal}]
set half   [expr {$normal / 2}]
set long   [expr {$tclk / 2 - 300e-9}]
set ta     [expr {2 * $tclk + $tclk / 2 + 230e-9}]
set tb     [expr {4 * $tclk + $tclk / 2 + 230e-9}]

set data [bench::distinct [meas::read_table [file join $dir settle.dat]]]
set time [dict get $data time]

set full_scale [dict create xi10 0.125 ddt [expr {$fs_khz > 8 ? 0.130 : 0.033}]]

proc settle {node start stage} {
    global data time half long full_scale
    set wave [dict get $data v($node)]
    set strobe [expr {$start + $half}]
    lassign [meas::at $time $wave [list $strobe]] v_strobe
    set times {}
    for {set index 0} {$index <= 10} {incr index} {
        lappend times [expr {$strobe + ($start + $long - $strobe) * $index / 10.0}]
    }
    set drift [meas::line_fit $times [meas::at $time $wave $times]]
    set v_settled [expr {[dict get $drift intercept] + [dict get $drift slope] * $strobe}]
    meas::settle_pct $v_strobe $v_settled [dict get $full_scale $stage]
}

set xi10 [list [settle outp $ta xi10] [settle outn $ta xi10] [settle outp $tb xi10] [settle outn $tb xi10]]
set ddt  [list [settle dout $tb ddt] [settle ddum $tb ddt]]
meas::figure xi10_pct [meas::largest $xi10]
meas::figure ddt_pct [meas::largest $ddt]
