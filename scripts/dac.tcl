#=============================================================================
# dac.tcl   delay per DAC code from clock-by-clock samples
#=============================================================================

package require Tcl 8.6

namespace eval dac {
    namespace export steady scale step_error

    # x+ - x- below this counts as no differential input
    variable quiet_diff 1e-3
}

# Each clock is a dict with keys code, sign (0 positive, 1 negative), seg
# (level of the derivative's segment pin), dxcm (xcm where e is read minus
# xcm when phi1e opened), diff (mean x+ - x- at both instants), e, d (ddum -
# dout) and h (strobe minus phi1e opening, in s).

#-----------------------------------------------------------------------------
# Clock selection
#-----------------------------------------------------------------------------

proc dac::State {clock} {
    variable quiet_diff
    set diff [dict get $clock diff]
    set class [expr {$diff > $quiet_diff ? 1 : ($diff < -$quiet_diff ? -1 : 0)}]
    list [dict get $clock code] [dict get $clock sign] [dict get $clock seg] \
        [expr {[dict get $clock dxcm] > 0}] $class
}

# Clocks whose code, sign, segment level, ramp direction and differential
# input equal those of the clock before. A change leaves charge of the old
# state on vref and the holds for about one clock.
proc dac::steady {clocks} {
    set kept {}
    set previous {}
    foreach clock $clocks {
        set state [State $clock]
        if {$state eq $previous} {
            lappend kept $clock
        }
        set previous $state
    }
    return $kept
}

proc dac::Select {clocks args} {
    variable quiet_diff
    set chosen {}
    foreach clock $clocks {
        set keep 1
        foreach {key value} $args {
            if {$key eq "quiet"} {
                set keep [expr {$keep && (abs([dict get $clock diff]) < $quiet_diff) == $value}]
            } elseif {[dict get $clock $key] != $value} {
                set keep 0
            }
        }
        if {$keep} {
            lappend chosen $clock
        }
    }
    return $chosen
}

proc dac::Column {clocks key} {
    lmap clock $clocks {dict get $clock $key}
}

proc dac::BothSigns {what clocks key} {
    set values [Column $clocks $key]
    if {[llength $values] < 2} {
        error "dac: [llength $values] steady clocks of $what, need two or more"
    }
    if {[meas::largest $values] <= 0 || [meas::smallest $values] >= 0} {
        error "dac: $key of $what does not take both signs"
    }
}

# Slope of y against dxcm, from clocks of both ramp directions, so that a
# code-dependent offset drops out.
proc dac::Slope {what clocks y} {
    BothSigns $what $clocks dxcm
    dict get [meas::line_fit [Column $clocks dxcm] [Column $clocks $y]] slope
}

#-----------------------------------------------------------------------------
# Least squares e = c + m dxcm + g diff
#-----------------------------------------------------------------------------

proc dac::Det3 {a b c d e f g h i} {
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

proc dac::Plane {clocks} {
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} s1 sx sy sxx sxy syy sz sxz syz
    foreach clock $clocks {
        set x [dict get $clock dxcm]
        set y [dict get $clock diff]
        set z [dict get $clock e]
        set s1  [expr {$s1 + 1}]
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        set syy [expr {$syy + $y * $y}]
        set sz  [expr {$sz + $z}]
        set sxz [expr {$sxz + $x * $z}]
        set syz [expr {$syz + $y * $z}]
    }
    set det [Det3 $s1 $sx $sy  $sx $sxx $sxy  $sy $sxy $syy]
    if {!(abs($det) > 1e-12 * $s1 * $sxx * $syy) || $s1 < 3} {
        error "dac: code-zero clocks do not separate dxcm from x+ - x-"
    }
    dict create \
        m [expr {[Det3 $s1 $sz $sy  $sx $sxz $sxy  $sy $syz $syy] / $det}] \
        g [expr {[Det3 $s1 $sx $sz  $sx $sxx $sxz  $sy $sxy $syz] / $det}]
}

#-----------------------------------------------------------------------------
# Scale
#-----------------------------------------------------------------------------

# Error of a delay against code times step, in percent of the ideal, with
# a negative code expected to give a negative delay.
proc dac::step_error {tau code sign step} {
    set ideal [expr {($sign ? -1.0 : 1.0) * $code * $step}]
    if {$ideal == 0} {
        error "dac: code $code has no ideal delay"
    }
    expr {100.0 * ($tau / $ideal - 1.0)}
}

# A code k moves e by m_k dxcm. A delay tau moves e by G tau dxcm / h, so
# the code balances tau = -(m_k - m_0) h / G, with m_0 the slope at code
# zero and G the gradient gain. Both come from the code-zero clocks, which
# carry x+ - x- of both signs. mode_seg is the segment level of the mode
# under test.
proc dac::scale {clocks codes mode_seg step} {
    set result [dict create]

    # code zero
    set zero [Select $clocks code 0 seg $mode_seg]
    BothSigns "code 0" $zero dxcm
    BothSigns "code 0" $zero diff
    set plane [Plane $zero]
    set m0 [dict get $plane m]
    set gain [dict get $plane g]
    if {!($gain > 0)} {
        error "dac: gradient gain $gain is not positive"
    }
    dict set result gain $gain

    # derivative gain of both segment settings
    foreach seg {0 1} {
        dict set result gd $seg [Slope "segment level $seg" [Select $clocks code 0 seg $seg] d]
    }
    dict set result segment_ratio [expr {[dict get $result gd 1] / [dict get $result gd 0]}]

    # every code of both signs
    set errors {}
    set times {}
    foreach sign {0 1} {
        foreach code $codes {
            set chosen [Select $clocks code $code sign $sign seg $mode_seg quiet 1]
            set slope [Slope "code $code sign $sign" $chosen e]
            set h [meas::mean [Column $chosen h]]
            lappend times {*}[Column $chosen h]
            set tau [expr {-($slope - $m0) * $h / $gain}]
            set error [step_error $tau $code $sign $step]
            dict set result tau $sign $code $tau
            dict set result error $sign $code $error
            lappend errors $error
        }
    }
    dict set result worst_pct [meas::worst $errors]
    dict set result h [meas::mean $times]
    dict set result worst_lsb [Linearity result $codes]
    return $result
}

# Each code's delay against its share of the full code of the same sign,
# in steps of that full code. The full code's own error is the scale error,
# so what is left is the array's linearity.
proc dac::Linearity {resultName codes} {
    upvar 1 $resultName result
    set full [meas::largest $codes]
    set deviations {}
    foreach sign {0 1} {
        set lsb [expr {[dict get $result tau $sign $full] / double($full)}]
        if {$lsb == 0} {
            error "dac: full code $full of sign $sign balances no delay"
        }
        foreach code $codes {
            set deviation [expr {[dict get $result tau $sign $code] / $lsb - $code}]
            dict set result lsb_error $sign $code $deviation
            lappend deviations $deviation
        }
    }
    meas::worst $deviations
}

#-----------------------------------------------------------------------------
# Plate routing
#-----------------------------------------------------------------------------

# Each read is a dict with keys sign (0 positive, 1 negative), bits (seven
# levels, bit 0 first), p and n (the seven bottom-plate voltages of each
# side, bit 0 first), dout and vref, all taken at the end of phi2. A plate
# follows dout when it lies nearer dout than vref. A set bit must put its
# n-side plates on dout for a positive code and its p-side plates for a
# negative one, and every other plate must stay off dout. Returns the number
# of plates that break this over all reads. dout must lie at least
# min_apart from vref in every read, or the routing cannot be told.
proc dac::wrong_plates {reads {min_apart 0.02}} {
    if {[llength $reads] == 0} {
        error "dac: no read of the plates"
    }
    set wrong 0
    set index 0
    foreach read $reads {
        incr index
        foreach key {sign bits p n dout vref} {
            if {![dict exists $read $key]} {
                error "dac: read $index has no $key"
            }
        }
        set sign [dict get $read sign]
        set bits [dict get $read bits]
        if {$sign ni {0 1}} {
            error "dac: read $index has sign \"$sign\""
        }
        set dout [dict get $read dout]
        set vref [dict get $read vref]
        foreach value [list $dout $vref] {
            if {![Finite $value]} {
                error "dac: read $index has \"$value\" for a level"
            }
        }
        if {abs($dout - $vref) < $min_apart} {
            error "dac: in read $index dout lies only [format %.1f [expr {abs($dout - $vref) * 1e3}]] mV from vref"
        }
        foreach side {p n} {
            set plates [dict get $read $side]
            if {[llength $bits] != 7 || [llength $plates] != 7} {
                error "dac: read $index needs seven bits and seven $side plates"
            }
            set driven [expr {($side eq "n") == ($sign == 0)}]
            foreach bit $bits plate $plates {
                if {![Finite $plate] || $bit ni {0 1}} {
                    error "dac: read $index has a plate \"$plate\" or bit \"$bit\" that is not a number"
                }
                set on_dout [expr {abs($plate - $dout) < abs($plate - $vref)}]
                if {$on_dout != ($bit && $driven)} {
                    incr wrong
                }
            }
        }
    }
    return $wrong
}

# Tcl reads "nan" and "inf" as doubles, so those are refused here.
proc dac::Finite {value} {
    expr {[string is double -strict $value]
          && ![catch {expr {abs($value) < 1e6}} finite] && $finite}
}
