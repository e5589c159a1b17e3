# ------------------------------------------------------------------------------
# icarus.tcl
# Icarus Verilog runs for command benches
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval icarus {}

proc icarus::Read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Compiles the sources with top into dir/top.vvp, runs it into dir/top.log
# and returns the log. Any iverilog message fails, warnings included, as do a
# non-zero exit, a vvp error line and a run that never reaches $finish.
proc icarus::run {dir top sources} {
    set image [file join $dir $top.vvp]
    set compile_log [file join $dir $top.compile.log]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources > $compile_log 2>@1} message]} {
        error "$top: iverilog failed ($message), see $compile_log"
    }
    if {[string trim [Read $compile_log]] ne ""} {
        error "$top: iverilog printed messages, see $compile_log"
    }

    set log_path [file join $dir $top.log]
    if {[catch {exec vvp -n $image > $log_path 2>@1} message]} {
        error "$top: vvp failed ($message), see $log_path"
    }
    set log [Read $log_path]
    foreach line [split $log \n] {
        if {[regexp {^(ERROR|FATAL|Error|VVP error|internal error)|sorry:} $line]} {
            error "$top: vvp reported \"$line\", see $log_path"
        }
    }
    if {![regexp -line {: \$finish called at } $log]} {
        error "$top: the run ended without \$finish, see $log_path"
    }
    return $log
}

# The whole number N of the one line "name = N" in a log
proc icarus::count {log name} {
    set lines [regexp -all -inline -line "^[regsub -all {\W} $name {\\&}] = .*$" $log]
    if {[llength $lines] != 1} {
        error "expected one \"$name = N\" line in the log, found [llength $lines]"
    }
    set line [string trimright [lindex $lines 0]]
    if {![regexp {= (\d+)$} $line -> digits] || [scan $digits %d value] != 1} {
        error "no whole number in \"$line\""
    }
    return $value
}
