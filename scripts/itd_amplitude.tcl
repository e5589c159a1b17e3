# ------------------------------------------------------------------------------
# itd_amplitude.tcl
# Model ITD error against input amplitude at every corner
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/itd_amplitude.tcl ?-out DIR? ?-output PNG? RUN
#
# RUN is a finished signoff output folder. The table goes to
# DIR/itd_amplitude.txt, by default RUN/itd_amplitude.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts plot.tcl]
source [file join $root scripts amplitude.tcl]

set output [file join $root doc itd_amplitude.png]
set out    ""
set runs   {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -out    {set argv [lassign $argv out]}
        -output {set argv [lassign $argv output]}
        -*      {error "itd_amplitude: unknown option $word"}
        default {lappend runs $word}
    }
}
if {[llength $runs] != 1} {
    error "itd_amplitude: give one run folder"
}
set run [file normalize [lindex $runs 0]]
if {$out eq ""} {
    set out [file join $run itd_amplitude]
}
set started [clock milliseconds]

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# Quarter decades of microphone peak up to the 100 mV full scale. At 28.5 us
# and 1 kHz the full scale gives 18 mV of x+ - x- at code zero, inside the
# 25 mV that xi10 takes, and the settled code stays clear of the counter's
# end at 2047.
set amplitudes_mv {1.8 3.2 5.6 10 18 32 56 100}
set delays_us     {1.48 28.5}
set tones         {16 1000 16 200 2 200}
set clocks        4096
set window        1024
set bound_us      [expr {(16 / 2 + 1) * $amplitude::lsb_us}]

set corners [amplitude::corners $run]
set values  [file join $run spec values.csv]
set e_worst [amplitude::worst_samples $values e_offset]
set comparator_worst [amplitude::worst_samples $values comparator_offset]

proc commit_of {folder} {
    if {[catch {exec git -C $folder log -1 --format=%h 2>@1} commit]} {
        return unknown
    }
    if {![catch {exec git -C $folder status --porcelain --untracked-files=no 2>@1} changes]
            && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

file mkdir $out
set vvp [model::compile $out]
set log [file join $out model.log]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The random offset of the error path is the worst e_offset of the mode and
# the worst comparator_offset of the corner, summed in quadrature. They are
# drawn on different devices, and the quadrature sum of two worst-of-ten
# figures is the same quantile of their sum, where a plain sum would put
# both worst draws on one die.
set columns "%-8s %6s %7s %6s %6s %-8s %9s %9s %9s %7s"
set lines [list \
    "# Model ITD error against microphone amplitude, closed loop from reset" \
    "# parameters of $run, commit [commit_of $run]" \
    "# model and script of commit [commit_of $root]" \
    "# $clocks clocks a case, error is the mean code of the last $window clocks less the true delay" \
    [format "# bound %.3f us, half a DAC level and one code" $bound_us] \
    [format "# $columns" corner fs_khz tone_hz tau_us amp_mv case offset_mv error_us drift_us ddt_pct]]

set records {}
foreach corner $corners {
    set comparator_mv [amplitude::sample_value $comparator_worst comparator_offset $corner]
    foreach {fs_khz tone_hz} $tones {
        set path [amplitude::parameter_path $run $corner $fs_khz]
        if {$path eq ""} {
            puts "itd_amplitude: no $fs_khz kHz parameters at $corner, left out"
            lappend lines "# no $fs_khz kHz parameters at $corner"
            continue
        }
        set parameters [amplitude::read_parameters $path]
        set e_mv [amplitude::sample_value $e_worst e_offset "$corner fs_khz=$fs_khz"]
        set random_mv [expr {hypot($e_mv, $comparator_mv)}]
        lappend lines [format "# %s, %s Hz, %s kHz mode, %s: e_offset %.3f mV, comparator_offset %.3f mV, random %.3f mV" \
            $corner $tone_hz $fs_khz $path $e_mv $comparator_mv $random_mv]

        foreach case {measured plus minus} shift [list 0 $random_mv -$random_mv] {
            set shifted [dict replace $parameters xi10_offset \
                [expr {[dict get $parameters xi10_offset] + $shift * 1e-3}]]
            set shifted_path [file join $out parameters_${corner}_${fs_khz}_$case.txt]
            model::write_parameters $shifted_path $shifted
            set offset_mv [expr {1e3 * ([dict get $shifted xi10_offset] - [dict get $shifted error_trip])}]

            foreach tau_us $delays_us {
                foreach amp_mv $amplitudes_mv {
                    set stimulus [dict create amp [expr {$amp_mv * 1e-3}] freq $tone_hz \
                        tau [expr {$tau_us * 1e-6}] phase $model::tone_phase]
                    set trace [model::run $vvp $log $clocks \
                        [list +parameters=$shifted_path {*}[model::tone_arguments $fs_khz $stimulus]]]
                    set result [amplitude::settled $trace $tau_us $window]
                    set line [format "  $columns" $corner $fs_khz $tone_hz \
                        [format %.2f $tau_us] [format %.1f $amp_mv] $case [format %.3f $offset_mv] \
                        [format %.3f [dict get $result error_us]] \
                        [format %.3f [dict get $result drift_us]] \
                        [format %.0f [dict get $result ddt_pct]]]
                    puts $line
                    lappend lines $line
                    lappend records [list $corner $fs_khz $tone_hz $tau_us $amp_mv \
                        [dict get $result error_us]]
                }
            }
        }
    }
}
file delete $log

set table [file join $out itd_amplitude.txt]
set handle [open $table w]
puts $handle [join $lines \n]
close $handle
puts "itd_amplitude: $table"

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

# Worst magnitude of the three offset cases at the specification's delay.
# A log axis cannot show zero, so an error under 10 ns is drawn at 10 ns.
set colours {tt #0072b2 ss_cold #009e73 ff_hot #d55e00}
set styles  {16/1000 {dt 1 pt 7} 16/200 {dt 2 pt 5} 2/200 {dt 3 pt 9}}
set worst [dict create]
foreach record $records {
    lassign $record corner fs_khz tone_hz tau_us amp_mv error_us
    if {$tau_us != [lindex $delays_us 0]} {
        continue
    }
    set key [list $corner $fs_khz/$tone_hz $amp_mv]
    set size [expr {max(abs($error_us), 0.01)}]
    if {![dict exists $worst $key] || $size > [dict get $worst $key]} {
        dict set worst $key $size
    }
}

set series {}
foreach corner $corners {
    set colour [expr {[dict exists $colours $corner] ? [dict get $colours $corner] : "#000000"}]
    foreach {fs_khz tone_hz} $tones {
        if {![dict exists $worst [list $corner $fs_khz/$tone_hz [lindex $amplitudes_mv 0]]]} {
            continue
        }
        set errors [lmap amp_mv $amplitudes_mv {dict get $worst [list $corner $fs_khz/$tone_hz $amp_mv]}]
        lappend series [dict create name ${corner}_${fs_khz}_$tone_hz \
            title "$corner, $tone_hz Hz, $fs_khz kHz mode" x $amplitudes_mv y $errors \
            with "linespoints lw 2 [dict get $styles $fs_khz/$tone_hz] lc rgb '$colour'"]
    }
}
lappend series [dict create name bound title [format "%.3f us bound" $bound_us] \
    x [list [lindex $amplitudes_mv 0] [lindex $amplitudes_mv end]] y [list $bound_us $bound_us] \
    with "lines lw 1 dt 4 lc rgb '#000000'"]

set source "parameters of $run, commit [commit_of $run]"
set settings [dict create \
    title  [format "Model ITD error at %.2f us, worst of the three offset cases" [lindex $delays_us 0]] \
    xlabel "Microphone amplitude (mV peak)" \
    ylabel "Settled code less true delay, magnitude (us)" \
    logx 1 logy 1 \
    yrange {0.01 300} \
    key    "inside bottom left Left reverse vertical maxrows 4 samplen 2 font ',8' opaque" \
    extra  [list "set format x '%g'" "set format y '%g'" \
        "set label 1 [plot::quote $source] at graph 0.02, graph 0.95 left font ',8'"]]
set plot::width 800
set plot::height 440
plot::xy [file join $out plot] itd_amplitude $output $settings $series
puts "itd_amplitude: $output"
puts [format "itd_amplitude: %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
