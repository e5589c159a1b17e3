# ------------------------------------------------------------------------------
# stability.tcl
# Phase margin from the double-injection runs
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set op [meas::read_table [file join $dir stability_op.dat]]
set tv [meas::read_table [file join $dir stability_tv.dat]]
set ti [meas::read_table [file join $dir stability_ti.dat]]

# The loops are linearised where each output rests in phi2. A servo that
# lost its grip leaves the output far from vref, and the margin would
# belong to another point.
set vref [lindex [dict get $op v(vref)] 0]
foreach {stage tag} {xi10 g ddt d} {
    set offset [expr {[lindex [dict get $op v(out$tag)] 0] - $vref}]
    if {abs($offset) > 5e-3} {
        error "stability: the $stage output rests [format %.2f [expr {$offset * 1e3}]] mV from vref at the operating point"
    }
}

foreach {stage tag} {xi10 g ddt d} {
    set f_list [dict get $tv frequency]
    set loop [meas::loop_gain_list [dict get $tv tv$tag] [dict get $ti ti$tag]]
    set margin [meas::phase_margin $f_list $loop]
    meas::figure ${stage}_pm_deg [dict get $margin pm_deg]
    meas::figure ${stage}_loop_db [dict get $margin dc_gain_db]
    meas::figure ${stage}_funity_khz [expr {[dict get $margin f_unity] / 1e3}]
}
