#!/usr/bin/env tclsh
# Runlad ladder gradient bench

namespace eval ::gradient {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable slope_per_mm 0.01
    variable unit_count 34
    variable length_tolerance 0.01
}
source [file join $::gradient::root meas runlad_meas.tcl]

# Read the unit centres that the layout script wrote
proc ::gradient::read_units {path} {
    variable unit_count
    if {![file readable $path]} {
        error "unit centres $path are missing; draw the core first (make layout)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set units [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "$path line $number: expected name, x, y and length, found '$line'"
        }
        lassign $words name x y length
        foreach value [list $x $y $length] {
            if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
                error "$path line $number: '$value' is not a finite number"
            }
        }
        if {$length <= 0} {
            error "$path line $number: unit $name has no length"
        }
        if {[dict exists $units $name]} {
            error "$path line $number: unit $name appears twice"
        }
        dict set units $name [list $x $y $length]
    }
    if {[dict size $units] != $unit_count} {
        error "$path holds [dict size $units] units, not $unit_count"
    }
    return $units
}

# Give each unit's length factor along one axis, about the array's centre
proc ::gradient::factors {units axis slope_per_mm} {
    set index [dict get {x 0 y 1} $axis]
    set positions [lmap {name unit} $units {lindex $unit $index}]
    set centre [expr {([tcl::mathfunc::min {*}$positions] + [tcl::mathfunc::max {*}$positions]) / 2.0}]
    set factors [dict create]
    dict for {name unit} $units {
        dict set factors $name [expr {1.0 + $slope_per_mm * ([lindex $unit $index] - $centre) / 1000.0}]
    }
    return $factors
}

# Name the extracted core's ladder units by the nets they join
proc ::gradient::ladder_units {text} {
    set inside 0
    set units {}
    set number 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} { set inside [expr {[lindex $words 1] eq "runlad_core"}] }
        if {[lindex $words 0] eq ".ends"} { set inside 0 }
        if {$inside && [lindex $words 4] eq "rppd" && [lindex $words 1] ne [lindex $words 2]} {
            if {![regexp -nocase {\sl=([0-9.eE+-]+)u} $line -> length]} {
                error "a ladder unit has no length in um: '$line'"
            }
            lappend units [list $number [lindex $words 1] [lindex $words 2] $length]
        }
        incr number
    }
    if {[llength $units] == 0} {
        error "the netlist holds no runlad_core with ladder units"
    }

    # Find the units on a net, by the net's last name part
    set on_net {apply {{units net} {
        set found {}
        foreach unit $units {
            foreach end [lrange $unit 1 2] {
                if {$end eq $net || [string match "*_$net" $end]} {
                    lappend found $unit
                    break
                }
            }
        }
        return $found
    }}}
    set other_end {apply {{unit net} {
        lassign $unit number first second
        return [expr {($first eq $net || [string match "*_$net" $first]) ? $second : $first}]
    }}}

    # Take each leg's lower unit at its leg end, then the upper unit across its mid node
    set names [dict create]
    set legs {T0 vlad T1 vlad T2 vlad T3 vlad T4 vlad T5 vlad T6 vlad
        B5 n5 B4 n4 B3 n3 B2 n2 B1 n1 B0 n0 TERM n0}
    foreach {leg node} $legs {
        set lower [{*}$on_net $units leg_[string tolower $leg]]
        if {[llength $lower] != 1} {
            error "[llength $lower] ladder units meet LEG_$leg, not one"
        }
        set lower [lindex $lower 0]
        set mid [{*}$other_end $lower leg_[string tolower $leg]]
        set upper [lsearch -all -inline -not -exact [{*}$on_net $units $mid] $lower]
        if {[llength $upper] != 1} {
            error "leg $leg's mid node $mid meets [expr {[llength $upper] + 1}] ladder units, not two"
        }
        set upper [lindex $upper 0]
        set far [{*}$other_end $upper $mid]
        if {$far ne $node && ![string match "*_$node" $far]} {
            error "leg $leg's upper unit ends on $far, not on [string toupper $node]"
        }
        dict set names R${leg}A $upper
        dict set names R${leg}B $lower
    }

    # Take each bridge between its two nodes
    foreach {bridge first second} {RBR5 vlad n5 RBR4 n5 n4 RBR3 n4 n3 RBR2 n3 n2 RBR1 n2 n1 RBR0 n1 n0} {
        set found {}
        foreach unit [{*}$on_net $units $first] {
            set far [{*}$other_end $unit $first]
            if {$far eq $second || [string match "*_$second" $far]} {
                lappend found $unit
            }
        }
        if {[llength $found] != 1} {
            error "[llength $found] ladder units join [string toupper $first] and [string toupper $second], not one"
        }
        dict set names $bridge [lindex $found 0]
    }
    if {[dict size $names] != [llength $units]} {
        error "the netlist holds [llength $units] ladder units, of which [dict size $names] are named"
    }
    return $names
}

# Scale the ladder's unit lengths in a netlist, each unit checked against its drawn length
proc ::gradient::scale_netlist {text units factors} {
    variable length_tolerance
    set names [ladder_units $text]
    if {[dict size $names] != [dict size $units]} {
        error "the netlist holds [dict size $names] ladder units, the drawing [dict size $units]"
    }
    set lines [split $text \n]
    dict for {name unit} $names {
        if {![dict exists $units $name]} {
            error "ladder unit $name has no drawn centre"
        }
        lassign $unit number first second length
        set drawn [lindex [dict get $units $name] 2]
        if {abs($length - $drawn) > $length_tolerance} {
            error "ladder unit $name is $length um in the netlist but drawn $drawn um long"
        }
        set scaled [format "%.6f" [expr {$length * [dict get $factors $name]}]]
        set line [lindex $lines $number]
        regsub -nocase {(\sl=)[0-9.eE+-]+u} $line "\\1${scaled}u" line
        lset lines $number $line
    }
    return [join $lines \n]
}

# Pick the larger of each figure over the axes, naming the axis
proc ::gradient::worst {results name} {
    set best {}
    dict for {axis figures} $results {
        set value [dict get $figures $name]
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $axis $value]
        }
    }
    return $best
}

# Write one axis's deck, run it and measure its segment weights
proc ::gradient::run_axis {axis units folder header netlist vref} {
    variable root
    variable slope_per_mm
    set factors [factors $units $axis $slope_per_mm]
    set values [dict values $factors]
    puts [format "gradient: %s axis, unit lengths scaled by %.5f to %.5f" $axis \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]

    # Write the graded cells and the deck
    set run [file join $folder $axis]
    file mkdir $run
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set channel [open [file join $run cells.spice] w]
    puts $channel [scale_netlist $text $units $factors]
    close $channel
    set channel [open [file join $root benches linearity.sp] r]
    set deck [split [read $channel] \n]
    close $channel
    set channel [open [file join $run run.sp] w]
    puts $channel "Runlad ladder linearity with a sheet gradient of 1% per mm along $axis"
    puts $channel ".include \"$header\""
    puts $channel ".include \"[file join $run cells.spice]\""
    puts $channel [join [lrange $deck 1 end] \n]
    close $channel

    # Run ngspice in the axis folder, where the record is written
    if {[catch {exec sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "ngspice failed on the $axis axis (log in [file join $run run.log]): $message"
    }
    set channel [open [file join $run run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|ERROR|Fatal|error:).*$} $log line]} {
        error "ngspice reported '$line' on the $axis axis"
    }
    if {![regexp -line {^alive: } $log]} {
        error "the $axis axis run shows no live converter (log in [file join $run run.log])"
    }
    set built [::meas::superpose [::meas::read_record [file join $run weights.dat] 3]]
    set figures [::meas::linearity $built $vref]
    puts [format "gradient: %s axis, DNL %.4f LSB at code %d, INL %.4f LSB at code %d" $axis \
        [dict get $figures dnl_lsb] [dict get $figures dnl_code] \
        [dict get $figures inl_lsb] [dict get $figures inl_code]]
    return $figures
}

proc ::gradient::main {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREFIN} {
        if {![info exists ::env($name)]} {
            error "$name is not set; run the bench through signoff"
        }
    }
    set layout [expr {[info exists ::env(RUNLAD_LAYOUT_DIR)] ? $::env(RUNLAD_LAYOUT_DIR) : [file join $root build layout]}]
    set path [file join $layout runlad_core.units]
    set units [read_units $path]
    puts "gradient: [dict size $units] unit centres from $path"

    set results [dict create]
    foreach axis {x y} {
        dict set results $axis [run_axis $axis $units $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VREFIN)]
    }
    lassign [worst $results dnl_lsb] dnl_axis dnl
    lassign [worst $results inl_lsb] inl_axis inl
    puts "gradient: worst DNL along $dnl_axis, worst INL along $inl_axis"
    foreach axis {x y} {
        puts [format "dnl_%s_lsb = %.6g" $axis [dict get $results $axis dnl_lsb]]
        puts [format "inl_%s_lsb = %.6g" $axis [dict get $results $axis inl_lsb]]
    }
    puts [format "dnl_lsb = %.6g" $dnl]
    puts [format "inl_lsb = %.6g" $inl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::gradient::main} message]} {
        puts stderr "gradient: $message"
        exit 1
    }
}
