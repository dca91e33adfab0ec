# Runlad DVDD-present detector layout

if {[catch {

source [file join [file dirname [info script]] setup.tcl]
puts "dvdd_detect: drawing into $out"

# Set the slot width and the straps, in um from the lower left corner
set cell_width 24.2
set straps {DVDD {2.0 4.0} DVOK {5.0 6.0} VSS {8.0 20.0} AVDD {86.0 90.0}}

# Set the device column, the tie stripes and the Metal4 trunks
set column_x 11.5
set tie_x1 15.0
set tie_x2 15.6
set gap 2.0
set trunk_x {
    DVOK 1.6 DET_B 3.0 DET_A 4.4 HYST 5.8 SENSE 7.2 DVDD 19.6 VSS 21.0
}

# Put a port label on a drawn shape
# Place a device centred on x with its lower edge at y, turned a quarter when asked, and give its box
proc device {kind name x y turned args} {
    at 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    if {$turned} { rotate 90 }
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid $y]
    set bounds [box values]
    select clear
    puts [format "dvdd_detect: %s %s at %.2f %.2f to %.2f %.2f" $kind $name {*}$bounds]
    return $bounds
}

# Land a terminal's Metal2 on a Metal3 stub that runs to its net's trunk
set stubs {}
proc stub {net x y} {
    global trunk_x stubs
    set trunk [dict get $trunk_x $net]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$trunk < $x} {
        rect metal3 [expr {$trunk - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } else {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$trunk + 0.3}] [expr {$y + 0.15}]
    }
    rect via3 [expr {$trunk - 0.1}] [expr {$y - 0.1}] [expr {$trunk + 0.1}] [expr {$y + 0.1}]
    dict lappend stubs $net $y
}

# Lift a gate from its upper pad on Metal2 to a stub above the device
proc gate_up {net x_centre pad_y1 top half_width} {
    rect metal2 [expr {$x_centre - $half_width}] $pad_y1 [expr {$x_centre + $half_width}] [expr {$top + 0.35}]
    stub $net $x_centre [expr {$top + 0.2}]
}

# Run a source on Metal1 to the tie stripe at the device's middle
proc source_to_tie {x y} {
    global tie_x1
    rect metal1 $x [expr {$y - 0.105}] [expr {$tie_x1 + 0.3}] [expr {$y + 0.105}]
}

# Widen a small drain or source pad away from the gate, to the minimum area of Metal1 and Metal2
proc pad_patch {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
    rect metal2 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# Give MD3 a gate contact of its own above the device
# The generator's gate pads at w = 0.3 um and l = 0.5 um sit 0.177 um from the drain and source pads (M1.b).
proc gate_contact {net x_centre poly_y1 top} {
    set y [expr {$top + 0.25}]
    rect poly [expr {$x_centre - 0.25}] $poly_y1 [expr {$x_centre + 0.25}] [expr {$y + 0.25}]
    rect pc [expr {$x_centre - 0.1}] [expr {$y - 0.1}] [expr {$x_centre + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x_centre - 0.25}] [expr {$y - 0.25}] [expr {$x_centre + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x_centre - 0.1}] [expr {$y - 0.1}] [expr {$x_centre + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x_centre - 0.25}] [expr {$y - 0.25}] [expr {$x_centre + 0.25}] [expr {$y + 0.25}]
    stub $net $x_centre $y
}

# Start the cell
drc off
snap internal
units microns
load dvdd_detect

# Place the NMOS column: drains left to their trunks, sources right to the substrate tie
set nmos {
    MD10 DVOK DET_B {w 2 l 0.6}
    MD8 DET_B DET_A {w 0.5 l 0.6}
    MD6 DET_A SENSE {w 0.3 l 2}
    MD1 SENSE DVDD {w 0.8 l 1}
}
set y 2.0
foreach {name drain gate size} $nmos {
    lassign [device sg13_hv_nmos $name $column_x $y 0 {*}$size nf 1 viasrc 0] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    pad_patch [expr {$x1 - 0.4}] [expr {$x1 + 0.25}] $middle
    stub $drain [expr {$x1 + 0.15}] $middle
    gate_up $gate $column_x [expr {$y2 - 0.295}] $y2 0.19
    rect metal2 [expr {$column_x - 0.19}] [expr {$y1 - 0.3}] [expr {$column_x + 0.19}] [expr {$y1 + 0.295}]
    source_to_tie [expr {$x2 - 0.3}] $middle
    set y [expr {$y2 + $gap}]
}

# Tie the substrate beside the NMOS column and stack it up to the VSS strap
set nmos_top [expr {$y - $gap}]
rect hvpsubdiff $tie_x1 1.5 $tie_x2 [expr {$nmos_top + 0.5}]
rect hvpsc [expr {$tie_x1 + 0.08}] 1.58 [expr {$tie_x2 - 0.08}] [expr {$nmos_top + 0.42}]
rect metal1 $tie_x1 1.5 $tie_x2 [expr {$nmos_top + 0.5}]
stack {metal1 metal2 metal3 metal4 metal5} $tie_x1 8.5 $tie_x2 12.0

# Place the short PMOS devices in one AVDD well, sources right to the well tie
set well_y1 21.0
set pmos {
    MD9 DVOK DET_B {w 4 l 0.5}
    MD7 DET_B DET_A {w 1 l 0.5}
    MD5 DET_A SENSE {w 0.3 l 2}
    MD3 HYST DET_A {w 0.3 l 0.5 topc 0 botc 0}
}
set y [expr {$well_y1 + 1.0}]
foreach {name drain gate size} $pmos {
    lassign [device sg13_hv_pmos $name $column_x $y 0 nf 1 viasrc 0 {*}$size] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    pad_patch [expr {$x1 + 0.32}] [expr {$x1 + 0.87}] $middle
    stub $drain [expr {$x1 + 0.77}] $middle
    if {$name eq "MD3"} {
        gate_contact $gate $column_x [expr {$y1 + 1.1}] $y2
    } else {
        gate_up $gate $column_x [expr {$y2 - 0.545}] $y2 0.14
        rect metal2 [expr {$column_x - 0.14}] [expr {$y1 - 0.05}] [expr {$column_x + 0.14}] [expr {$y1 + 0.545}]
    }
    source_to_tie [expr {$x2 - 0.92}] $middle
    set y [expr {$y2 + $gap}]
}

# Stand the two 30 um loads side by side, MD4 left and MD2 right, gates on VSS
set pair_y $y
lassign [device sg13_hv_pmos MD4 [expr {$column_x - 1.1}] $pair_y 1 w 0.3 l 30 nf 1] left_x1 y1 left_x2 y2
lassign [device sg13_hv_pmos MD2 [expr {$column_x + 1.1}] $pair_y 1 w 0.3 l 30 nf 1] right_x1 y1 right_x2 y2
if {abs(($y2 - $y1) - 31.92) > 0.01 || abs(($left_x2 - $left_x1) - 1.54) > 0.01} {
    error "the 30 um loads did not turn as expected"
}

# Lengthen the end pads of both loads away from their gates
foreach x1 [list $left_x1 $right_x1] {
    rect metal1 [expr {$x1 + 0.665}] [expr {$y1 + 0.2}] [expr {$x1 + 0.875}] [expr {$y1 + 0.92}]
    rect metal2 [expr {$x1 + 0.625}] [expr {$y1 + 0.2}] [expr {$x1 + 0.915}] [expr {$y1 + 0.87}]
    rect metal1 [expr {$x1 + 0.665}] [expr {$y2 - 0.92}] [expr {$x1 + 0.875}] [expr {$y2 - 0.2}]
    rect metal2 [expr {$x1 + 0.625}] [expr {$y2 - 0.87}] [expr {$x1 + 0.915}] [expr {$y2 - 0.2}]
}

# Join both drains to SENSE at the lower ends and MD4's source to HYST at the upper end
stub SENSE [expr {$right_x1 + 0.77}] [expr {$y1 + 0.77}]
rect via2 [expr {$left_x1 + 0.67}] [expr {$y1 + 0.67}] [expr {$left_x1 + 0.87}] [expr {$y1 + 0.87}]
stub HYST [expr {$left_x1 + 0.77}] [expr {$y2 - 0.77}]

# Take both gates from their facing strips to the VSS trunk
stub VSS [expr {$left_x1 + 1.14}] [expr {$y1 + 2.0}]
rect via2 [expr {$right_x1 + 0.3}] [expr {$y1 + 1.9}] [expr {$right_x1 + 0.5}] [expr {$y1 + 2.1}]

# Lift MD2's source above the pair on Metal1 and run it to the well tie
rect metal1 [expr {$right_x1 + 0.665}] [expr {$y2 - 0.92}] [expr {$right_x1 + 0.875}] [expr {$y2 + 0.4}]
rect metal1 [expr {$right_x1 + 0.665}] [expr {$y2 + 0.1}] [expr {$tie_x1 + 0.3}] [expr {$y2 + 0.4}]

# Draw the well tie over the whole well and stack it up to the AVDD strap
set tie_top 89.9
rect hvnsubdiff $tie_x1 [expr {$well_y1 + 0.7}] $tie_x2 $tie_top
rect hvnsc [expr {$tie_x1 + 0.08}] [expr {$well_y1 + 0.78}] [expr {$tie_x2 - 0.08}] [expr {$tie_top - 0.08}]
rect metal1 $tie_x1 [expr {$well_y1 + 0.7}] $tie_x2 $tie_top
rect nwell 8.6 $well_y1 16.4 [expr {$tie_top + 0.7}]
stack {metal1 metal2 metal3 metal4 metal5} $tie_x1 86.2 $tie_x2 89.8

# Draw each trunk over its stubs, and down to its strap where it has one
set strap_via {DVDD {2.2 3.8} DVOK {5.1 5.9} VSS {9.0 11.0}}
dict for {net ys} $stubs {
    set x [dict get $trunk_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {[dict exists $strap_via $net]} {
        lassign [dict get $strap_via $net] via_y1 via_y2
        set low [expr {min($low, $via_y1 - 0.1)}]
        rect via4 [expr {$x - 0.2}] $via_y1 [expr {$x + 0.2}] $via_y2
    }
    rect metal4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
}

# Draw the straps across the slot and label the ports
dict for {net span} $straps {
    rect metal5 0 [lindex $span 0] $cell_width [lindex $span 1]
}
foreach net {DVDD DVOK AVDD VSS} {
    lassign [dict get $straps $net] y1 y2
    port_label $net metal5 0 $y1 1.0 $y2
}

# Write the GDS
puts "dvdd_detect: writing [file join $out dvdd_detect.gds]"
select top cell
gds write [file join $out dvdd_detect.gds]

} message]} {
    puts stderr "dvdd_detect: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
