#!/usr/bin/env tclsh
# Runlad measurement

namespace eval ::meas {
    variable first_code 16
    variable last_code 511
    variable settle_band 1.17e-3
    variable settle_hold 5e-6
    variable supply_members {0 21 31 32 43 63}
    variable glitch_columns {time vout refout clk vrefb vrefin step leg_t3 leg_b0 leg_b1 leg_b2 leg_b3 leg_b4 leg_b5}
    variable launch_tolerance 0.1e-9
}

# Read a record of numeric columns
proc ::meas::read_record {path columns} {
    if {![file readable $path]} {
        error "record $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $rows] == 0 && ![string is double -strict [lindex $words 0]]} {
            # Column names written by wrdata
            continue
        }
        if {[llength $words] != $columns} {
            error "$path line $number: expected $columns columns, found [llength $words]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path line $number: '$word' is not a number"
            }

            # Tcl reads nan and inf as numbers, so catch them here
            if {[catch {expr {$word * 0.0 == 0.0}} finite] || !$finite} {
                error "$path line $number: '$word' is not a finite number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "record $path holds no data"
    }
    return $rows
}

# Map codes to voltages, one entry per code
proc ::meas::code_table {rows} {
    set table [dict create]
    foreach row $rows {
        lassign $row code voltage
        set rounded [expr {round($code)}]
        if {abs($code - $rounded) > 1e-3} {
            error "code $code is not a whole number"
        }
        if {[dict exists $table $rounded]} {
            error "code $rounded appears twice"
        }
        dict set table $rounded $voltage
    }
    return $table
}

# DNL and INL over codes 16 to 511, endpoint fit
proc ::meas::linearity {rows vref} {
    variable first_code
    variable last_code
    set table [code_table $rows]
    for {set code $first_code} {$code <= $last_code} {incr code} {
        if {![dict exists $table $code]} {
            error "record is truncated: code $code is missing"
        }
    }
    set v_first [dict get $table $first_code]
    set v_last [dict get $table $last_code]
    set lsb [expr {($v_last - $v_first) / double($last_code - $first_code)}]
    set expected [expr {$vref / 512.0}]

    # Reject a flat, dead or inverted ladder
    if {$lsb < 0.8 * $expected || $lsb > 1.2 * $expected} {
        error [format "LSB of %.4g mV is not the converter's %.4g mV: the record is flat, dead or inverted" \
            [expr {$lsb * 1e3}] [expr {$expected * 1e3}]]
    }

    set dnl_of [dict create]
    set inl_of [dict create $first_code 0.0]
    set previous $v_first
    for {set code [expr {$first_code + 1}]} {$code <= $last_code} {incr code} {
        set voltage [dict get $table $code]
        dict set dnl_of $code [expr {($voltage - $previous) / $lsb - 1.0}]
        dict set inl_of $code [expr {($voltage - $v_first - ($code - $first_code) * $lsb) / $lsb}]
        set previous $voltage
    }
    lassign [worst $dnl_of] dnl_worst dnl_code
    lassign [worst $inl_of] inl_worst inl_code
    return [dict create dnl_lsb [expr {abs($dnl_worst)}] inl_lsb [expr {abs($inl_worst)}] \
        dnl_signed $dnl_worst dnl_code $dnl_code inl_signed $inl_worst inl_code $inl_code lsb $lsb \
        dnl_of $dnl_of inl_of $inl_of]
}

# The value of largest magnitude in a dict of values by code, and its code;
# the first code wins a tie
proc ::meas::worst {values} {
    set worst 0.0
    set worst_code [lindex [dict keys $values] 0]
    dict for {code value} $values {
        if {abs($value) > abs($worst)} {
            set worst $value
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

# Codes of the segment weights: each segment's base 64 J, then each bit alone on it
proc ::meas::weight_codes {} {
    set codes {}
    for {set segment 0} {$segment < 8} {incr segment} {
        set base [expr {64 * $segment}]
        lappend codes $base
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend codes [expr {$base + (1 << $bit)}]
        }
    }
    return $codes
}

# V(k) of all 512 codes from the segment weights, by superposition within each segment
proc ::meas::superpose {rows} {
    set table [code_table $rows]
    set codes [weight_codes]
    foreach code $codes {
        if {![dict exists $table $code]} {
            error "segment weights are incomplete: code $code is missing"
        }
    }
    foreach code [dict keys $table] {
        if {$code ni $codes} {
            error "code $code is not a segment weight: expected the 56 codes 64 J and 64 J + 2^k"
        }
    }
    set built {}
    for {set code 0} {$code < 512} {incr code} {
        set base [expr {$code & ~63}]
        set voltage [dict get $table $base]
        for {set bit 0} {$bit < 6} {incr bit} {
            if {($code >> $bit) & 1} {
                set weight [expr {[dict get $table [expr {$base + (1 << $bit)}]] - [dict get $table $base]}]
                set voltage [expr {$voltage + $weight}]
            }
        }
        lappend built [list $code $voltage]
    }
    return $built
}

# Swept against superposed DNL(k) and INL(k), each endpoint fitted on its own
proc ::meas::compare {swept superposed vref} {
    variable first_code
    variable last_code
    set sweep [linearity $swept $vref]
    set weights [linearity $superposed $vref]
    set dnl_apart [dict create]
    set inl_apart [dict create $first_code 0.0]
    for {set code [expr {$first_code + 1}]} {$code <= $last_code} {incr code} {
        dict set dnl_apart $code [expr {[dict get $sweep dnl_of $code] - [dict get $weights dnl_of $code]}]
        dict set inl_apart $code [expr {[dict get $sweep inl_of $code] - [dict get $weights inl_of $code]}]
    }
    lassign [worst $dnl_apart] dnl_diff dnl_code
    lassign [worst $inl_apart] inl_diff inl_code
    dict set sweep dnl_diff_lsb [expr {abs($dnl_diff)}]
    dict set sweep dnl_diff_code $dnl_code
    dict set sweep inl_diff_lsb [expr {abs($inl_diff)}]
    dict set sweep inl_diff_code $inl_code
    return $sweep
}

# Largest VREFB current over every code against the supply bench's codes 64 J + B
proc ::meas::current_peak {rows} {
    variable supply_members
    set peak_code {}
    set peak -inf
    set set_code {}
    set set_peak -inf
    foreach row $rows {
        lassign $row code voltage current
        set code [expr {round($code)}]
        if {$current > $peak} {
            set peak $current
            set peak_code $code
        }
        if {$code >= 64 && ($code & 63) in $supply_members && $current > $set_peak} {
            set set_peak $current
            set set_code $code
        }
    }
    if {$set_code eq {}} {
        error "the record holds none of the supply bench's codes"
    }
    if {$peak <= 0.0} {
        error "VREFB gives the ladder no current: the record is dead"
    }
    return [dict create peak_code $peak_code peak $peak set_code $set_code set_peak $set_peak \
        iref_missed_ua [expr {($peak - $set_peak) * 1e6}]]
}

# Linear interpolation of a time record
proc ::meas::value_at {rows time column} {
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $time} {
            if {$previous eq {}} {
                return [lindex $row $column]
            }
            set t0 [lindex $previous 0]
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {$t == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "record is truncated: it ends at [lindex $previous 0] s, before $time s"
}

# Check that time runs forward
proc ::meas::check_time {rows} {
    set last -inf
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $last} {
            error "time runs backwards at $t s"
        }
        set last $t
    }
}

# Rising crossings of the clock through half its swing
proc ::meas::clock_edges {rows column} {
    set low inf
    set high -inf
    foreach row $rows {
        set value [lindex $row $column]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$high - $low < 0.5} {
        error "CLK never switches in the record"
    }
    set half [expr {0.5 * ($low + $high)}]
    set edges {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {$v0 < $half && $value >= $half} {
                lappend edges [expr {$t0 + ($half - $v0) * ($t - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $t $value]
    }
    if {[llength $edges] == 0} {
        error "no rising CLK edge in the record"
    }
    return $edges
}

# Settling time after the last CLK edge, which loads the final code
proc ::meas::settling {rows level lsb} {
    variable settle_band
    variable settle_hold
    check_time $rows
    set edge [lindex [clock_edges $rows 2] end]
    set final [value_at $rows [expr {$edge + $settle_hold}] 1]
    if {abs($final - $level) > 2.0 * $lsb} {
        error [format "final value %.4f V is not the loaded code's %.4f V" $final $level]
    }
    set last_out {}
    foreach row $rows {
        lassign $row t voltage
        if {$t < $edge} {
            continue
        }
        if {$t > $edge + $settle_hold} {
            break
        }
        if {abs($voltage - $final) > $settle_band} {
            set last_out $t
        }
    }
    if {$last_out eq {}} {
        error "no excursion after the edge at $edge s: the output never moved"
    }
    return [dict create settle_us [expr {($last_out - $edge) * 1e6}] final $final edge $edge]
}

# Column of a glitch record by name
proc ::meas::glitch_column {name} {
    variable glitch_columns
    return [lsearch -exact $glitch_columns $name]
}

# Time a leg end spends on its old side of VREFB/2 after the edge, empty if it does not switch
# This is the crossing time when the leg crosses once; a kick on VREFB can make it cross three times.
proc ::meas::leg_delay {rows column edge stop} {
    set rail [glitch_column vrefb]
    set old [expr {[value_at $rows $edge $column] - 0.5 * [value_at $rows $edge $rail]}]
    set new [expr {[value_at $rows $stop $column] - 0.5 * [value_at $rows $stop $rail]}]
    if {($old < 0) == ($new < 0)} {
        return {}
    }
    set sign [expr {$old < 0 ? -1.0 : 1.0}]
    set delay 0.0
    set previous [list $edge [expr {abs($old)}]]
    foreach row $rows {
        set t [lindex $row 0]
        if {$t <= $edge} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set side [expr {$sign * ([lindex $row $column] - 0.5 * [lindex $row $rail])}]
        lassign $previous t0 s0
        if {$s0 > 0 && $side > 0} {
            set delay [expr {$delay + $t - $t0}]
        } elseif {$s0 > 0 || $side > 0} {
            set crossing [expr {$t0 + $s0 * ($t - $t0) / ($s0 - $side)}]
            set delay [expr {$delay + ($s0 > 0 ? $crossing - $t0 : $t - $crossing)}]
        }
        set previous [list $t $side]
    }
    return $delay
}

# Launch of a stepping column after the edge, the time an ideal step there would give the same area
proc ::meas::step_delay {rows column start edge stop} {
    set before [value_at $rows $start $column]
    set after [value_at $rows $stop $column]
    set area 0.0
    set previous [list $start 1.0]
    foreach row $rows {
        set t [lindex $row 0]
        if {$t <= $start || $t > $stop} {
            continue
        }
        set rest [expr {1.0 - ([lindex $row $column] - $before) / ($after - $before)}]
        lassign $previous t0 r0
        set area [expr {$area + 0.5 * ($rest + $r0) * ($t - $t0)}]
        set previous [list $t $rest]
    }
    return [expr {$area - ($edge - $start)}]
}

# Largest positive and negative areas of a difference, sample by sample
proc ::meas::lobes {samples} {
    set positive 0.0
    set negative 0.0
    set previous {}
    foreach sample $samples {
        lassign $sample t difference
        if {$previous ne {}} {
            lassign $previous t0 d0
            set area [expr {0.5 * ($difference + $d0) * ($t - $t0)}]
            if {$area > 0} {
                set positive [expr {$positive + $area}]
            } else {
                set negative [expr {$negative - $area}]
            }
        }
        set previous $sample
    }
    return [expr {max($positive, $negative)}]
}

# Launch of the reference after an edge, from the legs that switch there
proc ::meas::launch {rows edge stop} {
    set thermometer [leg_delay $rows [glitch_column leg_t3] $edge $stop]
    set bits {}
    foreach name {leg_b0 leg_b1 leg_b2 leg_b3 leg_b4 leg_b5} {
        set delay [leg_delay $rows [glitch_column $name] $edge $stop]
        if {$delay ne {}} {
            lappend bits $delay
        }
    }
    set groups {}
    if {$thermometer ne {}} {
        lappend groups $thermometer
    }

    # Skew of the bit legs against the thermometer leg, which switches the other way
    set skew {}
    if {$thermometer ne {}} {
        foreach delay $bits {
            set skew [expr {max($skew eq {} ? 0.0 : $skew, abs($delay - $thermometer))}]
        }
    }
    if {[llength $bits] > 0} {
        set bit_mean [expr {[tcl::mathop::+ {*}$bits] / [llength $bits]}]
        lappend groups $bit_mean
    } else {
        set bit_mean {}
    }
    if {[llength $groups] == 0} {
        error "no leg end crosses VREFB/2 after the CLK edge at $edge s, where the reference steps"
    }
    return [dict create thermometer $thermometer bits $bit_mean skew $skew \
        delay [expr {[tcl::mathop::+ {*}$groups] / [llength $groups]}]]
}

# Larger lobe of output minus reference after each CLK edge where the reference steps,
# with the legs' launch delay and VREFB's disturbance there
proc ::meas::glitch {rows window lsb} {
    variable launch_tolerance
    check_time $rows
    set worst 0.0
    set vrefb_peak 0.0
    set vrefb_area 0.0
    set delay_worst 0.0
    set skew_worst {}
    set changes {}
    set edges [clock_edges $rows [glitch_column clk]]
    for {set index 0} {$index < [llength $edges]} {incr index} {
        set edge [lindex $edges $index]

        # Measure each change up to the next edge at most, so that a record with
        # loads closer than the window does not merge two changes into none
        set start [expr {$edge - 0.1 * $window}]
        if {$index > 0} {
            set start [expr {max($start, [lindex $edges $index-1])}]
        }
        set stop [expr {$edge + $window}]
        if {$index + 1 < [llength $edges] && [lindex $edges $index+1] < $stop} {
            set stop [lindex $edges $index+1]
            puts [format "window after the CLK edge at %.4f us ends at the next edge, %.4f us later" \
                [expr {$edge * 1e6}] [expr {($stop - $edge) * 1e6}]]
        }
        set before_out [value_at $rows $start 1]
        set before_ref [value_at $rows $start 2]
        set after_out [value_at $rows $stop 1]
        set after_ref [value_at $rows $stop 2]
        set step_out [expr {$after_out - $before_out}]
        set step_ref [expr {$after_ref - $before_ref}]
        if {abs($step_ref) < 0.5 * $lsb} {
            puts [format "no reference step at the CLK edge at %.4f us, not measured" [expr {$edge * 1e6}]]
            continue
        }

        # Reject an output that does not follow the reference step
        if {abs($step_out - $step_ref) > 0.5 * abs($step_ref)} {
            error [format "output moved %.3g mV where the reference moved %.3g mV at %g s" \
                [expr {$step_out * 1e3}] [expr {$step_ref * 1e3}] $edge]
        }

        # Check that the reference's ideal step is launched when the legs switch
        set launch [launch $rows $edge $stop]
        set step_column [glitch_column step]
        set ideal [expr {[value_at $rows $stop $step_column] - [value_at $rows $start $step_column]}]
        if {abs($ideal) < 0.5 * $lsb} {
            error "the reference's ideal step does not move at the CLK edge at $edge s"
        }
        set launched [step_delay $rows $step_column $start $edge $stop]
        if {abs($launched - [dict get $launch delay]) > $launch_tolerance} {
            error [format "the reference is launched %.3f ns after the CLK edge at %g s, the legs switch after %.3f ns" \
                [expr {$launched * 1e9}] $edge [expr {[dict get $launch delay] * 1e9}]]
        }

        # Remove the static step difference in the reference's own shape
        set residual [expr {$step_out - $step_ref}]
        set samples {}
        foreach row $rows {
            lassign $row t out ref
            if {$t < $start || $t > $stop} {
                continue
            }
            set shape [expr {($ref - $before_ref) / $step_ref}]
            lappend samples [list $t [expr {$out - $before_out - ($ref - $before_ref) - $residual * $shape}]]
        }
        set lobe [lobes $samples]

        # Measure VREFB from its level before the change and after it, once the legs switch
        set rail [glitch_column vrefb]
        set input [glitch_column vrefin]
        set offset_before [expr {[value_at $rows $start $rail] - [value_at $rows $start $input]}]
        set offset_after [expr {[value_at $rows $stop $rail] - [value_at $rows $stop $input]}]
        set switched [expr {$edge + [dict get $launch delay]}]
        set peak 0.0
        set samples {}
        foreach row $rows {
            set t [lindex $row 0]
            if {$t < $start || $t > $stop} {
                continue
            }
            set offset [expr {[lindex $row $rail] - [lindex $row $input]}]
            set peak [expr {max($peak, abs($offset))}]
            set level [expr {$t < $switched ? $offset_before : $offset_after}]
            lappend samples [list $t [expr {$offset - $level}]]
        }
        set area [lobes $samples]

        set worst [expr {max($worst, $lobe)}]
        set vrefb_peak [expr {max($vrefb_peak, $peak / $lsb)}]
        set vrefb_area [expr {max($vrefb_area, $area)}]
        set delay_worst [expr {max($delay_worst, [dict get $launch delay])}]
        if {[dict get $launch skew] ne {}} {
            set skew_worst [expr {max($skew_worst eq {} ? 0.0 : $skew_worst, [dict get $launch skew])}]
        }
        lappend changes [dict create edge $edge up [expr {$step_ref > 0}] impulse [expr {$lobe * 1e12}] \
            thermometer [dict get $launch thermometer] bits [dict get $launch bits] delay [dict get $launch delay] \
            skew [dict get $launch skew] \
            vrefb_peak [expr {$peak / $lsb}] vrefb_area [expr {$area * 1e12}]]
    }
    if {[llength $changes] == 0} {
        error "the reference does not step at any CLK edge"
    }
    if {$skew_worst eq {}} {
        error "no change switches LEG_T3 against a bit leg, so the rising against falling skew is unknown"
    }
    return [dict create impulse_pvs [expr {$worst * 1e12}] edges [llength $changes] \
        vrefb_peak_lsb $vrefb_peak vrefb_area_pvs [expr {$vrefb_area * 1e12}] \
        leg_delay_ns [expr {$delay_worst * 1e9}] skew_opposite_ns [expr {$skew_worst * 1e9}] changes $changes]
}

# Name a leg group's delay for the progress lines
proc ::meas::leg_words {name delay {form "%s after %.3f ns"}} {
    if {$delay eq {}} {
        return "$name still"
    }
    return [format $form $name [expr {$delay * 1e9}]]
}

# Print figures as name = value
proc ::meas::report {figures names} {
    foreach name $names {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

# Parse -name value options
proc ::meas::options {arguments defaults} {
    set options $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} {
            error "unknown option $name"
        }
        dict set options $key $value
    }
    return $options
}

proc ::meas::main {arguments} {
    set usage "usage: runlad_meas.tcl linearity|weights|settling|glitch RECORD ?-option value ...?\n       runlad_meas.tcl compare SWEEP WEIGHTS ?-option value ...?"
    lassign $arguments kind path
    set first_option [expr {$kind eq "compare" ? 3 : 2}]
    if {[llength $arguments] < $first_option || ([llength $arguments] - $first_option) % 2 != 0} {
        error $usage
    }
    set rest [lrange $arguments $first_option end]
    switch -- $kind {
        linearity {
            set options [options $rest {vref 1.2}]
            set figures [linearity [read_record $path 2] [dict get $options vref]]
            puts "worst DNL at code [dict get $figures dnl_code], worst INL at code [dict get $figures inl_code]"
            report $figures {dnl_lsb inl_lsb}
        }
        weights {
            set options [options $rest {vref 1.2}]
            set built [superpose [read_record $path 3]]
            set figures [linearity $built [dict get $options vref]]
            puts "V(k) of 512 codes built from 56 simulated segment weights"
            puts "worst DNL at code [dict get $figures dnl_code], worst INL at code [dict get $figures inl_code]"
            report $figures {dnl_lsb inl_lsb}
        }
        compare {
            set options [options $rest {vref 1.2}]
            set swept [read_record $path 3]
            set built [superpose [read_record [lindex $arguments 2] 3]]
            set figures [compare $swept $built [dict get $options vref]]
            set currents [current_peak $swept]
            puts "swept DNL worst at code [dict get $figures dnl_code], INL at code [dict get $figures inl_code]"
            puts "swept against superposed: DNL(k) apart most at code [dict get $figures dnl_diff_code],\
                INL(k) at code [dict get $figures inl_diff_code]"
            puts [format "largest VREFB current %.2f uA at code %d, %.2f uA at code %d of the supply codes" \
                [expr {[dict get $currents peak] * 1e6}] [dict get $currents peak_code] \
                [expr {[dict get $currents set_peak] * 1e6}] [dict get $currents set_code]]
            report $figures {dnl_lsb inl_lsb dnl_diff_lsb inl_diff_lsb}
            report $currents {iref_missed_ua}
        }
        settling {
            set options [options $rest {code 511 vref 1.2}]
            set lsb [expr {[dict get $options vref] / 512.0}]
            set level [expr {[dict get $options code] * $lsb}]
            set figures [settling [read_record $path 3] $level $lsb]
            puts "CLK edge at [dict get $figures edge] s, final value [dict get $figures final] V"
            report $figures {settle_us}
        }
        glitch {
            set options [options $rest {window 2e-6 vref 1.2}]
            set lsb [expr {[dict get $options vref] / 512.0}]
            set figures [glitch [read_record $path [llength $::meas::glitch_columns]] [dict get $options window] $lsb]
            foreach change [dict get $figures changes] {
                puts [format "%s at %.4f us: %s, %s, %s, reference launched after %.3f ns; %.4g pV s, VREFB %.4g LSB and %.4g pV s" \
                    [expr {[dict get $change up] ? "step up" : "step down"}] [expr {[dict get $change edge] * 1e6}] \
                    [leg_words LEG_T3 [dict get $change thermometer]] [leg_words "bit legs" [dict get $change bits]] \
                    [leg_words "rising against falling" [dict get $change skew] "%s %.3f ns apart"] \
                    [expr {[dict get $change delay] * 1e9}] [dict get $change impulse] \
                    [dict get $change vrefb_peak] [dict get $change vrefb_area]]
            }
            puts "glitch measured at [dict get $figures edges] CLK edges"
            report $figures {impulse_pvs vrefb_peak_lsb vrefb_area_pvs leg_delay_ns skew_opposite_ns}
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::meas::main $argv} message]} {
        puts stderr "runlad_meas: $message"
        exit 1
    }
}
