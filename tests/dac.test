#=============================================================================
# dac.test   tests of the DAC delay measurement
#=============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts meas.tcl]
source [file join $here .. scripts dac.tcl]

#-----------------------------------------------------------------------------
# Synthetic clocks
#-----------------------------------------------------------------------------

set step  [expr {29.15e-6 / 128}]
set h     31.25e-6
set gain  9.9
set m0    0.002
set codes {1 2 4 8 16 32 64 127}

# Two clocks per state, so that the second is steady, for both ramp
# directions. scale maps {sign code} to a factor on that code's delay.
proc clock {code sign seg dxcm diff e d {hold 31.25e-6}} {
    dict create code $code sign $sign seg $seg dxcm $dxcm diff $diff e $e d $d h $hold
}

proc clocks {{scale {}} {hold 31.25e-6}} {
    global step h gain m0 codes
    set list {}
    set offset 0.0007
    foreach dxcm {0.015 -0.015} {
        foreach diff {0.005 -0.005} {
            set e [expr {$offset + $m0 * $dxcm + $gain * $diff}]
            lappend list {*}[lrepeat 2 [clock 0 0 1 $dxcm $diff $e [expr {6.7 * $dxcm}] $hold]]
        }
        foreach sign {0 1} {
            foreach code $codes {
                set factor [expr {[dict exists $scale [list $sign $code]] ? [dict get $scale [list $sign $code]] : 1.0}]
                set tau [expr {($sign ? -1 : 1) * $code * $step * $factor}]
                set slope [expr {$m0 - $tau * $gain / $h}]
                set e [expr {$offset + 1e-4 * $code + $slope * $dxcm}]
                lappend list {*}[lrepeat 2 [clock $code $sign 1 $dxcm 0.0 $e 0.0 $hold]]
            }
        }
        lappend list {*}[lrepeat 2 [clock 0 0 0 $dxcm 0.0 0.0 [expr {0.8375 * $dxcm}] $hold]]
    }
    return $list
}

proc within {actual expected tolerance} {
    if {![string is double -strict $actual] || !(abs($actual - $expected) <= $tolerance)} {
        return "got $actual, expected $expected +- $tolerance"
    }
    return ok
}

#-----------------------------------------------------------------------------
# steady
#-----------------------------------------------------------------------------

test steady-1 {the first clock of every state is dropped} -body {
    set list [list \
        [clock 0 0 1  0.01 0 0 0] [clock 0 0 1  0.01 0 0 0] \
        [clock 1 0 1  0.01 0 0 0] [clock 1 0 1  0.01 0 0 0] [clock 1 0 1 0.01 0 0 0] \
        [clock 1 0 1 -0.01 0 0 0] [clock 1 0 1 -0.01 0 0 0]]
    lmap clock [dac::steady $list] {list [dict get $clock code] [dict get $clock dxcm]}
} -result {{0 0.01} {1 0.01} {1 0.01} {1 -0.01}}

test steady-2 {a change of sign, segment or differential input is a new state} -body {
    set list [list \
        [clock 2 0 1 0.01 0     0 0] [clock 2 1 1 0.01 0     0 0] \
        [clock 2 1 0 0.01 0     0 0] [clock 2 1 0 0.01 0.005 0 0] [clock 2 1 0 0.01 0.005 0 0]]
    llength [dac::steady $list]
} -result 1

#-----------------------------------------------------------------------------
# step_error
#-----------------------------------------------------------------------------

test step-error-1 {one percent long} -body {
    within [dac::step_error [expr {1.01 * 4 * $step}] 4 0 $step] 1.0 1e-9
} -result ok

test step-error-2 {a negative code expects a negative delay} -body {
    within [dac::step_error [expr {-0.98 * 8 * $step}] 8 1 $step] -2.0 1e-9
} -result ok

test step-error-3 {a delay of the wrong sign is 200 percent off} -body {
    within [dac::step_error [expr {8 * $step}] 8 1 $step] -200.0 1e-9
} -result ok

test step-error-4 {code zero has no ideal} -body {
    dac::step_error 1e-7 0 0 $step
} -returnCodes error -match glob -result {*no ideal*}

#-----------------------------------------------------------------------------
# scale
#-----------------------------------------------------------------------------

test scale-1 {exact codes give zero error and the known gains} -body {
    set result [dac::scale [clocks] $codes 1 $step]
    list [within [dict get $result worst_pct] 0.0 1e-6] \
        [within [dict get $result gain] $gain 1e-9] \
        [within [dict get $result gd 1] 6.7 1e-9] \
        [within [dict get $result segment_ratio] 8.0 1e-9] \
        [within [dict get $result h] $h 1e-15] \
        [within [dict get $result tau 1 127] [expr {-127 * $step}] 1e-15]
} -result {ok ok ok ok ok ok}

test scale-2 {the worst error keeps its sign, larger one found first} -body {
    set result [dac::scale [clocks {{0 2} 0.993 {1 16} 1.004}] $codes 1 $step]
    within [dict get $result worst_pct] -0.7 1e-6
} -result ok

test scale-3 {the worst error keeps its sign, larger one found last} -body {
    set result [dac::scale [clocks {{0 2} 0.996 {1 16} 1.007}] $codes 1 $step]
    within [dict get $result worst_pct] 0.7 1e-6
} -result ok

test scale-4 {a half period twice as long reads the delay twice as long} -body {
    set result [dac::scale [clocks {} 62.5e-6] $codes 1 $step]
    within [dict get $result worst_pct] 100.0 1e-6
} -result ok

test scale-5 {swapped polarity of one code is 200 percent off} -body {
    set result [dac::scale [clocks {{1 64} -1.0}] $codes 1 $step]
    within [dict get $result error 1 64] -200.0 1e-6
} -result ok

test scale-6 {a missing code fails} -body {
    set list [lmap clock [clocks] {
        if {[dict get $clock code] == 32 && [dict get $clock sign] == 1} continue
        set clock
    }]
    dac::scale $list $codes 1 $step
} -returnCodes error -match glob -result {*code 32 sign 1*}

test scale-7 {a code read in one ramp direction only fails} -body {
    set list [lmap clock [clocks] {
        if {[dict get $clock code] == 4} {
            dict set clock dxcm [expr {abs([dict get $clock dxcm])}]
        }
        set clock
    }]
    dac::scale $list $codes 1 $step
} -returnCodes error -match glob -result {*both signs*}

test scale-8 {a garbled sample fails} -body {
    set list [clocks]
    lset list 50 [dict replace [lindex $list 50] e nan]
    lset list 51 [dict replace [lindex $list 51] e nan]
    dac::scale $list $codes 1 $step
} -returnCodes error -match glob -result *

test scale-10 {a uniform scale error leaves the linearity at zero} -body {
    set scale {}
    foreach sign {0 1} {
        foreach code $codes {
            dict set scale [list $sign $code] 1.02
        }
    }
    set result [dac::scale [clocks $scale] $codes 1 $step]
    list [within [dict get $result worst_pct] 2.0 1e-6] \
        [within [dict get $result worst_lsb] 0.0 1e-6]
} -result {ok ok}

test scale-11 {bits 2 and 3 exchanged read four steps off} -body {
    set result [dac::scale [clocks {{0 4} 2.0 {0 8} 0.5 {1 4} 2.0 {1 8} 0.5}] $codes 1 $step]
    list [within [dict get $result lsb_error 0 4] 4.0 1e-6] \
        [within [dict get $result lsb_error 1 8] -4.0 1e-6] \
        [within [expr {abs([dict get $result worst_lsb])}] 4.0 1e-6]
} -result {ok ok ok}

test scale-12 {one bit half a percent light, in steps of its own sign} -body {
    set result [dac::scale [clocks {{1 64} 0.995}] $codes 1 $step]
    list [within [dict get $result lsb_error 1 64] -0.32 1e-6] \
        [within [dict get $result lsb_error 0 64] 0.0 1e-6]
} -result {ok ok}

test scale-9 {no differential input at code zero fails} -body {
    set list [lmap clock [clocks] {dict replace $clock diff 0.0}]
    dac::scale $list $codes 1 $step
} -returnCodes error -match glob -result {*both signs*}

#-----------------------------------------------------------------------------
# Plate routing
#-----------------------------------------------------------------------------

# Reads of zero, each bit alone and full code, positive then negative, with
# the plates where a correct switch matrix puts them. swap maps a bit to the
# bit whose plates it moves.
proc routing_reads {{swap {}} {sign_flip 0}} {
    set vref 0.6
    set dout 0.5
    set reads {}
    foreach sign {0 1} {
        foreach code {0 1 2 4 8 16 32 64 127} {
            set bits [lmap k {0 1 2 3 4 5 6} {expr {($code >> $k) & 1}}]
            set moved [lrepeat 7 0]
            foreach k {0 1 2 3 4 5 6} {
                if {[lindex $bits $k]} {
                    set target [expr {[dict exists $swap $k] ? [dict get $swap $k] : $k}]
                    lset moved $target 1
                }
            }
            set driven_side [expr {($sign ^ $sign_flip) == 0 ? "n" : "p"}]
            set read [dict create sign $sign bits $bits dout $dout vref $vref]
            foreach side {p n} {
                dict set read $side [lmap m $moved {
                    expr {$m && $side eq $driven_side ? $dout + 0.001 : $vref - 0.002}
                }]
            }
            lappend reads $read
        }
    }
    return $reads
}

test plates-1 {a correct switch matrix has no wrong plate} -body {
    dac::wrong_plates [routing_reads]
} -result 0

test plates-2 {bits 2 and 3 exchanged give two wrong plates in each of four codes} -body {
    dac::wrong_plates [routing_reads {2 3 3 2}]
} -result 8

test plates-3 {a sign that drives the wrong side gives two wrong plates for every set bit} -body {
    dac::wrong_plates [routing_reads {} 1]
} -result 56

test plates-4 {dout too near vref fails} -body {
    set reads [lmap read [routing_reads] {dict replace $read dout 0.59}]
    dac::wrong_plates $reads
} -returnCodes error -match glob -result {*only 10.0 mV from vref*}

test plates-5 {a read without its plates fails} -body {
    set reads [routing_reads]
    lset reads 3 [dict remove [lindex $reads 3] n]
    dac::wrong_plates $reads
} -returnCodes error -match glob -result {*read 4 has no n*}

test plates-6 {a plate that is not a number fails} -body {
    set reads [routing_reads]
    set read [lindex $reads 0]
    dict set read p [lreplace [dict get $read p] 2 2 nan]
    lset reads 0 $read
    dac::wrong_plates $reads
} -returnCodes error -match glob -result {*not a number*}

test plates-7 {no read fails} -body {
    dac::wrong_plates {}
} -returnCodes error -match glob -result {*no read*}

cleanupTests
