# Layout script set-up

# Find the project and the output folder
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(RUNLAD_LAYOUT_DIR)]} {
    set out [file normalize $env(RUNLAD_LAYOUT_DIR)]
} else {
    set out [file join $root build layout]
}
file mkdir $out

# Snap a coordinate to the 5 nm grid
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Put the box on a rectangle
proc at {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

# Paint one layer
proc rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    at $x1 $y1 $x2 $y2
    paint $layer
}

# Put a port label on a drawn shape
set port_index 0
proc port_label {name layer x1 y1 x2 y2} {
    global port_index
    at $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make [incr port_index]
    select clear
}

# Paint a stack of metals over one rectangle with the vias between them
proc stack {layers x1 y1 x2 y2} {
    set previous ""
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
        if {$previous ne ""} {
            set via [dict get {metal1 via1 metal2 via2 metal3 via3 metal4 via4} $previous]
            rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
        set previous $layer
    }
}
