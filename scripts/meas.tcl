#=============================================================================
# meas.tcl   measurement procs for the analog benches
#=============================================================================

package require Tcl 8.6
package provide palvane_meas 1.0

namespace eval meas {
    namespace export read_table at sine_fit band_rms loop_gain loop_gain_list \
        phase_margin worst largest smallest mean rms itd_error settle_pct \
        average_power figure decisions_agree edges line_fit

    variable pi      3.14159265358979323846
    variable max_abs 1.7976931348623157e308
}

#-----------------------------------------------------------------------------
# Input checks
#-----------------------------------------------------------------------------

proc meas::Fail {caller message} {
    return -level 2 -code error -errorcode [list MEAS $caller] "meas::$caller: $message"
}

# Tcl parses "nan" and "inf" as doubles, so both are rejected here by hand.
proc meas::Number {caller what value} {
    variable max_abs
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || !(abs($number) <= $max_abs)} {
        Fail $caller "$what is not a finite number: \"$value\""
    }
    return $number
}

proc meas::Numbers {caller what values {minimum 1}} {
    if {[catch {llength $values} count]} {
        Fail $caller "$what is not a list"
    }
    if {$count < $minimum} {
        Fail $caller "$what has $count values, needs at least $minimum"
    }
    lmap value $values {Number $caller "element of $what" $value}
}

proc meas::Complex {caller what pair} {
    if {[catch {llength $pair} count] || $count != 2} {
        Fail $caller "$what is not a {re im} pair: \"$pair\""
    }
    lmap value $pair {Number $caller "part of $what" $value}
}

proc meas::ComplexList {caller what pairs {minimum 1}} {
    if {[catch {llength $pairs} count]} {
        Fail $caller "$what is not a list"
    }
    if {$count < $minimum} {
        Fail $caller "$what has $count values, needs at least $minimum"
    }
    lmap pair $pairs {Complex $caller "element of $what" $pair}
}

proc meas::Increasing {caller what values} {
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        if {!($value > $previous)} {
            Fail $caller "$what is not increasing at index $index ($previous then $value)"
        }
        set previous $value
    }
}

proc meas::SameLength {caller what_a list_a what_b list_b} {
    if {[llength $list_a] != [llength $list_b]} {
        Fail $caller "$what_a has [llength $list_a] values but $what_b has [llength $list_b]"
    }
}

#-----------------------------------------------------------------------------
# Interpolation helpers
#-----------------------------------------------------------------------------

# Index k of the interval t(k) <= x <= t(k+1) of an increasing list.
proc meas::Bracket {t_list x} {
    set low  0
    set high [expr {[llength $t_list] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t_list $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc meas::Lerp {x0 y0 x1 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

proc meas::LerpList {t_list v_list x} {
    set k [Bracket $t_list $x]
    Lerp [lindex $t_list $k] [lindex $v_list $k] \
        [lindex $t_list $k+1] [lindex $v_list $k+1] $x
}

#-----------------------------------------------------------------------------
# wrdata reader
#-----------------------------------------------------------------------------

# Reads a file written by wrdata with wr_singlescale and wr_vecnames set.
# Returns a dict from vector name to values, the scale first. A complex
# vector is written as two adjacent columns under the same name (real part,
# then imaginary part) and is returned as a list of {re im} pairs.
proc meas::read_table {path} {
    variable max_abs
    if {![file isfile $path]} {
        Fail read_table "no such file \"$path\""
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # Header line
    set lines [split $text \n]
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header]} break
    }
    if {[llength $header] < 2} {
        Fail read_table "no header with a scale and a vector in \"$path\""
    }
    foreach name $header {
        if {[string is double $name]} {
            Fail read_table "header of \"$path\" holds a number \"$name\", wr_vecnames not set?"
        }
    }

    # Column layout
    set names   {}
    set kinds   {}
    set count   [llength $header]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $header $index]
        if {$name in $names} {
            Fail read_table "vector \"$name\" appears twice in the header of \"$path\""
        }
        lappend names $name
        if {$index > 0 && [lindex $header $index+1] eq $name} {
            lappend kinds complex
            incr index
        } else {
            lappend kinds real
        }
    }

    # Data rows
    set pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set rows 0
    foreach line [lrange $lines $line_number end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $count} {
            Fail read_table "$path:$line_number has [llength $fields] fields, header has $count"
        }
        set index 0
        foreach field $fields {
            if {![regexp $pattern $field]
                    || !(abs(double($field)) <= $max_abs)} {
                Fail read_table "$path:$line_number field [expr {$index + 1}] is not a finite number: \"$field\""
            }
            lappend column($index) [expr {double($field)}]
            incr index
        }
        incr rows
    }
    if {$rows == 0} {
        Fail read_table "no data rows in \"$path\""
    }

    # Assemble
    set table {}
    set index 0
    foreach name $names kind $kinds {
        if {$kind eq "real"} {
            dict set table $name $column($index)
            incr index
        } else {
            dict set table $name [lmap re $column($index) im $column([expr {$index + 1}]) {
                list $re $im
            }]
            incr index 2
        }
    }
    return $table
}

#-----------------------------------------------------------------------------
# Linear interpolation
#-----------------------------------------------------------------------------

proc meas::at {t_list v_list times} {
    set t_list [Numbers at t_list $t_list 2]
    set v_list [Numbers at v_list $v_list 2]
    SameLength at t_list $t_list v_list $v_list
    Increasing at t_list $t_list
    set first [lindex $t_list 0]
    set last  [lindex $t_list end]

    set result {}
    foreach time [Numbers at times $times] {
        if {$time < $first || $time > $last} {
            Fail at "time $time is outside the data \[$first, $last\]"
        }
        lappend result [LerpList $t_list $v_list $time]
    }
    return $result
}

#-----------------------------------------------------------------------------
# Sine fit
#-----------------------------------------------------------------------------

# Least-squares fit of y = offset + amp * cos(2 pi freq t + phase).
proc meas::sine_fit {t_list y_list freq} {
    variable pi
    set t_list [Numbers sine_fit t_list $t_list 4]
    set y_list [Numbers sine_fit y_list $y_list 4]
    SameLength sine_fit t_list $t_list y_list $y_list
    set freq [Number sine_fit freq $freq]
    if {$freq <= 0} {
        Fail sine_fit "freq must be positive, got $freq"
    }

    # Normal equations
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} scc scs sc sss ss scy ssy sy
    set n [llength $t_list]
    foreach t $t_list y $y_list {
        set angle [expr {2.0 * $pi * $freq * $t}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set scc [expr {$scc + $c * $c}]
        set scs [expr {$scs + $c * $s}]
        set sc  [expr {$sc  + $c}]
        set sss [expr {$sss + $s * $s}]
        set ss  [expr {$ss  + $s}]
        set scy [expr {$scy + $c * $y}]
        set ssy [expr {$ssy + $s * $y}]
        set sy  [expr {$sy  + $y}]
    }

    # The normal matrix is positive semidefinite, so its determinant never
    # exceeds the product of its diagonal. A small ratio of the two, or a
    # cosine or sine column left with rounding noise only, means the samples
    # cannot tell the cosine, sine and offset apart.
    set det [Det3 $scc $scs $sc  $scs $sss $ss  $sc $ss $n]
    set scale [expr {$scc * $sss * $n}]
    if {$scc <= 1e-9 * $n || $sss <= 1e-9 * $n || $det <= 1e-9 * $scale} {
        Fail sine_fit "samples do not resolve a sine at $freq Hz (singular fit)"
    }
    set a [expr {[Det3 $scy $scs $sc  $ssy $sss $ss  $sy $ss $n] / $det}]
    set b [expr {[Det3 $scc $scy $sc  $scs $ssy $ss  $sc $sy $n] / $det}]
    set c [expr {[Det3 $scc $scs $scy $scs $sss $ssy $sc $ss $sy] / $det}]

    # Residual
    set sum 0.0
    foreach t $t_list y $y_list {
        set angle [expr {2.0 * $pi * $freq * $t}]
        set residual [expr {$y - $a * cos($angle) - $b * sin($angle) - $c}]
        set sum [expr {$sum + $residual * $residual}]
    }

    dict create \
        amp          [expr {hypot($a, $b)}] \
        phase_deg    [expr {atan2(-$b, $a) * 180.0 / $pi}] \
        offset       $c \
        residual_rms [expr {sqrt($sum / $n)}]
}

proc meas::Det3 {a b c d e f g h i} {
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

#-----------------------------------------------------------------------------
# Band noise
#-----------------------------------------------------------------------------

proc meas::band_rms {f_list density_list f_lo f_hi} {
    set f_list       [Numbers band_rms f_list $f_list 2]
    set density_list [Numbers band_rms density_list $density_list 2]
    SameLength band_rms f_list $f_list density_list $density_list
    set f_lo [Number band_rms f_lo $f_lo]
    set f_hi [Number band_rms f_hi $f_hi]
    if {!([lindex $f_list 0] > 0)} {
        Fail band_rms "f_list must be positive, starts at [lindex $f_list 0]"
    }
    Increasing band_rms f_list $f_list
    foreach density $density_list {
        if {$density < 0} {
            Fail band_rms "negative density $density"
        }
    }
    if {!($f_lo < $f_hi)} {
        Fail band_rms "empty band \[$f_lo, $f_hi\]"
    }
    if {$f_lo < [lindex $f_list 0] || $f_hi > [lindex $f_list end]} {
        Fail band_rms "band \[$f_lo, $f_hi\] is not covered by \[[lindex $f_list 0], [lindex $f_list end]\]"
    }

    set points [list [list $f_lo [LogLog $f_list $density_list $f_lo]]]
    foreach f $f_list density $density_list {
        if {$f > $f_lo && $f < $f_hi} {
            lappend points [list $f $density]
        }
    }
    lappend points [list $f_hi [LogLog $f_list $density_list $f_hi]]

    set sum 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left  f0 d0
        lassign $right f1 d1
        set sum [expr {$sum + 0.5 * ($f1 - $f0) * ($d0 * $d0 + $d1 * $d1)}]
    }
    expr {sqrt($sum)}
}

proc meas::LogLog {f_list density_list f} {
    set k  [Bracket $f_list $f]
    set f0 [lindex $f_list $k]
    set f1 [lindex $f_list $k+1]
    set d0 [lindex $density_list $k]
    set d1 [lindex $density_list $k+1]
    if {$f == $f0} {return $d0}
    if {$f == $f1} {return $d1}
    if {!($d0 > 0 && $d1 > 0)} {
        Fail band_rms "zero density next to band edge $f, cannot interpolate in log-log"
    }
    expr {exp([Lerp [expr {log($f0)}] [expr {log($d0)}] \
                    [expr {log($f1)}] [expr {log($d1)}] [expr {log($f)}]])}
}

#-----------------------------------------------------------------------------
# Double-injection loop gain
#-----------------------------------------------------------------------------

# T = (Tv Ti - 1) / (Tv + Ti + 2), each value a {re im} pair.
proc meas::loop_gain {tv ti} {
    lassign [Complex loop_gain tv $tv] vr vi
    lassign [Complex loop_gain ti $ti] ir ii
    LoopGain loop_gain $vr $vi $ir $ii
}

proc meas::loop_gain_list {tv_list ti_list} {
    set tv_list [ComplexList loop_gain_list tv_list $tv_list]
    set ti_list [ComplexList loop_gain_list ti_list $ti_list]
    SameLength loop_gain_list tv_list $tv_list ti_list $ti_list
    lmap tv $tv_list ti $ti_list {
        LoopGain loop_gain_list {*}$tv {*}$ti
    }
}

proc meas::LoopGain {caller vr vi ir ii} {
    set nr [expr {$vr * $ir - $vi * $ii - 1.0}]
    set ni [expr {$vr * $ii + $vi * $ir}]
    set dr [expr {$vr + $ir + 2.0}]
    set di [expr {$vi + $ii}]
    set size [expr {hypot($dr, $di)}]
    if {$size <= 1e-12 * (hypot($vr, $vi) + hypot($ir, $ii) + 2.0)} {
        Fail $caller "Tv + Ti + 2 is zero (Tv = {$vr $vi}, Ti = {$ir $ii})"
    }
    set d2 [expr {$dr * $dr + $di * $di}]
    list [expr {($nr * $dr + $ni * $di) / $d2}] [expr {($ni * $dr - $nr * $di) / $d2}]
}

#-----------------------------------------------------------------------------
# Phase margin
#-----------------------------------------------------------------------------

# The phase is unwrapped point to point from the lowest frequency, so the
# sweep must be dense enough that T turns by less than 180 degrees between
# two points.
proc meas::phase_margin {f_list t_list} {
    variable pi
    set f_list [Numbers phase_margin f_list $f_list 2]
    set t_list [ComplexList phase_margin t_list $t_list 2]
    SameLength phase_margin f_list $f_list t_list $t_list
    if {!([lindex $f_list 0] > 0)} {
        Fail phase_margin "f_list must be positive, starts at [lindex $f_list 0]"
    }
    Increasing phase_margin f_list $f_list

    # Magnitude and unwrapped phase
    set magnitudes {}
    set phases     {}
    set previous   {}
    foreach value $t_list {
        lassign $value re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }

    # Low-frequency gain
    set start [lindex $magnitudes 0]
    if {!($start > 1.0)} {
        Fail phase_margin "|T| = $start at [lindex $f_list 0] Hz, starts below 1"
    }
    # A phase beyond 90 degrees at the bottom of the sweep means T came in
    # with the wrong sign, and the margin would be meaningless.
    if {abs([lindex $phases 0]) > 90.0} {
        Fail phase_margin "phase of T is [lindex $phases 0] deg at [lindex $f_list 0] Hz, expected near 0 (sign of T?)"
    }

    # First fall through 0 dB
    set crossing -1
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        if {[lindex $magnitudes $k] < 1.0} {
            set crossing [expr {$k - 1}]
            break
        }
    }
    if {$crossing < 0} {
        Fail phase_margin "|T| never falls through 1 up to [lindex $f_list end] Hz"
    }
    set m1 [lindex $magnitudes $crossing+1]
    if {!($m1 > 0)} {
        Fail phase_margin "|T| is zero at [lindex $f_list $crossing+1] Hz"
    }
    set db0 [expr {20.0 * log10([lindex $magnitudes $crossing])}]
    set db1 [expr {20.0 * log10($m1)}]
    set fraction [expr {$db0 / ($db0 - $db1)}]
    set x0 [expr {log10([lindex $f_list $crossing])}]
    set x1 [expr {log10([lindex $f_list $crossing+1])}]
    set p0 [lindex $phases $crossing]
    set p1 [lindex $phases $crossing+1]

    dict create \
        f_unity    [expr {10.0 ** ($x0 + $fraction * ($x1 - $x0))}] \
        pm_deg     [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}] \
        dc_gain_db [expr {20.0 * log10($start)}]
}

#-----------------------------------------------------------------------------
# Extremes
#-----------------------------------------------------------------------------

# Largest magnitude, returned with its sign. The first one wins a tie.
proc meas::worst {values} {
    Numbers worst values $values
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($best)} {
            set best $value
        }
    }
    return $best
}

proc meas::largest {values} {
    Numbers largest values $values
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

proc meas::smallest {values} {
    Numbers smallest values $values
    set best [lindex $values 0]
    foreach value $values {
        if {$value < $best} {
            set best $value
        }
    }
    return $best
}

#-----------------------------------------------------------------------------
# Statistics
#-----------------------------------------------------------------------------

proc meas::mean {values} {
    set values [Numbers mean values $values]
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

proc meas::rms {values} {
    set values [Numbers rms values $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum / [llength $values])}
}

#-----------------------------------------------------------------------------
# ITD error
#-----------------------------------------------------------------------------

proc meas::itd_error {codes lsb_us true_us count} {
    if {![string is integer -strict $count] || $count < 1} {
        Fail itd_error "count must be a positive integer, got \"$count\""
    }
    set codes   [Numbers itd_error codes $codes $count]
    set lsb_us  [Number itd_error lsb_us $lsb_us]
    set true_us [Number itd_error true_us $true_us]
    if {!($lsb_us > 0)} {
        Fail itd_error "lsb_us must be positive, got $lsb_us"
    }
    set last [lrange $codes end-[expr {$count - 1}] end]
    expr {[tcl::mathop::+ {*}$last] / double($count) * $lsb_us - $true_us}
}

#-----------------------------------------------------------------------------
# Settling
#-----------------------------------------------------------------------------

proc meas::settle_pct {v_strobe v_final v_step} {
    set v_strobe [Number settle_pct v_strobe $v_strobe]
    set v_final  [Number settle_pct v_final  $v_final]
    set v_step   [Number settle_pct v_step   $v_step]
    if {$v_step == 0} {
        Fail settle_pct "zero step"
    }
    expr {100.0 * abs($v_strobe - $v_final) / abs($v_step)}
}

#-----------------------------------------------------------------------------
# Average power
#-----------------------------------------------------------------------------

# Mean of i * v_supply over the window, signed as given. A supply source
# current from ngspice is negative while it delivers power.
proc meas::average_power {t_list i_list v_supply t_from t_to} {
    set t_list   [Numbers average_power t_list $t_list 2]
    set i_list   [Numbers average_power i_list $i_list 2]
    SameLength average_power t_list $t_list i_list $i_list
    Increasing average_power t_list $t_list
    set v_supply [Number average_power v_supply $v_supply]
    set t_from   [Number average_power t_from $t_from]
    set t_to     [Number average_power t_to $t_to]
    if {!($t_from < $t_to)} {
        Fail average_power "empty window \[$t_from, $t_to\]"
    }
    if {$t_from < [lindex $t_list 0] || $t_to > [lindex $t_list end]} {
        Fail average_power "window \[$t_from, $t_to\] is outside the data \[[lindex $t_list 0], [lindex $t_list end]\]"
    }

    set t0 $t_from
    set i0 [LerpList $t_list $i_list $t_from]
    set charge 0.0
    foreach t $t_list i $i_list {
        if {$t > $t_from && $t < $t_to} {
            set charge [expr {$charge + 0.5 * ($t - $t0) * ($i + $i0)}]
            set t0 $t
            set i0 $i
        }
    }
    set i [LerpList $t_list $i_list $t_to]
    set charge [expr {$charge + 0.5 * ($t_to - $t0) * ($i + $i0)}]
    expr {$charge * $v_supply / ($t_to - $t_from)}
}

#-----------------------------------------------------------------------------
# Report line
#-----------------------------------------------------------------------------

proc meas::figure {name value} {
    if {![regexp {^\S+$} $name]} {
        Fail figure "name must be one word, got \"$name\""
    }
    set value [Number figure "value of $name" $value]
    puts "$name = [format %.6g $value]"
}

#-----------------------------------------------------------------------------
# Decision agreement
#-----------------------------------------------------------------------------

proc meas::decisions_agree {list_a list_b} {
    foreach what {list_a list_b} {
        set values [set $what]
        if {[catch {llength $values} count] || $count == 0} {
            Fail decisions_agree "$what is empty or not a list"
        }
        foreach value $values {
            if {$value ni {0 1}} {
                Fail decisions_agree "$what holds \"$value\", expected 0 or 1"
            }
        }
    }
    SameLength decisions_agree list_a $list_a list_b $list_b
    set equal 0
    foreach a $list_a b $list_b {
        if {$a == $b} {
            incr equal
        }
    }
    expr {100.0 * $equal / [llength $list_a]}
}

#-----------------------------------------------------------------------------
# Threshold crossings
#-----------------------------------------------------------------------------

# Times where v crosses threshold in the given direction (rise or fall),
# interpolated between samples.
proc meas::edges {t_list v_list threshold direction} {
    set t_list [Numbers edges t_list $t_list 2]
    set v_list [Numbers edges v_list $v_list 2]
    set threshold [Number edges threshold $threshold]
    SameLength edges t_list $t_list v_list $v_list
    Increasing edges t_list $t_list
    if {$direction ni {rise fall}} {
        Fail edges "direction must be rise or fall, got \"$direction\""
    }

    set result {}
    set t0 [lindex $t_list 0]
    set v0 [lindex $v_list 0]
    foreach t1 [lrange $t_list 1 end] v1 [lrange $v_list 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $threshold && $v1 >= $threshold}]
        } else {
            set crossed [expr {$v0 > $threshold && $v1 <= $threshold}]
        }
        if {$crossed} {
            lappend result [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

#-----------------------------------------------------------------------------
# Straight-line fit
#-----------------------------------------------------------------------------

# Least-squares y = slope * x + intercept; returns dict slope intercept.
proc meas::line_fit {x_list y_list} {
    set x_list [Numbers line_fit x_list $x_list 2]
    set y_list [Numbers line_fit y_list $y_list 2]
    SameLength line_fit x_list $x_list y_list $y_list
    set count [llength $x_list]
    set x_mean [expr {[tcl::mathop::+ {*}$x_list] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$y_list] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $x_list y $y_list {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx == 0.0} {
        Fail line_fit "every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    dict create slope $slope intercept [expr {$y_mean - $slope * $x_mean}]
}
