#=============================================================================
# model.test   tests of the channel model's block runs and fits
#=============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts meas.tcl]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts model.tcl]

#-----------------------------------------------------------------------------
# Patterns
#-----------------------------------------------------------------------------

test expand-1 {level pattern} {
    model::expand {0 2 7 1 -3 2}
} {0 0 7 -3 -3}

test clock-pwl-1 {a change lands a quarter period into phi1} {
    model::clock_pwl {0 0 1 1} 1e-3 1.2
} {0 0.0 0.00225 0.0 0.00225001 1.2}

test clock-pwl-2 {a constant value is one point} {
    model::clock_pwl {5 5 5} 1e-3
} {0 5.0}

test code-sources-1 {negative level sets the sign and the magnitude's bits} {
    set text [model::code_sources {0 -5} 1e-3 1.2]
    list [regexp {vsgn   sgns  0 pwl\(0 0.0 0.00125 0.0 0.00125001 1.2\)} $text] \
        [regexp {vm0    m0s   0 pwl\(0 0.0 0.00125 0.0 0.00125001 1.2\)} $text] \
        [regexp {vm1    m1s   0 pwl\(0 0.0\)} $text] \
        [regexp {vm2    m2s   0 pwl\(0 0.0 0.00125 0.0 0.00125001 1.2\)} $text]
} {1 1 1 1}

test parameter-stimulus-1 {16 kHz run: a tone period at zero, half periods at +-7 and +-127, then the staircase} {
    set stimulus [model::parameter_stimulus 16 1]
    set levels [dict get $stimulus levels]
    list [llength $levels] [lrange $levels 14 17] [lrange $levels 22 25] [lrange $levels 38 41] \
        [lsort -unique [lrange [dict get $stimulus tone_on] 0 47]] \
        [lsort -unique [lrange [dict get $stimulus tone_on] 48 end]] [dict get $stimulus freq]
} {79 {0 0 7 7} {7 7 -7 -7} {127 127 -127 -127} 1 0 1000.0}

test parameter-stimulus-2 {2 kHz run without the staircase} {
    set stimulus [model::parameter_stimulus 2 0]
    list [dict get $stimulus levels] [dict get $stimulus freq]
} {{0 0 0 0 0 0 7 7 7 -7 -7 -7 127 127 127 -127 -127 -127} 250.0}

#-----------------------------------------------------------------------------
# Trip points
#-----------------------------------------------------------------------------

test trip-1 {midpoint between the highest 0 and the lowest 1} {
    model::trip {-3 -2 -1 0 1} {0 0 0 1 1}
} -0.5

test trip-2 {a staircase that never crosses fails} -body {
    model::trip {-3 -2 -1} {1 1 1}
} -returnCodes error -match glob -result {*did not cross*}

#-----------------------------------------------------------------------------
# Fit
#-----------------------------------------------------------------------------

# Synthetic clocks from known parameters: unit traces give x+ - x- and the
# common-mode change, and the measured ones follow the model's equations.
proc synthetic {gain offset ddt_gain ddt_offset step_pos droop_pos step_neg droop_neg levels} {
    set unit {}
    set measured {}
    set index 0
    foreach level $levels {
        set u [expr {1e-3 * sin(0.4 * $index)}]
        set c [expr {20e-3 * cos(0.4 * $index)}]
        set d [expr {$ddt_gain * $c + $ddt_offset}]
        if {$level >= 0} {
            set step [expr {$step_pos * (1 - $droop_pos * $level)}]
        } else {
            set step [expr {$step_neg * (1 + $droop_neg * $level)}]
        }
        set e [expr {$gain * $u + $offset - $level * $step * $d}]
        lappend unit [dict create e $u d $c]
        lappend measured [dict create e $e d $d]
        incr index
    }
    list $measured $unit
}

test fit-1 {parameters come back from clocks that follow the model} {
    set levels [model::expand {0 16 7 8 -7 8 127 8 -127 8}]
    lassign [synthetic 9.95 -1e-4 6.08 2e-5 0.01154 1.6e-5 0.01152 1.1e-5 $levels] measured unit
    set used {}
    for {set index 2} {$index < [llength $levels]} {incr index} {
        lappend used $index
    }
    set parameters [model::fit $measured $unit $levels $used]
    lmap name {xi10_gain xi10_offset ddt_gain ddt_offset dac_step_pos dac_droop_pos dac_step_neg dac_droop_neg} {
        format %.4g [dict get $parameters $name]
    }
} {9.95 -0.0001 6.08 2e-05 0.01154 1.6e-05 0.01152 1.1e-05}

test fit-2 {one level of a sign cannot separate step and droop} -body {
    set levels [model::expand {0 16 7 8 -7 8}]
    lassign [synthetic 10 0 6 0 0.011 0 0.011 0 $levels] measured unit
    model::fit $measured $unit $levels {2 3 4 5 6 7 8 9 10 11 12 13 14 15 17 18 19 20 21 22 23 25 26 27 28 29 30 31}
} -returnCodes error -match glob -result {*two levels of each sign*}

cleanupTests
