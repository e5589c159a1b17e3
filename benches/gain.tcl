# ------------------------------------------------------------------------------
# gain.tcl
# Gradient gain error from the ramp run
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set vdd $env(SIGNOFF_VDD)
set fs_khz $env(SIGNOFF_FS_KHZ)
set tclk [expr {$fs_khz > 8 ? 62.5e-6 : 500e-6}]

# 2 C1/C2 from the schematic: five units over one
set ideal 10.0

set data [bench::distinct [meas::read_table [file join $dir gain.dat]]]
set time [dict get $data time]
set samples [bench::strobe_samples $data $vdd v(strobe) {v(outp) v(outn)}]

# The input seen by a strobe is the mean of x+ - x- at that strobe and half
# a period before; the first two clocks settle the reference.
set x {}
set y {}
foreach sample [lrange $samples 2 end] {
    lassign $sample ts outp outn
    set times [list $ts [expr {$ts - $tclk / 2}]]
    set diff [lmap xp [meas::at $time [dict get $data v(micp)] $times] xn [meas::at $time [dict get $data v(micn)] $times] {
        expr {$xp - $xn}
    }]
    lappend x [meas::mean $diff]
    lappend y [expr {$outp - $outn}]
}
if {[llength $x] < 10} {
    error "gain: only [llength $x] strobes in the ramp"
}

set gain [dict get [meas::line_fit $x $y] slope]
meas::figure xi10_gain $gain
meas::figure xi10_err_pct [expr {100.0 * abs($gain / $ideal - 1.0)}]

# extracted coupling of each side, from the netlist that the run simulated
set netlist [file join $dir cells.spice]
set handle [open $netlist]
set extracted [regexp -line {^\*\s+xi10_stage, extracted by} [read $handle]]
close $handle

set coupling [dict create p 0.0 n 0.0]
foreach line [bench::subckt_lines $netlist xi10_stage] {
    if {![regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
        continue
    }
    foreach side {p n} {
        if {[lsort [list $a $b]] eq [lsort [list sum$side out$side]]} {
            dict set coupling $side [expr {[dict get $coupling $side] + $value}]
        }
    }
}
if {!$extracted} {
    error "gain: cells.spice holds no extracted xi10_stage"
}

meas::figure sump_outp_ff [expr {[dict get $coupling p] * 1e15}]
meas::figure sumn_outn_ff [expr {[dict get $coupling n] * 1e15}]
