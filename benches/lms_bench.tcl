# ------------------------------------------------------------------------------
# lms_bench.tcl
# Self-checking RTL bench of lms_update in Icarus
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts icarus.tcl]

source [file join $root scripts model.tcl]

# the model's files, less its own testbench
set sources [lsearch -all -inline -not [model::sources] *_tb.sv]
foreach path {benches/lms_reference.sv benches/lms_bench.sv} {
    lappend sources [file join $root $path]
}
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
