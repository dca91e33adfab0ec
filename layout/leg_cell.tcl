# Runlad leg cell layout

if {[catch {

source [file join [file dirname [info script]] setup.tcl]
puts "leg_cell: drawing into $out"

drc off
snap internal
units microns

# Read the driver and the two switch columns that the other scripts wrote
foreach cell {sw_leg leg_switch_8 leg_switch_4} {
    set path [file join $out $cell.gds]
    if {![file exists $path]} {
        error "$path is missing, draw $cell first"
    }
    gds read $path
}

# Set the footprint and the straps that the core's leg row expects
set cell_width 24.2
set cell_height 100.0
set straps {DVDD {2.0 4.0} DVOK {5.0 6.0} VSS {8.0 20.0} VREFB {24.0 36.0} AVDD {86.0 90.0}}
set leg_pin {2.1 99.0 22.1 100.0}
set in_pin {11.6 0 12.6 1.0}

# Stand the switch column upside down, so that the real units of a four-unit leg are on top
# and LEG leaves at the top edge. Its unit centres then fall at y = column_y - 8 k.
set column_x 13.4
set column_y 82.0
set column_top 86.0

# Locate the column's lines from the pull-down's centre, and the free bands where the gates cross
set gate_line {GATE_DOWN 0.0 GATE_UP 4.0 GATE_UP_B 8.5}
set leg_x 1.3
set vrefb_x 6.3
set tie_x {1.35 1.95}
set bridges {GATE_DOWN 60.0 GATE_UP 68.0 GATE_UP_B 76.0}
set driver_edge 12.3

# Draw one leg cell around a switch column
proc leg_cell {name switch} {
    global cell_width straps leg_pin in_pin column_x column_y column_top gate_line
    global leg_x vrefb_x tie_x bridges driver_edge
    puts "leg_cell: drawing $name with $switch"
    load $name

    # Place the driver and the switch column
    box values 0 0 0 0
    getcell sw_leg child 0 0 parent 0 0
    select clear
    box values 0 0 0 0
    getcell $switch v child 0 0 parent $column_x $column_y
    select clear

    # Paint the straps across the footprint
    foreach {net span} $straps {
        lassign $span y1 y2
        rect metal5 0 $y1 $cell_width $y2
    }

    # Join the driver's gate outputs to the column's Metal4 lines on Metal3
    foreach {net y} $bridges {
        set x [expr {$column_x + [dict get $gate_line $net]}]
        rect metal3 [expr {$driver_edge - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # Run LEG up past the AVDD strap to the pin on a 5 um wide stack of Metal2 to Metal4,
    # which starts 0.6 um above the column so that it keeps its wide spacing to the gate lines.
    # The stack reaches the top edge, where the core's pin stack meets it without a notch.
    set x [expr {$column_x + $leg_x}]
    lassign $leg_pin pin_x1 pin_y1 pin_x2 pin_y2
    set leg_y1 [expr {$column_top + 0.6}]
    rect metal4 [expr {$x - 0.3}] [expr {$column_top - 0.5}] [expr {$x + 0.3}] [expr {$leg_y1 + 0.2}]
    stack {metal2 metal3 metal4} [expr {$column_x - 0.2}] $leg_y1 [expr {$column_x + 4.8}] $pin_y2
    rect metal2 $pin_x1 $pin_y1 $pin_x2 $pin_y2

    # Feed the real units' VREFB line from the strap on Metal5, over the dummies of a four-unit leg,
    # with Via4 only along the real units and clear of the gate lines on both sides
    set x [expr {$column_x + $vrefb_x}]
    set vrefb_y2 [lindex [dict get $straps VREFB] 1]
    rect metal5 [expr {$x - 0.7}] [expr {$vrefb_y2 - 0.5}] [expr {$x + 0.7}] [expr {$column_top - 1.0}]
    rect via4 [expr {$x - 0.2}] [expr {$column_y - 27.0}] [expr {$x + 0.2}] [expr {$column_top - 1.2}]

    # Take the column's tie stripe down to the VSS strap
    lassign $tie_x tie_x1 tie_x2
    set x1 [expr {$column_x + $tie_x1}]
    set x2 [expr {$column_x + $tie_x2}]
    set vss_y2 [lindex [dict get $straps VSS] 1]
    rect metal1 $x1 [expr {$vss_y2 - 5.0}] $x2 [expr {$column_y - 60.0 + 0.2}]
    stack {metal1 metal2 metal3 metal4 metal5} $x1 [expr {$vss_y2 - 4.5}] $x2 [expr {$vss_y2 - 0.5}]

    # Label the ports in the subcircuit's order, numbered from one in each cell
    set ::port_index 0
    foreach net {IN DVOK LEG VREFB AVDD DVDD VSS} {
        switch $net {
            IN {port_label IN metal2 {*}$in_pin}
            LEG {port_label LEG metal2 {*}$leg_pin}
            default {
                lassign [dict get $straps $net] y1 y2
                port_label $net metal5 0 $y1 $cell_width $y2
            }
        }
    }

    # Write the GDS
    puts "leg_cell: writing [file join $::out $name.gds]"
    select top cell
    gds write [file join $::out $name.gds]
}

leg_cell leg_cell_8 leg_switch_8
leg_cell leg_cell_4 leg_switch_4

} message]} {
    puts stderr "leg_cell: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
