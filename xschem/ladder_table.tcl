# Ladder unit table

# Unit size in um
set unit_width 2.5
set unit_length 96.0

# Sheet slope of a 2.5 um rppd body at typical, ohm per um of length
set ohm_per_um 103.8

# Mean switch on-resistance of each leg at typical, pull-up and pull-down averaged
# Bits 0 to 4 have four unit switches, the other legs eight; the termination only pulls down
set switch_ohm {
    T0 37.8 T1 37.8 T2 37.8 T3 37.8 T4 37.8 T5 37.8 T6 37.8
    B5 37.8 B4 75.7 B3 75.6 B2 75.6 B1 75.6 B0 75.6
    TERM 39.1
}

# Shorten a leg's lower unit by its switch, on the 10 nm grid of the layout
proc leg_length {leg} {
    global unit_length ohm_per_um switch_ohm
    set length [expr {$unit_length - [dict get $switch_ohm $leg] / $ohm_per_um}]
    return [expr {round($length * 100.0) / 100.0}]
}

# List every unit as name, upper node, lower node, length in um and note
proc ladder_units {} {
    global unit_length
    set units {}
    for {set leg 0} {$leg < 7} {incr leg} {
        lappend units [list RT${leg}A VLAD T${leg}_MID $unit_length "2R leg upper unit"]
        lappend units [list RT${leg}B T${leg}_MID LEG_T$leg [leg_length T$leg] "shortened by the switch on-resistance"]
    }
    lappend units [list RBR5 VLAD N5 $unit_length "bridge, one unit"]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend units [list RB${bit}A N$bit B${bit}_MID $unit_length "2R leg upper unit"]
        lappend units [list RB${bit}B B${bit}_MID LEG_B$bit [leg_length B$bit] "shortened by the switch on-resistance"]
        if {$bit > 0} {
            set lower [expr {$bit - 1}]
            lappend units [list RBR$lower N$bit N$lower $unit_length "bridge, one unit"]
        }
    }
    lappend units [list RTERMA N0 TERM_MID $unit_length "2R termination upper unit"]
    lappend units [list RTERMB TERM_MID LEG_TERM [leg_length TERM] "shortened by the pull-down on-resistance"]
    return $units
}
