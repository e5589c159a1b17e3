# ------------------------------------------------------------------------------
# stability.tcl
# Phase margin from the double-injection runs
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set tv [meas::read_table [file join $dir stability_tv.dat]]
set ti [meas::read_table [file join $dir stability_ti.dat]]

foreach {stage tag} {xi10 g ddt d} {
    set f_list [dict get $tv frequency]
    set loop [meas::loop_gain_list [dict get $tv tv$tag] [dict get $ti ti$tag]]
    set margin [meas::phase_margin $f_list $loop]
    meas::figure ${stage}_pm_deg [dict get $margin pm_deg]
    meas::figure ${stage}_loop_db [dict get $margin dc_gain_db]
    meas::figure ${stage}_funity_khz [expr {[dict get $margin f_unity] / 1e3}]
}
