# ------------------------------------------------------------------------------
# dac_map.tcl
# Plates on the wrong node, code by code
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts dac.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

set data [bench::distinct [meas::read_table [file join $dir dac_map.dat]]]
set plates_p {v(dacp0) v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6)}
set plates_n {v(dacn0) v(dacn1) v(dacn2) v(dacn3) v(dacn4) v(dacn5) v(dacn6)}

# every strobe but the first, read 20 ns ahead as the comparators see it
set samples [lrange [bench::strobe_samples $data $vdd v(strobe) \
    [list v(dout) v(vref) {*}$plates_p {*}$plates_n]] 1 end]
if {[llength $samples] != 17} {
    error "dac_map: [llength $samples] strobes after the first, expected 17"
}
set times [lmap sample $samples {lindex $sample 0}]
set levels [bench::levels $data $vdd {v(sgn) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6)} $times]

set reads {}
foreach sample $samples level $levels {
    set voltages [lassign $sample time dout vref]
    set bits [lassign $level sign]
    lappend reads [dict create sign $sign bits $bits dout $dout vref $vref \
        p [lrange $voltages 0 6] n [lrange $voltages 7 13]]
}

set apart [meas::smallest [lmap read $reads {
    expr {abs([dict get $read dout] - [dict get $read vref])}
}]]
meas::figure dout_apart_mv [expr {$apart * 1e3}]
meas::figure wrong_plates [dac::wrong_plates $reads]
