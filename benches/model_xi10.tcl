# ------------------------------------------------------------------------------
# model_xi10.tcl
# Channel model against transistors on the xi10 output
# ------------------------------------------------------------------------------
# The model takes its parameters from a block run at this corner, then a
# second run with another tone, delay and level sequence is compared with
# the model fed the same levels, clock by clock.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts model.tcl]

set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set fs_khz $env(SIGNOFF_FS_KHZ)

set vvp [model::compile $dir]
set parameters [model::measure $dir $vdd $fs_khz $vvp 0]
set parameter_path [file join $dir parameters.txt]
model::write_parameters $parameter_path $parameters

# ------------------------------------------------------------------------------
# Comparison run
# ------------------------------------------------------------------------------

# Both polarities up to full code, two clocks a level. A 2 kHz clock costs
# about three times a 16 kHz one, so that mode takes six levels.
set pattern {0 2 -31 2 127 2 -127 2 64 2 -100 2}
if {$fs_khz > 8} {
    lappend pattern -64 2 15 2 45 2 -7 2 100 2 -20 2
}
set levels [model::expand $pattern]
set count [llength $levels]
set stimulus [dict create amp 0.08 freq [expr {0.7 * [model::tone_hz $fs_khz]}] \
    tau -7e-6 phase 40.0 levels $levels]

set deck [model::deck "Palvane model_xi10 comparison" $fs_khz $vdd $stimulus]
set measured [model::simulate $dir compare_$fs_khz $deck $vdd $count]

set level_path [file join $dir levels.txt]
model::write_levels $level_path $levels
set modelled [model::run $vvp [file join $dir model_$fs_khz.log] $count \
    [list +parameters=$parameter_path +levels=$level_path {*}[model::tone_arguments $fs_khz $stimulus]]]

# the first two clocks start the stages
set errors {}
set clock 0
foreach transistor $measured model $modelled level $levels {
    incr clock
    set difference [expr {[dict get $model e] - [dict get $transistor e]}]
    puts [format "clock %3d  level %4d  e_mv %9.4f  model_mv %9.4f  difference_mv %8.4f" \
        $clock $level [expr {[dict get $transistor e] * 1e3}] [expr {[dict get $model e] * 1e3}] \
        [expr {$difference * 1e3}]]
    if {$clock > 2} {
        lappend errors [expr {abs($difference)}]
    }
}

dict for {name value} $parameters {
    puts [format "parameter %-14s %.6g" $name $value]
}
meas::figure err_pct_fs [expr {100.0 * [meas::largest $errors] / $model::full_scale}]
meas::figure err_rms_mv [expr {1e3 * [meas::rms $errors]}]
