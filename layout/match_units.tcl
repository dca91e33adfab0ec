# Extracted ladder units against the table

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root xschem ladder_table.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh layout/match_units.tcl NETLIST"
    exit 2
}
set netlist [lindex $argv 0]

# Read the runlad_core subcircuit, joining continuation lines
set channel [open $netlist]
set lines {}
foreach line [split [read $channel] \n] {
    if {[string match "+*" $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $channel

# Collect the rppd units whose two ends differ; dummies have both on VSS
set inside 0
set found {}
foreach line $lines {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $words 0] eq ".subckt"} { set inside [expr {[lindex $words 1] eq "runlad_core"}] }
    if {[lindex $words 0] eq ".ends"} { set inside 0 }
    if {!$inside || [lindex $words 4] ne "rppd"} continue
    if {[lindex $words 1] eq [lindex $words 2]} continue
    if {![regexp {l=([0-9.eE+-]+)u} $line -> length]} {
        puts stderr "match_units: no length on '$line'"
        exit 1
    }
    lappend found $length
}

# Compare with the table's 34 lengths
set wanted [lsort -real [lmap unit [ladder_units] {lindex $unit 3}]]
set found [lsort -real $found]
if {[llength $found] != [llength $wanted]} {
    puts stderr "match_units: $netlist holds [llength $found] ladder units, the table [llength $wanted]"
    exit 1
}
foreach have $found want $wanted {
    if {abs($have - $want) > 0.01} {
        puts stderr "match_units: a unit of $have um in $netlist where the table has $want um"
        exit 1
    }
}
puts stderr "match_units: the [llength $found] ladder units of $netlist agree with the table"
