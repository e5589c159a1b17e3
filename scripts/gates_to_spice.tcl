#!/usr/bin/env tclsh
# ============================================================================
# gates_to_spice.tcl  Gate-level Verilog netlist to SPICE subcircuit
# ============================================================================

# Usage: tclsh gates_to_spice.tcl -cells CELLS.spice [-subckt NAME] NETLIST.v OUTPUT.spice

package require Tcl 8.6
package require cmdline

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "gates_to_spice: error: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------------

# Returns a dict: cell -> {pins {...} devices N}
proc read_cells {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot open cell library $path: $channel"
    }
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]

        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            if {[dict exists $cells $current]} {
                fail "cell $current is defined twice in $path"
            }
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    break
                }
                lappend pins $word
            }
            dict set cells $current [dict create pins $pins devices 0]
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^[xm]} $keyword]} {
            if {[regexp -nocase {\msg13_\w*mos\w*\M} $line]} {
                set multiplier 1
                regexp -nocase {\mm=(\d+)} $line -> multiplier
                dict with cells $current {
                    incr devices $multiplier
                }
            }
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt found in $path"
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Verilog tokens
# ----------------------------------------------------------------------------

# Returns a list of {kind text line}; kinds are id, num, sym.
proc tokenize {text} {
    set tokens {}
    set line 1
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]

        if {$c eq "\n"} {
            incr line
            incr i
            continue
        }
        if {[string is space $c]} {
            incr i
            continue
        }

        # Comments and attributes
        set two [string range $text $i [expr {$i + 1}]]
        if {$two eq "//"} {
            set end [string first \n $text $i]
            set i [expr {$end < 0 ? $length : $end}]
            continue
        }
        if {$two eq "/*" || $two eq "(*"} {
            set close [expr {$two eq "/*" ? "*/" : "*)"}]
            set end [string first $close $text [expr {$i + 2}]]
            if {$end < 0} {
                fail "line $line: unterminated $two"
            }
            incr line [regexp -all \n [string range $text $i $end]]
            set i [expr {$end + 2}]
            continue
        }

        # Escaped identifiers run to the next white space
        if {$c eq "\\"} {
            regexp -start $i -indices {\\\S+} $text range
            lappend tokens [list id [string range $text {*}$range] $line]
            set i [expr {[lindex $range 1] + 1}]
            continue
        }
        if {[regexp -start $i -indices {\A[A-Za-z_][A-Za-z0-9_$]*} $text range]} {
            lappend tokens [list id [string range $text {*}$range] $line]
            set i [expr {[lindex $range 1] + 1}]
            continue
        }
        if {[regexp -start $i -indices \
                 {\A[0-9]*[ \t]*'[sS]?[bBoOdDhH][ \t]*[0-9a-fA-FxXzZ_?]+|\A[0-9][0-9_]*} \
                 $text range]} {
            set number [string range $text {*}$range]
            lappend tokens [list num [string map {" " "" \t ""} $number] $line]
            set i [expr {[lindex $range 1] + 1}]
            continue
        }
        if {[string first $c "()\[\]:;,.={}#"] >= 0} {
            lappend tokens [list sym $c $line]
            incr i
            continue
        }
        fail "line $line: unexpected character '$c'"
    }
    return $tokens
}

# ----------------------------------------------------------------------------
# Parser state
# ----------------------------------------------------------------------------

namespace eval parse {
    variable tokens {}
    variable position 0
    variable module ""
    variable ports {}
    variable direction [dict create]
    variable range [dict create]
    variable instances {}
    variable aliases {}
}

proc parse::peek {{offset 0}} {
    variable tokens
    variable position
    set token [lindex $tokens [expr {$position + $offset}]]
    if {$token eq ""} {
        return [list eof "" end]
    }
    return $token
}

proc parse::next {} {
    variable position
    set token [peek]
    incr position
    return $token
}

proc parse::expect {text} {
    lassign [next] kind found line
    if {$found ne $text} {
        fail "line $line: expected '$text', found '$found'"
    }
}

proc parse::identifier {} {
    lassign [next] kind text line
    if {$kind ne "id"} {
        fail "line $line: expected an identifier, found '$text'"
    }
    return $text
}

proc parse::integer {} {
    lassign [next] kind text line
    if {$kind ne "num" || ![string is digit -strict [string map {_ ""} $text]]} {
        fail "line $line: expected a plain integer, found '$text'"
    }
    return [scan [string map {_ ""} $text] %d]
}

# ----------------------------------------------------------------------------
# Module structure
# ----------------------------------------------------------------------------

proc parse::netlist {} {
    variable module

    lassign [peek] kind text line
    while {$kind ne "eof"} {
        if {$text ne "module"} {
            fail "line $line: expected 'module', found '$text'"
        }
        if {$module ne ""} {
            fail "line $line: more than one module; the netlist must be flat"
        }
        module_body
        lassign [peek] kind text line
    }
    if {$module eq ""} {
        fail "no module found"
    }
}

proc parse::module_body {} {
    variable module
    variable ports

    expect module
    set module [identifier]
    if {[lindex [peek] 1] eq "#"} {
        fail "line [lindex [peek] 2]: module parameters are not supported"
    }
    expect (
    if {[lindex [peek] 1] ne ")"} {
        while 1 {
            lassign [peek] kind text line
            if {$text in {input output inout}} {
                fail "line $line: ANSI-style port declarations are not supported"
            }
            lappend ports [identifier]
            if {[lindex [peek] 1] ne ","} {
                break
            }
            next
        }
    }
    expect )
    expect ";"

    while 1 {
        lassign [peek] kind text line
        switch -- $text {
            endmodule {
                next
                return
            }
            input - output - inout - wire {
                declaration
            }
            assign {
                assignment
            }
            default {
                if {$kind eq "id" && [lindex [peek 1] 0] eq "id"} {
                    instance
                } else {
                    fail "line $line: unsupported construct starting with '$text'"
                }
            }
        }
    }
}

proc parse::declaration {} {
    variable direction
    variable range

    lassign [next] kind keyword line
    if {$keyword ne "wire" && [lindex [peek] 1] eq "wire"} {
        next
    }
    if {[lindex [peek] 1] in {signed reg}} {
        fail "line $line: '[lindex [peek] 1]' declarations are not supported"
    }

    set bounds {}
    if {[lindex [peek] 1] eq "\["} {
        next
        set msb [integer]
        expect :
        set lsb [integer]
        expect \]
        set bounds [list $msb $lsb]
    }

    while 1 {
        set name [identifier]
        if {[dict exists $range $name] && [dict get $range $name] ne $bounds} {
            fail "line $line: '$name' declared twice with different ranges"
        }
        dict set range $name $bounds
        if {$keyword ne "wire"} {
            dict set direction $name $keyword
        }
        lassign [next] kind text line
        if {$text eq ";"} {
            break
        }
        if {$text ne ","} {
            fail "line $line: expected ',' or ';' in declaration, found '$text'"
        }
    }
}

proc parse::assignment {} {
    variable aliases

    lassign [next] kind keyword line
    set left [expression]
    expect =
    set right [expression]
    expect ";"

    if {[llength $left] != [llength $right]} {
        fail "line $line: assign of [llength $right] bits to [llength $left] bits"
    }
    foreach a $left b $right {
        lappend aliases [list $a $b $line]
    }
}

proc parse::instance {} {
    variable instances

    lassign [peek] kind cell line
    next
    set name [identifier]
    expect (
    set connections [dict create]
    if {[lindex [peek] 1] ne ")"} {
        while 1 {
            lassign [peek] kind text line
            if {$text ne "."} {
                fail "line $line: instance $name uses positional connections"
            }
            next
            set pin [identifier]
            expect (
            if {[lindex [peek] 1] eq ")"} {
                fail "line $line: pin $pin of instance $name ($cell) is unconnected"
            }
            set bits [expression]
            expect )
            if {[llength $bits] != 1} {
                fail "line $line: pin $pin of instance $name takes [llength $bits] bits"
            }
            if {[dict exists $connections $pin]} {
                fail "line $line: pin $pin of instance $name connected twice"
            }
            dict set connections $pin [lindex $bits 0]
            if {[lindex [peek] 1] ne ","} {
                break
            }
            next
        }
    }
    expect )
    expect ";"
    lappend instances [list $cell $name $connections $line]
}

# Returns the list of net bits, most significant first. Bits are named
# "name" for scalars and "name\[index\]" for vector bits.
proc parse::expression {} {
    variable range

    lassign [peek] kind text line
    if {$kind eq "num"} {
        fail "line $line: constant '$text' in the netlist; map constants to tie cells"
    }
    if {$text eq "\{"} {
        next
        set bits {}
        while 1 {
            lappend bits {*}[expression]
            lassign [next] kind text line
            if {$text eq "\}"} {
                return $bits
            }
            if {$text ne ","} {
                fail "line $line: expected ',' or '\}' in concatenation, found '$text'"
            }
        }
    }

    set name [identifier]
    if {![dict exists $range $name]} {
        fail "line $line: net '$name' is not declared"
    }
    set bounds [dict get $range $name]

    if {[lindex [peek] 1] ne "\["} {
        if {$bounds eq {}} {
            return [list $name]
        }
        lassign $bounds msb lsb
        return [bit_range $name $msb $lsb]
    }

    next
    set high [integer]
    set low $high
    if {[lindex [peek] 1] eq ":"} {
        next
        set low [integer]
    }
    expect \]
    if {$bounds eq {}} {
        fail "line $line: select on scalar net '$name'"
    }
    lassign $bounds msb lsb
    foreach index [list $high $low] {
        if {$index > max($msb, $lsb) || $index < min($msb, $lsb)} {
            fail "line $line: index $index outside $name\[$msb:$lsb\]"
        }
    }
    return [bit_range $name $high $low]
}

proc parse::bit_range {name from to} {
    set bits {}
    set step [expr {$from >= $to ? -1 : 1}]
    for {set i $from} {$i != $to + $step} {incr i $step} {
        lappend bits "$name\[$i\]"
    }
    return $bits
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

namespace eval nets {
    variable parent [dict create]
}

proc nets::find {bit} {
    variable parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

# Merges the classes of two bits, keeping a port bit as the representative.
proc nets::merge {a b line portbits} {
    variable parent
    set a [find $a]
    set b [find $b]
    if {$a eq $b} {
        return
    }
    set a_port [dict exists $portbits $a]
    set b_port [dict exists $portbits $b]
    if {$a_port && $b_port} {
        fail "line $line: assign shorts ports $a and $b, which a subcircuit cannot express without a resistor"
    }
    if {$b_port} {
        dict set parent $a $b
    } else {
        dict set parent $b $a
    }
}

# SPICE node name of a bit: "itd\[3\]" becomes itd3 for ports, escaped and
# indexed internal names lose their punctuation.
proc nets::spice_name {bit portbits} {
    if {[dict exists $portbits $bit]} {
        return [dict get $portbits $bit]
    }
    set name [string trimleft $bit \\]
    regsub -all {\[(\d+)\]$} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set options {
    {cells.arg  ""  "cell library SPICE file"}
    {subckt.arg ""  "subcircuit name (default: module name with _gates)"}
}
set usage "-cells CELLS.spice \[-subckt NAME\] NETLIST.v OUTPUT.spice"
if {[catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
    puts stderr $message
    exit 1
}
if {[llength $argv] != 2 || $option(cells) eq ""} {
    puts stderr [cmdline::usage $options $usage]
    exit 1
}
lassign $argv netlist_path output_path

set cells [read_cells $option(cells)]

if {[catch {open $netlist_path r} channel]} {
    fail "cannot open netlist $netlist_path: $channel"
}
set parse::tokens [tokenize [read $channel]]
close $channel
parse::netlist

set module $parse::module
set subckt [expr {$option(subckt) eq "" ? "${module}_gates" : $option(subckt)}]

# Ports, vectors expanded from the lowest index
set portbits [dict create]
set portorder {}
foreach port $parse::ports {
    if {![dict exists $parse::direction $port]} {
        fail "port '$port' has no direction"
    }
    set bounds [dict get $parse::range $port]
    if {$bounds eq {}} {
        set bits [list $port]
    } else {
        lassign $bounds msb lsb
        set bits [parse::bit_range $port [expr {min($msb, $lsb)}] [expr {max($msb, $lsb)}]]
    }
    foreach bit $bits {
        set name [string map {\[ "" \] ""} [string trimleft $bit \\]]
        dict set portbits $bit $name
        lappend portorder $bit
    }
}
foreach name [dict keys $parse::direction] {
    if {$name ni $parse::ports} {
        fail "'$name' has a direction but is not in the port list"
    }
}

# Aliases from assign statements
foreach alias $parse::aliases {
    lassign $alias a b line
    nets::merge $a $b $line $portbits
}

# Supply names must stay free
set reserved {vdd vss 0}
foreach bit $portorder {
    if {[string tolower [dict get $portbits $bit]] in $reserved} {
        fail "port '$bit' clashes with a supply node name"
    }
}

# Instances
set body {}
set used [dict create]
set nodes [dict create]
set counts [dict create]
set transistors 0
foreach instance $parse::instances {
    lassign $instance cell name connections line
    if {![dict exists $cells $cell]} {
        fail "line $line: cell '$cell' of instance $name is not in $option(cells)"
    }
    set pins [dict get $cells $cell pins]

    foreach pin [dict keys $connections] {
        if {$pin ni $pins || [string toupper $pin] in {VDD VSS}} {
            fail "line $line: instance $name connects pin $pin, which $cell does not have"
        }
    }

    # Cell supply pins go to the subcircuit supply ports
    set words [list]
    foreach pin $pins {
        switch -- [string toupper $pin] {
            VDD     { lappend words vdd }
            VSS     { lappend words vss }
            default {
                if {![dict exists $connections $pin]} {
                    fail "line $line: pin $pin of instance $name ($cell) is unconnected"
                }
                set bit [nets::find [dict get $connections $pin]]
                set node [nets::spice_name $bit $portbits]
                set key [string tolower $node]
                if {$key in $reserved} {
                    fail "line $line: net '$bit' clashes with a supply node name"
                }
                if {[dict exists $nodes $key] && [dict get $nodes $key] ne $bit} {
                    fail "nets '[dict get $nodes $key]' and '$bit' both map to node $node"
                }
                dict set nodes $key $bit
                dict incr used $bit
                lappend words $node
            }
        }
    }

    set xname "x[string tolower [nets::spice_name $name {}]]"
    if {[dict exists $counts instance,$xname]} {
        fail "line $line: instance names collide at $xname"
    }
    dict set counts instance,$xname 1
    dict incr counts cell,$cell
    incr transistors [dict get $cells $cell devices]
    lappend body "$xname [join $words] $cell"
}

if {[llength $body] == 0} {
    fail "module $module has no cell instances"
}
foreach bit $portorder {
    if {![dict exists $used [nets::find $bit]]} {
        fail "port $bit reaches no cell"
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set ports [list]
foreach bit $portorder {
    lappend ports [dict get $portbits $bit]
}
lappend ports vdd vss

set header {}
lappend header "* Generated by scripts/gates_to_spice.tcl from [file tail $netlist_path]. Do not edit."
lappend header "* Module $module, [llength $body] cells, $transistors transistors."
lappend header "* Cells from [file tail $option(cells)], which the deck must include."
lappend header "*"
foreach key [lsort [dict keys $counts cell,*]] {
    lappend header [format "* %-22s %4d" [string range $key 5 end] [dict get $counts $key]]
}

set lines [list {*}$header ""]
set portline ".subckt $subckt"
foreach port $ports {
    if {[string length "$portline $port"] > 78} {
        lappend lines $portline
        set portline "+"
    }
    append portline " $port"
}
lappend lines $portline
lappend lines {*}$body
lappend lines ".ends $subckt"

set temporary "$output_path.tmp"
set channel [open $temporary w]
puts $channel [join $lines \n]
close $channel
file rename -force $temporary $output_path

puts "gates_to_spice: $subckt: [llength $body] cells, $transistors transistors"
