# Decoder netlist checks in Yosys

# Return the objects of a selection as a list
proc selected {args} {
    global out
    set listing [file join $out selection.txt]
    yosys select -write $listing {*}$args
    set handle [open $listing r]
    set objects [split [string trim [read $handle]] "\n"]
    close $handle
    file delete $listing
    return [lsearch -all -inline -not $objects {}]
}

# Stop unless every cell is a standard cell and every output comes from a flop
proc check_decoder_cells {} {
    yosys cd decoder
    set unmapped [selected {t:$*}]
    if {[llength $unmapped] > 0} {
        error "unmapped cells left: $unmapped"
    }
    set foreign [selected t:* t:sg13g2_* %d]
    if {[llength $foreign] > 0} {
        error "cells outside the sg13g2 library: $foreign"
    }
    set flop_drivers [selected o:THERM o:BIN %u %ci1:+\[Q,Q_N\] t:sg13g2_df* %i]
    set other_drivers [selected o:THERM o:BIN %u %ci1:-\[Q,Q_N\] t:* %i]
    if {[llength $flop_drivers] != 13 || [llength $other_drivers] != 0} {
        error "outputs must come from 13 flop Q or Q_N pins, found [llength $flop_drivers] flops and drivers $other_drivers"
    }
    yosys cd
    puts "all 13 outputs come straight from flip-flops"
}
