# Runlad leg driver placement

if {[catch {

source [file join [file dirname [info script]] setup.tcl]
puts "sw_leg: placing into $out"

# Set the column, which the switch column leaves free in a slot
set column_width 11.0
set gap 1.5

# List the devices by region: kind, name, width per finger, length, fingers
set regions {
    avdd_pmos {
        sg13_hv_pmos M27 5 0.5 8
        sg13_hv_pmos M17 7 0.5 1
        sg13_hv_pmos M13 4 0.5 1
        sg13_hv_pmos M14 4 0.5 1
        sg13_hv_pmos M23 4 0.5 1
        sg13_hv_pmos M24 4 0.5 1
        sg13_hv_pmos M21 2 0.5 1
        sg13_hv_pmos M9 1 0.5 1
        sg13_hv_pmos M12 1 0.5 1
        sg13_hv_pmos M36 1 0.5 1
        sg13_hv_pmos M32 1 0.5 1
        sg13_hv_pmos M33 1 0.5 1
        sg13_hv_pmos M34 1 0.5 1
        sg13_hv_pmos M35 1 0.5 1
        sg13_hv_pmos M7 0.3 2 1
        sg13_hv_pmos M8 0.3 2 1
    }
    hv_nmos {
        sg13_hv_nmos M16 5 0.6 2
        sg13_hv_nmos M26 5 0.6 2
        sg13_hv_nmos M15 4 0.6 2
        sg13_hv_nmos M25 4 0.6 2
        sg13_hv_nmos M28 4 0.6 2
        sg13_hv_nmos M38 3 3 1
        sg13_hv_nmos M39 3 3 1
        sg13_hv_nmos M2 2 0.6 1
        sg13_hv_nmos M4 2 0.6 1
        sg13_hv_nmos M19 2 0.6 1
        sg13_hv_nmos M11 1 0.6 1
        sg13_hv_nmos M22 1 0.6 1
        sg13_hv_nmos M10 0.5 0.6 1
        sg13_hv_nmos M37 0.5 0.6 1
    }
    lv_nmos {
        sg13_lv_nmos M1 2 0.13 1
        sg13_lv_nmos M3 2 0.13 1
        sg13_lv_nmos M6 0.5 0.13 1
    }
    dvdd_pmos {
        sg13_lv_pmos M5 1 0.13 1
    }
}

drc off
snap internal
units microns
load sw_leg

# Paint one layer
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Draw a tie stripe across the column, substrate or well
proc tie {kind y} {
    global column_width
    set diffusion [expr {$kind eq "substrate" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "substrate" ? "psc" : "nsc"}]
    rect $diffusion 0 $y $column_width [expr {$y + 0.8}]
    rect $contact 0.08 [expr {$y + 0.08}] [expr {$column_width - 0.08}] [expr {$y + 0.72}]
    rect metal1 0 $y $column_width [expr {$y + 0.8}]
}

# Pack each region in shelves from the bottom, ties between the regions
set y 0.0
set count 0
tie substrate $y
set y [expr {$y + 0.8 + $gap}]
foreach region {lv_nmos hv_nmos dvdd_pmos avdd_pmos} {
    set devices [dict get $regions $region]
    set well [string match *_pmos $region]
    set region_y $y
    if {$well} {
        tie well [expr {$y + 1.0}]
        set y [expr {$y + 1.8 + $gap}]
    }
    set x 0.0
    set shelf 0.0
    foreach {kind name width length fingers} $devices {
        box values 0 0 0 0
        # Keep the short LV gates off Metal2, where the generator's pad crowds the drain
        set options [expr {[string match sg13_lv_* $kind] ? {viagate 0} : {}}]
        magic::gencell sg13g2::$kind $name w $width l $length nf $fingers {*}$options
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set device_width [expr {$x2 - $x1}]
        set device_height [expr {$y2 - $y1}]
        if {$x > 0 && $x + $device_width > $column_width} {
            set y [expr {$y + $shelf + $gap}]
            set x 0.0
            set shelf 0.0
        }
        if {$device_width > $column_width} {
            error "$name is $device_width um wide, wider than the column"
        }
        move to [grid $x] [grid $y]
        select clear
        set x [expr {$x + $device_width + $gap}]
        set shelf [expr {max($shelf, $device_height)}]
        incr count
    }
    set y [expr {$y + $shelf + $gap}]

    # Close a PMOS region with its well tie and one n-well over all of it
    if {$well} {
        tie well $y
        rect nwell -0.6 [expr {$region_y + 0.4}] [expr {$column_width + 0.6}] [expr {$y + 1.4}]
        set y [expr {$y + 1.4 + 1.0}]
    }
    if {$region ne "avdd_pmos"} {
        tie substrate $y
        set y [expr {$y + 0.8 + $gap}]
    }
    puts [format "sw_leg: %s packed up to y = %.2f" $region $y]
}
if {$count != 34} {
    error "placed $count devices, not 34"
}
puts [format "sw_leg: 34 devices in %.1f um by %.1f um" $column_width $y]

# Write the GDS
select top cell
gds write [file join $out sw_leg.gds]

} message]} {
    puts stderr "sw_leg: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
