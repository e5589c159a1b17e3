# ------------------------------------------------------------------------------
# amplitude.tcl
# Inputs and settled codes of the amplitude sweep
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval amplitude {
    variable lsb_us [expr {2 * 29.15 / 4096}]
    variable names  {xi10_gain xi10_offset ddt_gain ddt_offset dac_step_pos dac_droop_pos
                     dac_step_neg dac_droop_neg error_trip ddt_trip}
    variable order  {tt ss_cold ff_hot}
}

proc amplitude::read_file {path} {
    if {![file isfile $path]} {
        error "amplitude: no such file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc amplitude::Number {path line value} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size]
            || !($size < 1e300)} {
        error "amplitude: $path:$line holds \"$value\" where a finite number belongs"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

# Corners of a sign-off run with 16 kHz channel parameters, the sign-off
# corners first in their usual order.
proc amplitude::corners {run} {
    variable order
    set found {}
    foreach path [glob -nocomplain -directory [file join $run spec channel] */parameters.txt] {
        lappend found [file tail [file dirname $path]]
    }
    set corners {}
    foreach corner [concat $order [lsort $found]] {
        if {$corner in $found && $corner ni $corners} {
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "amplitude: $run has no spec/channel/*/parameters.txt"
    }
    return $corners
}

# Parameter file of a corner and mode, or "" when the run has none. The
# 16 kHz file of the channel bench carries the comparators' trip points, and
# the 2 kHz file of model_xi10 has them at zero.
proc amplitude::parameter_path {run corner fs_khz} {
    if {$fs_khz > 8} {
        set path [file join $run spec channel $corner parameters.txt]
    } else {
        set path [file join $run spec model_xi10 ${corner}_fs_khz_$fs_khz parameters.txt]
    }
    expr {[file isfile $path] ? $path : ""}
}

# "name value" lines with every model parameter exactly once
proc amplitude::read_parameters {path} {
    variable names
    set parameters [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "amplitude: $path:$number is not a \"name value\" line: \"$line\""
        }
        lassign $line name value
        if {$name ni $names} {
            error "amplitude: $path:$number names an unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "amplitude: $path:$number gives $name a second time"
        }
        dict set parameters $name [Number $path $number $value]
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "amplitude: $path has no $name"
        }
    }
    return $parameters
}

# Largest magnitude of a row of values.csv at each place, the sample number
# left out: a dict from "tt fs_khz=16" (or "tt") to the value in mV.
proc amplitude::worst_samples {path row} {
    set worst [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set fields [split $line ,]
        if {[lindex $fields 0] ne $row} {
            continue
        }
        if {[llength $fields] != 5} {
            error "amplitude: $path:$number is not a row of five fields: \"$line\""
        }
        lassign $fields -> where value unit
        if {$unit ne "mV"} {
            error "amplitude: $path:$number gives $row in \"$unit\", not mV"
        }
        set value [expr {abs([Number $path $number $value])}]
        regsub { sample \d+$} $where {} place
        if {![dict exists $worst $place] || $value > [dict get $worst $place]} {
            dict set worst $place $value
        }
    }
    if {[dict size $worst] == 0} {
        error "amplitude: $path has no $row row"
    }
    return $worst
}

proc amplitude::sample_value {worst row place} {
    if {![dict exists $worst $place]} {
        error "amplitude: no $row samples at $place"
    }
    dict get $worst $place
}

# ------------------------------------------------------------------------------
# Settled code
# ------------------------------------------------------------------------------

# From the last count clocks of a model trace: the ITD error against the
# true delay, the drift of the code (mean of the last quarter less the
# first, both in us) and the share of clocks with ddt_pos high, in percent.
# A share of 0 or 100 means that D never crossed its comparator's trip.
proc amplitude::settled {trace tau_us count} {
    variable lsb_us
    if {$count < 4 || [llength $trace] < $count} {
        error "amplitude: [llength $trace] clocks, at least $count needed"
    }
    set window [lrange $trace end-[expr {$count - 1}] end]
    set codes [lmap clock $window {dict get $clock code}]
    set quarter [expr {$count / 4}]
    set first [meas::mean [lrange $codes 0 [expr {$quarter - 1}]]]
    set last [meas::mean [lrange $codes end-[expr {$quarter - 1}] end]]
    dict create error_us [meas::itd_error $codes $lsb_us $tau_us $count] \
        drift_us [expr {($last - $first) * $lsb_us}] \
        ddt_pct [expr {100.0 * [meas::mean [lmap clock $window {dict get $clock ddt_pos}]]}]
}
