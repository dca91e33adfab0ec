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
