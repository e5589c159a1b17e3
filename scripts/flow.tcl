# ------------------------------------------------------------------------------
# flow.tcl
# Stock OpenROAD flow run of lms_update
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set config [file join $root flow lms_update config.mk]
set results [file join $work results ihp-sg13g2 lms_update base]

if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not hold OpenROAD-flow-scripts"
    exit 1
}

# A make above this script would pass its own flags and variables down.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# Every run starts empty, because ORFS does not track the design config.
file delete -force $work
file mkdir $work

# The CDL rule reads 6_final.sdc without naming it, so finish goes first.
set status [catch {
    exec make -C $env(FLOW_HOME) --no-print-directory \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 \
        finish [file join $results 6_final.cdl] \
        > [file join $work flow.log] 2>@1
} message]

if {$status} {
    puts stderr "flow: make failed, see [file join $work flow.log]"
    puts stderr [join [lrange [split $message \n] end-20 end] \n]
    exit 1
}
foreach product {6_final.odb 6_final.sdc 6_final.spef 6_final.cdl} {
    if {![file exists [file join $results $product]]} {
        puts stderr "flow: $product was not written"
        exit 1
    }
}
puts "flow: [file join $results 6_final.cdl]"
