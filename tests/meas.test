#=============================================================================
# meas.test   tests of the measurement library
#=============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases meas]
source [file join $here .. scripts meas.tcl]

set pi [expr {acos(-1.0)}]

#-----------------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------------

# Returns ok when every number of actual is within tolerance of expected.
proc within {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return "got {$actual}, expected {$expected}"
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a] || !(abs($a - $e) <= $tolerance)} {
            return "got {$actual}, expected {$expected} +- $tolerance"
        }
    }
    return ok
}

proc relative {actual expected tolerance} {
    within $actual $expected [expr {abs($expected) * $tolerance}]
}

proc fields {result keys} {
    lmap key $keys {dict get $result $key}
}

set scratch_files {}
proc scratch_file {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratch_files $path
    return $path
}

# Complex response a0 / prod(1 + j f / pole) at each frequency.
proc loop_response {a0 poles frequencies} {
    lmap f $frequencies {
        set re $a0
        set im 0.0
        foreach pole $poles {
            set x [expr {$f / $pole}]
            set d [expr {1.0 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $d}] [expr {($im - $re * $x) / $d}]] re im
        }
        list $re $im
    }
}

proc log_grid {start stop per_decade} {
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$start * 10.0 ** (double($k) / $per_decade)}]
    }
    return $grid
}

#-----------------------------------------------------------------------------
# Package
#-----------------------------------------------------------------------------

test package-1 {package version} -body {
    package present palvane_meas
} -result 1.0

#-----------------------------------------------------------------------------
# read_table
#-----------------------------------------------------------------------------

test read_table-1 {ngspice tran sample, names and rows} -body {
    set table [meas::read_table [file join $cases tran.dat]]
    list [dict keys $table] [llength [dict get $table time]] \
        [lindex [dict get $table time] 2] [lindex [dict get $table v(a)] 2]
} -result {{time v(a) v(b)} 11 0.0001 0.1}

test read_table-2 {ngspice tran sample, RC response to a 1 V/ms ramp} -body {
    set table [meas::read_table [file join $cases tran.dat]]
    set t   [lindex [dict get $table time] 2]
    set tau 1e-4
    within [lindex [dict get $table v(b)] 2] [expr {1e3 * ($t - $tau * (1 - exp(-$t / $tau)))}] 1e-5
} -result ok

test read_table-3 {ngspice ac sample, complex vectors as {re im} pairs} -body {
    set table [meas::read_table [file join $cases ac.dat]]
    set x [expr {2 * $pi * 1e3 * 1e3 * 100e-9}]
    list [dict keys $table] [dict get $table frequency] [lindex [dict get $table v(a)] 1] \
        [within [lindex [dict get $table v(b)] 1] \
             [list [expr {1 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]] 1e-8]
} -result {{frequency v(a) v(b)} {100.0 1000.0 10000.0} {1.0 0.0} ok}

test read_table-4 {ngspice ac layout with real and complex vectors mixed} -body {
    set path [scratch_file [join {
        " frequency       vm(b)           v(b)            v(b)            vdb(b)         "
        " 1.00000000e+02  9.98031905e-01  9.96067682e-01 -6.25847783e-02 -1.71115043e-02 "
        " 1.00000000e+03  8.46733016e-01  7.16956800e-01 -4.50477243e-01 -1.44507012e+00 "
    } \n]\n]
    set table [meas::read_table $path]
    list [dict keys $table] [dict get $table vm(b)] [lindex [dict get $table v(b)] 1] \
        [dict get $table vdb(b)]
} -result {{frequency vm(b) v(b) vdb(b)} {0.998031905 0.846733016} {0.7169568 -0.450477243} {-0.0171115043 -1.44507012}}

test read_table-5 {blank lines and CR line ends are accepted} -body {
    set path [scratch_file "\n time v(x)\r\n 0 1\r\n\n 1e-9 -2.5\r\n\n"]
    meas::read_table $path
} -result {time {0.0 1e-9} v(x) {1.0 -2.5}}

test read_table-6 {noise sample integrates to the RC band noise} -body {
    set table [meas::read_table [file join $cases noise.dat]]
    set fc [expr {1 / (2 * $pi * 1e3 * 100e-9)}]
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * 1e3 * $fc
                             * (atan(1e6 / $fc) - atan(10 / $fc)))}]
    relative [meas::band_rms [dict get $table frequency] [dict get $table onoise_spectrum] 10 1e6] \
        $expected 0.01
} -result ok

test read_table-7 {missing file} -body {
    meas::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {meas::read_table: no such file *}

test read_table-8 {empty file} -body {
    meas::read_table [scratch_file ""]
} -returnCodes error -match glob -result {*no header*}

test read_table-9 {no header line} -body {
    meas::read_table [scratch_file " 0.0 1.0\n 1.0 2.0\n"]
} -returnCodes error -match glob -result {*header * holds a number*}

test read_table-10 {header only} -body {
    meas::read_table [scratch_file " time v(a)\n"]
} -returnCodes error -match glob -result {*no data rows*}

test read_table-11 {row with a missing field} -body {
    meas::read_table [scratch_file " time v(a) v(b)\n 0 1 2\n 1 2\n"]
} -returnCodes error -match glob -result {*:3 has 2 fields, header has 3}

test read_table-12 {row with an extra field} -body {
    meas::read_table [scratch_file " time v(a)\n 0 1\n 1 2 3\n"]
} -returnCodes error -match glob -result {*:3 has 3 fields, header has 2}

test read_table-13 {nan field} -body {
    meas::read_table [scratch_file " time v(a)\n 0 1\n 1 nan\n"]
} -returnCodes error -match glob -result {*:3 field 2 is not a finite number: "nan"}

test read_table-14 {-nan field} -body {
    meas::read_table [scratch_file " time v(a)\n 0 -nan\n"]
} -returnCodes error -match glob -result {*not a finite number: "-nan"}

test read_table-15 {inf field} -body {
    meas::read_table [scratch_file " time v(a)\n 0 inf\n"]
} -returnCodes error -match glob -result {*not a finite number: "inf"}

test read_table-16 {overflowing field} -body {
    meas::read_table [scratch_file " time v(a)\n 0 1e999\n"]
} -returnCodes error -match glob -result {*not a finite number: "1e999"}

test read_table-17 {garbled field} -body {
    meas::read_table [scratch_file " time v(a)\n 0 1.0e+0x\n"]
} -returnCodes error -match glob -result {*not a finite number: "1.0e+0x"}

test read_table-18 {name repeated apart} -body {
    meas::read_table [scratch_file " time v(a) v(b) v(a)\n 0 1 2 3\n"]
} -returnCodes error -match glob -result {*vector "v(a)" appears twice*}

test read_table-19 {scale written twice, wr_singlescale not set} -body {
    meas::read_table [scratch_file " time v(a) time v(b)\n 0 1 0 2\n"]
} -returnCodes error -match glob -result {*vector "time" appears twice*}

#-----------------------------------------------------------------------------
# at
#-----------------------------------------------------------------------------

test at-1 {interpolation inside, at points and at both ends} -body {
    meas::at {0 1 3} {0 10 -10} {0.5 2 3 0 1}
} -result {5.0 0.0 -10.0 0.0 10.0}

test at-2 {single time} -body {
    within [meas::at {1e-9 2e-9} {1.2 0.0} 1.25e-9] 0.9 1e-12
} -result ok

test at-3 {time after the data} -body {
    meas::at {0 1 2} {0 1 2} {1 2.5}
} -returnCodes error -match glob -result {*time 2.5 is outside*}

test at-4 {time before the data} -body {
    meas::at {0 1 2} {0 1 2} -0.1
} -returnCodes error -match glob -result {*time -0.1 is outside*}

test at-5 {unsorted t_list} -body {
    meas::at {0 2 1} {0 1 2} 0.5
} -returnCodes error -match glob -result {*t_list is not increasing at index 2*}

test at-6 {repeated time} -body {
    meas::at {0 1 1 2} {0 1 2 3} 0.5
} -returnCodes error -match glob -result {*t_list is not increasing*}

test at-7 {mismatched lengths} -body {
    meas::at {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 values but v_list has 2}

test at-8 {non-numeric value} -body {
    meas::at {0 1 2} {0 x 2} 0.5
} -returnCodes error -match glob -result {*not a finite number: "x"}

test at-9 {no times} -body {
    meas::at {0 1 2} {0 1 2} {}
} -returnCodes error -match glob -result {*times has 0 values*}

test at-10 {unbalanced list} -body {
    meas::at "\{0 1" {0 1} 0.5
} -returnCodes error -match glob -result {*t_list is not a list}

#-----------------------------------------------------------------------------
# sine_fit
#-----------------------------------------------------------------------------

proc sampled {expression count period} {
    set t_list {}
    set y_list {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $period / $count}]
        lappend t_list $t
        lappend y_list [expr $expression]
    }
    list $t_list $y_list
}

test sine_fit-1 {cosine with positive phase and offset} -body {
    lassign [sampled {0.3 + 1.5 * cos(2 * $::pi * 1e3 * $t + 30 * $::pi / 180)} 40 2e-3] t y
    within [fields [meas::sine_fit $t $y 1e3] {amp phase_deg offset residual_rms}] \
        {1.5 30.0 0.3 0.0} 1e-9
} -result ok

test sine_fit-2 {negative phase beyond 90 degrees} -body {
    lassign [sampled {-0.2 + 0.04 * cos(2 * $::pi * 1e3 * $t - 120 * $::pi / 180)} 25 1e-3] t y
    within [fields [meas::sine_fit $t $y 1e3] {amp phase_deg offset residual_rms}] \
        {0.04 -120.0 -0.2 0.0} 1e-9
} -result ok

test sine_fit-3 {sine is a cosine at -90 degrees} -body {
    lassign [sampled {sin(2 * $::pi * 50 * $t)} 16 0.02] t y
    within [fields [meas::sine_fit $t $y 50] {amp phase_deg offset}] {1.0 -90.0 0.0} 1e-9
} -result ok

test sine_fit-4 {third harmonic stays in the residual} -body {
    lassign [sampled {2.0 * cos(2 * $::pi * 1e3 * $t) + 0.2 * sin(6 * $::pi * 1e3 * $t)} 60 3e-3] t y
    within [fields [meas::sine_fit $t $y 1e3] {amp phase_deg offset residual_rms}] \
        [list 2.0 0.0 0.0 [expr {0.2 / sqrt(2)}]] 1e-9
} -result ok

test sine_fit-5 {uneven sampling over part of a period} -body {
    set t {0.0 0.11e-3 0.17e-3 0.31e-3 0.52e-3 0.58e-3 0.9e-3}
    set y [lmap time $t {expr {0.7 * cos(2 * $pi * 700 * $time + 1.0) + 0.05}}]
    within [fields [meas::sine_fit $t $y 700] {amp phase_deg offset}] \
        [list 0.7 [expr {180 / $pi}] 0.05] 1e-7
} -result ok

test sine_fit-6 {fewer than 4 points} -body {
    meas::sine_fit {0 1 2} {0 1 0} 0.25
} -returnCodes error -match glob -result {*t_list has 3 values, needs at least 4}

test sine_fit-7 {mismatched lengths} -body {
    meas::sine_fit {0 1 2 3 4} {0 1 0 -1} 0.25
} -returnCodes error -match glob -result {*t_list has 5 values but y_list has 4}

test sine_fit-8 {samples only at the zeros of the sine} -body {
    meas::sine_fit {0 0.5e-3 1e-3 1.5e-3 2e-3} {1 -1 1 -1 1} 1e3
} -returnCodes error -match glob -result {*singular fit*}

test sine_fit-9 {zero frequency} -body {
    meas::sine_fit {0 1 2 3} {0 1 0 -1} 0
} -returnCodes error -match glob -result {*freq must be positive*}

test sine_fit-10 {non-numeric sample} -body {
    meas::sine_fit {0 1 2 3} {0 1 {} -1} 0.25
} -returnCodes error -match glob -result {*not a finite number*}

#-----------------------------------------------------------------------------
# band_rms
#-----------------------------------------------------------------------------

set decades {1.0 10.0 100.0 1e3 1e4 1e5 1e6}

test band_rms-1 {flat density, band edges off the grid} -body {
    set density [lrepeat [llength $decades] 1e-8]
    relative [meas::band_rms $decades $density 100 10100] 1e-6 1e-12
} -result ok

test band_rms-2 {density rising as sqrt(f), log-log edges} -body {
    set density [lmap f $decades {expr {1e-8 * sqrt($f)}}]
    relative [meas::band_rms $decades $density 300 3e4] \
        [expr {1e-8 * sqrt((3e4 ** 2 - 300.0 ** 2) / 2)}] 1e-9
} -result ok

test band_rms-3 {band inside one interval} -body {
    set density [lmap f $decades {expr {1e-8 * sqrt($f)}}]
    relative [meas::band_rms $decades $density 2e3 5e3] \
        [expr {1e-8 * sqrt((5e3 ** 2 - 2e3 ** 2) / 2)}] 1e-9
} -result ok

test band_rms-4 {whole range} -body {
    relative [meas::band_rms {1 2 4} {3e-9 1e-9 2e-9} 1 4] \
        [expr {sqrt(0.5 * (9e-18 + 1e-18) + 0.5 * 2 * (1e-18 + 4e-18))}] 1e-12
} -result ok

test band_rms-5 {band above the data} -body {
    meas::band_rms $decades [lrepeat 7 1e-8] 10 2e6
} -returnCodes error -match glob -result {*band \[10.0, 2000000.0\] is not covered by \[1.0, 1000000.0\]}

test band_rms-6 {band below the data} -body {
    meas::band_rms $decades [lrepeat 7 1e-8] 0.5 100
} -returnCodes error -match glob -result {*not covered*}

test band_rms-7 {reversed band} -body {
    meas::band_rms $decades [lrepeat 7 1e-8] 1e4 1e3
} -returnCodes error -match glob -result {*empty band*}

test band_rms-8 {f_list not increasing} -body {
    meas::band_rms {1 10 5 100} {1 1 1 1} 2 50
} -returnCodes error -match glob -result {*f_list is not increasing at index 2*}

test band_rms-9 {zero frequency} -body {
    meas::band_rms {0 10 100} {1 1 1} 2 50
} -returnCodes error -match glob -result {*f_list must be positive*}

test band_rms-10 {negative density} -body {
    meas::band_rms {1 10 100} {1 -1 1} 2 50
} -returnCodes error -match glob -result {*negative density*}

test band_rms-11 {mismatched lengths} -body {
    meas::band_rms {1 10 100} {1 1} 2 50
} -returnCodes error -match glob -result {*f_list has 3 values but density_list has 2}

test band_rms-12 {missing band edge} -body {
    meas::band_rms {1 10 100} {1 1 1} 2 {}
} -returnCodes error -match glob -result {*f_hi is not a finite number*}

#-----------------------------------------------------------------------------
# loop_gain
#-----------------------------------------------------------------------------

# Loop of a transconductance gm driving its own input node, with output
# impedance Zo and input impedance Zi on that node. The true loop gain is
# gm (Zo || Zi). Breaking the wire between output and input gives
#   Tv = Zo (gm + 1/Zi)   (series voltage injection)
#   Ti = Zi (gm + 1/Zo)   (shunt current injection)
# With gm = 1 mS, Zo = 10k and Zi = 40k: T = 8, Tv = 10.25, Ti = 44.
test loop_gain-1 {resistive gm stage, Tv and Ti both wrong alone} -body {
    list [within [meas::loop_gain {10.25 0} {44 0}] {8.0 0.0} 1e-12] \
        [expr {abs(10.25 - 8.0) > 2.0}] [expr {abs(44 - 8.0) > 2.0}]
} -result {ok 1 1}

# Same stage with Zo = 10k || C at the frequency where the C reactance is
# 10k, so Zo = 5k - 5kj. Then Tv = 5.125 - 5.125j, Ti = 44 + 4j and
# T = gm Zo Zi / (Zo + Zi) = (200 - 160j) / 41.
test loop_gain-2 {complex output impedance} -body {
    set t [meas::loop_gain {5.125 -5.125} {44 4}]
    list [within $t [list [expr {200 / 41.0}] [expr {-160 / 41.0}]] 1e-12] \
        [expr {hypot(5.125 - 200 / 41.0, -5.125 + 160 / 41.0) > 1.0}]
} -result {ok 1}

test loop_gain-3 {injection order does not matter} -body {
    within [meas::loop_gain {44 4} {5.125 -5.125}] [list [expr {200 / 41.0}] [expr {-160 / 41.0}]] 1e-12
} -result ok

test loop_gain-4 {ideal voltage injection point, Ti infinite-like} -body {
    # Zi much larger than Zo: Tv tends to T and Ti grows without bound.
    within [meas::loop_gain {8.0 -3.0} {1e9 0}] {8.0 -3.0} 1e-7
} -result ok

test loop_gain-5 {list form} -body {
    set result [meas::loop_gain_list {{10.25 0} {5.125 -5.125}} {{44 0} {44 4}}]
    list [llength $result] [within [lindex $result 0] {8.0 0.0} 1e-12] \
        [within [lindex $result 1] [list [expr {200 / 41.0}] [expr {-160 / 41.0}]] 1e-12]
} -result {2 ok ok}

test loop_gain-6 {not a pair} -body {
    meas::loop_gain {1 2 3} {1 0}
} -returnCodes error -match glob -result {*tv is not a {re im} pair*}

test loop_gain-7 {nan part} -body {
    meas::loop_gain {1 0} {nan 0}
} -returnCodes error -match glob -result {*part of ti is not a finite number*}

test loop_gain-8 {zero denominator} -body {
    meas::loop_gain {-1 0.5} {-1 -0.5}
} -returnCodes error -match glob -result {*Tv + Ti + 2 is zero*}

test loop_gain-9 {list lengths differ} -body {
    meas::loop_gain_list {{1 0} {2 0}} {{1 0}}
} -returnCodes error -match glob -result {*tv_list has 2 values but ti_list has 1}

test loop_gain-10 {empty lists} -body {
    meas::loop_gain_list {} {}
} -returnCodes error -match glob -result {*tv_list has 0 values*}

test loop_gain-11 {garbled list element} -body {
    meas::loop_gain_list {{1 0} 2} {{1 0} {2 0}}
} -returnCodes error -match glob -result {*element of tv_list is not a {re im} pair*}

#-----------------------------------------------------------------------------
# phase_margin
#-----------------------------------------------------------------------------

set sweep [log_grid 1.0 1e9 50]

test phase_margin-1 {one-pole loop} -body {
    set result [meas::phase_margin $sweep [loop_response 1000.0 {100.0} $sweep]]
    set f_unity [expr {100.0 * sqrt(1000.0 ** 2 - 1)}]
    list [relative [dict get $result f_unity] $f_unity 1e-4] \
        [within [dict get $result pm_deg] [expr {180 - atan($f_unity / 100.0) * 180 / $pi}] 0.01] \
        [within [dict get $result dc_gain_db] [expr {60.0 - 10 * log10(1 + 1e-4)}] 1e-9]
} -result {ok ok ok}

test phase_margin-2 {two-pole loop} -body {
    set result [meas::phase_margin $sweep [loop_response 1000.0 {1e3 1e6} $sweep]]
    # (1 + u/f1^2)(1 + u/f2^2) = a0^2 with u = f^2
    set a [expr {1.0 / (1e3 * 1e6) ** 2}]
    set b [expr {1.0 / 1e3 ** 2 + 1.0 / 1e6 ** 2}]
    set c [expr {1.0 - 1000.0 ** 2}]
    set f_unity [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set pm [expr {180 - (atan($f_unity / 1e3) + atan($f_unity / 1e6)) * 180 / $pi}]
    list [relative [dict get $result f_unity] $f_unity 1e-3] \
        [within [dict get $result pm_deg] $pm 0.05] [expr {$pm > 45 && $pm < 60}]
} -result {ok ok 1}

test phase_margin-3 {three poles, phase unwrapped through -180} -body {
    set result [meas::phase_margin $sweep [loop_response 1000.0 {1e3 1e3 1e3} $sweep]]
    list [relative [dict get $result f_unity] [expr {1e3 * sqrt(99)}] 1e-3] \
        [within [dict get $result pm_deg] [expr {180 - 3 * atan(sqrt(99)) * 180 / $pi}] 0.05]
} -result {ok ok}

test phase_margin-4 {crossing interpolated in log f and dB} -body {
    within [fields [meas::phase_margin {10 1000} {{100 0} {0.01 0}}] {f_unity pm_deg dc_gain_db}] \
        {100.0 180.0 40.0} 1e-9
} -result ok

test phase_margin-5 {first of two crossings} -body {
    set result [meas::phase_margin {1 10 100 1000} {{10 0} {0.5 0} {2 0} {0.1 0}}]
    relative [dict get $result f_unity] [expr {10 ** (20 / (20 + 20 * log10(2)))}] 1e-12
} -result ok

test phase_margin-6 {starts below 1} -body {
    meas::phase_margin {1 10 100} {{0.9 0} {0.5 0} {0.1 0}}
} -returnCodes error -match glob -result {*starts below 1}

test phase_margin-7 {never crosses} -body {
    meas::phase_margin {1 10 100} {{100 0} {10 -5} {2 -2}}
} -returnCodes error -match glob -result {*never falls through 1*}

test phase_margin-8 {inverted loop gain} -body {
    meas::phase_margin $sweep [loop_response -1000.0 {100.0} $sweep]
} -returnCodes error -match glob -result {*expected near 0*}

test phase_margin-9 {f_list not increasing} -body {
    meas::phase_margin {1 100 10} {{100 0} {10 0} {0.1 0}}
} -returnCodes error -match glob -result {*f_list is not increasing*}

test phase_margin-10 {mismatched lengths} -body {
    meas::phase_margin {1 10 100} {{100 0} {0.1 0}}
} -returnCodes error -match glob -result {*f_list has 3 values but t_list has 2}

test phase_margin-11 {real values instead of pairs} -body {
    meas::phase_margin {1 10 100} {100 10 0.1}
} -returnCodes error -match glob -result {*not a {re im} pair*}

#-----------------------------------------------------------------------------
# worst, largest, smallest
#-----------------------------------------------------------------------------

test worst-1 {negative wins, both orders} -body {
    list [meas::worst {-5 4}] [meas::worst {4 -5}] [meas::worst {1 -3 2}]
} -result {-5 -5 -3}

test worst-2 {positive wins, both orders} -body {
    list [meas::worst {5 -4}] [meas::worst {-4 5}] [meas::worst {-1e-3 2e-3 -1.5e-3}]
} -result {5 5 2e-3}

test worst-3 {equal magnitudes, the first is kept} -body {
    list [meas::worst {-2 2}] [meas::worst {2 -2}]
} -result {-2 2}

test worst-4 {single value} -body {
    meas::worst -0.25
} -result -0.25

test largest-1 {both orders} -body {
    list [meas::largest {1 2}] [meas::largest {2 1}] [meas::largest {-3 -1}] [meas::largest {-1 -3}]
} -result {2 2 -1 -1}

test smallest-1 {both orders} -body {
    list [meas::smallest {1 2}] [meas::smallest {2 1}] [meas::smallest {-3 -1}] [meas::smallest {-1 -3}]
} -result {1 1 -3 -3}

test extremes-1 {empty list} -body {
    list [catch {meas::worst {}} a] [catch {meas::largest {}} b] [catch {meas::smallest {}} c] $a
} -result {1 1 1 {meas::worst: values has 0 values, needs at least 1}}

test extremes-2 {non-number} -body {
    list [catch {meas::worst {1 abc}} a] [catch {meas::largest {1 nan}} b] \
        [catch {meas::smallest {inf 1}} c] $a
} -result {1 1 1 {meas::worst: element of values is not a finite number: "abc"}}

#-----------------------------------------------------------------------------
# mean, rms
#-----------------------------------------------------------------------------

test mean-1 {mean} -body {
    list [meas::mean {1 2 3 6}] [meas::mean {-2 -4}] [meas::mean 7]
} -result {3.0 -3.0 7.0}

test rms-1 {rms of signed values} -body {
    within [list [meas::rms {3 -4}] [meas::rms {-2 -2}]] [list [expr {sqrt(12.5)}] 2.0] 1e-12
} -result ok

test rms-2 {rms of a sampled sine} -body {
    set samples [lmap k {0 1 2 3 4 5 6 7} {expr {3.0 * sin(2 * $pi * $k / 8)}}]
    within [meas::rms $samples] [expr {3.0 / sqrt(2)}] 1e-12
} -result ok

test statistics-1 {empty and garbled input} -body {
    list [catch {meas::mean {}}] [catch {meas::rms {}}] [catch {meas::mean {1 x}}] \
        [catch {meas::rms {1 -nan}}]
} -result {1 1 1 1}

#-----------------------------------------------------------------------------
# itd_error
#-----------------------------------------------------------------------------

test itd_error-1 {last codes only, both signs} -body {
    set codes {0 0 102 98 100}
    within [list [meas::itd_error $codes 0.05 4.9 3] [meas::itd_error $codes 0.05 5.2 3]] \
        {0.1 -0.2} 1e-12
} -result ok

test itd_error-2 {count equal to the number of codes} -body {
    within [meas::itd_error {-10 -12} 0.25 -2.0 2] -0.75 1e-12
} -result ok

test itd_error-3 {fewer codes than count} -body {
    meas::itd_error {100 101} 0.05 5.0 3
} -returnCodes error -match glob -result {*codes has 2 values, needs at least 3}

test itd_error-4 {bad count} -body {
    list [catch {meas::itd_error {1 2} 0.05 0 0}] [catch {meas::itd_error {1 2} 0.05 0 1.5}]
} -result {1 1}

test itd_error-5 {bad lsb and garbled code} -body {
    list [catch {meas::itd_error {1 2} 0 0 1}] [catch {meas::itd_error {1 x} 0.05 0 1}] \
        [catch {meas::itd_error {1 2} 0.05 {} 1}]
} -result {1 1 1}

#-----------------------------------------------------------------------------
# settle_pct
#-----------------------------------------------------------------------------

test settle_pct-1 {either side of the final value, either step sign} -body {
    within [list [meas::settle_pct 0.999 1.0 0.5] [meas::settle_pct 1.001 1.0 -0.5] \
                [meas::settle_pct 0.6 0.6 0.1]] {0.2 0.2 0.0} 1e-9
} -result ok

test settle_pct-2 {zero step} -body {
    meas::settle_pct 1.0 1.0 0
} -returnCodes error -match glob -result {*zero step}

test settle_pct-3 {missing value} -body {
    meas::settle_pct {} 1.0 0.5
} -returnCodes error -match glob -result {*v_strobe is not a finite number*}

#-----------------------------------------------------------------------------
# average_power
#-----------------------------------------------------------------------------

set t_triangle {0 1e-3 2e-3}
set i_triangle {0 1e-3 0}

test average_power-1 {triangle current, interpolated ends} -body {
    within [meas::average_power $t_triangle $i_triangle 1.2 0.5e-3 1.5e-3] 0.9e-3 1e-15
} -result ok

test average_power-2 {whole record} -body {
    within [meas::average_power $t_triangle $i_triangle 1.2 0 2e-3] 0.6e-3 1e-15
} -result ok

test average_power-3 {window inside one interval} -body {
    within [meas::average_power $t_triangle $i_triangle 1.2 0.2e-3 0.4e-3] 0.36e-3 1e-15
} -result ok

test average_power-4 {supply current sign is kept} -body {
    within [meas::average_power $t_triangle {0 -1e-3 0} 1.2 0 2e-3] -0.6e-3 1e-15
} -result ok

test average_power-5 {window past the data} -body {
    meas::average_power $t_triangle $i_triangle 1.2 1e-3 3e-3
} -returnCodes error -match glob -result {*outside the data*}

test average_power-6 {empty window} -body {
    meas::average_power $t_triangle $i_triangle 1.2 1e-3 1e-3
} -returnCodes error -match glob -result {*empty window*}

test average_power-7 {reversed window} -body {
    meas::average_power $t_triangle $i_triangle 1.2 1.5e-3 0.5e-3
} -returnCodes error -match glob -result {*empty window*}

test average_power-8 {unsorted times} -body {
    meas::average_power {0 2e-3 1e-3} $i_triangle 1.2 0 1e-3
} -returnCodes error -match glob -result {*t_list is not increasing*}

test average_power-9 {mismatched lengths and missing supply} -body {
    list [catch {meas::average_power $t_triangle {0 1} 1.2 0 1e-3}] \
        [catch {meas::average_power $t_triangle $i_triangle {} 0 1e-3}]
} -result {1 1}

#-----------------------------------------------------------------------------
# figure
#-----------------------------------------------------------------------------

test figure-1 {six significant digits} -body {
    meas::figure pm_deg 61.23456789
    meas::figure supply_power 1.5e-6
    meas::figure itd_error_us -0.25
} -output "pm_deg = 61.2346\nsupply_power = 1.5e-06\nitd_error_us = -0.25\n"

test figure-2 {not finite} -body {
    list [catch {meas::figure x nan}] [catch {meas::figure x inf}] [catch {meas::figure x {}}] \
        [catch {meas::figure x abc}]
} -result {1 1 1 1} -output {}

test figure-3 {bad name} -body {
    list [catch {meas::figure {} 1}] [catch {meas::figure {a b} 1}]
} -result {1 1} -output {}

#-----------------------------------------------------------------------------
# decisions_agree
#-----------------------------------------------------------------------------

test decisions_agree-1 {partial and full agreement} -body {
    list [meas::decisions_agree {1 0 1 1} {1 1 1 0}] [meas::decisions_agree {0 1 0} {0 1 0}] \
        [meas::decisions_agree {0 0 0 0 1} {1 0 0 0 1}]
} -result {50.0 100.0 80.0}

test decisions_agree-2 {empty lists} -body {
    meas::decisions_agree {} {}
} -returnCodes error -match glob -result {*list_a is empty*}

test decisions_agree-3 {lengths differ} -body {
    meas::decisions_agree {0 1} {0 1 1}
} -returnCodes error -match glob -result {*list_a has 2 values but list_b has 3}

test decisions_agree-4 {not a decision} -body {
    list [catch {meas::decisions_agree {0 2} {0 1}}] [catch {meas::decisions_agree {0 1} {0 yes}}] \
        [catch {meas::decisions_agree {0 1} {0 1.0}}]
} -result {1 1 1}

#-----------------------------------------------------------------------------
# Cleanup
#-----------------------------------------------------------------------------

foreach path $scratch_files {
    file delete $path
}

#-----------------------------------------------------------------------------
# edges
#-----------------------------------------------------------------------------

test edges-rise-1 {rising crossings of a triangle, interpolated} -body {
    within [meas::edges {0 1 2 3 4} {0 1 0 1 0} 0.25 rise] {0.25 2.25} 1e-12
} -result ok

test edges-fall-1 {falling crossings are not rising ones} -body {
    within [meas::edges {0 1 2 3 4} {0 1 0 1 0} 0.25 fall] {1.75 3.75} 1e-12
} -result ok

test edges-none-1 {no crossing gives an empty list} -body {
    meas::edges {0 1 2} {0 0.1 0.2} 0.5 rise
} -result {}

test edges-error-1 {unknown direction} -body {
    meas::edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result *direction*

test edges-error-2 {garbled value} -body {
    meas::edges {0 1} {0 nan} 0.5 rise
} -returnCodes error -match glob -result *

test edges-error-3 {unequal lengths} -body {
    meas::edges {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result *

#-----------------------------------------------------------------------------
# line_fit
#-----------------------------------------------------------------------------

test line-fit-1 {slope and intercept of an exact line with a negative slope} -body {
    set fit [meas::line_fit {0 1 2 3} {5 3 1 -1}]
    within [fields $fit {slope intercept}] {-2 5} 1e-12
} -result ok

test line-fit-2 {symmetric noise leaves the slope} -body {
    set fit [meas::line_fit {-2 -1 0 1 2} {-19.9 -10.1 0.1 9.9 20.1}]
    within [dict get $fit slope] 10.0 0.01
} -result ok

test line-fit-error-1 {one x value} -body {
    meas::line_fit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result *same*

test line-fit-error-2 {missing input} -body {
    meas::line_fit {} {}
} -returnCodes error -match glob -result *

cleanupTests
