# ------------------------------------------------------------------------------
# cmleak.tcl
# Leak ratio from sine fits of e in both windows
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]

set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set fs_khz $env(SIGNOFF_FS_KHZ)
set tclk   [expr {$fs_khz > 8 ? 62.5e-6 : 500e-6}]
set ftone  [expr {1.0 / (16 * $tclk)}]
set acm    0.1
set adiff  0.02
set nsettle 3
set nfit   16
set tswitch [expr {($nsettle + $nfit + 0.5) * $tclk}]

set data [meas::read_table [file join $dir cmleak.dat]]
set columns {v(outp) v(outn) v(vref) v(xdut.midp) v(xdut.sump) v(xdut.midn) v(xdut.sumn)}
set samples [bench::strobe_samples $data $vdd v(strobe) $columns]

# strobe time, e, each output's excursion from vref, and each midpoint less
# its summing node, within a window
proc window {from to} {
    global samples
    set window {}
    foreach sample $samples {
        lassign $sample ts outp outn vref midp sump midn sumn
        if {$ts > $from && $ts <= $to} {
            lappend window [list $ts [expr {$outp - $outn}] [expr {$outp - $vref}] [expr {$outn - $vref}] \
                [expr {$midp - $sump}] [expr {$midn - $sumn}]]
        }
    }
    return $window
}

set cm [window [expr {$nsettle * $tclk}] $tswitch]
set df [window [expr {$tswitch + $nsettle * $tclk}] [expr {$tswitch + ($nsettle + $nfit) * $tclk}]]
foreach which {cm df} {
    if {[llength [set $which]] < $nfit} {
        error "cmleak: [llength [set $which]] strobes in the $which window, need $nfit"
    }
}
set t_cm [lmap row $cm {lindex $row 0}]
set e_cm [lmap row $cm {lindex $row 1}]
set t_df [lmap row $df {lindex $row 0}]
set e_df [lmap row $df {lindex $row 1}]

set fit_cm [meas::sine_fit $t_cm $e_cm $ftone]
set fit_df [meas::sine_fit $t_df $e_df $ftone]
set gain_cm [expr {[dict get $fit_cm amp] / $acm}]
set gain_df [expr {[dict get $fit_df amp] / $adiff}]
meas::figure gain_diff $gain_df
meas::figure leak_db [expr {20.0 * log10($gain_cm / $gain_df)}]

# offset of e, which sets a dead band of the ITD loop
set offsets [list [dict get $fit_cm offset] [dict get $fit_df offset]]
meas::figure e_offset_mv [expr {1e3 * abs([meas::worst $offsets])}]

# each T-switch midpoint less its summing node at the end of phi2
foreach amplifier {xi10_p xi10_n} column {4 5} {
    set difference [lmap row [concat $cm $df] {lindex $row $column}]
    meas::figure mid_${amplifier}_mv [expr {1e3 * [meas::worst $difference]}]
}

# largest excursion of each output from vref at the strobes of both windows
foreach side {outp outn} column {2 3} {
    set excursion [lmap row [concat $cm $df] {lindex $row $column}]
    meas::figure ${side}_excursion_mv [expr {1e3 * [meas::worst $excursion]}]
}
