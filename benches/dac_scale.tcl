# ------------------------------------------------------------------------------
# dac_scale.tcl
# Balanced delay of each DAC code from the common-mode ramps
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts dac.tcl]

set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set fs_khz $env(SIGNOFF_FS_KHZ)

# one DAC step of the code's +/-29.15 us range
set step   [expr {29.15e-6 / 128}]
set codes  {1 2 4 8 16 32 64 127}
set settle 2

set data [bench::distinct [meas::read_table [file join $dir dac_scale.dat]]]
set time [dict get $data time]

# ------------------------------------------------------------------------------
# Sampling instants
# ------------------------------------------------------------------------------

# x+ is taken when phi1e opens the reset switch. e is read 20 ns ahead of
# the strobe, out of reach of its kick, and x- with it. The microphone
# sources are read, because the phase edges kick the pins themselves by
# several millivolts for a few nanoseconds.
set opens   [meas::edges $time [dict get $data v(phi1e)] [expr {$vdd / 2}] fall]
set strobes [meas::edges $time [dict get $data v(strobe)] [expr {$vdd / 2}] rise]
set pairs {}
foreach strobe $strobes {
    set open {}
    foreach edge $opens {
        if {$edge < $strobe} {
            set open $edge
        }
    }
    if {$open ne {}} {
        lappend pairs [list $open $strobe]
    }
}
if {[llength $pairs] < [llength $strobes] - 1} {
    error "dac_scale: [llength $strobes] strobes but only [llength $pairs] follow a phi1e opening"
}
set pairs [lrange $pairs $settle end]
set opened [lmap pair $pairs {lindex $pair 0}]
set decided [lmap pair $pairs {lindex $pair 1}]
set before [lmap t $decided {expr {$t - 20e-9}}]

# ------------------------------------------------------------------------------
# Clock by clock
# ------------------------------------------------------------------------------

proc column {vector times} {
    global time data
    meas::at $time [dict get $data $vector] $times
}

set micp_a [column v(mps) $opened]
set micn_a [column v(mns) $opened]
set micp_b [column v(mps) $before]
set micn_b [column v(mns) $before]
set outp   [column v(outp) $before]
set outn   [column v(outn) $before]
set ddum   [column v(ddum) $before]
set dout   [column v(dout) $before]
set levels [bench::levels $data $vdd {v(sgn) v(fsseg) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6)} $before]

set clocks {}
foreach a $opened b $decided pa $micp_a na $micn_a pb $micp_b nb $micn_b \
        op $outp on $outn dm $ddum dt $dout level $levels {
    set bits [lassign $level sign seg]
    set code 0
    foreach bit $bits weight {1 2 4 8 16 32 64} {
        incr code [expr {$bit * $weight}]
    }
    lappend clocks [dict create code $code sign $sign seg $seg \
        dxcm [expr {($pb + $nb - $pa - $na) / 2}] \
        diff [expr {($pa - $na + $pb - $nb) / 2}] \
        e [expr {$op - $on}] d [expr {$dm - $dt}] h [expr {$b - $a}]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The first clock of a group still carries the last group's state, so
# only steady clocks are read.
set clocks [dac::steady $clocks]
set mode_seg [expr {$fs_khz > 8 ? 1 : 0}]
set result [dac::scale $clocks $codes $mode_seg $step]

foreach sign {0 1} {
    foreach code $codes {
        puts [format "code %s%-4d %9.5f us %+8.3f %% %+8.4f lsb" [expr {$sign ? "-" : "+"}] $code \
            [expr {1e6 * [dict get $result tau $sign $code]}] [dict get $result error $sign $code] \
            [dict get $result lsb_error $sign $code]]
    }
}
meas::figure gain_diff [dict get $result gain]
meas::figure gd [dict get $result gd $mode_seg]
meas::figure half_period_us [expr {1e6 * [dict get $result h]}]

# In 16 kHz mode one segment leaves D at about 13 mV, and the ratio read 6.5
# to 7.3 over the corners there, which was not traced further. It is
# printed in 2 kHz mode, the mode that uses it.
if {!$mode_seg} {
    meas::figure segment_ratio [dict get $result segment_ratio]
}
meas::figure step_err_pct [expr {abs([dict get $result worst_pct])}]
meas::figure linearity_lsb [expr {abs([dict get $result worst_lsb])}]
