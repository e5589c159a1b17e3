# ------------------------------------------------------------------------------
# plot.tcl
# Data files and gnuplot runs for the datasheet plots
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval plot {
    variable terminal {}
    variable width    640
    variable height   400
    variable max_abs  1.7976931348623157e308
}

proc plot::gnuplot {} {
    global env
    if {[info exists env(GNUPLOT)]} {
        return $env(GNUPLOT)
    }
    return gnuplot
}

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

# Tcl reads nan and inf as doubles, so both are caught here.
proc plot::Finite {value} {
    variable max_abs
    if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size]} {
        return 0
    }
    return [expr {$size <= $max_abs}]
}

# Text of a whitespace table, a # line of column names first. Every
# column must have as many values as the first, and every value must be a
# finite number, so that gnuplot never drops a point unnoticed.
proc plot::data_text {names columns} {
    if {[llength $names] == 0 || [llength $names] != [llength $columns]} {
        error "plot: [llength $names] column names for [llength $columns] columns"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "plot: column name \"$name\" is not one word"
        }
    }
    set rows [llength [lindex $columns 0]]
    if {$rows == 0} {
        error "plot: column [lindex $names 0] has no values"
    }
    foreach name $names column $columns {
        if {[llength $column] != $rows} {
            error "plot: column $name has [llength $column] values, [lindex $names 0] has $rows"
        }
        foreach value $column {
            if {![Finite $value]} {
                error "plot: column $name holds \"$value\", not a finite number"
            }
        }
    }

    set text "# [join $names { }]\n"
    for {set row 0} {$row < $rows} {incr row} {
        set fields [lmap column $columns {format %.9g [lindex $column $row]}]
        append text [join $fields { }] \n
    }
    return $text
}

proc plot::write_data {path names columns} {
    set text [data_text $names $columns]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Script text
# ------------------------------------------------------------------------------

# gnuplot string literal. Single quotes take everything but a single quote
# literally, which is doubled.
proc plot::quote {text} {
    if {[string first \n $text] >= 0} {
        error "plot: a gnuplot string cannot hold a newline: \"$text\""
    }
    return '[string map {' ''} $text]'
}

# Script for an xy plot of series, each a dict with a data file (file), its
# legend (title) and a gnuplot style (with, lines by default). Settings:
# output, terminal, title, xlabel, ylabel, logx, logy, xrange, yrange, key
# and extra, a list of gnuplot lines placed ahead of the plot command.
proc plot::xy_script {settings series} {
    variable width
    variable height
    set known {output terminal title xlabel ylabel logx logy xrange yrange key extra}
    dict for {key value} $settings {
        if {$key ni $known} {
            error "plot: unknown setting \"$key\""
        }
    }
    foreach key {output terminal} {
        if {![dict exists $settings $key]} {
            error "plot: setting \"$key\" is missing"
        }
    }
    if {[llength $series] == 0} {
        error "plot: no series to draw"
    }
    set settings [dict merge {title {} xlabel {} ylabel {} logx 0 logy 0 xrange {} yrange {} key {top right} extra {}} $settings]

    # Enhanced text is off so that names such as ss_cold print as written.
    set terminal [dict get $settings terminal]
    set lines {}
    lappend lines "set terminal $terminal noenhanced size $width,$height [Font $terminal]"
    lappend lines "set output [quote [dict get $settings output]]"
    foreach key {title xlabel ylabel} {
        lappend lines "set $key [quote [dict get $settings $key]]"
    }
    lappend lines "set key [dict get $settings key]"
    lappend lines "set grid"

    # axes
    foreach axis {x y} {
        if {[dict get $settings log$axis]} {
            lappend lines "set logscale $axis"
            lappend lines "set format $axis '%.0s%c'"
        }
        set range [dict get $settings ${axis}range]
        if {[llength $range]} {
            if {[llength $range] != 2} {
                error "plot: ${axis}range must be two values, got \"$range\""
            }
            lassign $range low high
            lappend lines "set ${axis}range \[$low:$high\]"
        }
    }
    lappend lines {*}[dict get $settings extra]

    # series
    set parts {}
    foreach item $series {
        foreach key {file title} {
            if {![dict exists $item $key]} {
                error "plot: a series has no $key"
            }
        }
        set with [expr {[dict exists $item with] ? [dict get $item with] : "lines lw 2"}]
        lappend parts "[quote [dict get $item file]] using 1:2 with $with title [quote [dict get $item title]]"
    }
    lappend lines "plot [join $parts ", \\\n     "]"
    return "[join $lines \n]\n"
}

proc plot::Font {terminal} {
    if {$terminal eq "pngcairo"} {
        return "font 'DejaVu Sans,10'"
    }
    return "small"
}

# ------------------------------------------------------------------------------
# gnuplot runs
# ------------------------------------------------------------------------------

# pngcairo where gnuplot has it, else png. gnuplot exits 0 for an unknown
# terminal and only warns, so the warning is looked for.
proc plot::terminal {} {
    variable terminal
    if {$terminal ne ""} {
        return $terminal
    }
    if {[catch {exec [gnuplot] -e "set terminal pngcairo" 2>@1} output]} {
        error "plot: gnuplot cannot be run ($output)"
    }
    set terminal [expr {[string match -nocase "*unknown*terminal*" $output] ? "png" : "pngcairo"}]
    return $terminal
}

# Writes folder/name.gp, runs gnuplot on it into folder/name.png and copies
# that to target. A non-zero exit, any message from gnuplot (it only warns
# about missing or unplottable data) or a PNG that is missing, empty or not
# a PNG fails, and target is left as it was.
proc plot::run {folder name script target} {
    file mkdir $folder
    set path [file join $folder $name.gp]
    set image [file join $folder $name.png]
    set log [file join $folder $name.log]
    file delete $image
    set handle [open $path w]
    puts -nonewline $handle $script
    close $handle

    set failed [catch {exec [gnuplot] $path > $log 2>@1} message]
    set handle [open $log]
    set output [string trim [read $handle]]
    close $handle
    if {$failed} {
        error "plot: gnuplot failed on $path ($message)"
    }
    if {$output ne ""} {
        error "plot: gnuplot complained about $path:\n$output"
    }
    CheckImage $image

    file mkdir [file dirname $target]
    file copy -force $image $target
    return $target
}

proc plot::CheckImage {image} {
    if {![file isfile $image] || [file size $image] == 0} {
        error "plot: gnuplot wrote no image to $image"
    }
    set handle [open $image rb]
    set signature [read $handle 8]
    close $handle
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        error "plot: $image is not a PNG"
    }
}

# ------------------------------------------------------------------------------
# Generic xy plot
# ------------------------------------------------------------------------------

# Draws series into the PNG target, with the data and script in folder.
# Each series is a dict of name (one word, names the data file), title, x
# and y (lists of equal length) and optionally with (gnuplot style).
# Settings are those of xy_script less output and terminal.
proc plot::xy {folder name target settings series} {
    set folder [file normalize $folder]
    file mkdir $folder
    set items {}
    set seen {}
    foreach item $series {
        foreach key {name title x y} {
            if {![dict exists $item $key]} {
                error "plot: a series of $name has no $key"
            }
        }
        if {[dict get $item name] in $seen} {
            error "plot: two series of $name are named [dict get $item name]"
        }
        lappend seen [dict get $item name]
        set file [file join $folder $name.[dict get $item name].dat]
        write_data $file {x y} [list [dict get $item x] [dict get $item y]]
        set entry [dict create file $file title [dict get $item title]]
        if {[dict exists $item with]} {
            dict set entry with [dict get $item with]
        }
        lappend items $entry
    }
    dict set settings output [file join $folder $name.png]
    dict set settings terminal [terminal]
    run $folder $name [xy_script $settings $items] $target
}

# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

proc plot::read_file {path} {
    if {![file isfile $path]} {
        error "plot: no such file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Clock numbers and ITD codes of the channel bench's clock lines in text.
# Every line that starts with "clock" must parse, the clocks must run 1, 2,
# 3 and so on, and there must be at least one.
proc plot::channel_codes {text {source log}} {
    set number {[-+]?[0-9]+\.?[0-9]*}
    set pattern "^clock\\s+(\\d+)\\s+err_pos\\s+\[01\]\\s+ddt_pos\\s+\[01\]\\s+code\\s+(-?\\d+)\\s+e_mv\\s+$number\\s+e_strobe_mv\\s+$number\\s+d_mv\\s+$number\\s*\$"
    set clocks {}
    set codes {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![string match clock* $line]} {
            continue
        }
        if {![regexp $pattern $line -> clock code]} {
            error "plot: $source:$line_number is not a clock line: \"$line\""
        }
        set clock [scan $clock %d]
        if {$clock != [llength $clocks] + 1} {
            error "plot: $source:$line_number has clock $clock after [llength $clocks] clocks"
        }
        lappend clocks $clock
        lappend codes $code
    }
    if {[llength $clocks] == 0} {
        error "plot: $source has no clock line"
    }
    return [list $clocks $codes]
}

# Value of the figure name in a bench log ("name = value").
proc plot::figure {text name {source log}} {
    if {![regexp -line "^[string map {. \\.} $name] = (\\S+)\\s*\$" $text -> value]} {
        error "plot: $source has no figure $name"
    }
    if {![Finite $value]} {
        error "plot: figure $name in $source is not a finite number: \"$value\""
    }
    return $value
}
