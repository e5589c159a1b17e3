# ------------------------------------------------------------------------------
# model.tcl
# Block runs for the channel model, and model runs
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Full scale of the xi10 output, differential
    variable full_scale 0.25

    # Parameter run: clocks at code zero, then at each sign of a small and
    # of the full level, then the comparator staircase. The tone is at fs/16
    # in 16 kHz mode and fs/8 in 2 kHz mode, the inputs of the architecture's
    # signal budget. In 16 kHz mode ten clocks at zero and six a level moved
    # Gx by 0.5 % and D0 by 0.4 mV against a whole tone period at zero and
    # half a period a level, and the channel's agreement fell from 100 % to
    # 97.4 % at tt, so that mode keeps the longer run.
    variable tone_amp    0.1
    variable tone_tau    2.0e-6
    variable tone_phase  16.875
    variable level       7
    variable large       127
    variable stair_count 31
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

proc model::clock_period {fs_khz} {
    expr {$fs_khz > 8 ? 62.5e-6 : 500e-6}
}

proc model::tone_hz {fs_khz} {
    expr {$fs_khz > 8 ? 1000.0 : 250.0}
}

# Level of every clock of a pattern: pairs of level and clock count
proc model::expand {pattern} {
    set levels {}
    foreach {level count} $pattern {
        lappend levels {*}[lrepeat $count $level]
    }
    return $levels
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# PWL of a per-clock value that changes a quarter period into phi1, while
# the DAC switches are at VREF, as the logic's own update does.
proc model::clock_pwl {values tclk {scale 1.0}} {
    set points [list 0 [expr {[lindex $values 0] * $scale}]]
    set previous [lindex $values 0]
    set clock 0
    foreach value $values {
        if {$value != $previous} {
            set start [expr {($clock + 0.25) * $tclk}]
            lappend points [format %.9g $start] [expr {$previous * $scale}]
            lappend points [format %.9g [expr {$start + 10e-9}]] [expr {$value * $scale}]
            set previous $value
        }
        incr clock
    }
    join $points { }
}

# Code sources for a list of levels, one a clock, through 100 ohm
proc model::code_sources {levels tclk vdd} {
    set text ""
    set sign [lmap level $levels {expr {$level < 0}}]
    append text "vsgn   sgns  0 pwl([clock_pwl $sign $tclk $vdd])\nrsgn   sgns  sgn 100\n"
    for {set bit 0} {$bit < 7} {incr bit} {
        set bits [lmap level $levels {expr {(abs($level) >> $bit) & 1}}]
        append text "vm$bit    m${bit}s   0 pwl([clock_pwl $bits $tclk $vdd])\nrm$bit    m${bit}s   m$bit  100\n"
    }
    return $text
}

# The DAC path with bench phases under a tone (envelope 1 while tone_on is
# 1), a differential DC level and common-mode steps, with a level a clock.
# stimulus is a dict: amp, freq, tau, phase, levels, and optionally tone_on,
# diff (volts a clock) and step (common-mode step a clock, 1 us into phi2
# and back in the next phi1).
proc model::deck {title fs_khz vdd stimulus} {
    variable root
    global env
    set tclk [clock_period $fs_khz]
    set levels [dict get $stimulus levels]
    set count [llength $levels]
    set zeros [lrepeat $count 0]
    set tone_on [expr {[dict exists $stimulus tone_on] ? [dict get $stimulus tone_on] : [lrepeat $count 1]}]
    set diff [expr {[dict exists $stimulus diff] ? [dict get $stimulus diff] : $zeros}]
    set step [expr {[dict exists $stimulus step] ? [dict get $stimulus step] : $zeros}]
    set tau [dict get $stimulus tau]
    set omega [expr {2 * acos(-1) * [dict get $stimulus freq]}]
    set phase [expr {[dict get $stimulus phase] * acos(-1) / 180}]
    set amp [dict get $stimulus amp]
    set tstop [format %.9g [expr {($count + 0.5) * $tclk}]]

    set deck "* $title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.param vdd = $vdd
.param fs_khz = $fs_khz
.param slow = 1
.include [file join $root benches phases.spice]

venv   env   0 pwl([clock_pwl $tone_on $tclk])
vdf    df    0 pwl([clock_pwl $diff $tclk])
vam    am    0 pwl([clock_pwl $step $tclk])
vstep  stp   0 pulse(0 1 {half+1u} 10n 10n {half-10n} {tclk})
bmp    mps   0 v = {vmid} + v(env) * $amp * sin($omega * (time + [expr {$tau / 2}]) + $phase) + v(df) / 2 + v(stp) * v(am)
bmn    mns   0 v = {vmid} + v(env) * $amp * sin($omega * (time - [expr {$tau / 2}]) + $phase) - v(df) / 2 + v(stp) * v(am)
rmp    mps   micp 1k
rmn    mns   micn 1k

[code_sources $levels $tclk $vdd]
vseg   segs  0 {fsel}
rseg   segs  fsseg 100

.include [file join $root benches dac_path.spice]

.tran 1u $tstop
.control
set wr_singlescale
set wr_vecnames
* The 2 kHz phases float the summing nodes for 250 us, as in the DAC bench
let mode = @vfs\[dc\]
if mode eq 0
  option chgtol=1e-17
end
save v(outp) v(outn) v(dout) v(ddum) v(strobe) v(err_pos) v(ddt_pos)
run
wrdata \$SIGNOFF_DIR/DATA v(outp) v(outn) v(dout) v(ddum) v(strobe) v(err_pos) v(ddt_pos)
.endc
.end
"
    return $deck
}

# Runs a deck and returns one dict a clock: e, d (20 ns ahead of the
# strobe, volts), err_pos and ddt_pos (read 100 ns after it).
proc model::simulate {dir name deck vdd count} {
    set data_path [file join $dir $name.dat]
    set deck [string map [list {$SIGNOFF_DIR/DATA} $data_path] $deck]
    bench::ngspice $dir $name $deck
    set data [bench::distinct [meas::read_table $data_path]]
    set samples [bench::strobe_samples $data $vdd v(strobe) {v(outp) v(outn) v(ddum) v(dout)}]
    if {[llength $samples] != $count} {
        error "$name: [llength $samples] strobes, expected $count"
    }
    set reads [lmap sample $samples {expr {[lindex $sample 0] + 120e-9}}]
    set levels [bench::levels $data $vdd {v(err_pos) v(ddt_pos)} $reads]
    set clocks {}
    foreach sample $samples level $levels {
        lassign $sample -> outp outn ddum dout
        lassign $level err_pos ddt_pos
        lappend clocks [dict create e [expr {$outp - $outn}] d [expr {$ddum - $dout}] \
            err_pos $err_pos ddt_pos $ddt_pos]
    }
    return $clocks
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

proc model::sources {} {
    variable root
    set files {}
    foreach name {channel_parameters acoustic_source clock_phases xi10_stage
                  xi00_derivative dac comparator palvane_model palvane_model_tb} {
        lappend files [file join $root model $name.sv]
    }
    lappend files [file join $root rtl lms_update.sv]
}

proc model::compile {dir} {
    set vvp [file join $dir palvane_model.vvp]
    if {[catch {exec iverilog -g2012 -Wall -s palvane_model_tb -o $vvp {*}[sources] 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $vvp
}

proc model::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle [format "%-14s %.9g" $name $value]
    }
    close $handle
}

proc model::write_levels {path levels} {
    set handle [open $path w]
    foreach level $levels {
        puts $handle $level
    }
    close $handle
}

# Runs the model; returns one dict a clock (e and d in volts, err_pos,
# ddt_pos, code). Any error line, a failed vvp or a short trace fails.
proc model::run {vvp log_path clocks arguments} {
    if {[catch {exec vvp -n $vvp +clocks=$clocks {*}$arguments > $log_path 2>@1} message]} {
        error "model: vvp failed ($message), see $log_path"
    }
    set handle [open $log_path]
    set log [read $handle]
    close $handle
    set trace {}
    foreach line [split $log \n] {
        if {[regexp {ERROR|VVP} $line]} {
            error "model: \"$line\", see $log_path"
        }
        if {[regexp {^clock\s} $line]} {
            if {![regexp {^clock\s+\d+\s+err_pos ([01])\s+ddt_pos ([01])\s+code\s+(-?\d+)\s+e_mv\s+(\S+)\s+d_mv\s+(\S+)$} \
                    $line -> err_pos ddt_pos code e_mv d_mv]} {
                error "model: unreadable trace line \"$line\" in $log_path"
            }
            lappend trace [dict create err_pos $err_pos ddt_pos $ddt_pos code $code \
                e [expr {$e_mv * 1e-3}] d [expr {$d_mv * 1e-3}]]
        }
    }
    if {[llength $trace] != $clocks} {
        error "model: [llength $trace] clocks in $log_path, expected $clocks"
    }
    return $trace
}

# Model arguments for a tone stimulus dict
proc model::tone_arguments {fs_khz stimulus} {
    list +fs_khz=$fs_khz +amp_v=[dict get $stimulus amp] +tone_hz=[dict get $stimulus freq] \
        +tau_us=[expr {[dict get $stimulus tau] * 1e6}] +phase_deg=[dict get $stimulus phase]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Trip point of a comparator from a staircase: inputs and decisions.
proc model::trip {inputs decisions} {
    set low {}
    set high {}
    foreach input $inputs decision $decisions {
        if {$decision} {
            lappend high $input
        } else {
            lappend low $input
        }
    }
    if {[llength $low] == 0 || [llength $high] == 0} {
        error "model: the staircase did not cross the comparator's trip point"
    }
    expr {([tcl::mathfunc::max {*}$low] + [tcl::mathfunc::min {*}$high]) / 2.0}
}

# Gains and offsets from a parameter run. measured and unit are traces of
# the transistors and of the model with unit gains and no DAC, levels the
# level of each clock, used the clocks to fit. Returns the parameter dict.
proc model::fit {measured unit levels used} {
    set grad_x {}; set grad_y {}
    set ddt_x {};  set ddt_y {}
    foreach index $used {
        set level [lindex $levels $index]
        lappend ddt_x [dict get [lindex $unit $index] d]
        lappend ddt_y [dict get [lindex $measured $index] d]
        if {$level == 0} {
            lappend grad_x [dict get [lindex $unit $index] e]
            lappend grad_y [dict get [lindex $measured $index] e]
        }
    }
    set gradient [meas::line_fit $grad_x $grad_y]
    set derivative [meas::line_fit $ddt_x $ddt_y]
    set gain [dict get $gradient slope]
    set offset [dict get $gradient intercept]

    # e = Gx u + offset - level step (1 - droop |level|) D: the remainder is
    # fitted on level D and level |level| D through zero, on each sign
    foreach sign {pos neg} {
        set s11 0.0; set s12 0.0; set s22 0.0; set s1r 0.0; set s2r 0.0
        foreach index $used {
            set level [lindex $levels $index]
            if {$level == 0 || ($sign eq "pos") != ($level > 0)} {
                continue
            }
            set e [dict get [lindex $measured $index] e]
            set d [dict get [lindex $measured $index] d]
            set u [dict get [lindex $unit $index] e]
            set remainder [expr {$gain * $u + $offset - $e}]
            set x1 [expr {$level * $d}]
            set x2 [expr {-$level * abs($level) * $d}]
            set s11 [expr {$s11 + $x1 * $x1}]
            set s12 [expr {$s12 + $x1 * $x2}]
            set s22 [expr {$s22 + $x2 * $x2}]
            set s1r [expr {$s1r + $x1 * $remainder}]
            set s2r [expr {$s2r + $x2 * $remainder}]
        }
        set determinant [expr {$s11 * $s22 - $s12 * $s12}]
        if {abs($determinant) <= 1e-12 * $s11 * $s22} {
            error "model: the parameter run needs two levels of each sign"
        }
        set c1 [expr {($s1r * $s22 - $s2r * $s12) / $determinant}]
        set c2 [expr {($s2r * $s11 - $s1r * $s12) / $determinant}]
        set step($sign) $c1
        set droop($sign) [expr {$c2 / $c1}]
    }
    dict create xi10_gain $gain xi10_offset $offset \
        ddt_gain [dict get $derivative slope] ddt_offset [dict get $derivative intercept] \
        dac_step_pos $step(pos) dac_droop_pos $droop(pos) \
        dac_step_neg $step(neg) dac_droop_neg $droop(neg)
}

# Stimulus of the parameter run
proc model::parameter_stimulus {fs_khz with_staircase} {
    variable tone_amp
    variable tone_tau
    variable tone_phase
    variable level
    variable large
    variable stair_count
    set zero [expr {$fs_khz > 8 ? 16 : 6}]
    set segment [expr {$fs_khz > 8 ? 8 : 3}]
    set levels [expand [list 0 $zero $level $segment [expr {-$level}] $segment \
        $large $segment [expr {-$large}] $segment]]
    set tone_on [lrepeat [llength $levels] 1]
    set diff [lrepeat [llength $levels] 0]
    set step [lrepeat [llength $levels] 0]
    if {$with_staircase} {
        # e from -0.9 mV to +0.3 mV, and D from -21 mV to +3 mV, since
        # the derivative comparator tripped below -3 mV at tt
        for {set k 0} {$k < $stair_count} {incr k} {
            lappend levels 0
            lappend tone_on 0
            lappend diff [format %.6g [expr {(-0.9e-3 + 0.04e-3 * $k) / 10.0}]]
            lappend step [format %.6g [expr {-3.5e-3 + 4.0e-3 * $k / ($stair_count - 1)}]]
        }
    }
    dict create amp $tone_amp freq [tone_hz $fs_khz] tau $tone_tau phase $tone_phase \
        levels $levels tone_on $tone_on diff $diff step $step
}

# Runs the block simulation and the unit model, and returns the parameter
# dict of this corner and mode. The staircase adds the comparators' trip
# points, read against e and D 20 ns ahead of the strobe, so they include
# the kickback of the strobe into the xi10 outputs.
proc model::measure {dir vdd fs_khz vvp with_staircase} {
    set stimulus [parameter_stimulus $fs_khz $with_staircase]
    set levels [dict get $stimulus levels]
    set count [llength $levels]
    set deck [deck "Palvane model parameters" $fs_khz $vdd $stimulus]
    set measured [simulate $dir parameters_$fs_khz $deck $vdd $count]

    # the model with unit gains gives (x+ - x-) and xcm[n] - xcm[n-1/2] at
    # the sample times
    set unit_path [file join $dir unit_parameters.txt]
    write_parameters $unit_path {xi10_gain 1 xi10_offset 0 ddt_gain 1 ddt_offset 0
        dac_step_pos 0 dac_droop_pos 0 dac_step_neg 0 dac_droop_neg 0 error_trip 0 ddt_trip 0}
    set tone_count [llength [lsearch -all [dict get $stimulus tone_on] 1]]
    set unit [run $vvp [file join $dir unit_$fs_khz.log] $tone_count \
        [list +parameters=$unit_path {*}[tone_arguments $fs_khz $stimulus]]]

    # the first two clocks start the stages, and the first clock of each
    # level waits for the reference to recover
    set used {}
    for {set index 2} {$index < $tone_count} {incr index} {
        if {[lindex $levels $index] == [lindex $levels [expr {$index - 1}]]} {
            lappend used $index
        }
    }
    set parameters [fit [lrange $measured 0 [expr {$tone_count - 1}]] $unit $levels $used]

    if {$with_staircase} {
        set stairs [lrange $measured $tone_count end]
        dict set parameters error_trip [trip [lmap clock $stairs {dict get $clock e}] \
            [lmap clock $stairs {dict get $clock err_pos}]]
        dict set parameters ddt_trip [trip [lmap clock $stairs {dict get $clock d}] \
            [lmap clock $stairs {dict get $clock ddt_pos}]]
    } else {
        dict set parameters error_trip 0.0
        dict set parameters ddt_trip 0.0
    }
    return $parameters
}
