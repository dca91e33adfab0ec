# Runlad core layout

if {[catch {

source [file join [file dirname [info script]] setup.tcl]
source [file join $root xschem ladder_table.tcl]
puts "runlad_core: drawing into $out"

# Set the floor plan, in um
set leg_pitch 25.0
set column [expr {$leg_pitch / 2.0}]
set slot_height 100.0
set cell_half 12.1
set tie_width 0.8
set cap_side 75.0
set cap_count 3
set drop_half 11.0
set pin_half 10.0
set crossing_half 10.0
set strip_half 14.0
set stub_half 6.0
set bridge_stub_half 2.0
set descent_half 3.5
set pad_half 5.0
set upright_layers {metal1 metal2 metal3 metal4 metal5 metal6}
set riser_half 9.0
set track_min 3.0
set track_max 28.0

# Pair the columns about the centre: pair p holds columns p and 33 - p
# Each leg's lower unit B takes the even column of its pair, so every B stands over its own slot
set pair_legs {B0 B2 TERM B3 B1 B4 T0 T1 T2 T3 T4 T5 T6 B5}

# Put the bridges in the six centre columns, those of N5 and N4 in the middle two
set bridge_columns {14 RBR1 15 RBR3 16 RBR5 17 RBR4 18 RBR2 19 RBR0}

# Name the node at each bridge's upper and lower head
set bridge_nodes {
    RBR1 {N2 N1} RBR3 {N4 N3} RBR5 {VLAD N5} RBR4 {N4 N5} RBR2 {N2 N3} RBR0 {N0 N1}
}

# Join the lower heads of the N5 bridges below the row and bring N5 down between them
set n5_half 6.5

# Bring the upper bridge nodes down in the gaps beside the bridges
# Each node runs on its own level above the row: a jog (level 0) or a strap (levels 1 and 2)
set descents {VLAD {15.5 0} N4 {14.5 1} N2 {17.5 2} N0 {18.5 0}}

# Stack the node tracks below the row, N5 and N0 nearest to it
set track_levels {N5 0 N0 0 VLAD 1 N4 2 N3 3 N2 4 N1 5}
set level_heights {0 10.0 1 24.0 2 14.0 3 14.0 4 14.0 5 14.0}

# Total series wiring that every leg's mid-node run is sized to reach
set leg_target_ohm 1.5

# Take sheet and cut resistances at typical from the process specification
set sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
set cut_ohm {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
set via_between {
    metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6
}

# Unit geometry of the kit's rppd with its guard ring, relative to the unit centre
set ring_metal_outer 1.89
set head_half_width 1.23
set ring_half_length [expr {$unit_length / 2.0 + 1.14}]

set figures {}
set ties {}

# Paint one layer
proc rect {layer x1 y1 x2 y2} {
    set x1 [grid $x1]; set y1 [grid $y1]; set x2 [grid $x2]; set y2 [grid $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    at $x1 $y1 $x2 $y2
    paint $layer
}

# Count the cuts that the GDS writer puts in a via area
proc cuts {via width height} {
    switch $via {
        via5 { set border 0.1; set size 0.42; set space 0.42 }
        via6 { set border 0.5; set size 0.9; set space 1.06 }
        default {
            set border 0.005; set size 0.19
            set space [expr {($width >= 1.42 && $height >= 1.42) ? 0.29 : 0.22}]
        }
    }
    set across [expr {int(floor(($width - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    set along [expr {int(floor(($height - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    return [expr {max($across, 0) * max($along, 0)}]
}

# Paint a via area inside metal that is already drawn, and give its resistance
proc via {via x1 y1 x2 y2} {
    global cut_ohm
    set inset [expr {$via eq "via5" ? 0.35 : 0.1}]
    set x1 [grid [expr {$x1 + $inset}]]; set y1 [grid [expr {$y1 + $inset}]]
    set x2 [grid [expr {$x2 - $inset}]]; set y2 [grid [expr {$y2 - $inset}]]
    at $x1 $y1 $x2 $y2
    paint $via
    set count [cuts $via [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    if {$count < 1} {
        error "$via area $x1 $y1 $x2 $y2 holds no cut"
    }
    return [expr {[dict get $cut_ohm $via] / $count}]
}

# Paint a stack of metals over one rectangle with the vias between them
proc stack {layers x1 y1 x2 y2} {
    global via_between
    set ohms {}
    set previous ""
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
        if {$previous ne ""} {
            set name [dict get $via_between $previous]
            lappend ohms $name [via $name $x1 $y1 $x2 $y2]
        }
        set previous $layer
    }
    return $ohms
}

# Add up the via resistances that a stack returned
proc stack_ohm {ohms} {
    set total 0.0
    foreach {name ohm} $ohms {
        set total [expr {$total + $ohm}]
    }
    return $total
}

# Give the resistance of parallel layers over a run of given length and width
proc run_ohm {layers length width} {
    global sheet
    set conductance 0.0
    foreach layer $layers {
        set conductance [expr {$conductance + $width / ([dict get $sheet $layer] * abs($length))}]
    }
    return [expr {1.0 / $conductance}]
}

# Give the resistance of two runs in parallel
proc parallel {first second} {
    return [expr {1.0 / (1.0 / $first + 1.0 / $second)}]
}

# Add a piece of wiring to a figure
proc charge {name ohm} {
    global figures
    if {![dict exists $figures $name]} { dict set figures $name 0.0 }
    dict set figures $name [expr {[dict get $figures $name] + $ohm}]
}

# Place one rppd unit, centred, with its guard ring
proc unit {name x y length} {
    global unit_width
    set half [expr {$length / 2.0}]
    at [expr {$x - 1.81}] [expr {$y - $half - 0.99}] [expr {$x - 1.81}] [expr {$y - $half - 0.99}]
    magic::gencell sg13g2::rppd $name w $unit_width l $length bar 0 guard 1 gtc 0 gbc 0 \
        full_metal 0 vias 0
}

# Short both heads of a dummy to its own guard ring
proc dummy {name x y} {
    global unit_length ring_metal_outer
    unit $name $x $y $unit_length
    set half [expr {$unit_length / 2.0}]
    rect metal1 [expr {$x - $ring_metal_outer}] [expr {$y + $half + 0.2}] \
        [expr {$x + $ring_metal_outer}] [expr {$y + $half + 0.73}]
    rect metal1 [expr {$x - $ring_metal_outer}] [expr {$y - $half - 0.73}] \
        [expr {$x + $ring_metal_outer}] [expr {$y - $half - 0.2}]
}

# Draw a substrate tie stripe
proc tie {x1 y1 x2 y2} {
    global ties
    rect psubdiff $x1 $y1 $x2 $y2
    at [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    paint psc
    rect metal1 $x1 $y1 $x2 $y2
    lappend ties [list $x1 $y1 $x2 $y2]
}

# Give the centre of a unit column and of a leg slot
proc column_x {index} {
    global column
    return [expr {$column * ($index + 1.5)}]
}

proc slot_x {index} {
    global leg_pitch
    return [expr {$leg_pitch * ($index + 1)}]
}

# Read the leg cells and the detector, kept as written when the core's GDS goes out
drc off
snap internal
units microns
set leg_dir [expr {[info exists env(RUNLAD_LEG_DIR)] ? [file normalize $env(RUNLAD_LEG_DIR)] : $out}]
gds readonly true
foreach {cell folder} [list leg_cell_8 $leg_dir leg_cell_4 $leg_dir dvdd_detect $out] {
    set file [file join $folder $cell.gds]
    if {![file exists $file]} {
        error "no GDS of $cell at $file"
    }
    gds read $file
}
gds readonly false

# Start the top cell
load runlad_core
set unit_lengths {}
foreach entry [ladder_units] {
    lassign $entry name upper lower length
    dict set unit_lengths $name $length
}
set width [expr {$column * 36}]
set centre_x [slot_x 8]

# Assign every unit its column and every leg its slot
set unit_column {}
set slot_of_leg {}
set leg_of_pair {}
set pair 0
foreach leg $pair_legs {
    set even [expr {$pair % 2 == 0 ? $pair : 33 - $pair}]
    dict set unit_column R${leg}B $even
    dict set unit_column R${leg}A [expr {33 - $even}]
    dict set slot_of_leg $leg [expr {$even / 2}]
    dict set leg_of_pair $pair $leg
    incr pair
}
dict for {index name} $bridge_columns {
    dict set unit_column $name $index
}
if {[dict size $unit_column] != 34} {
    error "the column table places [dict size $unit_column] units, not 34"
}

# Name the node at each unit's lower head
set lower_node {}
foreach leg $pair_legs {
    dict set lower_node R${leg}A [switch -glob $leg {
        TERM { string cat N0 }
        T? { string cat VLAD }
        default { string cat N[string index $leg 1] }
    }]
}
dict for {name nodes} $bridge_nodes {
    dict set lower_node $name [lindex $nodes 1]
}

# Stack the rows from the bottom
set cap_y0 2.0
set cap_y1 [expr {$cap_y0 + $cap_side + 1.2}]
set tie_bottom_y [expr {$cap_y1 + 2.0}]
set slot_y0 [expr {$tie_bottom_y + $tie_width + 0.6}]
set slot_y1 [expr {$slot_y0 + $slot_height}]
set pin_y0 $slot_y1
set pin_y1 [expr {$pin_y0 + 6.0}]
set tie_top_y [expr {$pin_y1 + 1.0}]
set dummy_bottom_y [expr {$tie_top_y + $tie_width + 1.5 + $ring_half_length}]

# Stack channel B below the active row: B head pads, the sense line, then the node tracks
set channel_b [expr {0.6 + 6.0 + 1.0 + 2.0 + 1.5}]
dict for {level height} $level_heights {
    set channel_b [expr {$channel_b + $height + 1.0}]
}
set active_y [expr {$dummy_bottom_y + 2 * $ring_half_length + $channel_b}]
set ring_bottom [expr {$active_y - $ring_half_length}]
set ring_top [expr {$active_y + $ring_half_length}]
set band_h [list [expr {$ring_bottom - 6.6}] [expr {$ring_bottom - 0.6}]]
set sense [list [expr {$ring_bottom - 9.6}] [expr {$ring_bottom - 7.6}]]
set level_y {}
set y [expr {$ring_bottom - 10.6}]
dict for {level height} $level_heights {
    dict set level_y $level [list [expr {$y - $height}] $y]
    set y [expr {$y - $height - 1.0}]
}

# End the legs' wide drops 1 um below the lowest track, where a 12 um stub lands
# above a 22 um drop: beyond the 0.6 um that Mn.f asks of lines over 10 um wide
set channel_b_y0 $y

# Stack channel T above it: the pad band with the bridge levels, then the top dummies
set pad_band [list [expr {$ring_top + 0.6}] [expr {$ring_top + 14.6}]]
set bridge_level_y [dict create \
    0 [list [expr {$ring_top + 0.6}] [expr {$ring_top + 4.6}]] \
    1 [list [expr {$ring_top + 5.6}] [expr {$ring_top + 9.6}]] \
    2 [list [expr {$ring_top + 10.6}] [expr {$ring_top + 14.6}]]]
set top_dummy_y [expr {$ring_top + 16.0 + $ring_half_length}]
set track_base [expr {$ring_top + 16.5}]
lassign $band_h band_h_y0 band_h_y1
lassign $pad_band pad_y0 pad_y1

# Place the dummy ring
puts "runlad_core: placing the dummy ring"
for {set index -1} {$index <= 34} {incr index} {
    dummy DB[expr {$index + 1}] [column_x $index] $dummy_bottom_y
    dummy DT[expr {$index + 1}] [column_x $index] $top_dummy_y
}
dummy DL [column_x -1] $active_y
dummy DR [column_x 34] $active_y

# Place the ladder units, each leg's A and B mirrored about the centre
puts "runlad_core: placing 34 ladder units"
dict for {name index} $unit_column {
    if {![dict exists $unit_lengths $name]} {
        error "unit $name is not in the ladder table"
    }
    unit $name [column_x $index] $active_y [dict get $unit_lengths $name]
    dict set unit_centre $name [list [column_x $index] $active_y]
}

# Write each unit's centre for the gradient bench
set file [open [file join $out runlad_core.units] w]
puts $file "# Ladder units of runlad_core, written by layout/runlad_core.tcl"
puts $file "# name, centre x and y in um from the core's lower left corner, length in um"
dict for {name centre} $unit_centre {
    puts $file [format "%s %.3f %.3f %.2f" $name {*}$centre [dict get $unit_lengths $name]]
}
close $file

# Give each element's centroid offset from the array's centre
set array_x [expr {([column_x 0] + [column_x 33]) / 2.0}]
set elements {}
foreach leg {T0 T1 T2 T3 T4 T5 T6 B5 B4 B3 B2 B1 B0 TERM} {
    dict set elements [string tolower $leg] [list R${leg}A R${leg}B]
}
foreach bridge {0 1 2 3 4 5} {
    dict set elements br$bridge [list RBR$bridge]
}
set leg_offset 0.0
dict for {element members} $elements {
    set sum_x 0.0
    set sum_y 0.0
    foreach name $members {
        lassign [dict get $unit_centre $name] x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set offset_x [expr {$sum_x / [llength $members] - $array_x}]
    set offset_y [expr {$sum_y / [llength $members] - $active_y}]
    dict set figures centroid_${element}_x_um $offset_x
    dict set figures centroid_${element}_y_um $offset_y
    if {[llength $members] == 2} {
        set leg_offset [expr {max($leg_offset, abs($offset_x), abs($offset_y))}]
    }
}
dict set figures centroid_leg_max_um $leg_offset

# Give the head centre of a unit
proc head_y {name side} {
    global unit_lengths active_y
    set half [expr {[dict get $unit_lengths $name] / 2.0}]
    return [expr {$active_y + $side * ($half + 0.28)}]
}

# Draw a neck from a head through the guard ring to a given height, and give its resistance
proc neck {name side end} {
    global unit_lengths active_y unit_column head_half_width
    set x [column_x [dict get $unit_column $name]]
    set half [expr {[dict get $unit_lengths $name] / 2.0}]
    if {$side > 0} {
        set y1 [expr {$active_y + $half + 0.2}]
        set y2 $end
    } else {
        set y1 $end
        set y2 [expr {$active_y - $half - 0.2}]
    }
    rect metal1 [expr {$x - $head_half_width}] $y1 [expr {$x + $head_half_width}] $y2
    set length [expr {$side > 0 ? $y2 - [head_y $name 1] : [head_y $name -1] - $y1}]
    return [run_ohm metal1 $length [expr {2 * $head_half_width}]]
}

# Draw the lower necks down to channel B
dict for {name index} $unit_column {
    dict set neck_bottom $name [neck $name -1 [expr {$ring_bottom - 0.6}]]
}

# Join the bridges' upper heads on their levels and drop each upper node beside them
puts "runlad_core: bringing VLAD, N4, N2 and N0 down beside the bridges"
set bridge_of_node {}
dict for {name nodes} $bridge_nodes {
    dict lappend bridge_of_node [lindex $nodes 0] $name
}
dict for {node place} $descents {
    lassign $place gap level
    lassign [dict get $bridge_level_y $level] level_y0 level_y1
    set gap_x [column_x $gap]
    set members [dict get $bridge_of_node $node]

    # Run the necks up to the level, then the jog or strap across to the gap
    set xs [list [expr {$gap_x - $descent_half}] [expr {$gap_x + $descent_half}]]
    foreach name $members {
        dict set neck_top $name [neck $name 1 $level_y1]
        set x [column_x [dict get $unit_column $name]]
        lappend xs [expr {$x - $head_half_width}] [expr {$x + $head_half_width}]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    stack {metal1 metal2} $x1 $level_y0 $x2 $level_y1
    foreach name $members {
        set x [column_x [dict get $unit_column $name]]
        dict set jog_ohm $name [run_ohm {metal1 metal2} [expr {$x - $gap_x}] [expr {$level_y1 - $level_y0}]]
    }

    # Drop through the row between the units on Metal1 to TopMetal1
    set landing [dict get $track_levels $node]
    lassign [dict get $level_y $landing] track_y0 track_y1
    set dx1 [expr {$gap_x - $descent_half}]
    set dx2 [expr {$gap_x + $descent_half}]
    set descent_width [expr {2 * $descent_half}]
    rect metal1 $dx1 $ring_top $dx2 $level_y1
    set row [stack $upright_layers $dx1 $band_h_y0 $dx2 $ring_top]
    set ohm [expr {[run_ohm metal1 [expr {$level_y0 - $ring_top}] $descent_width] + [stack_ohm $row] +
        [run_ohm $upright_layers [expr {$ring_top - $band_h_y0}] $descent_width]}]

    # Continue across the tracks above its own without Metal2 and Metal3, and land on it
    foreach layer {metal1 metal4 metal5 metal6} {
        rect $layer $dx1 $track_y0 $dx2 $band_h_y0
    }
    set land [stack $upright_layers $dx1 $track_y0 $dx2 $track_y1]
    set across [expr {$band_h_y0 - ($track_y0 + $track_y1) / 2.0}]
    set ohm [expr {$ohm + [run_ohm {metal1 metal4 metal5 metal6} $across $descent_width] + [stack_ohm $land]}]
    dict set descent_ohm $node $ohm
    dict set landing_x $node $gap_x
}

# Draw each leg's mid-node pads over its two units' upper heads
puts "runlad_core: drawing the mid-node pads"
set pad_ohm {}
dict for {pair leg} $leg_of_pair {
    set layer [expr {$pair % 2 == 0 ? "metal7" : "metal6"}]
    set layers [expr {$layer eq "metal7" ? {metal1 metal2 metal3 metal4 metal5 metal6 metal7} : {metal1 metal2 metal3 metal4 metal5 metal6}}]
    foreach name [list R${leg}A R${leg}B] {
        set x [column_x [dict get $unit_column $name]]
        dict set neck_top $name [neck $name 1 $pad_y0]
        dict set pad_ohm $name [stack_ohm [stack $layers [expr {$x - $pad_half}] $pad_y0 [expr {$x + $pad_half}] $pad_y1]]
    }
}

# Run the lower stubs down to their tracks on Metal1, and on Metal4 and Metal5 beside it
# The two runs are counted in parallel, each with every via on its way.
puts "runlad_core: running the lower stubs to the node tracks and the VLAD bus"
set members {}
dict for {name node} $lower_node {
    if {$name in {RBR5 RBR4}} continue
    set x [column_x [dict get $unit_column $name]]
    set half [expr {[string match RBR* $name] ? $bridge_stub_half : $stub_half}]
    lassign [dict get $level_y [dict get $track_levels $node]] track_y0 track_y1
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    set top [stack {metal1 metal2 metal3 metal4 metal5} $x1 $band_h_y0 $x2 $band_h_y1]
    foreach layer {metal1 metal4 metal5} {
        rect $layer $x1 $track_y0 $x2 $band_h_y0
    }
    set land [stack {metal1 metal2 metal3 metal4 metal5} $x1 $track_y0 $x2 $track_y1]
    set track_mid [expr {($track_y0 + $track_y1) / 2.0}]
    set through_metal1 [expr {[run_ohm metal1 [expr {$band_h_y1 - $track_mid}] [expr {2 * $half}]] + [dict get $land via1]}]
    set through_metal4 [expr {[stack_ohm $top] + [run_ohm {metal4 metal5} [expr {$band_h_y0 - $track_mid}] [expr {2 * $half}]] +
        [dict get $land via3] + [dict get $land via4]}]
    dict set stub_ohm $name [parallel $through_metal1 $through_metal4]
    dict lappend members $node $x1 $x2
}

# Strap the N5 bridges' lower heads and run N5 down to its track
lassign [dict get $level_y [dict get $track_levels N5]] track_y0 track_y1
set x1 [expr {[column_x [dict get $unit_column RBR5]] - $head_half_width}]
set x2 [expr {[column_x [dict get $unit_column RBR4]] + $head_half_width}]
set strap [stack {metal1 metal2 metal3 metal4 metal5} $x1 $band_h_y0 $x2 $band_h_y1]
set n5_x [expr {($x1 + $x2) / 2.0}]

# Keep TopMetal1 to the run's own width, clear of the drops beside it (TM1.b)
set strap [concat $strap [stack {metal5 metal6} [expr {$n5_x - $n5_half}] $band_h_y0 [expr {$n5_x + $n5_half}] $band_h_y1]]
foreach layer {metal1 metal4 metal5 metal6} {
    rect $layer [expr {$n5_x - $n5_half}] $track_y0 [expr {$n5_x + $n5_half}] $band_h_y0
}
set land [stack $upright_layers [expr {$n5_x - $n5_half}] $track_y0 [expr {$n5_x + $n5_half}] $track_y1]
set length [expr {($band_h_y0 + $band_h_y1) / 2.0 - ($track_y0 + $track_y1) / 2.0}]
set ohm [expr {[stack_ohm $strap] + [run_ohm {metal1 metal4 metal5 metal6} $length [expr {2 * $n5_half}]] + [stack_ohm $land]}]
dict set descent_ohm N5 $ohm
dict set landing_x N5 $n5_x
set n5_strap_ohm [run_ohm {metal1 metal2 metal3 metal4 metal5} [expr {$n5_x - [column_x [dict get $unit_column RBR5]]}] \
    [expr {$band_h_y1 - $band_h_y0}]]

# Place the VLAD sense tap between the N5 run and the N2 drop
set sense_x [expr {($n5_x + $n5_half + [dict get $landing_x N2] - $descent_half) / 2.0}]

# Add the drops to the tracks that they land on
dict for {node x} $landing_x {
    set half [expr {$node eq "N5" ? $n5_half : $descent_half}]
    dict lappend members $node [expr {$x - $half}] [expr {$x + $half}]
}

# Draw each node's track on Metal2 and Metal3 across all that join it
dict for {node edges} $members {
    lassign [dict get $level_y [dict get $track_levels $node]] track_y0 track_y1
    stack {metal2 metal3} [tcl::mathfunc::min {*}$edges] $track_y0 [tcl::mathfunc::max {*}$edges] $track_y1
}

# Give the track run from a point to the node's own bridge toward VLAD, or to the sense point on VLAD
proc track_ohm {node x} {
    global track_levels level_y unit_column landing_x sense_x
    if {$node eq "VLAD"} {
        set to $sense_x
    } elseif {[dict exists $landing_x $node]} {
        set to [dict get $landing_x $node]
    } else {
        set to [column_x [dict get $unit_column RBR[string index $node 1]]]
    }
    lassign [dict get $level_y [dict get $track_levels $node]] track_y0 track_y1
    if {abs($x - $to) < 0.01} {
        return 0.0
    }
    return [run_ohm {metal2 metal3} [expr {$x - $to}] [expr {$track_y1 - $track_y0}]]
}

# Take VLAD up from the bus to its own Metal3 sense line and out to the right edge
# The tap rises between the N5 run and the N2 drop, where the N5 track above the bus has a gap.
lassign $sense sense_y0 sense_y1
lassign [dict get $level_y [dict get $track_levels VLAD]] bus_y0 bus_y1
rect metal3 [expr {$sense_x - 0.5}] $bus_y1 [expr {$sense_x + 0.5}] $sense_y1
rect metal3 [expr {$sense_x - 0.5}] $sense_y0 $width $sense_y1
port_label VLAD metal3 [expr {$width - 1.0}] $sense_y0 $width $sense_y1

# Drop every leg from its B head to its pin over the bottom dummy row
puts "runlad_core: dropping the 14 legs to their pins"
set drop_layers {metal1 metal2 metal3 metal4 metal5 metal6}
dict for {leg slot} $slot_of_leg {
    set x [slot_x $slot]
    set head_x [column_x [dict get $unit_column R${leg}B]]

    # Stack the B head up to TopMetal1
    set pad [stack $drop_layers [expr {$head_x - 4.5}] $band_h_y0 [expr {$head_x + 5.0}] $band_h_y1]
    set ohm [stack_ohm $pad]

    # Run the drop on Metal4, Metal5 and TopMetal1, narrowed across channel B beside the A unit's stub
    set narrow_x2 [expr {$x - 0.5}]
    foreach layer {metal4 metal5 metal6} {
        rect $layer [expr {$x - $drop_half}] $pin_y0 [expr {$x + $drop_half}] $channel_b_y0
        rect $layer [expr {$x - $drop_half}] $channel_b_y0 $narrow_x2 $band_h_y1
    }
    set narrow_length [expr {($band_h_y0 + $band_h_y1) / 2.0 - $channel_b_y0}]
    set wide_length [expr {$channel_b_y0 - ($pin_y0 + $pin_y1) / 2.0}]
    set ohm [expr {$ohm + [run_ohm {metal4 metal5 metal6} $narrow_length [expr {$narrow_x2 - $x + $drop_half}]] +
        [run_ohm {metal4 metal5 metal6} $wide_length [expr {2 * $drop_half}]]}]

    # Stack the pin up to TopMetal1, the leg cell meeting it on Metal2
    set pin [stack $drop_layers [expr {$x - $pin_half}] $pin_y0 [expr {$x + $pin_half}] $pin_y1]
    set ohm [expr {$ohm + [stack_ohm [lrange $pin 2 end]]}]
    at [expr {$x - $pin_half}] $pin_y0 [expr {$x + $pin_half}] $pin_y1
    label LEG_$leg c metal2
    dict set leg_side $leg $ohm
}

# Add up each leg's wiring outside its mid-node run
puts "runlad_core: adding up the wiring below the row"
foreach leg $pair_legs {
    set a R${leg}A
    set b R${leg}B
    set node [dict get $lower_node $a]
    set ohm [expr {[dict get $leg_side $leg] + [dict get $neck_bottom $b] + [dict get $neck_top $b] +
        [dict get $pad_ohm $b] + [dict get $pad_ohm $a] + [dict get $neck_top $a] + [dict get $neck_bottom $a] +
        [dict get $stub_ohm $a] + [track_ohm $node [column_x [dict get $unit_column $a]]]}]

    # Count the drop beside the bridges, and the level run, where the node comes down from above
    if {$node eq "N5"} {
        set ohm [expr {$ohm + [dict get $descent_ohm N5]}]
    } elseif {$node ne "VLAD" && [dict exists $descent_ohm $node]} {
        set bridge RBR[string index $node 1]
        set ohm [expr {$ohm + [dict get $descent_ohm $node] + [dict get $jog_ohm $bridge]}]
    }
    dict set outer_ohm $leg $ohm
}

# Add up the bridge from N5 through RBR5, its drop and the VLAD bus to the sense point
charge bridge_ohm $n5_strap_ohm
charge bridge_ohm [dict get $neck_bottom RBR5]
charge bridge_ohm [dict get $neck_top RBR5]
charge bridge_ohm [dict get $jog_ohm RBR5]
charge bridge_ohm [dict get $descent_ohm VLAD]
charge bridge_ohm [track_ohm VLAD [dict get $landing_x VLAD]]

# Join each pair's pads with a riser at each end and a track between them
# Each layer nests its tracks, the shortest lowest, so no riser crosses a track
# of its own layer. A track widens with its length, so that every leg's wiring
# comes to the same total.
puts "runlad_core: running the mid-node tracks on TopMetal1 and TopMetal2"
set track_next [dict create metal6 $track_base metal7 $track_base]
set track_space {metal6 2.0 metal7 5.0}

# Give a mid-node run's resistance for a track of given width
proc mid_ohm {layer y0 width length} {
    global riser_half pad_half pad_y1
    set rise [expr {$y0 + $width / 2.0 - $pad_y1}]
    set riser [run_ohm $layer $rise [expr {2 * $riser_half}]]
    if {$layer eq "metal6"} {
        set riser [expr {[run_ohm metal6 1.7 [expr {2 * $pad_half}]] + [run_ohm metal6 [expr {$rise - 1.7}] [expr {2 * $riser_half}]]}]
    }
    return [expr {2 * $riser + [run_ohm $layer $length $width]}]
}

for {set pair 13} {$pair >= 0} {incr pair -1} {
    set leg [dict get $leg_of_pair $pair]
    set layer [expr {$pair % 2 == 0 ? "metal7" : "metal6"}]
    set y0 [dict get $track_next $layer]
    set x1 [column_x $pair]
    set x2 [column_x [expr {33 - $pair}]]
    set length [expr {$x2 - $x1}]

    # Size the track by bisection, its resistance falling as it widens
    set need [expr {$leg_target_ohm - [dict get $outer_ohm $leg]}]
    if {[mid_ohm $layer $y0 $track_max $length] >= $need} {
        set track $track_max
    } elseif {[mid_ohm $layer $y0 $track_min $length] <= $need} {
        set track $track_min
    } else {
        set low $track_min
        set high $track_max
        for {set step 0} {$step < 40} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {[mid_ohm $layer $y0 $middle $length] > $need} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set track [expr {ceil($high * 10.0) / 10.0}]
    }

    # Draw the track and its two risers
    set y1 [expr {$y0 + $track}]
    rect $layer [expr {$x1 - $riser_half}] $y0 [expr {$x2 + $riser_half}] $y1
    foreach x [list $x1 $x2] {
        if {$layer eq "metal6"} {
            # Keep the riser at the pad's width until it clears the neighbours' TopMetal1 pads
            rect metal6 [expr {$x - $pad_half}] $pad_y1 [expr {$x + $pad_half}] [expr {$pad_y1 + 1.7}]
            rect metal6 [expr {$x - $riser_half}] [expr {$pad_y1 + 1.7}] [expr {$x + $riser_half}] $y1
        } else {
            rect metal7 [expr {$x - $riser_half}] $pad_y1 [expr {$x + $riser_half}] $y1
        }
    }
    dict set track_next $layer [expr {$y1 + [dict get $track_space $layer]}]
    set ohm [mid_ohm $layer $y0 $track $length]
    charge leg_[string tolower $leg]_ohm [expr {[dict get $outer_ohm $leg] + $ohm}]
    puts [format "runlad_core: %s mid node on %s, %.1f um long and %.1f um wide" $leg \
        [dict get {metal6 TopMetal1 metal7 TopMetal2} $layer] $length $track]
}
set mid_top [expr {max([dict get $track_next metal6] - 2.0, [dict get $track_next metal7] - 5.0)}]
set height [expr {max($top_dummy_y + $ring_half_length, $mid_top) + 2.0}]
puts [format "runlad_core: %.1f um by %.1f um, active row at y = %.2f" $width $height $active_y]

# Draw the tie grid of the leg row
puts "runlad_core: drawing the leg row, its ties and rails"
set cell_straps {DVDD {2.0 4.0} DVOK {5.0 6.0} VSS {8.0 20.0} VREFB {24.0 36.0} AVDD {86.0 90.0}}
set row_x1 [expr {[slot_x 0] - $leg_pitch / 2.0 - $tie_width / 2.0}]
set row_x2 [expr {[slot_x 16] + $leg_pitch / 2.0 + $tie_width / 2.0}]
tie $row_x1 $tie_bottom_y $row_x2 [expr {$tie_bottom_y + $tie_width}]
tie $row_x1 $tie_top_y $row_x2 [expr {$tie_top_y + $tie_width}]
for {set boundary 0} {$boundary <= 17} {incr boundary} {
    set x [expr {[slot_x 0] - $leg_pitch / 2.0 + $boundary * $leg_pitch}]
    tie [expr {$x - $tie_width / 2.0}] [expr {$tie_bottom_y + $tie_width}] \
        [expr {$x + $tie_width / 2.0}] $tie_top_y
}

# Place the leg cells in their legs' slots and the detector in the middle of the three free slots
puts "runlad_core: placing 14 leg cells and dvdd_detect"
set detector_slot 8
set crossing_slots {7 9}
set cell_slots [dict create $detector_slot dvdd_detect]
dict for {leg slot} $slot_of_leg {
    dict set cell_slots $slot [expr {[string match {B[0-4]} $leg] ? "leg_cell_4" : "leg_cell_8"}]
}
# Place each cell by its origin, because its drawn box need not start there
dict for {slot cell} $cell_slots {
    at [expr {[slot_x $slot] - $cell_half}] $slot_y0 [expr {[slot_x $slot] - $cell_half}] $slot_y0
    getcell $cell child 0 0
    select clear
}

# Join the cells' Metal5 straps across the gaps, and bring DVDD and AVDD out to both edges
set row_left [expr {[slot_x 0] - $cell_half}]
set row_right [expr {[slot_x 16] + $cell_half}]
foreach {net x1 x2} [list DVDD 0 $width DVOK $row_left $row_right VSS $row_left $row_right AVDD 0 $width] {
    lassign [dict get $cell_straps $net] y1 y2
    rect metal5 $x1 [expr {$slot_y0 + $y1}] $x2 [expr {$slot_y0 + $y2}]
}
lassign [dict get $cell_straps VREFB] y1 y2
rect metal5 $row_left [expr {$slot_y0 + $y1}] [expr {[slot_x [expr {$detector_slot - 1}]] + $cell_half}] [expr {$slot_y0 + $y2}]
rect metal5 [expr {[slot_x [expr {$detector_slot + 1}]] - $cell_half}] [expr {$slot_y0 + $y1}] $row_right [expr {$slot_y0 + $y2}]
foreach net {DVDD AVDD} {
    lassign [dict get $cell_straps $net] y1 y2
    port_label $net metal5 0 [expr {$slot_y0 + $y1}] 1.0 [expr {$slot_y0 + $y2}]
    at [expr {$width - 1.0}] [expr {$slot_y0 + $y1}] $width [expr {$slot_y0 + $y2}]
    label $net c metal5
}

# Draw the rails on TopMetal2 over the VSS and VREFB straps, 5 um apart
set vss_rail [list [expr {$slot_y0 + 8.0}] [expr {$slot_y0 + 19.5}]]
set vrefb_rail [list [expr {$slot_y0 + 24.5}] [expr {$slot_y0 + 54.0}]]
lassign $vss_rail vss_y0 vss_y1
lassign $vrefb_rail vrefb_y0 vrefb_y1
rect metal7 0 $vss_y0 $width $vss_y1
rect metal7 0 $vrefb_y0 $width $vrefb_y1
port_label VSS metal7 [expr {$width - 1.0}] $vss_y0 $width $vss_y1
at 0 $vss_y0 1.0 $vss_y1
label VSS c metal7

# Stack every cell's VSS strap, and every leg's VREFB strap, up to its rail
dict for {slot cell} $cell_slots {
    set x [slot_x $slot]
    stack {metal5 metal6 metal7} [expr {$x - $pin_half}] [expr {$vss_y0 + 0.5}] [expr {$x + $pin_half}] $vss_y1
    if {$cell ne "dvdd_detect"} {
        stack {metal5 metal6 metal7} [expr {$x - $pin_half}] $vrefb_y0 [expr {$x + $pin_half}] [expr {$slot_y0 + 35.5}]
    }
}

# Tie the grid to the VSS strap in the empty slot 9
set vss_slot 9
set vss_x [slot_x $vss_slot]
lassign [dict get $cell_straps VSS] y1 y2
rect metal1 [expr {$vss_x - $leg_pitch / 2.0 - $tie_width / 2.0}] [expr {$slot_y0 + $y1}] \
    [expr {$vss_x + $leg_pitch / 2.0 + $tie_width / 2.0}] [expr {$slot_y0 + $y2}]
stack {metal1 metal2 metal3 metal4 metal5} [expr {$vss_x - 10.0}] [expr {$vss_y0 + 0.5}] [expr {$vss_x + 10.0}] $vss_y1

# Run the switch lines on Metal2 from each leg's IN pad to its port on the bottom edge
puts "runlad_core: running the 13 switch lines to the bottom edge"
set line_names {T0 THERM0 T1 THERM1 T2 THERM2 T3 THERM3 T4 THERM4 T5 THERM5 T6 THERM6
    B0 BIN0 B1 BIN1 B2 BIN2 B3 BIN3 B4 BIN4 B5 BIN5}
dict for {leg port} $line_names {
    set x [slot_x [dict get $slot_of_leg $leg]]
    rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$slot_y0 + 1.0}]
    port_label $port metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
}

# Pull the termination leg's IN down to the tie stripe below the row
set x [slot_x [dict get $slot_of_leg TERM]]
rect metal2 [expr {$x - 0.5}] $tie_bottom_y [expr {$x + 0.5}] [expr {$slot_y0 + 1.0}]
via via1 [expr {$x - 0.5}] $tie_bottom_y [expr {$x + 0.5}] [expr {$tie_bottom_y + $tie_width}]

# Place the VREFB capacitor below the leg row
puts "runlad_core: placing the VREFB capacitor"
set cap_pitch [expr {$cap_side + 1.8}]
set strips {}
set cap_x0 [expr {$centre_x - $cap_count * $cap_pitch / 2.0 + 0.3}]
set bus [list [expr {$slot_y0 - 17.0}] [expr {$vss_y0 - 5.0}]]
lassign $bus feed_y0 feed_y1
for {set index 0} {$index < $cap_count} {incr index} {
    set x [expr {$cap_x0 + $index * $cap_pitch}]
    at $x $cap_y0 $x $cap_y0
    magic::gencell sg13g2::cap_cmim CDEC$index w $cap_side l $cap_side lmax 75 wmax 75
    select cell CDEC$index
    lassign [box values] bx1 by1 bx2 by2
    select clear
    if {abs($bx1 - [grid $x]) > 0.001 || abs($bx2 - $bx1 - $cap_side - 1.2) > 0.001} {
        error "capacitor CDEC$index landed at $bx1 $by1 $bx2 $by2"
    }

    # Feed each top plate with its own TopMetal2 strip, kept under the 30 um slit width
    set strip_x [expr {$x + ($cap_side + 1.2) / 2.0}]
    rect metal7 [expr {$strip_x - $strip_half}] $cap_y0 [expr {$strip_x + $strip_half}] $feed_y1
    via via6 [expr {$strip_x - $strip_half}] [expr {$cap_y0 + 1.3}] [expr {$strip_x + $strip_half}] [expr {$cap_y1 - 1.3}]
    lappend strips $strip_x
}

# Join the bottom plates, whose own plates lie under this rectangle
set cap_x1 [expr {$cap_x0 + ($cap_count - 1) * $cap_pitch + $cap_side + 1.2}]
rect metal5 $cap_x0 $cap_y0 $cap_x1 $cap_y1
if {$vss_x + 5.0 > $cap_x1} {
    error "the VSS tab at x = $vss_x misses the capacitor"
}

# Tie the bottom plates to the VSS strap in slot 9, under the DVDD and DVOK straps on Metal4
rect metal5 [expr {$vss_x - 5.0}] $cap_y0 [expr {$vss_x + 5.0}] [expr {$slot_y0 + 1.0}]
rect metal4 [expr {$vss_x - 5.0}] [expr {$slot_y0 - 2.0}] [expr {$vss_x + 5.0}] [expr {$vss_y0 + 2.0}]
via via4 [expr {$vss_x - 5.0}] [expr {$slot_y0 - 2.0}] [expr {$vss_x + 5.0}] [expr {$slot_y0 + 1.0}]
set feed_x [lindex $strips [expr {($cap_count - 1) / 2}]]
port_label VREFB metal7 [expr {$feed_x - $strip_half}] $cap_y0 [expr {$feed_x + $strip_half}] [expr {$cap_y0 + 2.0}]

# Join the strips on a TopMetal2 feed over the capacitor's upper edge, out to both crossing slots
set feed_x1 [expr {min([slot_x [lindex $crossing_slots 0]] - $crossing_half - 3.0, [lindex $strips 0] - $strip_half)}]
set feed_x2 [expr {[lindex $strips end] + $strip_half}]
rect metal7 $feed_x1 $feed_y0 $feed_x2 $feed_y1

# Cross under the VSS rail on TopMetal1 in the two slots without a cell
# TopMetal1 keeps 1.8 um from the capacitor's own, which rules out a crossing that starts lower (TM1.b).
set crossing_y0 [expr {$cap_y1 + 1.0}]
set crossing_y1 [expr {$vrefb_y1 - 0.5}]
foreach slot $crossing_slots {
    set x [slot_x $slot]
    set x1 [expr {$x - $crossing_half - 3.0}]
    set x2 [expr {$x + $crossing_half + 3.0}]
    rect metal6 $x1 $crossing_y0 $x2 $crossing_y1
    set lower [via via6 $x1 $crossing_y0 $x2 $feed_y1]
    set upper [via via6 $x1 $vrefb_y0 $x2 $crossing_y1]
    set length [expr {($vrefb_y0 + $crossing_y1) / 2.0 - ($crossing_y0 + $feed_y1) / 2.0}]
    dict set crossing_ohm_of $slot [expr {$lower + $upper + [run_ohm metal6 $length [expr {$x2 - $x1}]]}]
}

# Give the rails' drop at 0.2 mA to the farthest leg slot, each end fed by its nearer crossing
set strip_ohm [run_ohm metal7 [expr {($feed_y0 + $feed_y1) / 2.0 - $cap_y0}] [expr {2 * $strip_half}]]
set feed_height [expr {$feed_y1 - $feed_y0}]
set rail_height [expr {$vrefb_y1 - $vrefb_y0}]
set worst 0.0
foreach slot $crossing_slots end_slot {0 16} {
    set ohm [expr {$strip_ohm + [run_ohm metal7 [expr {[slot_x $slot] - $feed_x}] $feed_height]}]
    set ohm [expr {$ohm + [dict get $crossing_ohm_of $slot]}]
    set ohm [expr {$ohm + [run_ohm metal7 [expr {[slot_x $end_slot] - [slot_x $slot]}] $rail_height]}]
    set worst [expr {max($worst, $ohm)}]
}
dict set figures vrefb_rail_uv [expr {0.2e-3 * $worst * 1e6}]
set far [expr {$width / 2.0}]
dict set figures vss_rail_uv [expr {0.2e-3 * [run_ohm metal7 $far [expr {$vss_y1 - $vss_y0}]] * 1e6}]

# Write the figures
set thermometer [lmap leg {0 1 2 3 4 5 6} {dict get $figures leg_t${leg}_ohm}]
dict set figures leg_t_max_ohm [tcl::mathfunc::max {*}$thermometer]
dict set figures leg_t_spread_ohm [expr {[tcl::mathfunc::max {*}$thermometer] - [tcl::mathfunc::min {*}$thermometer]}]
set file [open [file join $out runlad_core.figures] w]
dict for {name value} $figures {
    set line [format "%s = %.4g" $name $value]
    puts $line
    puts $file $line
}
close $file

# Write the GDS
puts "runlad_core: writing [file join $out runlad_core_magic.gds]"
select top cell
gds write [file join $out runlad_core_magic.gds]

} message]} {
    puts stderr "runlad_core: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
