# ------------------------------------------------------------------------------
# doffset.tcl
# Offset of D and the derivative's T-switch midpoints
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]

set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set fs_khz $env(SIGNOFF_FS_KHZ)
set tclk   [expr {$fs_khz > 8 ? 62.5e-6 : 500e-6}]
set nsettle 4

set data [meas::read_table [file join $dir doffset.dat]]
set columns {v(ddum) v(dout) v(xderiv.midd) v(xderiv.sumd) v(xderiv.midm) v(xderiv.summ)}
set samples {}
foreach sample [bench::strobe_samples $data $vdd v(strobe) $columns] {
    if {[lindex $sample 0] > $nsettle * $tclk} {
        lappend samples $sample
    }
}
if {[llength $samples] < 4} {
    error "doffset: [llength $samples] strobes after settling, need 4"
}

set d [lmap sample $samples {
    lassign $sample ts ddum dout
    expr {$ddum - $dout}
}]
meas::figure d_offset_mv [expr {1e3 * abs([meas::mean $d])}]

# each T-switch midpoint less its summing node at the end of phi2
foreach amplifier {ddt ddt_dummy} mid {3 5} sum {4 6} {
    set difference [lmap sample $samples {expr {[lindex $sample $mid] - [lindex $sample $sum]}}]
    meas::figure mid_${amplifier}_mv [expr {1e3 * [meas::worst $difference]}]
}
