# Standard-cell stub modules

# Read the pin directions of every cell in a liberty file
proc read_liberty_directions {liberty} {
    set directions [dict create]
    set cell ""
    set pin ""
    set handle [open $liberty r]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> cell]} {
            dict set directions $cell [dict create]
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?([a-z]+)"?} $line -> direction]} {
            dict set directions $cell $pin $direction
            set pin ""
        }
    }
    close $handle
    return $directions
}

# Write a blackbox module for each cell in its .subckt port order
proc write_stdcell_stubs {spice liberty output} {
    set directions [read_liberty_directions $liberty]
    set handle [open $spice r]
    set stubs [open $output w]
    puts $stubs "// Generated from [file tail $spice] and [file tail $liberty]"
    set count 0
    while {[gets $handle line] >= 0} {
        if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
            continue
        }
        set ports [string trim $ports]
        if {![dict exists $directions $cell]} {
            close $stubs
            error "cell $cell of $spice has no entry in $liberty"
        }
        puts $stubs "(* blackbox *)"
        puts $stubs "module $cell ([join $ports {, }]);"
        foreach port $ports {
            if {$port in {VDD VSS}} {
                set direction inout
            } elseif {[dict exists $directions $cell $port]} {
                set direction [dict get $directions $cell $port]
            } else {
                close $stubs
                error "pin $port of $cell has no direction in $liberty"
            }
            puts $stubs "    $direction $port;"
        }
        puts $stubs "endmodule"
        incr count
    }
    close $handle
    close $stubs
    if {$count == 0} {
        error "no .subckt line found in $spice"
    }
    puts "wrote $count standard-cell stubs to $output"
    return $count
}
