# ------------------------------------------------------------------------------
# bench.tcl
# ngspice runs and strobe sampling for command benches
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval bench {}

# Writes NAME.sp in dir, runs ngspice on it into NAME.log, and returns the
# log. A non-zero exit or an error line in the log fails the bench.
proc bench::ngspice {dir name deck} {
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log_path [file join $dir $name.log]
    if {[catch {exec ngspice -b $path > $log_path 2>@1} message]} {
        error "$name: ngspice failed ($message), see $log_path"
    }
    set handle [open $log_path]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp {^Error|aborted|simulation\(s\) aborted} $line]} {
            error "$name: ngspice reported \"$line\", see $log_path"
        }
    }
    return $log
}

# Value of a "name = number" line in an ngspice log.
proc bench::value {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        error "no value for $name in the ngspice log"
    }
    return $value
}

# wrdata prints time with 9 digits, so two points around a breakpoint can
# carry the same time. The later one of each such pair is kept.
proc bench::distinct {data} {
    set time [dict get $data time]
    set keep {}
    set count [llength $time]
    for {set index 0} {$index < $count} {incr index} {
        if {$index + 1 == $count || [lindex $time [expr {$index + 1}]] != [lindex $time $index]} {
            lappend keep $index
        }
    }
    if {[llength $keep] == $count} {
        return $data
    }
    dict map {name values} $data {
        lmap index $keep {lindex $values $index}
    }
}

# For every rising edge of the strobe vector, the time and each listed vector
# lead seconds ahead of it, by default 20 ns, while the comparators still see
# the settled outputs. data is a table from meas::read_table.
proc bench::strobe_samples {data vdd strobe vectors {lead 20e-9}} {
    set data [distinct $data]
    set time [dict get $data time]
    set strobes [meas::edges $time [dict get $data $strobe] [expr {$vdd / 2}] rise]
    set times [lmap edge $strobes {expr {$edge - $lead}}]
    if {[llength $times] == 0} {
        error "no rising edge of $strobe"
    }
    set columns [lmap vector $vectors {meas::at $time [dict get $data $vector] $times}]
    set samples {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        set sample [list [lindex $times $index]]
        foreach column $columns {
            lappend sample [lindex $column $index]
        }
        lappend samples $sample
    }
    return $samples
}

# Logic level (0 or 1 against vdd/2) of each listed vector at each time, in
# one lookup per vector. Returns one list of levels per time, in the order
# of the vectors. The table must already be free of repeated times.
proc bench::levels {data vdd vectors times} {
    set time [dict get $data time]
    set columns [lmap vector $vectors {
        lmap v [meas::at $time [dict get $data $vector] $times] {
            expr {$v > $vdd / 2 ? 1 : 0}
        }
    }]
    set result {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        lappend result [lmap column $columns {lindex $column $index}]
    }
    return $result
}

# Transient Newton iterations from the "rusage traniter" line of a log.
proc bench::iterations {log} {
    if {![regexp -line {^Transient iterations = (\d+)\s*$} $log -> count]} {
        error "no transient iteration count in the ngspice log"
    }
    return $count
}

# Lines of subcircuit name in a netlist file, continuation lines joined,
# from its .subckt line to its .ends.
proc bench::subckt_lines {path name} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -nocase "(?s)\\n\\.subckt\\s+$name\\s.*?\\n\\.ends" "\n$text" body]} {
        error "no subcircuit $name in $path"
    }
    return [lrange [split $body \n] 1 end]
}
