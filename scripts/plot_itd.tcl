# ------------------------------------------------------------------------------
# plot_itd.tcl
# Model ITD error against the true delay
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/plot_itd.tcl ?-output PNG? RUN
#
# RUN is a signoff output folder with spec/model_itd/tt/itd_sweep.txt, the
# records of the model_itd bench.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot.tcl]

set output [file join $root doc itd_transfer.png]
set runs {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -output {set argv [lassign $argv output]}
        -*      {error "plot_itd: unknown option $word"}
        default {lappend runs $word}
    }
}
if {[llength $runs] != 1} {
    error "plot_itd: give one run folder"
}
set path [file join [lindex $runs 0] spec model_itd tt itd_sweep.txt]

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

# sweep mode_khz tau_us settled_us error_us, one record a line
set xs [dict create]
set ys [dict create]
set number 0
foreach line [split [plot::read_file $path] \n] {
    incr number
    if {[string trim $line] eq "" || [string match #* $line]} {
        continue
    }
    if {[llength $line] != 5} {
        error "plot_itd: $path:$number is not a record: \"$line\""
    }
    lassign $line sweep mode tau settled error
    foreach value [list $mode $tau $settled $error] {
        if {![string is double -strict $value]} {
            error "plot_itd: $path:$number has \"$value\" where a number belongs"
        }
    }
    dict lappend xs $sweep/$mode $tau
    dict lappend ys $sweep/$mode $error
}
foreach key {range/16 range/2 noise/16} {
    if {![dict exists $xs $key]} {
        error "plot_itd: $path holds no $key records"
    }
}

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

set series [list \
    [dict create name range16 title "1 kHz tone, 16 kHz mode" \
        x [dict get $xs range/16] y [dict get $ys range/16] \
        with "linespoints lw 2 pt 7 lc rgb '#0072b2'"] \
    [dict create name range2 title "250 Hz tone, 2 kHz mode" \
        x [dict get $xs range/2] y [dict get $ys range/2] \
        with "linespoints lw 2 pt 5 lc rgb '#009e73'"] \
    [dict create name noise title "noise at 35 dB SNR, 16 kHz mode" \
        x [dict get $xs noise/16] y [dict get $ys noise/16] \
        with "points pt 9 ps 1.5 lc rgb '#d55e00'"]]

set settings [dict create \
    title  "Model ITD error after convergence, tt parameters" \
    xlabel "True delay (us)" \
    ylabel "Settled code minus true delay (us)" \
    xrange {-30 30} \
    key    "top left"]

plot::xy [file join $root build plots] itd_transfer $output $settings $series
puts "plot_itd: $output"
