#=============================================================================
# bench.test   tests of the bench helpers
#=============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts meas.tcl]
source [file join $here .. scripts bench.tcl]

# A strobe that rises at 1 and 3, and an output ramp v = 2 t.
set table [dict create \
    time     {0.0 0.5 1.0 1.0 1.5 2.0 2.5 3.0 3.5} \
    v(strobe) {0.0 0.0 1.0 1.0 1.0 0.0 0.0 1.2 1.2} \
    v(out)    {0.0 1.0 2.0 2.0 3.0 4.0 5.0 6.0 7.0}]

test distinct-1 {a repeated time keeps the later point} -body {
    dict get [bench::distinct $table] time
} -result {0.0 0.5 1.0 1.5 2.0 2.5 3.0 3.5}

test distinct-2 {a table without repeats is unchanged} -body {
    set plain [dict create time {0 1 2} v(a) {5 6 7}]
    expr {[bench::distinct $plain] eq $plain}
} -result 1

test strobe-samples-1 {samples 20 ns ahead of each rising edge} -body {
    set samples [bench::strobe_samples $table 1.2 v(strobe) {v(out)}]
    set result {}
    foreach sample $samples {
        lassign $sample t v
        lappend result [format %.6f $t] [format %.6f $v]
    }
    set result
} -result {0.800000 1.600000 2.750000 5.500000}

test strobe-samples-2 {a strobe that never rises fails} -body {
    bench::strobe_samples [dict create time {0 1} v(s) {0 0} v(o) {1 1}] 1.2 v(s) {v(o)}
} -returnCodes error -match glob -result {*no rising edge*}

test strobe-samples-3 {a missing vector fails} -body {
    bench::strobe_samples $table 1.2 v(strobe) {v(missing)}
} -returnCodes error -match glob -result *

test value-1 {reads a name = number line} -body {
    bench::value "x = 1\nfoo = 2.5e-3\n" foo
} -result 2.5e-3

test value-2 {a garbled value fails} -body {
    bench::value "foo = abc\n" foo
} -returnCodes error -match glob -result {*no value*}

test value-3 {a missing name fails} -body {
    bench::value "bar = 1\n" foo
} -returnCodes error -match glob -result {*no value*}

test levels-1 {levels at several times, one list per time} -body {
    set data [bench::distinct $table]
    bench::levels $data 1.2 {v(strobe) v(out)} {0.25 1.25 2.25 3.25}
} -result {{0 0} {1 1} {0 1} {1 1}}

test levels-2 {a table with repeated times fails} -body {
    bench::levels $table 1.2 {v(out)} {1.25}
} -returnCodes error -match glob -result {*not increasing*}

test levels-3 {a time outside the table fails} -body {
    bench::levels [bench::distinct $table] 1.2 {v(out)} {0.5 4.0}
} -returnCodes error -match glob -result {*outside the data*}

test levels-4 {a missing vector fails} -body {
    bench::levels [bench::distinct $table] 1.2 {v(missing)} {0.5}
} -returnCodes error -match glob -result *

test iterations-1 {reads the transient iteration count} -body {
    bench::iterations "Total iterations = 9\nTransient iterations = 8123\n"
} -result 8123

test iterations-2 {a log without the count fails} -body {
    bench::iterations "Transient timepoints = 12\n"
} -returnCodes error -match glob -result {*no transient iteration count*}

cleanupTests
