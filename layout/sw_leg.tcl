# Runlad leg driver layout

if {[catch {

source [file join [file dirname [info script]] setup.tcl]
puts "sw_leg: drawing into $out"

drc off
snap internal
units microns
load sw_leg

# Put a port label on a drawn shape
# Set the column width and the strap heights of the leg cells
set column_width 12.3
set straps {DVDD {2.0 4.0} DVOK {5.0 6.0} VSS {8.0 20.0} AVDD {86.0 90.0}}

# List the rows: rail net, rail bottom, diffusion bottom, tie kind and x span of the rail
set rows {
    lv     {VSS  1.2  2.2  psubdiff 0.4 5.0}
    dvdd   {DVDD 1.4  2.5  nsubdiff 5.9 8.1}
    nmos1  {VSS  7.0  8.2  psubdiff 0.4 11.4}
    nmos2  {VSS  14.3 15.5 psubdiff 0.4 11.4}
    pmos1  {AVDD 24.6 26.0 nsubdiff 0.6 11.7}
    pmos2  {AVDD 30.2 31.6 nsubdiff 0.6 11.7}
    pmos3  {AVDD 37.9 39.3 nsubdiff 0.6 11.7}
}

# List the devices: row, kind, name, width per finger, length, fingers, x, then the nets of
# the left strip, gate and right strip (outer strips, gate, middle strip for two fingers)
set devices {
    lv    sg13_lv_nmos M6  0.5 0.13 1  1.0  {IN_B IN VSS}
    lv    sg13_lv_nmos M1  2   0.13 1  2.4  {CASC_L IN VSS}
    lv    sg13_lv_nmos M3  2   0.13 1  3.8  {CASC_R IN_B VSS}
    dvdd  sg13_lv_pmos M5  1   0.13 1  7.0  {IN_B IN DVDD}
    nmos1 sg13_hv_nmos M10 0.5 0.6  1  1.3  {DVOK_B DVOK VSS}
    nmos1 sg13_hv_nmos M11 1   0.6  1  3.08 {SHIFT DVOK_B VSS}
    nmos1 sg13_hv_nmos M16 2   0.6  1  4.86 {STACK_A DVOK VSS}
    nmos1 sg13_hv_nmos M15 2   0.6  1  6.64 {STACK_A SHIFT UP_B}
    nmos1 sg13_hv_nmos M2  2   0.6  1  8.42 {SHIFT_B DVDD CASC_L}
    nmos1 sg13_hv_nmos M4  2   0.6  1  10.2 {SHIFT DVDD CASC_R}
    nmos2 sg13_hv_nmos M19 1   0.6  1  1.3  {GATE_UP UP_B VSS}
    nmos2 sg13_hv_nmos M20 4   0.6  1  3.08 {GATE_UP GATE_DOWN VSS}
    nmos2 sg13_hv_nmos M22 0.5 0.6  1  4.86 {GATE_UP_B GATE_UP VSS}
    nmos2 sg13_hv_nmos M26 4   0.6  1  6.64 {VSS GATE_UP_B STACK_B}
    nmos2 sg13_hv_nmos M25 3   0.6  1  8.42 {STACK_B UP_B DOWN_B}
    nmos2 sg13_hv_nmos M28 5   0.6  1  10.2 {GATE_DOWN DOWN_B VSS}
    pmos1 sg13_hv_pmos M7  0.3 2    1  2.26 {SHIFT_B SHIFT AVDD}
    pmos1 sg13_hv_pmos M8  0.3 2    1  5.28 {AVDD SHIFT_B SHIFT}
    pmos1 sg13_hv_pmos M12 1   0.5  1  7.55 {SHIFT_B DVOK AVDD}
    pmos1 sg13_hv_pmos M9  1   0.5  1  9.07 {AVDD DVOK DVOK_B}
    pmos2 sg13_hv_pmos M13 2   0.5  1  1.51 {UP_B SHIFT AVDD}
    pmos2 sg13_hv_pmos M14 2   0.5  1  3.03 {AVDD DVOK UP_B}
    pmos2 sg13_hv_pmos M23 2   0.5  1  4.55 {DOWN_B UP_B AVDD}
    pmos2 sg13_hv_pmos M24 2   0.5  1  6.07 {AVDD GATE_UP_B DOWN_B}
    pmos2 sg13_hv_pmos M21 1   0.5  1  7.59 {GATE_UP_B GATE_UP AVDD}
    pmos3 sg13_hv_pmos M17 3   0.5  2  1.95 {NOR_MID UP_B AVDD}
    pmos3 sg13_hv_pmos M18 3   0.5  2  4.35 {GATE_UP GATE_DOWN NOR_MID}
    pmos3 sg13_hv_pmos M27 5   0.5  2  6.75 {GATE_DOWN DOWN_B AVDD}
}

# Give each net its Metal3 track above a row, and a Metal4 line where it leaves the row
set tracks {
    lv    {IN 5.0 IN_B 5.55 CASC_L 6.1 CASC_R 6.65}
    nmos1 {STACK_A 11.0 DVDD 11.0 DVOK 11.55 DVOK_B 12.1 SHIFT 12.65 UP_B 13.2 SHIFT_B 13.75}
    nmos2 {GATE_UP 21.0 STACK_B 21.0 UP_B 21.55 GATE_DOWN 22.1 GATE_UP_B 22.65 DOWN_B 23.2}
    pmos1 {SHIFT_B 27.8 SHIFT 28.35 DVOK 28.9 DVOK_B 29.45}
    pmos2 {UP_B 34.4 SHIFT 34.95 DVOK 35.5 DOWN_B 36.05 GATE_UP_B 36.6 GATE_UP 37.15}
    pmos3 {NOR_MID 45.1 UP_B 45.65 GATE_UP 46.2 GATE_DOWN 46.75 DOWN_B 47.3}
}
set lines {
    DVOK 1.2 DVOK_B 1.7 SHIFT 2.2 SHIFT_B 2.7 UP_B 3.2
    GATE_UP 3.7 GATE_DOWN 4.2 GATE_UP_B 4.7 DOWN_B 5.2 DVDD 7.9
}
set supply_lines {VSS 0.55 AVDD 11.5}

# Take the gate outputs out at heights where the switch column has no Metal3
set outputs {GATE_DOWN 60.0 GATE_UP 68.0 GATE_UP_B 76.0}

# Collect the ends that each track must reach
set reach [dict create]
proc reach {row net x} {
    global reach
    dict lappend reach "$row $net" $x
}

# Place the devices by their origin and wire their strips and gates
foreach {row kind name width length fingers x nets} $devices {
    lassign [dict get $rows $row] rail_net rail_y1 bottom
    set track_row [expr {$row eq "dvdd" ? "lv" : $row}]
    set rail_y2 [expr {$rail_y1 + 0.6}]
    set top [expr {$bottom + $width}]
    set y [expr {$bottom + $width / 2.0 + 0.095}]
    set options {botc 0 viagate 0}

    # Replace the generated instance by one placed at its origin, since gencell places the corner
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name w $width l $length nf $fingers {*}$options
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [grid $x] [grid $y]
    identify $name
    select clear
    puts [format "sw_leg: %s %s w %.2f l %.2f nf %d at %.2f %.2f" $kind $name $width $length $fingers $x $y]

    # Find the strips from the device origin
    lassign $nets outer gate_net inner
    set pitch [expr {$length + 0.38}]
    if {$fingers == 2} {
        set strips [list [expr {$x - $pitch}] $outer $x $inner [expr {$x + $pitch}] $outer]
        set gate_x [expr {$x + $pitch / 2.0}]
        rect metal1 [expr {$x - $pitch / 2.0 - 0.23}] [expr {$top + 0.14}] \
            [expr {$x + $pitch / 2.0 + 0.23}] [expr {$top + 0.3}]
    } else {
        set strips [list [expr {$x - $pitch / 2.0}] $outer [expr {$x + $pitch / 2.0}] $inner]
        set gate_x $x
    }

    # Take rail strips down on Metal1, others up (or down, for the cascode sources) on Metal2
    foreach {strip_x net} $strips {
        if {$net eq $rail_net} {
            rect metal1 [expr {$strip_x - 0.15}] $rail_y1 [expr {$strip_x + 0.15}] [expr {$bottom + 0.2}]
            rect metal2 [expr {$strip_x - 0.1}] [expr {$bottom - 0.45}] [expr {$strip_x + 0.1}] [expr {$bottom + 0.1}]
        } elseif {$net in {CASC_L CASC_R} && $row eq "nmos1"} {
            set track_y [dict get $tracks lv $net]
            rect metal2 [expr {$strip_x - 0.1}] [expr {$track_y - 0.15}] [expr {$strip_x + 0.1}] [expr {$top - 0.1}]
            reach lv $net $strip_x
        } else {
            set track_y [dict get $tracks $track_row $net]
            rect metal2 [expr {$strip_x - 0.1}] [expr {$bottom + 0.1}] [expr {$strip_x + 0.1}] [expr {$track_y + 0.15}]
            reach $track_row $net $strip_x
            if {$width < 0.5} {
                rect metal1 [expr {$strip_x - 0.15}] [expr {$bottom - 0.25}] [expr {$strip_x + 0.15}] [expr {$bottom + 0.1}]
            }
        }
    }

    # Bring the gate up through Via1, beside the drain on the thin-oxide devices
    set track_y [dict get $tracks $track_row $gate_net]
    if {[string match sg13_lv_* $kind]} {
        set gate_x [expr {$x + 0.65}]
        rect metal1 [expr {$x - 0.13}] [expr {$top + 0.14}] [expr {$x + 0.8}] [expr {$top + 0.4}]
    } else {
        rect metal1 [expr {$gate_x - 0.23}] [expr {$top + 0.14}] [expr {$gate_x + 0.23}] [expr {$top + 0.4}]
    }
    rect metal2 [expr {$gate_x - 0.1}] [expr {$top + 0.12}] [expr {$gate_x + 0.1}] [expr {$track_y + 0.15}]
    rect via1 [expr {$gate_x - 0.1}] [expr {$top + 0.17}] [expr {$gate_x + 0.1}] [expr {$top + 0.37}]
    reach $track_row $gate_net $gate_x
}

# Draw the rails: ties to the substrate or the well, with their contacts
foreach {row spec} $rows {
    lassign $spec net y1 bottom kind x1 x2
    set y2 [expr {$y1 + 0.6}]
    rect $kind $x1 $y1 $x2 $y2
    rect [dict get {psubdiff psc nsubdiff nsc} $kind] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] \
        [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Draw the DVDD well of the input PMOS and one AVDD well over the three PMOS rows
rect nwell 5.6 1.1 8.4 4.3
rect nwell 0.3 23.8 12.0 48.5

# Bring the IN pin up to its track on Metal2
rect metal2 11.6 0 12.6 1.0
rect metal2 11.9 0 12.1 [expr {[dict get $tracks lv IN] + 0.15}]
reach lv IN 12.0

# Land each long net's Metal4 line on its tracks
foreach {net x} $lines {
    foreach row [dict keys $tracks] {
        if {[dict exists $tracks $row $net]} {
            reach $row $net $x
        }
    }
}

# Paint the tracks with Via2 at each stub, and Via3 where a Metal4 line lands
set line_ends [dict create]
dict for {key xs} $reach {
    lassign $key row net
    set track_y [dict get $tracks $row $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    rect metal3 $x1 [expr {$track_y - 0.1}] $x2 [expr {$track_y + 0.1}]
    foreach x $xs {
        if {[dict exists $lines $net] && $x == [dict get $lines $net]} {
            rect via3 [expr {$x - 0.1}] [expr {$track_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.1}]
            dict lappend line_ends $net $track_y
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$track_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.1}]
        }
    }
}

# Run each Metal4 line between its lowest and highest landing, and on to its strap or output
dict for {net ys} $line_ends {
    set x [dict get $lines $net]
    if {[dict exists $outputs $net]} {
        lappend ys [dict get $outputs $net]
    }
    if {[dict exists $straps $net]} {
        lappend ys [expr {[lindex [dict get $straps $net] 0] + 0.35}]
    }
    if {$net eq "DVDD"} {
        lappend ys 1.7
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    rect metal4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Stack a rail up to Metal4 at one point
proc rail_stack {x y half} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
}

# Join the supply rails on Metal4 and drop them from their straps
set vss_x [dict get $supply_lines VSS]
set avdd_x [dict get $supply_lines AVDD]
set dvdd_x [dict get $lines DVDD]
foreach row {lv nmos1 nmos2} {
    rail_stack $vss_x [expr {[lindex [dict get $rows $row] 1] + 0.3}] 0.2
}
foreach row {pmos1 pmos2 pmos3} {
    rail_stack $avdd_x [expr {[lindex [dict get $rows $row] 1] + 0.3}] 0.2
}
rail_stack $dvdd_x 1.7 0.1
rect metal4 [expr {$vss_x - 0.2}] 1.3 [expr {$vss_x + 0.2}] 19.7
rect metal4 [expr {$avdd_x - 0.2}] 24.7 [expr {$avdd_x + 0.2}] 89.7

# Paint the strap pieces and drop each supply from its strap through Via4
foreach {net span} $straps {
    lassign $span y1 y2
    rect metal5 0 $y1 $column_width $y2
    set x [expr {$net eq "VSS" ? $vss_x : $net eq "AVDD" ? $avdd_x : [dict get $lines $net]}]
    rect via4 [expr {$x - 0.1}] [expr {$y1 + 0.3}] [expr {$x + 0.1}] [expr {$y2 - 0.3}]
}

# Take the gate outputs to the right edge on Metal3
foreach {net y} $outputs {
    set x [dict get $lines $net]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.2}] $column_width [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Label the ports
port_label IN metal2 11.6 0 12.6 1.0
port_label DVOK metal5 0 5.0 $column_width 6.0
foreach net {GATE_UP GATE_UP_B GATE_DOWN} {
    set y [dict get $outputs $net]
    port_label $net metal3 [expr {$column_width - 0.5}] [expr {$y - 0.2}] $column_width [expr {$y + 0.2}]
}
foreach net {AVDD DVDD VSS} {
    lassign [dict get $straps $net] y1 y2
    port_label $net metal5 0 $y1 $column_width $y2
}

# Write the GDS
puts "sw_leg: writing [file join $out sw_leg.gds]"
select top cell
gds write [file join $out sw_leg.gds]

} message]} {
    puts stderr "sw_leg: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
