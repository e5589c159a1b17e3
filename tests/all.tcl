#=============================================================================
# all.tcl   runs every tcltest file in this folder
#=============================================================================

set here  [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]

set total_passed 0
set total_failed 0
set broken       0

# Each file runs in its own tclsh and is judged by the summary line that
# tcltest::cleanupTests prints, so a file that dies early counts as broken.
foreach file $files {
    set name [file rootname [file tail $file]]
    set command [list [info nameofexecutable] $file {*}$argv]
    set status [catch {exec {*}$command 2>@1} output]

    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        puts $output
        puts "$name: error while running, no tcltest summary"
        incr broken
        continue
    }
    if {$failed > 0 || $status} {
        puts $output
    }
    if {$status && $failed == 0} {
        puts "$name: exited with an error"
        incr broken
    }

    set line "$name: $passed passed, $failed failed"
    if {$skipped > 0} {
        append line ", $skipped skipped"
    }
    puts $line
    incr total_passed $passed
    incr total_failed $failed
}

puts "tcl: $total_passed passed, $total_failed failed"

if {$total_failed > 0 || $broken > 0 || $total_passed == 0} {
    exit 1
}
