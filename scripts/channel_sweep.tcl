# ------------------------------------------------------------------------------
# channel_sweep.tcl
# Channel bench over several inputs and corners
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/channel_sweep.tcl ?-jobs N? ?-corners LIST? ?-cases FILE? ?-out DIR?
#
# Each case and corner runs `signoff sim ... channel` with its own output
# folder under build/sweep, or DIR. The summary goes to standard output and
# summary.txt there. The exit status is 0 only when every run
# completed.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts sweep.tcl]

set jobs    4
set corners {ss_cold ff_hot}
set cases   [file join $root tests cases channel_sweep.txt]
set sweep_dir [file join $root build sweep]
foreach {flag value} $argv {
    switch -- $flag {
        -jobs    {set jobs $value}
        -corners {set corners $value}
        -cases   {set cases $value}
        -out     {set sweep_dir [file normalize $value]}
        default  {error "channel_sweep: unknown option $flag"}
    }
}

file mkdir $sweep_dir
set lsb_us [expr {2 * 29.15 / 4096}]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set runs {}
foreach case [sweep::read_cases $cases] {
    lassign $case name tau_us tone_hz amp_v
    foreach corner $corners {
        set dir [file join $sweep_dir ${name}_$corner]
        set environment [list PALVANE_TAU_US=$tau_us PALVANE_TONE_HZ=$tone_hz PALVANE_AMP_V=$amp_v]
        set command "signoff sim signoff/palvane.toml channel --corner $corner --out [list $dir]"
        lappend runs [list $name $corner $tau_us $tone_hz $amp_v $dir \
            [sweep::command $root $dir $environment $command]]
    }
}
sweep::run_all [lmap run $runs {list [lindex $run 5] [lindex $run 6]}] $jobs

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
set lines [list [format "%-11s %-8s %7s %6s %6s  %-28s %8s %6s %6s %-10s %7s %8s %8s %6s %5s" \
    case corner tau_us tone amp_v result it/clock final true last_64 mean itd_bias model_bias slips min]]
set all_done 1
foreach run $runs {
    lassign $run name corner tau_us tone_hz amp_v dir
    set result [sweep::channel_result $dir $corner]
    if {[dict get $result status] ne "completed"} {
        set all_done 0
    }
    set true_code [expr {$tau_us / $lsb_us}]
    if {[dict exists $result codes]} {
        set tail [lrange [dict get $result codes] end-63 end]
        set range "[meas::smallest $tail] to [meas::largest $tail]"
        set mean [format %.1f [meas::mean $tail]]
        set final [lindex [dict get $result codes] end]
    } else {
        lassign {- - -} range mean final
    }
    set figures [dict get $result figures]
    lappend lines [format "%-11s %-8s %7.3f %6g %6.3f  %-28s %8s %6s %6.1f %-10s %7s %8s %8s %6s %5s" \
        $name $corner $tau_us $tone_hz $amp_v [dict get $result status] \
        [sweep::figure_text $figures iterations_per_clock %.0f] $final $true_code $range $mean \
        [sweep::figure_text $figures itd_bias_us %+.3f] \
        [sweep::figure_text $figures model_itd_bias_us %+.3f] [sweep::figure_text $figures logic_slips %.0f] \
        [sweep::figure_text $figures run_s %.0f 60]]
}
set summary [join $lines \n]
puts $summary
set handle [open [file join $sweep_dir summary.txt] w]
puts $handle $summary
close $handle
exit [expr {$all_done ? 0 : 1}]
