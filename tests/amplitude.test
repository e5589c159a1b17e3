#=============================================================================
# amplitude.test   tests of the amplitude sweep's inputs and settled codes
#=============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases amplitude]
set run   [file join $cases run]
source [file join $root scripts meas.tcl]
source [file join $root scripts amplitude.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] palvane-amplitude-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc sweep_script {args} {
    global root
    exec [info nameofexecutable] [file join $root scripts itd_amplitude.tcl] {*}$args 2>@1
}

# Trace of codes and ddt_pos decisions as model::run returns it
proc trace {codes decisions} {
    lmap code $codes ddt_pos $decisions {dict create err_pos 0 ddt_pos $ddt_pos code $code e 0.0 d 0.0}
}

#-----------------------------------------------------------------------------
# Run folder
#-----------------------------------------------------------------------------

test corners-1 {sign-off corners first, others after in order, folders without parameters left out} -body {
    amplitude::corners $run
} -result {tt ff_hot aa_hot}

test corners-2 {a folder without channel parameters fails} -body {
    amplitude::corners $cases
} -returnCodes error -match glob -result {*has no spec/channel/*/parameters.txt*}

test path-1 {16 kHz from the channel, 2 kHz from model_xi10, none where the run has none} -body {
    list [file tail [file dirname [amplitude::parameter_path $run tt 16]]] \
        [file tail [file dirname [amplitude::parameter_path $run tt 2]]] \
        [amplitude::parameter_path $run ff_hot 2]
} -result {tt tt_fs_khz_2 {}}

#-----------------------------------------------------------------------------
# Parameter files
#-----------------------------------------------------------------------------

test parameters-1 {every parameter of the file} -body {
    set parameters [amplitude::read_parameters [file join $run spec channel tt parameters.txt]]
    list [dict size $parameters] [dict get $parameters xi10_offset] [dict get $parameters ddt_trip]
} -result {10 -9.68813527e-05 -0.00296195804}

test parameters-2 {a value that is not a number fails with its line} -setup {
    set path [makeFile "xi10_gain 9.95\nxi10_offset -1e-4x\n" garbled.txt]
} -body {
    amplitude::read_parameters $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled.txt:2 holds "-1e-4x"*}

test parameters-3 {an unknown name fails} -setup {
    set path [makeFile "xi10_gian 9.95\n" unknown.txt]
} -body {
    amplitude::read_parameters $path
} -cleanup {
    removeFile unknown.txt
} -returnCodes error -match glob -result {*unknown parameter xi10_gian*}

test parameters-4 {a missing parameter fails} -setup {
    set lines [lrange [split [viewFile [file join $run spec channel tt parameters.txt]] \n] 0 8]
    set path [makeFile [join $lines \n] short.txt]
} -body {
    amplitude::read_parameters $path
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*has no ddt_trip*}

test parameters-5 {a parameter given twice fails} -setup {
    set path [makeFile "xi10_gain 9.95\nxi10_gain 9.96\n" twice.txt]
} -body {
    amplitude::read_parameters $path
} -cleanup {
    removeFile twice.txt
} -returnCodes error -match glob -result {*gives xi10_gain a second time*}

test parameters-6 {a line of three fields fails} -setup {
    set path [makeFile "xi10_gain 9.95 V\n" three.txt]
} -body {
    amplitude::read_parameters $path
} -cleanup {
    removeFile three.txt
} -returnCodes error -match glob -result {*three.txt:1 is not a "name value" line*}

test parameters-7 {a missing file fails} -body {
    amplitude::read_parameters [file join $run no_such.txt]
} -returnCodes error -match glob -result {*no such file*}

#-----------------------------------------------------------------------------
# Mismatch samples
#-----------------------------------------------------------------------------

test samples-1 {worst magnitude at each place, each mode apart} -body {
    amplitude::worst_samples [file join $run spec values.csv] e_offset
} -result {{tt fs_khz=16} 0.698841 {tt fs_khz=2} 1.5769 {ff_hot fs_khz=16} 0.945827}

test samples-2 {places without a mode} -body {
    set worst [amplitude::worst_samples [file join $run spec values.csv] comparator_offset]
    list [amplitude::sample_value $worst comparator_offset tt] \
        [amplitude::sample_value $worst comparator_offset ff_hot]
} -result {1.9875 2.6375}

test samples-3 {a place without samples fails} -body {
    set worst [amplitude::worst_samples [file join $run spec values.csv] e_offset]
    amplitude::sample_value $worst e_offset "ff_hot fs_khz=2"
} -returnCodes error -match glob -result {*no e_offset samples at ff_hot fs_khz=2*}

test samples-4 {a value that is not a number fails} -setup {
    set path [makeFile "e_offset,tt fs_khz=16 sample 1,nan,mV,schematic\n" nan.csv]
} -body {
    amplitude::worst_samples $path e_offset
} -cleanup {
    removeFile nan.csv
} -returnCodes error -match glob -result {*nan.csv:1 holds "nan"*}

test samples-5 {a unit other than mV fails} -setup {
    set path [makeFile "e_offset,tt fs_khz=16 sample 1,0.7,V,schematic\n" volts.csv]
} -body {
    amplitude::worst_samples $path e_offset
} -cleanup {
    removeFile volts.csv
} -returnCodes error -match glob -result {*in "V", not mV*}

test samples-6 {a cut row fails} -setup {
    set path [makeFile "e_offset,tt fs_khz=16 sample 1,0.7\n" cut.csv]
} -body {
    amplitude::worst_samples $path e_offset
} -cleanup {
    removeFile cut.csv
} -returnCodes error -match glob -result {*cut.csv:1 is not a row of five fields*}

test samples-7 {a file without the row fails} -body {
    amplitude::worst_samples [file join $run spec values.csv] cm_leak
} -returnCodes error -match glob -result {*has no cm_leak row*}

#-----------------------------------------------------------------------------
# Settled code
#-----------------------------------------------------------------------------

test settled-1 {mean of the window against the delay, drift across it, share of ddt_pos} -body {
    set result [amplitude::settled [trace {9 9 1 1 3 3 5 5 7 7} {0 0 1 1 1 0 1 1 1 0}] 0.05 8]
    lmap key {error_us drift_us ddt_pct} {format %.6f [dict get $result $key]}
} -result {0.006934 0.085400 75.000000}

test settled-2 {a trace shorter than the window fails} -body {
    amplitude::settled [trace {1 2 3} {0 1 0}] 0.0 4
} -returnCodes error -match glob -result {*3 clocks, at least 4 needed*}

test settled-3 {a code that is not a number fails} -body {
    amplitude::settled [trace {1 2 x 4} {0 1 0 1}] 0.0 4
} -returnCodes error -match glob -result {*not a finite number*}

#-----------------------------------------------------------------------------
# Script
#-----------------------------------------------------------------------------

test script-1 {no run folder fails} -body {
    sweep_script
} -returnCodes error -match glob -result {*give one run folder*}

test script-2 {a run folder without parameters fails before any model run} -body {
    sweep_script -out [file join [temporaryDirectory] sweep] [file join $cases no_such_run]
} -returnCodes error -match glob -result {*has no spec/channel/*/parameters.txt*}

file delete -force $scratch
cleanupTests
