# ------------------------------------------------------------------------------
# lms_bench.tcl
# Self-checking RTL bench of lms_update in Icarus
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts icarus.tcl]

set sources [lmap path {rtl/lms_update.sv benches/lms_reference.sv benches/lms_bench.sv} {
    file join $root $path
}]
set log [icarus::run $env(SIGNOFF_DIR) lms_bench $sources]

foreach line [split $log \n] {
    if {[string match FAIL* $line]} {
        puts $line
    }
}
if {[icarus::count $log checks] == 0} {
    error "lms_bench: no check ran"
}
puts "failures = [icarus::count $log failures]"
