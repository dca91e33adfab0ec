# Runlad unit switch layout

if {[catch {

source [file join [file dirname [info script]] setup.tcl]
puts "sw_unit: drawing into $out"

# Put a port label on a drawn shape
# Place a device centred on a point
proc device {kind name x y args} {
    at $x $y $x $y
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y - ($y2 - $y1) / 2.0}]]
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "sw_unit: %s %s at %.2f %.2f to %.2f %.2f" $kind $name $x1 $y1 $x2 $y2]
}

drc off
snap internal
units microns
load sw_unit

# Place the pull-down, the NMOS pull-up of two fingers and the PMOS pull-up in its ring
set down_x 0.0
set up_x 4.0
set pmos_x 8.5
set unit_pitch 8.0
device sg13_hv_nmos MDN $down_x 0 w 6 l 0.6 nf 1 botc 0 viagate 0
device sg13_hv_nmos MUN $up_x 0 w 5.5 l 0.6 nf 2 botc 0 viagate 0
device sg13_hv_pmos MUP $pmos_x 0 w 1.25 l 0.5 nf 1 guard 1

# Tie the substrate beside the pull-down and join it to the pull-down's source
set half_pitch [expr {$unit_pitch / 2.0}]
set tie_x1 [expr {$down_x + 1.35}]
set tie_x2 [expr {$down_x + 1.95}]
rect psubdiff $tie_x1 -$half_pitch $tie_x2 $half_pitch
rect psc [expr {$tie_x1 + 0.08}] -3.7 [expr {$tie_x2 - 0.08}] 3.7
rect metal1 $tie_x1 -$half_pitch $tie_x2 $half_pitch
rect metal1 [expr {$down_x + 0.34}] 1.6 $tie_x1 2.1

# Tie the PMOS ring to its source, both on VREFB
rect metal1 [expr {$pmos_x + 0.34}] -0.3 [expr {$pmos_x + 1.03}] 0.3

# Run LEG and VREFB on metal3 across the drain and source strips
set leg_band {0.12 0.47}
set vrefb_band {-0.47 -0.12}
rect metal3 [expr {$down_x - 0.64}] [lindex $leg_band 0] [expr {$pmos_x - 0.29}] [lindex $leg_band 1]
rect metal3 [expr {$up_x - 0.1}] [lindex $vrefb_band 0] [expr {$pmos_x + 0.54}] [lindex $vrefb_band 1]
foreach {x band} [list \
        [expr {$down_x - 0.49}] $leg_band \
        [expr {$up_x - 0.98}] $leg_band \
        [expr {$up_x + 0.98}] $leg_band \
        [expr {$pmos_x - 0.44}] $leg_band \
        $up_x $vrefb_band \
        [expr {$pmos_x + 0.44}] $vrefb_band] {
    rect metal2 [expr {$x - 0.1}] [lindex $band 0] [expr {$x + 0.1}] [lindex $band 1]
    rect via2 [expr {$x - 0.1}] [lindex $band 0] [expr {$x + 0.1}] [lindex $band 1]
}

# Bring the gates up to metal4 above the devices
rect metal1 [expr {$up_x - 0.73}] 2.865 [expr {$up_x + 0.73}] 3.075
rect metal1 [expr {$up_x - 0.3}] 2.865 [expr {$up_x + 0.3}] 4.2
stack {metal1 metal2 metal3 metal4} [expr {$up_x - 0.3}] 3.6 [expr {$up_x + 0.3}] 4.2
rect metal1 [expr {$down_x - 0.3}] 3.1 [expr {$down_x + 0.3}] 4.2
stack {metal1 metal2 metal3 metal4} [expr {$down_x - 0.3}] 3.6 [expr {$down_x + 0.3}] 4.2
rect metal2 [expr {$pmos_x - 0.14}] -1.5 [expr {$pmos_x + 0.14}] -0.7
rect metal2 [expr {$pmos_x - 0.14}] 0.7 [expr {$pmos_x + 0.14}] 2.6
stack {metal2 metal3 metal4} [expr {$pmos_x - 0.3}] 2.0 [expr {$pmos_x + 0.3}] 2.6

# Run the gates on metal4 lines through the unit, so that stacked units join
set lines [list \
    GATE_DOWN $down_x \
    LEG [expr {$down_x + 1.3}] \
    GATE_UP $up_x \
    VREFB [expr {$up_x + 2.3}] \
    GATE_UP_B $pmos_x]
foreach {net x} $lines {
    dict set line_x $net $x
    if {$net in {LEG VREFB}} continue
    rect metal4 [expr {$x - 0.3}] -$half_pitch [expr {$x + 0.3}] $half_pitch
}

# Land LEG and VREFB on metal4 pads, which the switch cells join
foreach {net band} [list LEG $leg_band VREFB $vrefb_band] {
    set x [dict get $line_x $net]
    rect metal4 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] 1.0
    rect via3 [expr {$x - 0.3}] [lindex $band 0] [expr {$x + 0.3}] [lindex $band 1]
}

# Label the ports
foreach {net x} $lines {
    port_label $net metal4 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] 1.0
}
port_label VSS metal1 $tie_x1 -2.5 $tie_x2 -1.5
select top cell
lassign [box values] unit_x1 unit_y1
select clear

# Stack eight units into a leg's switch, the upper four real or dummy
proc leg_switch {name dummies} {
    global unit_x1 unit_y1 unit_pitch half_pitch lines line_x tie_x1 tie_x2
    puts "sw_unit: stacking eight units into $name"
    load $name
    for {set index 0} {$index < 8} {incr index} {
        set y [grid [expr {$unit_y1 + $index * $unit_pitch}]]
        box values $unit_x1 $y $unit_x1 $y
        getcell sw_unit
    }
    set top [expr {7.5 * $unit_pitch}]
    set split [expr {$dummies ? 3.5 * $unit_pitch : $top}]
    foreach net {LEG VREFB} {
        set x [dict get $line_x $net]
        rect metal4 [expr {$x - 0.3}] -$half_pitch [expr {$x + 0.3}] [expr {$split - 0.3}]
    }

    # Tie the dummies' LEG and VREFB to VSS through the tie stripe
    # The Metal5 bridge sits at the far end of the dummies, where the leg cell keeps Metal5 free
    if {$dummies} {
        set leg_x [dict get $line_x LEG]
        set vrefb_x [dict get $line_x VREFB]
        rect metal4 [expr {$leg_x - 0.3}] [expr {$split + 0.3}] [expr {$leg_x + 0.3}] $top
        rect metal4 [expr {$vrefb_x - 0.3}] [expr {$split + 0.3}] [expr {$vrefb_x + 0.3}] $top
        set y1 [expr {$top - 1.4}]
        set y2 [expr {$top - 0.6}]
        stack {metal1 metal2 metal3 metal4} $tie_x1 $y1 $tie_x2 $y2
        rect metal4 [expr {$leg_x - 0.3}] $y1 $tie_x2 $y2
        rect metal4 [expr {$vrefb_x - 0.3}] $y1 [expr {$vrefb_x + 0.3}] $y2
        stack {metal4 metal5} [expr {$leg_x - 0.3}] $y1 [expr {$leg_x + 0.3}] $y2
        stack {metal4 metal5} [expr {$vrefb_x - 0.3}] $y1 [expr {$vrefb_x + 0.3}] $y2
        rect metal5 [expr {$leg_x - 0.3}] $y1 [expr {$vrefb_x + 0.3}] $y2
    }

    foreach {net x} $lines {
        set y2 [expr {$net in {LEG VREFB} ? $split - 0.3 : $top}]
        rect metal4 [expr {$x - 0.3}] [expr {$y2 - 1.0}] [expr {$x + 0.3}] $y2
        port_label $net metal4 [expr {$x - 0.3}] [expr {$y2 - 1.0}] [expr {$x + 0.3}] $y2
    }
    rect metal1 $tie_x1 -$half_pitch $tie_x2 [expr {1.0 - $half_pitch}]
    port_label VSS metal1 $tie_x1 -$half_pitch $tie_x2 [expr {1.0 - $half_pitch}]
}

leg_switch leg_switch_8 0
select top cell
gds write [file join $out leg_switch_8.gds]
leg_switch leg_switch_4 1
select top cell
gds write [file join $out leg_switch_4.gds]
load sw_unit

# Write the GDS
puts "sw_unit: writing [file join $out sw_unit.gds]"
select top cell
gds write [file join $out sw_unit.gds]

} message]} {
    puts stderr "sw_unit: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
