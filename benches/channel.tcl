# ------------------------------------------------------------------------------
# channel.tcl
# Whole channel on transistors with the LMS logic under d_cosim
# ------------------------------------------------------------------------------
# 192 clocks at 16 kHz of a 1 kHz, 100 mV tone at a known ITD, from reset.
# The tone phase keeps the middle of every amplify phase 11.25 degrees away
# from a zero of ds/dt, so no decision is a tie. Per clock it prints both
# decisions, the code and e; the figures come last. The real-number model
# takes its parameters from a block run of the DAC path at the same corner,
# and its decisions and closed-loop code are compared. PALVANE_TAU_US,
# PALVANE_TONE_HZ, PALVANE_AMP_V and PALVANE_CLOCKS set other inputs for the
# channel sweep.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts model.tcl]

set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)

# Bench parameters, by default the specification's case
proc parameter {name default} {
    global env
    if {[info exists env($name)]} {
        return $env($name)
    }
    return $default
}
set tclk     62.5e-6
set nclk     [parameter PALVANE_CLOCKS 192]
set ftone    [parameter PALVANE_TONE_HZ 1e3]
set amp      [parameter PALVANE_AMP_V 0.1]
set tau_us   [parameter PALVANE_TAU_US 1.480]
set phase0   16.875
set lsb_us   [expr {2 * 29.15 / 4096}]
set last     [expr {min(64, $nclk)}]
set options  [parameter PALVANE_SPICE_OPTIONS ""]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
set vvp [file join $root build logic lms_update.vvp]
set wrapper [file join $root benches lms_cosim.spice]
foreach path [list $vvp $wrapper] {
    if {![file exists $path]} {
        error "channel: $path is missing (make cosim)"
    }
}
# ngspice lowercases the deck, the design's path for d_cosim included
if {$root ne [string tolower $root]} {
    error "channel: the project path $root has capitals, which d_cosim cannot open"
}
set handle [open $wrapper]
set cosim [string map [list {$ROOT} $root] [read $handle]]
close $handle

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

# Block run of the DAC path at this corner, with the comparators' trip
# points read in place on the xi10 outputs
set vvp [model::compile $dir]
set parameters [model::measure $dir $vdd 16 $vvp 1]
set parameter_path [file join $dir parameters.txt]
model::write_parameters $parameter_path $parameters
dict for {name value} $parameters {
    puts [format "parameter %-14s %.6g" $name $value]
}

set half_tau_deg [expr {360.0 * $ftone * $tau_us * 1e-6 / 2}]
set phase_p [expr {$phase0 + $half_tau_deg}]
set phase_n [expr {$phase0 - $half_tau_deg}]
set tstop [expr {($nclk + 0.75) * $tclk}]

set nodes {v(xdut.outp) v(xdut.outn) v(xdut.dout) v(xdut.ddum) v(xdut.strobe) v(err_pos) v(ddt_pos)}
for {set bit 0} {$bit < 12} {incr bit} {
    lappend nodes v(itd$bit)
}

set deck "* Palvane channel
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice palvane_analog.spice]
$cosim
.param vdd = $vdd
.param fs_khz = 16
.include [file join $root benches frame.spice]

* chgtol stays at its default. The corners of every source edge bound the
* step through it, and the channel sweep ran 12 inputs and corners through
* all 192 clocks at the default, where chgtol 1e-15 cost 1.5 times the
* iterations.
[expr {$options eq "" ? "" : ".options $options"}]

vmp    mps   0 sin({vmid} $amp $ftone 0 0 $phase_p)
vmn    mns   0 sin({vmid} $amp $ftone 0 0 $phase_n)
rmp    mps   micp 1k
rmn    mns   micn 1k

vrst   rsts  0 pwl(0 0 [expr {$tclk / 4}] 0 [expr {$tclk / 4 + 10e-9}] $vdd)
rrst   rsts  rst_n 100

xdut   micp micn ibias clk fs16k sgn m0 m1 m2 m3 m4 m5 m6
+      err_pos ddt_pos lclk vdd 0 palvane_analog
xlogic lclk rst_n err_pos ddt_pos
+      itd0 itd1 itd2 itd3 itd4 itd5 itd6 itd7 itd8 itd9 itd10 itd11
+      sgn m0 m1 m2 m3 m4 m5 m6 vdd 0 lms_cosim

* ngspice lowers trtol to 1 when XSPICE devices are present. The analog
* blocks here see the logic only through bridges with 1 ns edges between
* breakpoints, so the analog default of 7 is restored.
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save [join $nodes { }]
tran 1u $tstop
rusage traniter
wrdata [file join $dir channel.dat] [join $nodes { }]
.endc
.end
"
set started [clock milliseconds]
set log [bench::ngspice $dir channel $deck]
# ngspice goes on with every logic output at 0 when d_cosim cannot load
# the design, so that is caught here
if {[regexp -line {^.*(Unable to open|mismatched XSPICE).*$} $log line]} {
    error "channel: d_cosim did not load the logic: $line"
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# ------------------------------------------------------------------------------
# Per-clock trace
# ------------------------------------------------------------------------------
set data [bench::distinct [meas::read_table [file join $dir channel.dat]]]
set samples [bench::strobe_samples $data $vdd v(xdut.strobe) {v(xdut.outp) v(xdut.outn) v(xdut.ddum) v(xdut.dout)}]
set late [bench::strobe_samples $data $vdd v(xdut.strobe) {v(xdut.outp) v(xdut.outn)} 1e-9]
if {[llength $samples] != $nclk || [llength $late] != $nclk} {
    error "channel: [llength $samples] strobes, expected $nclk"
}

# decisions and the updated code, read half a period after each strobe
set logic_nodes {v(err_pos) v(ddt_pos)}
for {set bit 0} {$bit < 12} {incr bit} {
    lappend logic_nodes v(itd$bit)
}
set reads [lmap sample $samples {expr {[lindex $sample 0] + $tclk / 2}}]
set levels_read [bench::levels $data $vdd $logic_nodes $reads]

set codes {}
set e_list {}
set previous 0
set logic_slips 0
set clock 0
set against 0
set against_late 0
foreach sample $samples late_sample $late level $levels_read {
    incr clock
    lassign $sample ts outp outn ddum dout
    lassign $late_sample -> late_outp late_outn
    set e [expr {$outp - $outn}]
    set e_late [expr {$late_outp - $late_outn}]
    set d [expr {$ddum - $dout}]

    set bits [lassign $level err_pos ddt_pos]
    set code 0
    set weight 1
    foreach bit $bits {
        incr code [expr {$bit * $weight}]
        set weight [expr {2 * $weight}]
    }
    set code [expr {$code >= 2048 ? $code - 4096 : $code}]

    set expected [expr {$previous + ($err_pos == $ddt_pos ? 1 : -1)}]
    set expected [expr {min(2047, max(-2048, $expected))}]
    if {$code != $expected} {
        incr logic_slips
    }
    set previous $code
    if {$err_pos != ($e > 0)} {
        incr against
    }
    if {$err_pos != ($e_late > 0)} {
        incr against_late
    }

    lappend codes $code
    lappend e_list $e
    puts [format "clock %3d  err_pos %d  ddt_pos %d  code %5d  e_mv %9.4f  e_strobe_mv %9.4f  d_mv %9.4f" \
        $clock $err_pos $ddt_pos $code [expr {$e * 1e3}] [expr {$e_late * 1e3}] [expr {$d * 1e3}]]
}

# ------------------------------------------------------------------------------
# Against the model
# ------------------------------------------------------------------------------

# The model is fed the level that the transistors' own code set in each
# clock, and its error decisions are compared one by one. It then runs its
# own closed loop from reset.
set tone [list +amp_v=$amp +tone_hz=$ftone +tau_us=$tau_us +phase_deg=$phase0 +fs_khz=16]
set levels {}
set previous 0
foreach code $codes {
    lappend levels [expr {max(-127, min(127, ($previous + 8) >> 4))}]
    set previous $code
}
set level_path [file join $dir levels.txt]
model::write_levels $level_path $levels
set fed [model::run $vvp [file join $dir model_fed.log] $nclk \
    [list +parameters=$parameter_path +levels=$level_path {*}$tone]]
set closed [model::run $vvp [file join $dir model_closed.log] $nclk \
    [list +parameters=$parameter_path {*}$tone]]

# The recorded case of 0.1 mV more in e, in the model only
set shifted_path [file join $dir parameters_shifted.txt]
model::write_parameters $shifted_path [dict replace $parameters error_trip \
    [expr {[dict get $parameters error_trip] - 0.1e-3}]]
set shifted [model::run $vvp [file join $dir model_shifted.log] $nclk \
    [list +parameters=$shifted_path +levels=$level_path {*}$tone]]

set transistor_decisions [lmap level $levels_read {lindex $level 0}]
set model_decisions [lmap clock $fed {dict get $clock err_pos}]
set agree_pct [meas::decisions_agree $transistor_decisions $model_decisions]
set shifted_pct [meas::decisions_agree $transistor_decisions [lmap clock $shifted {dict get $clock err_pos}]]
set code_steps [expr {abs([lindex $codes end] - [dict get [lindex $closed end] code])}]
set model_error_us [meas::itd_error [lmap clock $closed {dict get $clock code}] $lsb_us $tau_us $last]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set error_us [meas::itd_error $codes $lsb_us $tau_us $last]
set settled [lrange $e_list end-[expr {$last - 1}] end]
set smallest [meas::smallest [lmap e $settled {expr {abs($e)}}]]

meas::figure itd_err_us [expr {abs($error_us)}]
meas::figure itd_bias_us $error_us
meas::figure final_code [lindex $codes end]
meas::figure smallest_e_mv [expr {$smallest * 1e3}]
meas::figure logic_slips $logic_slips
meas::figure against_e $against
meas::figure against_e_strobe $against_late
meas::figure agree_pct $agree_pct
meas::figure code_steps $code_steps
meas::figure agree_shifted_pct $shifted_pct
meas::figure model_code [dict get [lindex $closed end] code]
meas::figure model_itd_err_us [expr {abs($model_error_us)}]
meas::figure model_itd_bias_us $model_error_us
meas::figure run_s $seconds
meas::figure iterations_per_clock [expr {[bench::iterations $log] / double($nclk)}]
