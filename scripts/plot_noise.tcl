# ------------------------------------------------------------------------------
# plot_noise.tcl
# xi10 input-referred noise density
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/plot_noise.tcl ?-corner NAME? ?-output PNG? RUN
#
# RUN is a signoff output folder holding spec/noise/CORNER. Both .noise
# parts are drawn as the bench integrates them, from fs/2 up, and the
# sampled density below fs/2 is the flat level whose integral over the
# band is the bench's xi10_uvrms.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts plot.tcl]

set corner tt
set output [file join $root doc noise_spectrum.png]
set runs   {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -corner {set argv [lassign $argv corner]}
        -output {set argv [lassign $argv output]}
        -*      {error "plot_noise: unknown option $word"}
        default {lappend runs $word}
    }
}
if {[llength $runs] != 1} {
    error "plot_noise: give exactly one run folder, got [llength $runs]"
}

set band_lo 100.0
set band_hi 1000.0
set f_start 10.0

# ------------------------------------------------------------------------------
# Spectra and figures
# ------------------------------------------------------------------------------
set dir [file join [lindex $runs 0] spec noise $corner]
set log_path [file join $dir command.log]
set log [plot::read_file $log_path]
set in_band [expr {[plot::figure $log xi10_uvrms $log_path] * 1e-6}]

# Each spectrum must integrate to its own figure, so that a spectrum left
# from another run is caught.
set spectra {}
foreach {part figure} {reset reset_uv amplify amplify_uv} {
    set table [meas::read_table [file join $dir noise_$part.dat]]
    foreach key [list frequency $part] {
        if {![dict exists $table $key]} {
            error "plot_noise: noise_$part.dat has no $key column"
        }
    }
    set f [dict get $table frequency]
    set density [dict get $table $part]
    set rms [meas::band_rms $f $density [lindex $f 0] [lindex $f end]]
    set expected [expr {[plot::figure $log $figure $log_path] * 1e-6}]
    if {abs($rms / $expected - 1) > 0.02} {
        error [format "plot_noise: noise_%s.dat integrates to %.4g uV, the log gives %s = %.4g uV" \
            $part [expr {$rms * 1e6}] $figure [expr {$expected * 1e6}]]
    }
    dict set spectra $part [list $f $density]
}

set f_half [lindex [dict get $spectra reset] 0 0]
set f_stop [expr {10 ** ceil(log10([lindex [dict get $spectra reset] 0 end]) - 1e-9)}]
set sampled [expr {$in_band / sqrt($band_hi - $band_lo)}]

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
set series [list \
    [dict create name sampled \
        title [format "sampled, %.1f uVrms in band" [expr {$in_band * 1e6}]] \
        x [list $f_start $f_half] y [list $sampled $sampled] with "lines lw 2.5 lc rgb 'black'"] \
    [dict create name reset title "reset (phi1), frozen charge" \
        x [lindex [dict get $spectra reset] 0] y [lindex [dict get $spectra reset] 1]] \
    [dict create name amplify title "amplify (phi2), output over gain" \
        x [lindex [dict get $spectra amplify] 0] y [lindex [dict get $spectra amplify] 1]]]

set band_label [format "band %g Hz to %g kHz" $band_lo [expr {$band_hi / 1e3}]]
set settings [dict create \
    title  "Noise bench, xi10 input-referred, corner $corner" \
    xlabel "Frequency (Hz)" \
    ylabel "Noise density (V/sqrt(Hz))" \
    logx   1 \
    logy   1 \
    xrange [list $f_start $f_stop] \
    key    "top right" \
    extra  [list \
        "set object 1 rect from $band_lo, graph 0 to $band_hi, graph 1 behind fillcolor rgb '#dde6f0' fillstyle solid noborder" \
        "set label 1 [plot::quote $band_label] at [expr {sqrt($band_lo * $band_hi)}], graph 0.95 center"]]

plot::xy [file join $root build plots] noise_spectrum $output $settings $series
puts [format "plot_noise: %s from %s, %.3g V/sqrt(Hz) sampled in band" $corner $dir $sampled]
puts "plot_noise: wrote $output"
