# ------------------------------------------------------------------------------
# noise.tcl
# xi10 input-referred noise from .noise and sampled kT/C
# ------------------------------------------------------------------------------
# The estimate has two parts, both from .noise with the stage held still and
# both sides in one circuit, so that noise common to them (bias, supply)
# cancels as it does in e. Reset (phi1): the charge frozen on each summing
# node when phi1e opens, referred to that side's input as
# (Ctot v(sum) - C1 v(bot)) / C1, and differenced. Amplify (phi2): the
# differential output noise at the strobe over the gradient gain of 10.
# Correlated double sampling removes what lies below the clock rate, so both
# are integrated from fs/2 up, and both are taken as white sampled noise.
# vref is an ideal source here because it is common to both sides. The
# input-referred density of each part is written to noise_reset.dat and
# noise_amplify.dat for the datasheet's plot.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]
source [file join $root scripts bench.tcl]

set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set fs      16e3
set band_lo 100.0
set band_hi 1000.0
set f_low   [expr {$fs / 2}]

# ------------------------------------------------------------------------------
# Capacitors on each summing node, from the netlist
# ------------------------------------------------------------------------------
# Devices (cap_cmim, cparasitic) are read back from ngspice at the corner,
# where the value includes m. Extracted wire capacitors are plain C lines
# with their value in the netlist.
proc summing_capacitors {lines node} {
    set caps {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set nodes [lrange $words 1 2]
        if {$node ni $nodes} {
            continue
        }
        set other [lsearch -inline -not -exact $nodes $node]
        if {[string match -nocase c* [lindex $words 0]]} {
            lappend caps [list [lindex $words 0] $other wire [lindex $words 3]]
        } elseif {[lindex $words 3] in {cap_cmim cparasitic}} {
            lappend caps [list [lindex $words 0] $other device {}]
        }
    }
    if {[llength $caps] == 0} {
        error "noise: no capacitor on $node in xi10_stage"
    }
    return $caps
}

# Nets of the frame below on the stage's ports, in port order
set stage_nets [list micp micn vref phi1 phi1b phi1e phi2 phi2b \
    {*}[lrepeat 14 vref] outp outn vbp vcp vcn vdd 0]

proc port_nodes {header} {
    global stage_nets
    if {![string match -nocase ".subckt *" $header]} {
        error "noise: no .subckt line at the head of xi10_stage"
    }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    if {[llength $ports] != [llength $stage_nets]} {
        error "noise: xi10_stage has [llength $ports] ports, the frame [llength $stage_nets]"
    }
    set map {}
    foreach port $ports net $stage_nets {
        dict set map [string tolower $port] $net
    }
    return $map
}

set lines [bench::subckt_lines $env(SIGNOFF_NETLIST) xi10_stage]
set caps [dict create sump [summing_capacitors $lines sump] sumn [summing_capacitors $lines sumn]]
set ports [port_nodes [lindex $lines 0]]

proc node {net} {
    global ports
    set net [string tolower $net]
    if {[dict exists $ports $net]} {
        set top [dict get $ports $net]
        return [expr {$top eq "0" ? "0" : "v($top)"}]
    }
    return "v(xdut.$net)"
}

# ------------------------------------------------------------------------------
# Common bench around the held stage
# ------------------------------------------------------------------------------
proc frame {phase} {
    global env vdd stage_nets
    if {$phase eq "reset"} {
        set levels {phi1 1 phi1b 0 phi1e 1 phi2 0 phi2b 1}
    } else {
        set levels {phi1 0 phi1b 1 phi1e 0 phi2 1 phi2b 0}
    }
    set text "* xi10 held in $phase
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
vdd    vdd   0 $vdd
vref   vref  0 [expr {$vdd / 2}]
ibias  vdd   ibias 100n
vfs    fs16k 0 $vdd
xbias  ibias fs16k vbp vcp vcn vdd 0 bias_mirror
vmp    mps   0 dc [expr {$vdd / 2}] ac 1
vmn    mns   0 [expr {$vdd / 2}]
rmp    mps   micp 1k
rmn    mns   micn 1k
"
    dict for {pin level} $levels {
        append text "v$pin $pin 0 [expr {$level * $vdd}]\n"
    }
    append text "xdut $stage_nets xi10_stage\n"
    return $text
}

# ------------------------------------------------------------------------------
# 1. capacitor values at this corner
# ------------------------------------------------------------------------------
set deck "[frame reset].control\nop\n"
dict for {sum list} $caps {
    foreach cap $list {
        lassign $cap name other kind value
        if {$kind eq "device"} {
            append deck "let c_$name = @c.xdut.$name.c1\[capacitance\]\n"
            append deck "echo \"c_$name = \$&c_$name\"\n"
        }
    }
}
append deck ".endc\n.end\n"
set log [bench::ngspice $dir noise_caps $deck]

set total [dict create sump 0.0 sumn 0.0]
set c1 0.0
set c2 0.0
set charge {}
dict for {sum list} $caps {
    set terms {}
    foreach cap $list {
        lassign $cap name other kind value
        if {$kind eq "device"} {
            set value [bench::value $log c_$name]
        }
        dict set total $sum [expr {[dict get $total $sum] + $value}]
        if {$sum eq "sump" && $other eq "botp"} {
            set c1 [expr {$c1 + $value}]
        }
        if {$sum eq "sump" && $other eq "fbp"} {
            set c2 [expr {$c2 + $value}]
        }
        set far [node $other]
        if {$far ne "0"} {
            lappend terms "[format %.6e $value] * $far"
        }
    }
    dict set charge $sum "[format %.6e [dict get $total $sum]] * [node $sum] - ([join $terms { + }])"
}
if {$c1 <= 0 || $c2 <= 0} {
    error "noise: C1 (sump to botp) or C2 (sump to fbp) not found"
}
set gain [expr {2.0 * $c1 / $c2}]

# ------------------------------------------------------------------------------
# 2. reset: frozen charge referred to x+ - x-
# e = 5 (q_p - q_n), and e = 10 (x+ - x-), so the input sees (q_p - q_n) / 2.
# Every capacitor on a summing node counts, the coupling between the two
# summing nodes in both charges.
# ------------------------------------------------------------------------------
set deck "[frame reset]bq q 0 v = (([dict get $charge sump]) - ([dict get $charge sumn])) / (2 * [format %.6e $c1])
.control
set wr_singlescale
set wr_vecnames
noise v(q) vmp dec 20 [format %g $f_low] 10g
let total = onoise_total
echo \"reset_total = \$&total\"
setplot noise1
let reset = onoise_spectrum
wrdata [file join $dir noise_reset.dat] reset
.endc
.end
"
set reset_rms [bench::value [bench::ngspice $dir noise_reset $deck] reset_total]

# ------------------------------------------------------------------------------
# 3. amplify: differential output noise, summing nodes held by slow servos
# ------------------------------------------------------------------------------
set deck "[frame amplify]esrvp srvp 0 outp vref 100
rsrvp srvp srvpf 1e6 noisy=0
csrvp srvpf 0 1e6
rsetp srvpf xdut.sump 1e12 noisy=0
esrvn srvn 0 outn vref 100
rsrvn srvn srvnf 1e6 noisy=0
csrvn srvnf 0 1e6
rsetn srvnf xdut.sumn 1e12 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vmp dec 20 [format %g $f_low] 10g
let total = onoise_total
echo \"amplify_total = \$&total\"
setplot noise1
let amplify = onoise_spectrum / [format %.6e $gain]
wrdata [file join $dir noise_amplify.dat] amplify
.endc
.end
"
set amplify_rms [bench::value [bench::ngspice $dir noise_amplify $deck] amplify_total]

# ------------------------------------------------------------------------------
# Input-referred, in band
# ------------------------------------------------------------------------------
set input_var [expr {$reset_rms ** 2 + ($amplify_rms / $gain) ** 2}]
set band_share [expr {($band_hi - $band_lo) / ($fs / 2)}]

meas::figure c1_ff [expr {$c1 * 1e15}]
meas::figure sump_ff [expr {[dict get $total sump] * 1e15}]
meas::figure reset_uv [expr {$reset_rms * 1e6}]
meas::figure amplify_uv [expr {$amplify_rms / $gain * 1e6}]
meas::figure sample_uvrms [expr {sqrt($input_var) * 1e6}]
meas::figure xi10_uvrms [expr {sqrt($input_var * $band_share) * 1e6}]
