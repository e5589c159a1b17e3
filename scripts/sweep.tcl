# ------------------------------------------------------------------------------
# sweep.tcl
# Case files, parallel runs and channel results for sweeps
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval sweep {}

# Cases of a whitespace table: name, delay in us, tone in Hz and amplitude in
# V a row, with # comments. Every field must be there and be a number.
proc sweep::read_cases {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cases {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4} {
            error "sweep: $path: expected name, tau_us, tone_hz and amp_v in \"$line\""
        }
        lassign $line name tau_us tone_hz amp_v
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "sweep: $path: case name \"$name\" must be lower-case letters, digits and _"
        }
        foreach value [list $tau_us $tone_hz $amp_v] {
            if {![string is double -strict $value]} {
                error "sweep: $path: \"$value\" is not a number in \"$line\""
            }
        }
        if {$tone_hz <= 0 || $amp_v <= 0} {
            error "sweep: $path: tone and amplitude must be positive in \"$line\""
        }
        lappend cases [list $name $tau_us $tone_hz $amp_v]
    }
    if {[llength $cases] == 0} {
        error "sweep: $path holds no case"
    }
    return $cases
}

# A copy of the tracked tree and of the built logic and layout in dir, so that
# signoff has a run folder of its own there.
proc sweep::copy_tree {root dir} {
    file delete -force $dir
    file mkdir $dir
    foreach path [split [exec git -C $root ls-files] \n] {
        if {![file exists [file join $root $path]]} {
            continue
        }
        file mkdir [file dirname [file join $dir $path]]
        file copy [file join $root $path] [file join $dir $path]
    }
    file mkdir [file join $dir build]
    foreach part {logic layout} {
        set source [file join $root build $part]
        if {![file isdirectory $source]} {
            error "sweep: $source is missing (make all layout)"
        }
        file copy $source [file join $dir build $part]
    }
}

# Shell command that runs command in dir with the environment settings and
# leaves its exit status in dir/sweep.rc.
proc sweep::command {dir environment command} {
    return "cd [list $dir] && env [join $environment { }] $command > sweep.log 2>&1; echo \$? > sweep.rc"
}

# Runs each {dir command} at most jobs at a time and returns when all ended.
proc sweep::run_all {runs jobs} {
    set waiting $runs
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $waiting]} {
            lassign [lindex $waiting 0] dir command
            set waiting [lrange $waiting 1 end]
            file delete [file join $dir sweep.rc]
            exec /bin/sh -c $command &
            lappend running $dir
            puts "sweep: started $dir"
        }
        after 10000
        set still {}
        foreach dir $running {
            if {[file exists [file join $dir sweep.rc]]} {
                puts "sweep: ended $dir"
            } else {
                lappend still $dir
            }
        }
        set running $still
    }
}

# Status, codes and figures of one channel run in dir at corner. The status
# is "completed", "stopped at T us (clock K)" from ngspice's own message, or
# "failed" with the first error line of the run.
proc sweep::channel_result {dir corner {tclk 62.5e-6}} {
    set run [file join $dir build signoff palvane.sim.channel spec channel $corner]
    set command_log [file join $run command.log]
    set codes {}
    set figures [dict create]
    if {[file exists $command_log]} {
        set handle [open $command_log]
        foreach line [split [read $handle] \n] {
            if {[regexp {^clock\s+\d+\s.*\scode\s+(-?\d+)\s} $line -> code]} {
                lappend codes $code
            } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        close $handle
    }
    set rc_path [file join $dir sweep.rc]
    set rc [expr {[file exists $rc_path] ? [string trim [read_file $rc_path]] : "none"}]

    # signoff sim exits 1 for a missed row too, so the bench's last figure,
    # printed only after a whole transient, marks a completed run
    set result [dict create figures $figures]
    if {[llength $codes]} {
        dict set result codes $codes
    }
    if {[dict exists $figures iterations_per_clock]} {
        dict set result status completed
        return $result
    }
    set spice_log [file join $run channel.log]
    if {[file exists $spice_log]
            && [regexp {Timestep too small; time = ([-+0-9.eE]+)} [read_file $spice_log] -> time]} {
        set clock [expr {int($time / $tclk) + 1}]
        dict set result status [format "stopped at %.3f us (clock %d)" [expr {$time * 1e6}] $clock]
        return $result
    }
    set reason "exit status $rc"
    set sweep_log [file join $dir sweep.log]
    if {[file exists $sweep_log]
            && [regexp -line {^.*(error|Error|ERROR).*$} [read_file $sweep_log] line]} {
        set reason [string range [string trim $line] 0 60]
    }
    dict set result status "failed: $reason"
    return $result
}

proc sweep::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Figure name of figures in format, divided by scale, or "-" if absent.
proc sweep::figure_text {figures name format {scale 1}} {
    if {![dict exists $figures $name]} {
        return -
    }
    format $format [expr {[dict get $figures $name] / double($scale)}]
}
