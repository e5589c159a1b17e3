# ------------------------------------------------------------------------------
# model_itd.tcl
# Model ITD on broadband noise, and its delay sweeps
# ------------------------------------------------------------------------------
# Parameters come from block runs of both modes at this corner. The figure
# is the ITD error on seeded broadband noise at 35 dB input SNR. The sweeps
# across one DAC step and over the whole range are printed as records and
# written to itd_sweep.txt for the datasheet.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts model.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

set lsb_us   [expr {2 * 29.15 / 4096}]
set step_us  [expr {16 * $lsb_us}]

# The comparators' trip points are read in 16 kHz mode only. Their staircase
# would take 31 more clocks of 500 us, and at 2 kHz a trip of 0.1 mV moves
# the balance by about 0.1 us, which the range sweep does not resolve.
set vvp [model::compile $dir]
foreach fs_khz {16 2} {
    set path($fs_khz) [file join $dir parameters_$fs_khz.txt]
    set parameters [model::measure $dir $vdd $fs_khz $vvp [expr {$fs_khz > 8}]]
    model::write_parameters $path($fs_khz) $parameters
    dict for {name value} $parameters {
        puts [format "parameter %-2s kHz %-14s %.6g" $fs_khz $name $value]
    }
}

# Mean code of the last count clocks of a model run, in us
proc settled_us {trace count} {
    global lsb_us
    set codes [lmap clock [lrange $trace end-[expr {$count - 1}] end] {dict get $clock code}]
    expr {[meas::mean $codes] * $lsb_us}
}

set records [open [file join $dir itd_sweep.txt] w]
puts $records "# sweep mode_khz tau_us settled_us error_us"

# ------------------------------------------------------------------------------
# Broadband noise
# ------------------------------------------------------------------------------

# Noise of 35 mV rms over 100 Hz to 1.5 kHz peaks near the 100 mV full
# scale. The code needs about 2100 clocks to reach 29 us from reset, so the
# delays stay within 20 us and the last 1024 of 4096 clocks are read.
set errors {}
foreach tau_us {-19.3 -11.7 -4.9 -0.6 2.3 7.8 13.1 18.4} seed {11 12 13 14 15 16 17 18} {
    set trace [model::run $vvp [file join $dir noise_$seed.log] 4096 \
        [list +parameters=$path(16) +fs_khz=16 +noise_rms=0.035 +band_low=100 \
            +band_high=1500 +snr_db=35 +seed=$seed +tau_us=$tau_us]]
    set codes [lmap clock [lrange $trace end-1023 end] {dict get $clock code}]
    foreach code $codes {
        lappend errors [expr {$code * $lsb_us - $tau_us}]
    }
    set error_us [expr {[settled_us $trace 1024] - $tau_us}]
    puts [format "noise  tau_us %7.3f  seed %2d  mean_error_us %7.3f" $tau_us $seed $error_us]
    puts $records [format "noise 16 %.4f %.4f %.4f" $tau_us [expr {$tau_us + $error_us}] $error_us]
}

# ------------------------------------------------------------------------------
# Tone sweeps
# ------------------------------------------------------------------------------

# Across DAC level 6 in eighths of a step, 1 kHz tone, 192 clocks as in the
# channel; the mean of the last 64 codes must lie within half a step
foreach eighth {0 1 2 3 4 5 6 7 8} {
    set tau_us [expr {(6 + $eighth / 8.0) * $step_us}]
    set trace [model::run $vvp [file join $dir step_$eighth.log] 192 \
        [list +parameters=$path(16) +fs_khz=16 +amp_v=0.1 +tone_hz=1000 +tau_us=$tau_us]]
    set error_us [expr {[settled_us $trace 64] - $tau_us}]
    puts [format "step   tau_us %7.3f  error_us %7.3f  error_steps %6.3f" \
        $tau_us $error_us [expr {$error_us / $step_us}]]
    puts $records [format "step 16 %.4f %.4f %.4f" $tau_us [expr {$tau_us + $error_us}] $error_us]
}

# Over the whole range in both modes, from reset, 2400 clocks
foreach fs_khz {16 2} tone_hz {1000 250} {
    for {set tau_us -28.0} {$tau_us <= 28.0} {set tau_us [expr {$tau_us + 4.0}]} {
        set name range_${fs_khz}_[string map {- m . p} $tau_us]
        set trace [model::run $vvp [file join $dir $name.log] 2400 \
            [list +parameters=$path($fs_khz) +fs_khz=$fs_khz +amp_v=0.1 +tone_hz=$tone_hz \
                +tau_us=$tau_us]]
        set error_us [expr {[settled_us $trace 256] - $tau_us}]
        puts [format "range  %2s kHz  tau_us %7.3f  error_us %7.3f" $fs_khz $tau_us $error_us]
        puts $records [format "range %s %.4f %.4f %.4f" $fs_khz $tau_us [expr {$tau_us + $error_us}] $error_us]
    }
}
close $records

meas::figure itd_rms_us [meas::rms $errors]
