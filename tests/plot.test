#=============================================================================
# plot.test   tests of the plot procs and scripts
#=============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases plot]
source [file join $root scripts plot.tcl]

# scratch folders outside the work tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] palvane-plot-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch


proc channel_script {args} {
    global root
    exec [info nameofexecutable] [file join $root scripts plot_channel.tcl] {*}$args 2>@1
}

proc noise_script {args} {
    global root
    exec [info nameofexecutable] [file join $root scripts plot_noise.tcl] {*}$args 2>@1
}

#-----------------------------------------------------------------------------
# Data files
#-----------------------------------------------------------------------------

test data-1 {writes a header and one row per value} -body {
    plot::data_text {clock code} {{1 2 3} {0 -1 1.5e-3}}
} -result "# clock code\n1 0\n2 -1\n3 0.0015\n"

test data-2 {columns of different lengths fail} -body {
    plot::data_text {x y} {{1 2 3} {1 2}}
} -returnCodes error -match glob -result {*column y has 2 values, x has 3*}

test data-3 {a value that is not a finite number fails} -body {
    plot::data_text {x y} {{1 2} {1 nan}}
} -returnCodes error -match glob -result {*column y holds "nan"*}

test data-4 {an empty column fails} -body {
    plot::data_text {x y} {{} {}}
} -returnCodes error -match glob -result {*has no values*}

test data-5 {a name for every column} -body {
    plot::data_text {x} {{1 2} {3 4}}
} -returnCodes error -match glob -result {*1 column names for 2 columns*}

test data-6 {a column name must be one word} -body {
    plot::data_text {x {y axis}} {{1} {2}}
} -returnCodes error -match glob -result {*"y axis" is not one word*}

test finite-1 {nan, inf, overflow and words are not finite numbers} -body {
    lmap value {1 -2e300 nan inf -Inf 1e400 abc {}} {plot::Finite $value}
} -result {1 1 0 0 0 0 0 0}

#-----------------------------------------------------------------------------
# Script text
#-----------------------------------------------------------------------------

test quote-1 {single quotes are doubled, the rest is literal} -body {
    plot::quote {it's a "b" \n}
} -result {'it''s a "b" \n'}

test quote-2 {a newline fails} -body {
    plot::quote "a\nb"
} -returnCodes error -match glob -result {*cannot hold a newline*}

test script-1 {an xy script sets the page and plots each series} -body {
    plot::xy_script {output out.png terminal pngcairo title {A b} xlabel X xrange {0 10}} {
        {file a.dat title tt}
        {file b.dat title true with {lines dt 2}}
    }
} -result [join {
    {set terminal pngcairo noenhanced size 640,400 font 'DejaVu Sans,10'}
    {set output 'out.png'}
    {set title 'A b'}
    {set xlabel 'X'}
    {set ylabel ''}
    {set key top right}
    {set grid}
    {set xrange [0:10]}
    "plot 'a.dat' using 1:2 with lines lw 2 title 'tt', \\"
    {     'b.dat' using 1:2 with lines dt 2 title 'true'}
    {}
} \n]

test script-2 {log axes and extra lines come ahead of the plot} -body {
    set text [plot::xy_script {output o.png terminal png logy 1 extra {{set label 1 'x'}}} {{file a.dat title a}}]
    regexp -all -inline {set (?:logscale|format|label) [^\n]*} $text
} -result {{set logscale y} {set format y '%.0s%c'} {set label 1 'x'}}

test script-3 {the png terminal gets a small font} -body {
    lindex [split [plot::xy_script {output o.png terminal png} {{file a.dat title a}}] \n] 0
} -result {set terminal png noenhanced size 640,400 small}

test script-4 {an unknown setting fails} -body {
    plot::xy_script {output o.png terminal png colour red} {{file a.dat title a}}
} -returnCodes error -match glob -result {*unknown setting "colour"*}

test script-5 {no series fails} -body {
    plot::xy_script {output o.png terminal png} {}
} -returnCodes error -match glob -result {*no series*}

test script-6 {a range of one value fails} -body {
    plot::xy_script {output o.png terminal png yrange 5} {{file a.dat title a}}
} -returnCodes error -match glob -result {*yrange must be two values*}

test script-7 {a series without a file fails} -body {
    plot::xy_script {output o.png terminal png} {{title a}}
} -returnCodes error -match glob -result {*a series has no file*}

#-----------------------------------------------------------------------------
# Bench logs
#-----------------------------------------------------------------------------

test codes-1 {clocks and codes of the clock lines, other lines ignored} -body {
    plot::channel_codes [plot::read_file [file join $cases good spec channel tt command.log]]
} -result {{1 2 3 4} {1 2 1 2}}

test codes-2 {negative codes} -body {
    lindex [plot::channel_codes [plot::read_file [file join $cases good spec channel ff_hot command.log]]] 1
} -result {-1 -2 -1}

test codes-3 {a clock line that does not parse fails with its line number} -body {
    plot::channel_codes [plot::read_file [file join $cases garbled.log]] garbled.log
} -returnCodes error -match glob -result {*garbled.log:2 is not a clock line*}

test codes-4 {a missing clock fails} -body {
    plot::channel_codes [plot::read_file [file join $cases skipped.log]] skipped.log
} -returnCodes error -match glob -result {*skipped.log:2 has clock 3 after 1 clocks*}

test codes-5 {a log without clock lines fails} -body {
    plot::channel_codes "itd_err_us = 1\n"
} -returnCodes error -match glob -result {*has no clock line*}

test codes-6 {a missing log fails} -body {
    plot::read_file [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such file*}

test figure-1 {the value of a figure} -body {
    plot::figure [plot::read_file [file join $cases good spec channel tt command.log]] final_code
} -result 2

test figure-2 {a missing figure fails} -body {
    plot::figure "final_code = 2\n" itd_err_us
} -returnCodes error -match glob -result {*has no figure itd_err_us*}

test figure-3 {a figure that is not a number fails} -body {
    plot::figure "xi10_uvrms = nan\n" xi10_uvrms
} -returnCodes error -match glob -result {*not a finite number*}

#-----------------------------------------------------------------------------
# Channel script
#-----------------------------------------------------------------------------

test channel-1 {no corner with a log fails} -body {
    channel_script [file join $cases no_such_run]
} -returnCodes error -match glob -result {*none of the corners tt ss_cold ff_hot has a channel log*}

test channel-2 {no run folder fails} -body {
    channel_script
} -returnCodes error -match glob -result {*no run folder given*}

test channel-3 {the corners with a log are drawn, the rest left out} -setup {
    set output [file join [temporaryDirectory] channel_test.png]
} -body {
    set text [channel_script -output $output [file join $cases good]]
    list [regexp -all -line {^plot_channel: (tt|ff_hot) from} $text] \
        [regexp {no channel log for ss_cold} $text] [expr {[file size $output] > 0}]
} -cleanup {
    file delete $output
} -result {2 1 1}

#-----------------------------------------------------------------------------
# Noise script
#-----------------------------------------------------------------------------

test noise-1 {a spectrum that does not integrate to its figure fails} -body {
    noise_script [file join $cases noise_mismatch]
} -returnCodes error -match glob -result {*noise_amplify.dat integrates to 89.44 uV, the log gives amplify_uv = 50 uV*}

test noise-2 {a corner without a noise log fails} -body {
    noise_script -corner ss_cold [file join $cases noise]
} -returnCodes error -match glob -result {*no such file*ss_cold/command.log*}

test noise-3 {the sampled level integrates to the in-band figure} -setup {
    set output [file join [temporaryDirectory] noise_test.png]
} -body {
    set text [noise_script -output $output [file join $cases noise]]
    list [regexp {1.41e-06 V/sqrt\(Hz\) sampled in band} $text] [expr {[file size $output] > 0}]
} -cleanup {
    file delete $output
} -result {1 1}

#-----------------------------------------------------------------------------
# gnuplot runs
#-----------------------------------------------------------------------------

test run-1 {a failing script fails and leaves the target alone} -setup {
    set folder [file join [temporaryDirectory] plot_run]
    set target [makeFile old target.png]
} -body {
    set script "set terminal png\nset output '[file join $folder bad.png]'\nplot 'no_such.dat' using 1:2\n"
    list [catch {plot::run $folder bad $script $target} message] \
        [string match "*gnuplot failed*" $message] [viewFile target.png]
} -cleanup {
    file delete -force $folder
    removeFile target.png
} -result {1 1 old}

test run-2 {a script that writes no image fails} -setup {
    set folder [file join [temporaryDirectory] plot_run]
    set target [file join $folder target.png]
} -body {
    plot::run $folder quiet "x = 1\n" $target
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*gnuplot wrote no image*}

test run-4 {any message from gnuplot fails} -setup {
    set folder [file join [temporaryDirectory] plot_run]
    set target [file join $folder target.png]
} -body {
    plot::run $folder talk "print 'a warning'\n" $target
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*gnuplot complained*a warning*}

test run-3 {an xy plot writes a PNG} -setup {
    set folder [file join [temporaryDirectory] plot_run]
    set target [file join $folder copy.png]
} -body {
    plot::xy $folder line $target {title {a line}} {{name a title a x {1 2 3} y {1 4 9}}}
    set handle [open $target rb]
    set signature [read $handle 4]
    close $handle
    string equal $signature "\x89PNG"
} -cleanup {
    file delete -force $folder
} -result 1

file delete -force $scratch
cleanupTests
