# ------------------------------------------------------------------------------
# plot_channel.tcl
# ITD code against clock at each corner
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/plot_channel.tcl ?-corners LIST? ?-tau_us US? ?-output PNG? RUN ...
#
# RUN is a signoff output folder. Each corner is read from the first RUN that
# holds spec/channel/CORNER/command.log, and a corner that none holds is
# left out. The tone's delay defaults to the specification's case.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot.tcl]

set corners {tt ss_cold ff_hot}

# Corners often agree clock for clock, so each is drawn narrower than the
# one before it and all stay visible.
set styles {
    tt      "lines lw 6 lc rgb '#9ecae1'"
    ss_cold "lines lw 3 lc rgb '#009e73'"
    ff_hot  "lines lw 1 lc rgb '#d55e00'"
}
set tau_us  1.480
set output  [file join $root doc channel_code.png]
set runs    {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -corners {set argv [lassign $argv corners]}
        -tau_us  {set argv [lassign $argv tau_us]}
        -output  {set argv [lassign $argv output]}
        -*       {error "plot_channel: unknown option $word"}
        default  {lappend runs $word}
    }
}
if {[llength $runs] == 0} {
    error "plot_channel: no run folder given"
}
if {![string is double -strict $tau_us]} {
    error "plot_channel: -tau_us \"$tau_us\" is not a number"
}

set lsb_us    [expr {2 * 29.15 / 4096}]
set true_code [expr {$tau_us / $lsb_us}]

# ------------------------------------------------------------------------------
# Codes of each corner
# ------------------------------------------------------------------------------
set series {}
set found {}
set last_clock 0
foreach corner $corners {
    set log {}
    foreach run $runs {
        set path [file join $run spec channel $corner command.log]
        if {[file isfile $path]} {
            set log $path
            break
        }
    }
    if {$log eq ""} {
        puts "plot_channel: no channel log for $corner, left out"
        continue
    }
    lassign [plot::channel_codes [plot::read_file $log] $log] clocks codes
    puts "plot_channel: $corner from $log, [llength $clocks] clocks, final code [lindex $codes end]"
    set item [dict create name $corner title $corner x $clocks y $codes]
    if {[dict exists $styles $corner]} {
        dict set item with [dict get $styles $corner]
    }
    lappend series $item
    lappend found $corner
    set last_clock [expr {max($last_clock, [lindex $clocks end])}]
}
if {[llength $found] == 0} {
    error "plot_channel: none of the corners $corners has a channel log in $runs"
}

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
lappend series [dict create name true_delay \
    title [format "true delay, %.3f us (%.1f LSB)" $tau_us $true_code] \
    x [list 0 $last_clock] y [list $true_code $true_code] with "lines dt 2 lw 1.5 lc rgb 'black'"]

set settings [dict create \
    title  [format "Channel bench, delay %.3f us, corners %s" $tau_us [join $found {, }]] \
    xlabel "Clock" \
    ylabel "ITD code (LSB 14.23 ns)" \
    xrange [list 0 $last_clock] \
    key    "bottom right"]

plot::xy [file join $root build plots] channel_code $output $settings $series
puts "plot_channel: wrote $output"
