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

# Order the array by pair slots: thermometer legs about the centre, binary section between them
set slots {
    TERM B0 T6 P3 T4 B1 T2 B2 T0 P2 T1 B3 T3 B4 T5 P1 B5
}
set pairs {
    P3 {RBR0 RBR1 N1} P2 {RBR2 RBR3 N3} P1 {RBR4 RBR5 N5}
}

# Name the track that each unit's lower head joins
set lower_track {
    RTERMA track1 RB0A track1 RBR0 track1 RBR1 track1 RB2A track1 RBR2 track1
    RBR3 track1 RB4A track1 RBR4 track1
    RB1A track2 RB3A track2 RB5A track2
    RT0A vlad RT1A vlad RT2A vlad RT3A vlad RT4A vlad RT5A vlad RT6A vlad RBR5 vlad
}

# Take sheet and cut resistances at typical from the process specification
set sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
set cut_ohm {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
set via_between {
    metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6
}

# Unit geometry of the kit's rppd with its guard ring, relative to the unit centre
set ring_metal_inner 1.73
set ring_metal_outer 1.89
set head_half_width 1.23
set ring_half_length [expr {$unit_length / 2.0 + 1.14}]

set shapes {}
set figures {}
set ties {}

# Round to the 5 nm grid

# Paint one layer and record the shape
proc rect {layer x1 y1 x2 y2} {
    global shapes
    set x1 [grid $x1]; set y1 [grid $y1]; set x2 [grid $x2]; set y2 [grid $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    at $x1 $y1 $x2 $y2
    paint $layer
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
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

# Give the resistance of parallel layers over a run of given length and width
proc run_ohm {layers length width} {
    global sheet
    set conductance 0.0
    foreach layer $layers {
        set conductance [expr {$conductance + $width / ([dict get $sheet $layer] * abs($length))}]
    }
    return [expr {1.0 / $conductance}]
}

# Add a piece of wiring to a figure
proc charge {name ohm} {
    global figures
    if {![dict exists $figures $name]} { dict set figures $name 0.0 }
    dict set figures $name [expr {[dict get $figures $name] + $ohm}]
}

# Place one rppd unit, centred, with its guard ring, and record its metal
proc unit {name x y length} {
    global unit_width head_half_width ring_metal_inner ring_metal_outer shapes
    set half [expr {$length / 2.0}]
    at [expr {$x - 1.81}] [expr {$y - $half - 0.99}] [expr {$x - 1.81}] [expr {$y - $half - 0.99}]
    magic::gencell sg13g2::rppd $name w $unit_width l $length bar 0 guard 1 gtc 0 gbc 0 \
        full_metal 0 vias 0
    foreach side {1 -1} {
        lappend shapes [list metal1 [grid [expr {$x - $head_half_width}]] \
            [grid [expr {$side > 0 ? $y + $half + 0.2 : $y - $half - 0.36}]] \
            [grid [expr {$x + $head_half_width}]] \
            [grid [expr {$side > 0 ? $y + $half + 0.36 : $y - $half - 0.2}]]]
        lappend shapes [list metal1 [grid [expr {$x + $side * $ring_metal_inner - ($side < 0 ? 0.16 : 0)}]] \
            [grid [expr {$y - $half - 0.73}]] \
            [grid [expr {$x + $side * $ring_metal_inner + ($side > 0 ? 0.16 : 0)}]] \
            [grid [expr {$y + $half + 0.73}]]]
    }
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

# Put a port label on a drawn shape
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

# Stack channel B below the active row
set channel_b [expr {0.6 + 6.0 + 1.0 + 6.0 + 1.0 + 6.0 + 1.5 + 20.0 + 1.0 + 2.0 + 2.0}]
set active_y [expr {$dummy_bottom_y + 2 * $ring_half_length + $channel_b}]
set top_dummy_y [expr {$active_y + 2 * $ring_half_length + 8.0}]
set height [expr {$top_dummy_y + $ring_half_length + 2.0}]

set ring_bottom [expr {$active_y - $ring_half_length}]
set ring_top [expr {$active_y + $ring_half_length}]
set band_h [list [expr {$ring_bottom - 6.6}] [expr {$ring_bottom - 0.6}]]
set track2 [list [expr {$ring_bottom - 13.6}] [expr {$ring_bottom - 7.6}]]
set track1 [list [expr {$ring_bottom - 20.6}] [expr {$ring_bottom - 14.6}]]
set band_v [list [expr {$ring_bottom - 42.1}] [expr {$ring_bottom - 22.1}]]
set sense [list [expr {$ring_bottom - 45.1}] [expr {$ring_bottom - 43.1}]]
set strap [list [expr {$ring_top + 0.6}] [expr {$ring_top + 6.6}]]
puts [format "runlad_core: %.1f um by %.1f um, active row at y = %.2f" $width $height $active_y]

# Place the dummy ring
puts "runlad_core: placing the dummy ring"
for {set index -1} {$index <= 34} {incr index} {
    dummy DB[expr {$index + 1}] [column_x $index] $dummy_bottom_y
    dummy DT[expr {$index + 1}] [column_x $index] $top_dummy_y
}
dummy DL [column_x -1] $active_y
dummy DR [column_x 34] $active_y

# Place the ladder units, A on the left column of a leg's slot and B on the right
puts "runlad_core: placing 34 ladder units"
set unit_column {}
set slot_of_leg {}
set slot 0
foreach content $slots {
    if {[dict exists $pairs $content]} {
        lassign [dict get $pairs $content] left right
    } elseif {$content eq "TERM"} {
        set left RTERMA; set right RTERMB
    } else {
        set kind [string index $content 0]
        set number [string index $content 1]
        set left R${kind}${number}A; set right R${kind}${number}B
        dict set slot_of_leg $content $slot
    }
    if {$content eq "TERM"} { dict set slot_of_leg TERM $slot }
    dict set unit_column $left [expr {2 * $slot}]
    dict set unit_column $right [expr {2 * $slot + 1}]
    incr slot
}
if {[dict size $unit_column] != 34} {
    error "the slot table places [dict size $unit_column] units, not 34"
}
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

# Give the head centre and the neck of every unit
proc head_y {name side} {
    global unit_lengths active_y
    set half [expr {[dict get $unit_lengths $name] / 2.0}]
    return [expr {$active_y + $side * ($half + 0.28)}]
}

proc neck {name side} {
    global unit_lengths active_y unit_column head_half_width ring_bottom ring_top
    set x [column_x [dict get $unit_column $name]]
    set half [expr {[dict get $unit_lengths $name] / 2.0}]
    if {$side > 0} {
        set y1 [expr {$active_y + $half + 0.2}]
        set y2 [expr {$ring_top + 0.6}]
    } else {
        set y1 [expr {$ring_bottom - 0.6}]
        set y2 [expr {$active_y - $half - 0.2}]
    }
    rect metal1 [expr {$x - $head_half_width}] $y1 [expr {$x + $head_half_width}] $y2
    set length [expr {$side > 0 ? $y2 - [head_y $name 1] : [head_y $name -1] - $y1}]
    return [run_ohm metal1 $length [expr {2 * $head_half_width}]]
}

# Strap the upper heads of every slot's pair in channel T
puts "runlad_core: strapping the upper heads"
lassign $strap strap_y0 strap_y1
set strap_ohm {}
dict for {name index} $unit_column {
    dict set neck_top $name [neck $name 1]
}
for {set slot 0} {$slot < 17} {incr slot} {
    set x1 [expr {[column_x [expr {2 * $slot}]] - $head_half_width}]
    set x2 [expr {[column_x [expr {2 * $slot + 1}]] + $head_half_width}]
    stack {metal1 metal2} $x1 $strap_y0 $x2 $strap_y1
    dict set strap_ohm $slot [run_ohm {metal1 metal2} $column [expr {$strap_y1 - $strap_y0}]]
}

# Draw the lower necks
dict for {name index} $unit_column {
    dict set neck_bottom $name [neck $name -1]
}

# Cross each bridge pair's upper node down to track 2 between its two units
puts "runlad_core: crossing N5, N3 and N1 down to track 2"
lassign $track2 track2_y0 track2_y1
lassign $track1 track1_y0 track1_y1
lassign $band_v bus_y0 bus_y1
lassign $band_h band_h_y0 band_h_y1
dict for {pair members} $pairs {
    lassign $members left right node
    set gap_x [expr {[column_x [dict get $unit_column $left]] + $column / 2.0}]
    rect metal1 [expr {$gap_x - 3.0}] $track2_y0 [expr {$gap_x + 3.0}] $strap_y0
    rect metal2 [expr {$gap_x - $crossing_half}] $track2_y0 [expr {$gap_x + $crossing_half}] $strap_y1
    rect metal3 [expr {$gap_x - $crossing_half}] $track2_y0 [expr {$gap_x + $crossing_half}] $strap_y1
    via via1 [expr {$gap_x - 3.0}] $track2_y0 [expr {$gap_x + 3.0}] $strap_y0
    via via2 [expr {$gap_x - $crossing_half}] $track2_y0 [expr {$gap_x + $crossing_half}] $strap_y1
    dict set crossing_x $node $gap_x
    dict set crossing_ohm $node [expr {
        1.0 / (1.0 / [run_ohm metal1 [expr {$strap_y0 - $track2_y1}] 6.0] +
               1.0 / [run_ohm {metal2 metal3} [expr {$strap_y0 - $track2_y1}] [expr {2 * $crossing_half}]])}]
}

# Run each lower stub down to its track or to the VLAD bus
puts "runlad_core: running the lower stubs to tracks 1, 2 and the VLAD bus"
dict for {name track} $lower_track {
    set x [column_x [dict get $unit_column $name]]
    set leg_a [string match RT?A $name]
    set top [expr {$ring_bottom - 0.6}]
    set ohm 0.0
    if {$track eq "track2"} {
        rect metal1 [expr {$x - 2.5}] $track2_y0 [expr {$x + 2.5}] $top
        set ohm [run_ohm metal1 [expr {$top - ($track2_y0 + $track2_y1) / 2.0}] 5.0]
        set ohm [expr {$ohm + [via via1 [expr {$x - 2.5}] $track2_y0 [expr {$x + 2.5}] $track2_y1]}]
    } elseif {$track eq "track1"} {
        rect metal1 [expr {$x - 2.5}] $track1_y0 [expr {$x + 2.5}] $top
        set ohm [run_ohm metal1 [expr {$top - ($track1_y0 + $track1_y1) / 2.0}] 5.0]
        set ohm [expr {$ohm + [via via1 [expr {$x - 2.5}] $track1_y0 [expr {$x + 2.5}] $track1_y1]}]
    } elseif {$leg_a} {
        # Widen the stub only below band H, clear of the next slot's B pad
        rect metal1 [expr {$x - 4.0}] $track2_y1 [expr {$x + 4.0}] $top
        rect metal1 [expr {$x - 9.0}] $bus_y0 [expr {$x + 9.0}] $track2_y1
        set ohm [run_ohm metal1 [expr {$top - $track2_y1}] 8.0]
        set ohm [expr {$ohm + [run_ohm metal1 [expr {$track2_y1 - ($bus_y0 + $bus_y1) / 2.0}] 18.0]}]
        set ohm [expr {$ohm + [via via1 [expr {$x - 9.0}] $bus_y0 [expr {$x + 9.0}] $bus_y1]}]
    } else {
        # Keep the bridge's stub narrow past the crossing beside it
        rect metal1 [expr {$x - 2.5}] [expr {$track2_y0 - 1.0}] [expr {$x + 2.5}] $top
        rect metal1 [expr {$x - 9.0}] $bus_y0 [expr {$x + 9.0}] [expr {$track2_y0 - 1.0}]
        set ohm [run_ohm metal1 [expr {$top - $track2_y0 + 1.0}] 5.0]
        set ohm [expr {$ohm + [run_ohm metal1 [expr {$track2_y0 - 1.0 - ($bus_y0 + $bus_y1) / 2.0}] 18.0]}]
        set ohm [expr {$ohm + [via via1 [expr {$x - 9.0}] $bus_y0 [expr {$x + 9.0}] $bus_y1]}]
    }
    dict set stub_ohm $name $ohm
}

# Draw the even nodes on track 1 and the crossed odd nodes on track 2
foreach {node members} {N0 {RTERMA RB0A RBR0} N2 {RBR1 RB2A RBR2} N4 {RBR3 RB4A RBR4}} {
    set xs [lmap name $members {column_x [dict get $unit_column $name]}]
    stack {metal2 metal3} [expr {[tcl::mathfunc::min {*}$xs] - 2.5}] $track1_y0 \
        [expr {[tcl::mathfunc::max {*}$xs] + 2.5}] $track1_y1
}
foreach {node member} {N1 RB1A N3 RB3A N5 RB5A} {
    set x [column_x [dict get $unit_column $member]]
    set from [dict get $crossing_x $node]
    stack {metal2 metal3} [expr {$from - $crossing_half}] $track2_y0 [expr {$x + 2.5}] $track2_y1
    dict set track2_ohm $node [run_ohm {metal2 metal3} [expr {$x - $from}] [expr {$track2_y1 - $track2_y0}]]
}

# Draw the VLAD bus and its sense line to the right edge
puts "runlad_core: drawing the VLAD bus"
set bus_x1 [expr {[column_x [dict get $unit_column RT6A]] - 9.0}]
set bus_x2 [expr {[column_x [dict get $unit_column RBR5]] + 9.0}]
stack {metal2 metal3} $bus_x1 $bus_y0 $bus_x2 $bus_y1
lassign $sense sense_y0 sense_y1
rect metal3 [expr {$centre_x - 1.0}] $sense_y0 [expr {$centre_x + 1.0}] $bus_y0
rect metal3 $centre_x $sense_y0 $width $sense_y1
port_label VLAD metal3 [expr {$width - 1.0}] $sense_y0 $width $sense_y1

# Drop every leg from its B head to its pin over the bottom dummy row
puts "runlad_core: dropping the 14 legs to their pins"
dict for {leg slot} $slot_of_leg {
    set x [slot_x $slot]
    set name [expr {$leg eq "TERM" ? "RTERMB" : "R[string index $leg 0][string index $leg 1]B"}]
    set head_x [column_x [dict get $unit_column $name]]

    # Stack the B head down to metal4
    set pad [stack {metal1 metal2 metal3 metal4 metal5} [expr {$head_x - 5.0}] $band_h_y0 [expr {$head_x + 4.5}] $band_h_y1]
    set ohm [expr {[dict get $pad via1] + [dict get $pad via2] + [dict get $pad via3]}]

    # Run the drop on metal4 and metal5
    rect metal4 [expr {$x - $drop_half}] $pin_y0 [expr {$x + $drop_half}] $band_h_y1
    rect metal5 [expr {$x - $drop_half}] $pin_y0 [expr {$x + $drop_half}] $band_h_y1
    via via4 [expr {$x - $drop_half}] $pin_y0 [expr {$x + $drop_half}] $band_h_y1
    set drop_length [expr {($band_h_y0 + $band_h_y1) / 2.0 - ($pin_y0 + $pin_y1) / 2.0}]
    set ohm [expr {$ohm + [run_ohm {metal4 metal5} $drop_length [expr {2 * $drop_half}]]}]

    # Stack the pin from metal1 to metal5, the leg cell meeting it on metal2
    set pin [stack {metal1 metal2 metal3 metal4 metal5} [expr {$x - $pin_half}] $pin_y0 [expr {$x + $pin_half}] $pin_y1]
    set ohm [expr {$ohm + [dict get $pin via2] + [dict get $pin via3]}]
    at [expr {$x - $pin_half}] $pin_y0 [expr {$x + $pin_half}] $pin_y1
    label LEG_$leg c metal2
    dict set leg_side $leg $ohm
}

# Add up each leg's series wiring from its pin to its node
puts "runlad_core: adding up the wiring"
foreach leg {T0 T1 T2 T3 T4 T5 T6 B5 B4 B3 B2 B1 B0 TERM} {
    set a [expr {$leg eq "TERM" ? "RTERMA" : "R${leg}A"}]
    set b [expr {$leg eq "TERM" ? "RTERMB" : "R${leg}B"}]
    set slot [dict get $slot_of_leg $leg]
    set name leg_[string tolower $leg]_ohm
    charge $name [dict get $leg_side $leg]
    charge $name [dict get $neck_bottom $b]
    charge $name [dict get $neck_top $b]
    charge $name [dict get $strap_ohm $slot]
    charge $name [dict get $neck_top $a]
    charge $name [dict get $neck_bottom $a]
    charge $name [dict get $stub_ohm $a]
    set track [dict get $lower_track $a]
    if {$track eq "vlad"} {
        set tap_x [column_x [dict get $unit_column $a]]
        charge $name [run_ohm {metal2 metal3} [expr {$tap_x - $centre_x}] [expr {$bus_y1 - $bus_y0}]]
    } elseif {$track eq "track2"} {
        set node N[string index $leg 1]
        charge $name [dict get $track2_ohm $node]
        charge $name [dict get $crossing_ohm $node]
    }
}

# Add up the bridge from N5 through RBR5's wiring to the VLAD sense point
set tap_x [column_x [dict get $unit_column RBR5]]
charge bridge_ohm [run_ohm {metal1 metal2} [expr {$tap_x - [dict get $crossing_x N5]}] [expr {$strap_y1 - $strap_y0}]]
charge bridge_ohm [dict get $neck_top RBR5]
charge bridge_ohm [dict get $neck_bottom RBR5]
charge bridge_ohm [dict get $stub_ohm RBR5]
charge bridge_ohm [run_ohm {metal2 metal3} [expr {$tap_x - $centre_x}] [expr {$bus_y1 - $bus_y0}]]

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

# Place the leg cells in their legs' slots and the detector in the free slot P1
puts "runlad_core: placing 14 leg cells and dvdd_detect"
set detector_slot [lsearch $slots P1]
set crossing_slots [list [lsearch $slots P3] [lsearch $slots P2]]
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

# Tie the grid to the VSS strap in the empty slot P2
set vss_slot [lsearch $slots P2]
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

# Tie the bottom plates to the VSS strap in slot P2, under the DVDD and DVOK straps on Metal4
rect metal5 [expr {$vss_x - 5.0}] $cap_y0 [expr {$vss_x + 5.0}] [expr {$slot_y0 + 1.0}]
rect metal4 [expr {$vss_x - 5.0}] [expr {$slot_y0 - 2.0}] [expr {$vss_x + 5.0}] [expr {$vss_y0 + 2.0}]
via via4 [expr {$vss_x - 5.0}] [expr {$slot_y0 - 2.0}] [expr {$vss_x + 5.0}] [expr {$slot_y0 + 1.0}]
set feed_x [lindex $strips [expr {($cap_count - 1) / 2}]]
port_label VREFB metal7 [expr {$feed_x - $strip_half}] $cap_y0 [expr {$feed_x + $strip_half}] [expr {$cap_y0 + 2.0}]

# Join the strips on a TopMetal2 feed over the capacitor's upper edge, out to both crossing slots
set feed_x1 [expr {[slot_x [lindex $crossing_slots 0]] - $crossing_half - 3.0}]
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

# Measure the smallest space beside a wide line in each of the kit's classes
set classes {
    wide_space_metal1_um {metal1} 0.3 1.0
    wide_space_metal2to5_um {metal2 metal3 metal4 metal5} 0.39 1.0
    wide10_space_metal_um {metal1 metal2 metal3 metal4 metal5} 10.0 10.0
    wide_space_topmetal2_um {metal7} 5.0 50.0
}
foreach {name layers wide run} $classes {
    set smallest ""
    foreach layer $layers {
        set boxes [lsort -real -index 1 [lmap shape $shapes {
            if {[lindex $shape 0] ne $layer} continue
            lrange $shape 1 end
        }]]
        set count [llength $boxes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $boxes $i] ax1 ay1 ax2 ay2
            set a_wide [expr {min($ax2 - $ax1, $ay2 - $ay1) > $wide}]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $boxes $j] bx1 by1 bx2 by2
                if {$bx1 - $ax2 > 20.0} break
                if {!$a_wide && min($bx2 - $bx1, $by2 - $by1) <= $wide} continue
                set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {$gap_x <= 0 && $gap_y <= 0} continue
                if {$gap_x > 0 && $gap_y > 0} continue
                if {$gap_x > 0} {
                    set overlap [expr {min($ay2, $by2) - max($ay1, $by1)}]
                    set space $gap_x
                } else {
                    set overlap [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                    set space $gap_y
                }
                if {$overlap <= $run} continue
                if {$smallest eq "" || $space < $smallest} { set smallest $space }
            }
        }
    }
    if {$smallest eq ""} {
        error "no wide line of class $name was found to measure"
    }
    dict set figures $name $smallest
}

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
