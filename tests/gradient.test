# Gradient bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches gradient.tcl]
set cases [file join $root tests cases]
file mkdir $cases

# Write one case file
proc write_case {name lines} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts $channel "# written by tests/gradient.test"
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Ladder units as name, upper net, lower net and length
proc ladder {} {
    set units {}
    foreach leg {T0 T1 T2 T3 T4 T5 T6} {
        lappend units [list R${leg}A VLAD net_[string tolower $leg] 96.0]
        lappend units [list R${leg}B net_[string tolower $leg] leg_[string tolower $leg] 95.64]
    }
    foreach bit {5 4 3 2 1 0} {
        lappend units [list RB${bit}A xladder_n$bit net_b$bit 96.0]
        lappend units [list RB${bit}B net_b$bit leg_b$bit 95.27]
    }
    lappend units [list RTERMA xladder_n0 net_term 96.0]
    lappend units [list RTERMB net_term leg_term 95.62]
    lappend units [list RBR5 xladder_n5 VLAD 96.0]
    foreach bridge {4 3 2 1 0} {
        lappend units [list RBR$bridge xladder_n[expr {$bridge + 1}] xladder_n$bridge 96.0]
    }
    return $units
}

# Unit centres 12.5 um apart in one row, in table order
proc centres {} {
    set lines {}
    set column 0
    foreach unit [ladder] {
        lassign $unit name upper lower length
        lappend lines [format "%s %.3f 400.000 %.2f" $name [expr {18.75 + 12.5 * $column}] $length]
        incr column
    }
    return $lines
}

# An extracted core with its units in reverse order, numbered, and two dummies
proc extracted {{units {}}} {
    if {$units eq {}} { set units [lreverse [ladder]] }
    set lines [list ".subckt runlad_core VLAD VSS"]
    lappend lines "X1 VSS VSS VSS rppd l=96u w=2.5u"
    set number 2
    foreach unit $units {
        lassign $unit name upper lower length
        lappend lines "X$number $upper $lower VSS rppd l=${length}u w=2.5u"
        incr number
    }
    lappend lines "X$number VSS VSS VSS rppd l=96u w=2.5u" ".ends runlad_core"
    return [join $lines \n]
}

proc length_of {text unit} {
    lassign $unit name upper lower
    foreach line [split $text \n] {
        if {[regexp "^X\\d+ $upper $lower VSS rppd l=(\\S+)u" $line -> length]} {
            return $length
        }
    }
    error "no line for $name"
}

# Unit centres

test units-read {a full table reads back} -body {
    set units [::gradient::read_units [write_case units_full.txt [centres]]]
    list [dict size $units] [dict get $units RTERMB]
} -result {34 {356.250 400.000 95.62}}

test units-missing {a missing file fails} -body {
    ::gradient::read_units [file join $cases no_such_units.txt]
} -returnCodes error -match glob -result {*missing*make layout*}

test units-garbled {a length that is not a number fails} -body {
    set lines [centres]
    lset lines 5 "RT2B 81.250 400.000 9x5.64"
    ::gradient::read_units [write_case units_garbled.txt $lines]
} -returnCodes error -match glob -result {*'9x5.64' is not a finite number*}

test units-short {a table without one unit fails} -body {
    ::gradient::read_units [write_case units_short.txt [lrange [centres] 0 end-1]]
} -returnCodes error -match glob -result {*holds 33 units, not 34*}

test units-twice {a unit listed twice fails} -body {
    set lines [centres]
    lset lines 1 [lindex $lines 0]
    ::gradient::read_units [write_case units_twice.txt $lines]
} -returnCodes error -match glob -result {*RT0A appears twice*}

# Gradient factors

test factors-slope {1% per mm about the row's centre, low on the left} -body {
    set units [dict create left {0.0 10.0 96.0} right {1000.0 10.0 96.0} quarter {750.0 10.0 96.0}]
    set factors [::gradient::factors $units x 0.01]
    lmap name {left quarter right} {format %.4f [dict get $factors $name]}
} -result {0.9950 1.0025 1.0050}

test factors-y {the y axis reads the second coordinate} -body {
    set units [dict create low {500.0 0.0 96.0} high {0.0 2000.0 96.0}]
    set factors [::gradient::factors $units y 0.01]
    lmap name {low high} {format %.4f [dict get $factors $name]}
} -result {0.9900 1.0100}

# Extracted units

test netlist-names {units are named by their nets, whatever their order} -body {
    set names [::gradient::ladder_units [extracted]]
    list [dict size $names] [lrange [dict get $names RT3B] 1 2] [lrange [dict get $names RBR4] 1 2] \
        [lrange [dict get $names RTERMA] 1 2]
} -result {34 {net_t3 leg_t3} {xladder_n5 xladder_n4} {xladder_n0 net_term}}

test netlist-scale {each unit takes its own factor} -body {
    set units [::gradient::read_units [write_case units_scale.txt [centres]]]
    set factors [dict create]
    dict for {name unit} $units { dict set factors $name 1.0 }
    dict set factors RT0A 1.01
    dict set factors RB4B 0.99
    set text [::gradient::scale_netlist [extracted] $units $factors]
    list [length_of $text {RT0A VLAD net_t0}] [length_of $text {RB4B net_b4 leg_b4}] \
        [length_of $text {RT0B net_t0 leg_t0}]
} -result {96.960000 94.317300 95.640000}

test netlist-length {a unit drawn at another length fails} -body {
    set lines [centres]
    lset lines 3 "RT1B 56.250 400.000 59.58"
    set units [::gradient::read_units [write_case units_length.txt $lines]]
    ::gradient::scale_netlist [extracted] $units [::gradient::factors $units x 0.01]
} -returnCodes error -match glob -result {*RT1B is 95.64 um in the netlist but drawn 59.58 um long*}

test netlist-lost-unit {a netlist without a bridge fails} -body {
    set units [lsearch -all -inline -not -glob [ladder] {RBR2 *}]
    ::gradient::ladder_units [extracted $units]
} -returnCodes error -match glob -result {*0 ladder units join N3 and N2, not one*}

test netlist-shorted-mid {a mid node that meets a third unit fails} -body {
    set units [ladder]
    lset units 31 {RBR3 net_t5 xladder_n3 96.0}
    ::gradient::ladder_units [extracted $units]
} -returnCodes error -match glob -result {*T5's mid node net_t5 meets 3 ladder units, not two*}

test netlist-empty {a netlist without the core fails} -body {
    ::gradient::ladder_units ".subckt other A B\n.ends other"
} -returnCodes error -match glob -result {*no runlad_core*}

# Worst axis

test worst-first {the larger figure first} -body {
    ::gradient::worst [dict create x {dnl_lsb 0.21} y {dnl_lsb 0.004}] dnl_lsb
} -result {x 0.21}

test worst-second {the larger figure second} -body {
    ::gradient::worst [dict create x {dnl_lsb 0.004} y {dnl_lsb 0.21}] dnl_lsb
} -result {y 0.21}

cleanupTests
