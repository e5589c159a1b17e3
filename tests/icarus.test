#=============================================================================
# icarus.test   tests of the Icarus run helpers
#=============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts icarus.tcl]

set work [makeDirectory icarus_work]

proc source_file {name text} {
    global work
    set path [file join $work $name.sv]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

test count-1 {reads the one name = N line} -body {
    icarus::count "checks = 12\nfailures = 3\n" failures
} -result 3

test count-2 {leading zeros read as decimal} -body {
    icarus::count "failures = 010\n" failures
} -result 10

test count-3 {a missing line fails} -body {
    icarus::count "checks = 12\n" failures
} -returnCodes error -match glob -result {*found 0*}

test count-4 {two lines fail} -body {
    icarus::count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {*found 2*}

test count-5 {a garbled value fails} -body {
    icarus::count "failures = x\n" failures
} -returnCodes error -match glob -result {*no whole number*}

test count-6 {a negative value fails} -body {
    icarus::count "failures = -1\n" failures
} -returnCodes error -match glob -result {*no whole number*}

test count-7 {a longer name is another line} -body {
    icarus::count "failures_late = 4\nfailures = 1\n" failures
} -result 1

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test run-1 {a clean run returns its log} -body {
    set path [source_file clean {module clean; initial begin $display("failures = 2"); $finish; end endmodule}]
    icarus::count [icarus::run $work clean [list $path]] failures
} -result 2

test run-2 {a syntax error fails} -body {
    set path [source_file broken {module broken; initial begin $display("x") end endmodule}]
    icarus::run $work broken [list $path]
} -returnCodes error -match glob -result {broken: iverilog failed*}

test run-3 {a compiler warning fails} -body {
    set first [source_file part_a "`timescale 1ns/1ps\nmodule part_a; part_b b (); initial \$finish; endmodule"]
    set second [source_file part_b {module part_b; endmodule}]
    icarus::run $work part_a [list $first $second]
} -returnCodes error -match glob -result {part_a: iverilog printed messages*}

test run-4 {an error line from the run fails} -body {
    set path [source_file erring {module erring; initial begin $error("bad"); $finish; end endmodule}]
    icarus::run $work erring [list $path]
} -returnCodes error -match glob -result {erring: vvp reported*}

test run-5 {a fatal stop fails} -body {
    set path [source_file stopping {module stopping; initial $fatal(1, "bad"); endmodule}]
    icarus::run $work stopping [list $path]
} -returnCodes error -match glob -result {stopping: vvp *}

test run-6 {a run without $finish fails} -body {
    set path [source_file unfinished {module unfinished; initial $display("failures = 0"); endmodule}]
    icarus::run $work unfinished [list $path]
} -returnCodes error -match glob -result {*without $finish*}

test run-7 {a missing source fails} -body {
    icarus::run $work absent [list [file join $work absent.sv]]
} -returnCodes error -match glob -result {absent: iverilog failed*}

cleanupTests
