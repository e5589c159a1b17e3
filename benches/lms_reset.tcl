# ------------------------------------------------------------------------------
# lms_reset.tcl
# Reset of lms_update from unknown inputs in Icarus
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts icarus.tcl]

set sources [lmap path {rtl/lms_update.sv benches/lms_reset.sv} {
    file join $root $path
}]
set log [icarus::run $env(SIGNOFF_DIR) lms_reset $sources]

if {[icarus::count $log checks] == 0} {
    error "lms_reset: no output was checked"
}
puts "unknown_outputs = [icarus::count $log unknown_outputs]"
