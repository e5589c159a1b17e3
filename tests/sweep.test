#=============================================================================
# sweep.test   tests of the sweep's case files and channel results
#=============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sweep.tcl]
set cases [file join $here cases sweep]

#-----------------------------------------------------------------------------
# Case files
#-----------------------------------------------------------------------------

test cases-1 {reads every row in order, skipping comments and blank lines} -body {
    sweep::read_cases [file join $cases cases_good.txt]
} -result {{first -1.137 1000 0.100} {second 0.683 250 0.040}}

test cases-2 {a row with a missing field fails} -body {
    sweep::read_cases [file join $cases cases_garbled.txt]
} -returnCodes error -match glob -result {*expected name, tau_us*}

test cases-3 {a missing file fails} -body {
    sweep::read_cases [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result *

test cases-4 {a field that is not a number fails} -setup {
    set path [makeFile "a 1.0 1k 0.1\n" bad_number.txt]
} -body {
    sweep::read_cases $path
} -cleanup {
    removeFile bad_number.txt
} -returnCodes error -match glob -result {*"1k" is not a number*}

test cases-5 {a name with capitals fails, since ngspice lowercases paths} -setup {
    set path [makeFile "Neg 1.0 1000 0.1\n" capitals.txt]
} -body {
    sweep::read_cases $path
} -cleanup {
    removeFile capitals.txt
} -returnCodes error -match glob -result {*lower-case*}

#-----------------------------------------------------------------------------
# Channel results
#-----------------------------------------------------------------------------

test result-1 {a completed run gives its codes and figures, whatever signoff's exit status} -body {
    set result [sweep::channel_result [file join $cases completed] ss_cold]
    list [dict get $result status] [dict get $result codes] \
        [dict get $result figures iterations_per_clock] [dict get $result figures itd_err_us]
} -result {completed {1 2 1} 2800.5 0.0142}

test result-2 {a stop gives its time and clock from ngspice's message} -body {
    dict get [sweep::channel_result [file join $cases stopped] ff_hot] status
} -result {stopped at 312.735 us (clock 6)}

test result-3 {the stop's clock follows the clock period} -body {
    dict get [sweep::channel_result [file join $cases stopped] ff_hot 125e-6] status
} -result {stopped at 312.735 us (clock 3)}

test result-4 {a run without the bench's log fails with its first error line} -body {
    dict get [sweep::channel_result [file join $cases failed] ss_cold] status
} -result {failed: signoff: error: no configuration signoff/palvane.toml}

test result-5 {a completed run read at the wrong corner is not completed} -body {
    string match failed* [dict get [sweep::channel_result [file join $cases completed] ff_hot] status]
} -result 1

test figure-text-1 {formats a figure with its scale, or - when absent} -body {
    set figures [dict create run_s 1200 itd_err_us 0.0142]
    list [sweep::figure_text $figures run_s %.0f 60] [sweep::figure_text $figures itd_err_us %.3f] \
        [sweep::figure_text $figures logic_slips %.0f]
} -result {20 0.014 -}

cleanupTests
