#!/usr/bin/env tclsh
# Seeded operating-point deck
#
# Usage: tclsh seed_nodeset.tcl DECK NODES OUTPUT ?SEQUENCE?
# Copies the circuit part of DECK (everything before .control), turns the
# .ic lines that ngspice's wrnodev wrote to NODES into .nodeset lines, and
# optionally sets the code sequence source VSEQ to SEQUENCE volts. With NODES
# given as -, the copy gets no nodesets.

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

lassign $argv deck nodes output sequence
if {$output eq ""} {
    puts stderr "usage: seed_nodeset.tcl DECK NODES OUTPUT ?SEQUENCE?"
    exit 1
}

# Copy the circuit up to its control section
set circuit {}
set found 0
foreach line [read_lines $deck] {
    if {[string match -nocase ".control*" $line]} {
        set found 1
        break
    }
    if {$sequence ne "" && [string match -nocase "vseq *" $line]} {
        set line "VSEQ SEQ 0 $sequence"
    }
    lappend circuit $line
}
if {!$found} {
    puts stderr "seed_nodeset: $deck has no .control section"
    exit 1
}

# Turn the power-up node voltages into nodesets
set seeds {}
if {$nodes ne "-"} {
    foreach line [read_lines $nodes] {
        if {[string match -nocase ".ic *" $line]} {
            if {[string match -nocase "*nan*" $line]} {
                puts stderr "seed_nodeset: $nodes holds an undefined voltage: $line"
                exit 1
            }
            lappend seeds ".nodeset [string range $line 4 end]"
        }
    }
    if {[llength $seeds] == 0} {
        puts stderr "seed_nodeset: $nodes holds no node voltages"
        exit 1
    }
}

set channel [open $output w]
puts $channel [join $circuit \n]
puts $channel [join $seeds \n]
puts $channel ".end"
close $channel
puts "seed_nodeset: [llength $seeds] nodesets written to $output"
