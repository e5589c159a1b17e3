# ------------------------------------------------------------------------------
# sweep.tcl
# Case files, parallel runs and channel results for sweeps
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval sweep {}

# Cases of a whitespace table: name, delay in us, tone in Hz and amplitude in
# V a row, with # comments. Every field must be there and be a number.
proc sweep::read_cases {path} {
    set cases {}
    foreach line [split [read_file $path] \n] {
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

# Shell command that runs command in the project root with the environment
# settings, its output in dir.log and its exit status in dir.rc.
proc sweep::command {root dir environment command} {
    return "cd [list $root] && env [join $environment { }] $command > [list $dir.log] 2>&1; echo \$? > [list $dir.rc]"
}

# Runs each {dir command} at most jobs at a time and returns when all ended,
# that is when each dir.rc exists.
proc sweep::run_all {runs jobs} {
    set waiting $runs
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $waiting]} {
            lassign [lindex $waiting 0] dir command
            set waiting [lrange $waiting 1 end]
            file delete $dir.rc
            exec /bin/sh -c $command &
            lappend running $dir
            puts "sweep: started $dir"
        }
        after 10000
        set still {}
        foreach dir $running {
            if {[file exists $dir.rc]} {
                puts "sweep: ended $dir"
            } else {
                lappend still $dir
            }
        }
        set running $still
    }
}

# Status, codes and figures of the channel run whose signoff output folder is
# dir, at corner. The status is "completed", "stopped at T us (clock K)" from
# ngspice's own message, or "failed" with the first error line of dir.log.
proc sweep::channel_result {dir corner {tclk 62.5e-6}} {
    set run [file join $dir spec channel $corner]
    set command_log [file join $run command.log]
    set codes {}
    set figures [dict create]
    if {[file exists $command_log]} {
        foreach line [split [read_file $command_log] \n] {
            if {[regexp {^clock\s+\d+\s.*\scode\s+(-?\d+)\s} $line -> code]} {
                lappend codes $code
            } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
    }
    set rc [expr {[file exists $dir.rc] ? [string trim [read_file $dir.rc]] : "none"}]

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
    if {[file exists $dir.log]
            && [regexp -line {^.*(error|Error|ERROR).*$} [read_file $dir.log] line]} {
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
