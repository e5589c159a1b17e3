# ------------------------------------------------------------------------------
# lms_flow.tcl
# Routing violations and corner slack of the routed lms_update
# ------------------------------------------------------------------------------
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]

set dir $env(SIGNOFF_DIR)
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 lms_update base]
set reports [file join $work reports ihp-sg13g2 lms_update base]
set logs [file join $work logs ihp-sg13g2 lms_update base]
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]

proc read_text {path} {
    if {![file exists $path]} {
        error "lms_flow: $path is missing (make flow)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

# The router's report lists each violation as a type line followed by indented
# source and box lines. An empty report means a clean route.
proc drc_count {path} {
    set count 0
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type: *" $line]} {
            incr count
            set inside 1
        } elseif {!$inside || ![regexp {^\s} $line]} {
            error "lms_flow: unexpected line in $path: $line"
        }
    }
    return $count
}

set violations [drc_count [file join $reports 5_route_drc.rpt]]

# The router's own metric must agree, so that a stale or cut report shows.
set metrics [json::json2dict [read_text [file join $logs 5_2_route.json]]]
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    error "lms_flow: 5_2_route.json has no detailedroute__route__drc_errors"
}
set counted [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $counted] || $counted != $violations} {
    error "lms_flow: the DRC report lists $violations violations, the router's metric $counted"
}

# ------------------------------------------------------------------------------
# Slack, one corner a session
# ------------------------------------------------------------------------------

proc corner_slack {corner library} {
    global dir results
    foreach product {6_final.odb 6_final.sdc 6_final.spef} {
        read_text [file join $results $product]
    }
    set script [file join $dir sta_$corner.tcl]
    set log [file join $dir sta_$corner.log]
    set handle [open $script w]
    puts $handle [string map [list @LIB@ $library @RESULTS@ $results] {
read_liberty @LIB@
read_db @RESULTS@/6_final.odb
read_sdc @RESULTS@/6_final.sdc
read_spef @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation
puts "constraints_clean = [check_setup -verbose]"
puts "setup_ns = [sta::worst_slack -max]"
puts "hold_ns = [sta::worst_slack -min]"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
}]
    close $handle

    if {[catch {exec openroad -exit -no_splash -threads 1 $script > $log 2>@1} message]} {
        error "lms_flow: openroad failed at $corner ($message), see $log"
    }
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp {^\[ERROR|^Error} $line]} {
            error "lms_flow: openroad reported \"$line\" at $corner, see $log"
        }
    }

    foreach kind {unannotated {partially unannotated}} {
        if {![regexp "Found (\\d+) $kind drivers" $text -> count]} {
            error "lms_flow: no parasitic annotation count at $corner, see $log"
        }
        if {$count != 0} {
            error "lms_flow: $count $kind drivers at $corner, see $log"
        }
    }
    if {![regexp -line {^constraints_clean = 1$} $text]} {
        error "lms_flow: check_setup found unconstrained or unclocked paths at $corner, see $log"
    }

    set slack {}
    foreach check {setup hold} {
        if {![regexp -line "^${check}_ns = (\\S+)$" $text -> value]
            || ![string is double -strict $value] || abs($value) > 1e6} {
            error "lms_flow: no $check slack at $corner, see $log"
        }
        lappend slack $value
    }
    tcl::mathfunc::min {*}$slack
}

set slow [corner_slack slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib]]
set fast [corner_slack fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]]

meas::figure route_violations $violations
meas::figure slack_slow_ns $slow
meas::figure slack_fast_ns $fast
