# Measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas runlad_meas.tcl]
set cases [file join $root tests cases]
file mkdir $cases

set vref 1.2
set lsb [expr {$vref / 512.0}]

# Write one case record
proc write_case {name rows} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts $channel "# written by tests/meas.test"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Ideal ramp with optional bumps: list of {first count offset_lsb}
# Bumps come in uneven pairs so that no two codes tie for the worst
proc ramp {{bumps {}}} {
    global lsb
    set rows {}
    for {set code 0} {$code < 512} {incr code} {
        set level $code
        foreach bump $bumps {
            lassign $bump first count offset
            if {$code >= $first && $code < $first + $count} {
                set level [expr {$level + $offset}]
            }
        }
        lappend rows [list $code [expr {$level * $lsb}]]
    }
    return $rows
}

# Run the command line as a separate process
proc run_meas {args} {
    global root
    set script [file join $root meas runlad_meas.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Linearity

test linearity-ideal {ideal ramp reads zero} -body {
    set path [write_case ideal_ramp.txt [ramp]]
    set figures [::meas::linearity [::meas::read_record $path 2] $vref]
    list [near [dict get $figures dnl_lsb] 0 1e-9] [near [dict get $figures inl_lsb] 0 1e-9]
} -result {1 1}

test linearity-missing-code {a code with no step reads DNL -1 at that code} -body {
    set rows [ramp]
    lset rows 300 1 [lindex $rows 299 1]
    set path [write_case missing_code.txt $rows]
    set figures [::meas::linearity [::meas::read_record $path 2] $vref]
    list [format %.3f [dict get $figures dnl_signed]] [dict get $figures dnl_code] \
        [format %.3f [dict get $figures inl_signed]] [dict get $figures inl_code]
} -result {-1.000 300 -1.000 300}

test linearity-swapped-segments {two thermometer segments in swapped order} -body {
    set rows [ramp]
    for {set code 128} {$code < 192} {incr code} {
        lset rows $code 1 [expr {($code + 64) * $lsb}]
        lset rows [expr {$code + 64}] 1 [expr {$code * $lsb}]
    }
    set path [write_case swapped_segments.txt $rows]
    set figures [::meas::linearity [::meas::read_record $path 2] $vref]
    list [format %.2f [dict get $figures dnl_signed]] [dict get $figures dnl_code] \
        [format %.2f [dict get $figures inl_lsb]]
} -result {-128.00 192 64.00}

test linearity-reversed-lines {record order does not matter} -body {
    set path [write_case reversed_lines.txt [lreverse [ramp {{100 10 0.3} {110 10 0.1}}]]]
    set figures [::meas::linearity [::meas::read_record $path 2] $vref]
    list [format %.3f [dict get $figures dnl_signed]] [dict get $figures dnl_code]
} -result {0.300 100}

test linearity-worst-first {larger error first, smaller later} -body {
    set path [write_case worst_first.txt [ramp {{100 10 -0.45} {110 10 -0.15} {400 10 0.3} {410 10 0.1}}]]
    set figures [::meas::linearity [::meas::read_record $path 2] $vref]
    list [format %.3f [dict get $figures dnl_lsb]] [format %.3f [dict get $figures dnl_signed]] \
        [dict get $figures dnl_code] [format %.3f [dict get $figures inl_signed]]
} -result {0.450 -0.450 100 -0.450}

test linearity-worst-last {smaller error first, larger later} -body {
    set path [write_case worst_last.txt [ramp {{100 10 0.3} {110 10 0.1} {400 10 -0.45} {410 10 -0.15}}]]
    set figures [::meas::linearity [::meas::read_record $path 2] $vref]
    list [format %.3f [dict get $figures dnl_lsb]] [format %.3f [dict get $figures dnl_signed]] \
        [dict get $figures dnl_code] [format %.3f [dict get $figures inl_signed]]
} -result {0.450 -0.450 400 -0.450}

test linearity-gain-error {a scaled ramp keeps DNL at zero} -body {
    set rows {}
    foreach row [ramp] {
        lappend rows [list [lindex $row 0] [expr {0.95 * [lindex $row 1] + 0.01}]]
    }
    set path [write_case scaled_ramp.txt $rows]
    set figures [::meas::linearity [::meas::read_record $path 2] $vref]
    near [dict get $figures dnl_lsb] 0 1e-9
} -result 1

test linearity-truncated {a record that stops early fails} -body {
    set path [write_case truncated_ramp.txt [lrange [ramp] 0 400]]
    run_meas linearity $path
} -match glob -result {1 *truncated*code 401*}

test linearity-flat {a flat record fails} -body {
    set rows {}
    for {set code 0} {$code < 512} {incr code} {
        lappend rows [list $code 0.6]
    }
    run_meas linearity [write_case flat_ramp.txt $rows]
} -match glob -result {1 *flat, dead or inverted*}

test linearity-stuck-64 {a record that never leaves code 64 fails} -body {
    set rows {}
    for {set code 0} {$code < 512} {incr code} {
        lappend rows [list $code [expr {64 * $lsb}]]
    }
    run_meas linearity [write_case stuck_64_ramp.txt $rows]
} -match glob -result {1 *flat, dead or inverted*}

test linearity-inverted {a falling ramp fails} -body {
    set rows {}
    foreach row [ramp] {
        lappend rows [list [lindex $row 0] [expr {$vref - [lindex $row 1]}]]
    }
    run_meas linearity [write_case inverted_ramp.txt $rows]
} -match glob -result {1 *flat, dead or inverted*}

test linearity-garbled {a garbled line fails} -body {
    set rows [ramp]
    lset rows 200 1 0.46x
    run_meas linearity [write_case garbled_ramp.txt $rows]
} -match glob -result {1 *is not a number*}

test linearity-missing-file {a missing record fails} -body {
    run_meas linearity [file join $cases no_such_record.txt]
} -match glob -result {1 *missing or unreadable*}

test linearity-command-line {the command prints both figures} -body {
    set output [lindex [run_meas linearity [write_case bump_ramp.txt [ramp {{250 5 0.2}}]]] 1]
    list [format %.3f [figure $output dnl_lsb]] [format %.3f [figure $output inl_lsb]]
} -result {0.200 0.200}

test linearity-not-finite {a NaN or infinite voltage fails with its own message} -body {
    set rows [ramp]
    lset rows 200 1 nan
    set nan [run_meas linearity [write_case nan_ramp.txt $rows]]
    lset rows 200 1 -inf
    set infinite [run_meas linearity [write_case infinite_ramp.txt $rows]]
    list [string match "1 *'nan' is not a finite number*" $nan] [string match "1 *'-inf' is not a finite number*" $infinite]
} -result {1 1}

# Segment weights

# Record of the 56 weight codes {code voltage current}, with errors {code offset_lsb}
proc weight_record {{errors {}}} {
    global lsb
    set rows {}
    foreach code [::meas::weight_codes] {
        set level $code
        foreach error $errors {
            lassign $error at offset
            if {$code == $at} {
                set level [expr {$level + $offset}]
            }
        }
        lappend rows [list $code [expr {$level * $lsb}] 1e-4]
    }
    return $rows
}

# Full sweep record {code voltage current}, with bumps {first count offset_lsb}
proc sweep_record {{bumps {}} {peak_code 235}} {
    set rows {}
    foreach row [ramp $bumps] {
        lassign $row code voltage
        set current [expr {200e-6 - 1e-8 * abs($code - $peak_code)}]
        lappend rows [list $code $voltage $current]
    }
    return $rows
}

test weights-codes {56 codes, bases and single bits} -body {
    set codes [::meas::weight_codes]
    list [llength $codes] [lrange $codes 0 7] [lindex $codes end]
} -result {56 {0 1 2 4 8 16 32 64} 480}

test weights-ideal {ideal weights build an ideal ramp} -body {
    set built [::meas::superpose [::meas::read_record [write_case weights_ideal.txt [weight_record]] 3]]
    set figures [::meas::linearity $built $vref]
    list [llength $built] [near [dict get $figures dnl_lsb] 0 1e-9] [near [dict get $figures inl_lsb] 0 1e-9]
} -result {512 1 1}

test weights-bit-error {a bit weight 0.3 LSB high in one segment shows at each code with that bit} -body {
    set path [write_case weights_bit_error.txt [weight_record {{136 0.3}}]]
    set built [::meas::superpose [::meas::read_record $path 3]]
    set figures [::meas::linearity $built $vref]
    list [format %.3f [expr {[lindex $built 136 1] / $lsb}]] [format %.3f [expr {[lindex $built 135 1] / $lsb}]] \
        [format %.3f [expr {[lindex $built 184 1] / $lsb}]] [format %.3f [expr {[lindex $built 192 1] / $lsb}]] \
        [format %.3f [dict get $figures dnl_lsb]] [format %.3f [dict get $figures inl_lsb]]
} -result {136.300 135.000 184.300 192.000 0.300 0.300}

# The same weight error repeats at every code that holds its bit, so these
# tests check the worst figure and its segment, not the first code of a tie
test weights-worst-first {larger weight error in the lower segment} -body {
    set path [write_case weights_worst_first.txt [weight_record {{66 -0.45} {388 0.2}}]]
    set figures [::meas::linearity [::meas::superpose [::meas::read_record $path 3]] $vref]
    list [format %.3f [dict get $figures dnl_lsb]] [expr {[dict get $figures dnl_code] / 64}] \
        [format %.3f [dict get $figures inl_signed]] [expr {[dict get $figures inl_code] / 64}]
} -result {0.450 1 -0.450 1}

test weights-worst-last {larger weight error in the upper segment} -body {
    set path [write_case weights_worst_last.txt [weight_record {{66 -0.2} {388 0.45}}]]
    set figures [::meas::linearity [::meas::superpose [::meas::read_record $path 3]] $vref]
    list [format %.3f [dict get $figures dnl_lsb]] [expr {[dict get $figures dnl_code] / 64}] \
        [format %.3f [dict get $figures inl_signed]] [expr {[dict get $figures inl_code] / 64}]
} -result {0.450 6 0.450 6}

test weights-swapped-segments {two segments' weights in swapped order} -body {
    set rows [weight_record]
    for {set index 14} {$index < 21} {incr index} {
        set upper [lindex $rows [expr {$index + 7}] 1]
        lset rows [expr {$index + 7}] 1 [lindex $rows $index 1]
        lset rows $index 1 $upper
    }
    set figures [::meas::linearity [::meas::superpose $rows] $vref]
    list [format %.2f [dict get $figures dnl_signed]] [dict get $figures dnl_code] \
        [format %.2f [dict get $figures inl_lsb]]
} -result {-128.00 192 64.00}

test weights-missing {a record without one weight code fails} -body {
    set rows [lreplace [weight_record] 20 20]
    run_meas weights [write_case weights_missing.txt $rows]
} -match glob -result {1 *incomplete: code 160 is missing*}

test weights-extra {a full sweep is not a weight record} -body {
    run_meas weights [write_case weights_extra.txt [sweep_record]]
} -match glob -result {1 *code 3 is not a segment weight*}

test weights-command-line {the command prints both figures} -body {
    set output [lindex [run_meas weights [write_case weights_command.txt [weight_record {{264 0.25}}]]] 1]
    list [format %.3f [figure $output dnl_lsb]] [format %.3f [figure $output inl_lsb]] \
        [string match "*built from 56 simulated segment weights*" $output]
} -result {0.250 0.250 1}

# Sweep against weights

test compare-equal {a sweep equal to its weights reads zero apart} -body {
    set swept [sweep_record]
    set built [::meas::superpose [weight_record]]
    set figures [::meas::compare $swept $built $vref]
    list [near [dict get $figures dnl_diff_lsb] 0 1e-9] [near [dict get $figures inl_diff_lsb] 0 1e-9]
} -result {1 1}

# INL ties over each bump's ten codes, so its code is checked to the bump
test compare-bump-first {larger sweep bump first} -body {
    set swept [sweep_record {{300 10 0.06} {310 10 0.02} {400 10 -0.03} {410 10 -0.01}}]
    set figures [::meas::compare $swept [::meas::superpose [weight_record]] $vref]
    list [format %.3f [dict get $figures dnl_diff_lsb]] [dict get $figures dnl_diff_code] \
        [format %.3f [dict get $figures inl_diff_lsb]] [expr {[dict get $figures inl_diff_code] / 10 * 10}]
} -result {0.060 300 0.060 300}

test compare-bump-last {larger sweep bump last} -body {
    set swept [sweep_record {{300 10 0.03} {310 10 0.01} {400 10 -0.06} {410 10 -0.02}}]
    set figures [::meas::compare $swept [::meas::superpose [weight_record]] $vref]
    list [format %.3f [dict get $figures dnl_diff_lsb]] [dict get $figures dnl_diff_code] \
        [format %.3f [dict get $figures inl_diff_lsb]] [expr {[dict get $figures inl_diff_code] / 10 * 10}]
} -result {0.060 400 0.060 400}

test compare-endpoint-fit {a gain error alone is not a difference} -body {
    set swept {}
    foreach row [sweep_record] {
        lset row 1 [expr {0.98 * [lindex $row 1] + 0.002}]
        lappend swept $row
    }
    set figures [::meas::compare $swept [::meas::superpose [weight_record]] $vref]
    list [near [dict get $figures dnl_diff_lsb] 0 1e-9] [near [dict get $figures inl_diff_lsb] 0 1e-9]
} -result {1 1}

test compare-current-inside {the current's peak at code 235 is inside the supply codes} -body {
    set currents [::meas::current_peak [sweep_record {} 235]]
    list [dict get $currents peak_code] [dict get $currents set_code] [dict get $currents iref_missed_ua]
} -result {235 235 0.0}

test compare-current-outside {a peak at code 236 is outside, by its excess} -body {
    set currents [::meas::current_peak [sweep_record {} 236]]
    list [dict get $currents peak_code] [dict get $currents set_code] \
        [format %.4f [dict get $currents iref_missed_ua]]
} -result {236 235 0.0100}

test compare-current-dead {a record with no VREFB current fails} -body {
    set rows {}
    foreach row [sweep_record] {
        lappend rows [lreplace $row 2 2 0.0]
    }
    list [catch {::meas::current_peak $rows} message] $message
} -match glob -result {1 *no current*}

test compare-command-line {the command prints every figure of the sweep} -body {
    set sweep [write_case compare_sweep.txt [sweep_record {{300 10 0.06} {310 10 0.02}} 277]]
    set weights [write_case compare_weights.txt [weight_record]]
    set output [lindex [run_meas compare $sweep $weights -vref $vref] 1]
    list [format %.3f [figure $output dnl_lsb]] [format %.3f [figure $output dnl_diff_lsb]] \
        [format %.3f [figure $output inl_diff_lsb]] [figure $output iref_missed_ua]
} -result {0.060 0.060 0.060 0}

test compare-truncated-sweep {a sweep that stops early fails} -body {
    set sweep [write_case compare_truncated.txt [lrange [sweep_record] 0 300]]
    set weights [write_case compare_weights_whole.txt [weight_record]]
    run_meas compare $sweep $weights
} -match glob -result {1 *truncated*code 301*}

test compare-missing-weights {a missing weight record fails} -body {
    run_meas compare [write_case compare_sweep_alone.txt [sweep_record]] [file join $cases no_weights.txt]
} -match glob -result {1 *missing or unreadable*}

# Settling

set edge 2e-6
set tau 0.1e-6
set delay 0.05e-6

# Clock level at time t, one pulse starting at each edge
proc clock_at {t edges} {
    foreach edge $edges {
        if {$t >= $edge - 0.5e-9 && $t < $edge + 10e-9} {
            return 1.2
        }
    }
    return 0.0
}

# Exponential step from code 64 to 511, with optional pulses {time width height}
proc step_record {{pulses {}} {stop 8e-6} {final_code 511}} {
    global edge tau delay lsb
    set start [expr {64 * $lsb}]
    set final [expr {$final_code * $lsb}]
    set rows {}
    for {set index 0} {$index * 1e-9 <= $stop} {incr index} {
        set t [expr {$index * 1e-9}]
        if {$t < $edge + $delay} {
            set value $start
        } else {
            set value [expr {$final + ($start - $final) * exp(-($t - $edge - $delay) / $tau)}]
        }
        foreach pulse $pulses {
            lassign $pulse at width height
            if {$t >= $at && $t < $at + $width} {
                set value [expr {$value + $height}]
            }
        }
        lappend rows [list $t $value [clock_at $t [list $edge]]]
    }
    return $rows
}

test settling-exponential {time constant of 0.1 us reads its known answer} -body {
    set path [write_case settle_exponential.txt [step_record]]
    set figures [::meas::settling [::meas::read_record $path 3] [expr {511 * $lsb}] $lsb]
    set expected [expr {($delay + $tau * log((511 - 64) * $lsb / 1.17e-3)) * 1e6}]
    near [dict get $figures settle_us] $expected 0.005
} -result 1

test settling-late-small {a late small excursion sets the time} -body {
    set path [write_case settle_late_small.txt [step_record {{1.5e-6 0.2e-6 -5e-3} {3.5e-6 0.1e-6 2e-3}}]]
    set figures [::meas::settling [::meas::read_record $path 3] [expr {511 * $lsb}] $lsb]
    near [dict get $figures settle_us] 1.6 0.005
} -result 1

test settling-late-large {a late large excursion sets the time} -body {
    set path [write_case settle_late_large.txt [step_record {{3.5e-6 0.1e-6 -5e-3} {2.9e-6 0.1e-6 2e-3}}]]
    set figures [::meas::settling [::meas::read_record $path 3] [expr {511 * $lsb}] $lsb]
    near [dict get $figures settle_us] 1.6 0.005
} -result 1

test settling-before-edge {an excursion before the edge is ignored} -body {
    set path [write_case settle_before_edge.txt [step_record {{0.5e-6 0.3e-6 0.5}}]]
    set output [lindex [run_meas settling $path] 1]
    expr {[figure $output settle_us] < 1.0}
} -result 1

test settling-edge-time {the CLK edge is found at its half-swing crossing} -body {
    set path [write_case settle_edge_time.txt [step_record]]
    set figures [::meas::settling [::meas::read_record $path 3] [expr {511 * $lsb}] $lsb]
    near [dict get $figures edge] $edge 1e-9
} -result 1

test settling-truncated {a record that ends before the final value fails} -body {
    run_meas settling [write_case settle_truncated.txt [step_record {} 5e-6]]
} -match glob -result {1 *truncated*}

test settling-flat {a flat record at the final level fails} -body {
    set rows {}
    for {set index 0} {$index <= 8000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend rows [list $t [expr {511 * $lsb}] [clock_at $t [list $edge]]]
    }
    run_meas settling [write_case settle_flat.txt $rows]
} -match glob -result {1 *no excursion*}

test settling-stuck-64 {a record that never leaves code 64 fails} -body {
    run_meas settling [write_case settle_stuck_64.txt [step_record {} 8e-6 64]]
} -match glob -result {1 *not the loaded code*}

test settling-no-clock {a record with no CLK edge fails} -body {
    set rows {}
    foreach row [step_record] {
        lappend rows [list [lindex $row 0] [lindex $row 1] 0.0]
    }
    run_meas settling [write_case settle_no_clock.txt $rows]
} -match glob -result {1 *CLK never switches*}

test settling-garbled {a record with a missing column fails} -body {
    set rows [step_record]
    lset rows 10 [list 2e-8 0.15]
    run_meas settling [write_case settle_garbled.txt $rows]
} -match glob -result {1 *expected 3 columns*}

# Glitch

# Reference steps one LSB up then down with 0.1 us filtering, launched when the legs switch
# The output takes gain times the reference step and adds lobes {time area_pvs}.
# Options: -delay from each CLK edge to the legs' crossing (one value, or one for each edge),
# -launch clock to launch the reference at the CLK edge instead, -kicks on VREFB {time area_pvs},
# -offset of VREFB from VREFIN and -shift of VREFB's level from code 255 to 256, both in volts,
# and -skew, the bit legs' crossing after LEG_T3's, split about the launch (one value, or one for each edge).
proc glitch_record {edges lobes {stop 8e-6} {gain 1.0} {load_edges {}} args} {
    global lsb tau
    set options [dict merge {-delay 0.0 -launch legs -kicks {} -offset 0.0 -shift 0.0 -skew 0.0} $args]
    set delays [dict get $options -delay]
    set skews [dict get $options -skew]
    set kick_tau 20e-9
    set rows {}
    for {set index 0} {$index * 1e-9 <= $stop} {incr index} {
        set t [expr {$index * 1e-9}]
        set step 0.0
        set code 0.0
        set bit_code 0.0
        set ideal 255.0
        set sign 1
        for {set number 0} {$number < [llength $edges]} {incr number} {
            set edge [lindex $edges $number]
            set switch [expr {$edge + [lindex $delays [expr {min($number, [llength $delays] - 1)}]]}]
            set launch [expr {[dict get $options -launch] eq "clock" ? $edge : $switch}]
            if {$t >= $launch} {
                set x [expr {($t - $launch) / $tau}]
                set step [expr {$step + $sign * $lsb * (1 - exp(-$x))}]
            }

            # Ramp the legs and the ideal step over 2 ns about their crossing
            set skew [lindex $skews [expr {min($number, [llength $skews] - 1)}]]
            set code [expr {$code + $sign * min(1.0, max(0.0, ($t - $switch + 0.5 * $skew + 1e-9) / 2e-9))}]
            set bit_code [expr {$bit_code + $sign * min(1.0, max(0.0, ($t - $switch - 0.5 * $skew + 1e-9) / 2e-9))}]
            set ideal [expr {$ideal + $sign * min(1.0, max(0.0, ($t - $launch + 1e-9) / 2e-9))}]
            set sign [expr {-$sign}]
        }
        set reference [expr {255 * $lsb + $step}]
        set out [expr {255 * $lsb + 0.003 + $gain * $step}]
        foreach lobe $lobes {
            lassign $lobe at area
            if {$t >= $at} {
                # Filtered lobe x exp(-x), whose area is height times tau
                set x [expr {($t - $at) / $tau}]
                set out [expr {$out + $area * 1e-12 / $tau * $x * exp(-$x)}]
            }
        }

        # Add VREFB's offset, level shift and kicks
        set vrefb [expr {1.2 + [dict get $options -offset] + [dict get $options -shift] * $code}]
        foreach kick [dict get $options -kicks] {
            lassign $kick at area
            if {$t >= $at} {
                set x [expr {($t - $at) / $kick_tau}]
                set vrefb [expr {$vrefb + $area * 1e-12 / $kick_tau * $x * exp(-$x)}]
            }
        }

        # Raise LEG_T3 and lower the six bit legs from code 255 to 256
        set thermometer [expr {$vrefb * $code}]
        set bit [expr {$vrefb * (1.0 - $bit_code)}]
        lappend rows [list $t $out $reference [clock_at $t [concat $load_edges $edges]] $vrefb 1.2 \
            [expr {$ideal * $lsb}] $thermometer $bit $bit $bit $bit $bit $bit]
    }
    return $rows
}

test glitch-44 {a filtered glitch of 44 pV s reads 44} -body {
    set path [write_case glitch_44.txt [glitch_record {2e-6} {{2e-6 44}}]]
    set output [lindex [run_meas glitch $path] 1]
    near [figure $output impulse_pvs] 44 5
} -result 1

test glitch-negative-larger {negative lobe larger than positive} -body {
    set path [write_case glitch_negative_larger.txt [glitch_record {2e-6} {{2e-6 20} {2.4e-6 -44}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    near [dict get $figures impulse_pvs] 44 5
} -result 1

test glitch-positive-larger {positive lobe larger than negative} -body {
    set path [write_case glitch_positive_larger.txt [glitch_record {2e-6} {{2e-6 -20} {2.4e-6 44}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    near [dict get $figures impulse_pvs] 44 5
} -result 1

test glitch-two-edges-first {larger glitch on the first of two edges} -body {
    set path [write_case glitch_first_edge.txt [glitch_record {1e-6 5e-6} {{1e-6 30} {5e-6 10}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    list [near [dict get $figures impulse_pvs] 30 3] [dict get $figures edges]
} -result {1 2}

test glitch-two-edges-second {larger glitch on the second of two edges} -body {
    set path [write_case glitch_second_edge.txt [glitch_record {1e-6 5e-6} {{1e-6 10} {5e-6 30}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    list [near [dict get $figures impulse_pvs] 30 3] [dict get $figures edges]
} -result {1 2}

test glitch-close-loads-first {two changes 1.5 us apart, the larger glitch first, are both measured} -body {
    set path [write_case glitch_close_first.txt [glitch_record {1e-6 2.5e-6} {{1e-6 30} {2.5e-6 10}} 6e-6 1.0 {} -delay 3e-9]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    set changes [dict get $figures changes]
    list [near [dict get $figures impulse_pvs] 30 3] [dict get $figures edges] \
        [near [dict get [lindex $changes 1] impulse] 10 2]
} -result {1 2 1}

test glitch-close-loads-second {two changes 1.5 us apart, the larger glitch second, are both measured} -body {
    set path [write_case glitch_close_second.txt [glitch_record {1e-6 2.5e-6} {{1e-6 10} {2.5e-6 30}} 6e-6 1.0 {} -delay 3e-9]]
    set output [lindex [run_meas glitch $path] 1]
    list [near [figure $output impulse_pvs] 30 3] [regexp {glitch measured at 2 CLK edges} $output] \
        [regexp {window after the CLK edge at 0.9995 us ends at the next edge} $output]
} -result {1 1 1}

test glitch-load-edge-skipped {a CLK edge with no reference step is not measured} -body {
    set path [write_case glitch_load_edge.txt [glitch_record {3e-6} {{0.5e-6 80} {3e-6 12}} 6e-6 1.0 {0.5e-6}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    list [near [dict get $figures impulse_pvs] 12 2] [dict get $figures edges]
} -result {1 1}

test glitch-clean {a clean step reads near zero} -body {
    set path [write_case glitch_clean.txt [glitch_record {2e-6} {}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    near [dict get $figures impulse_pvs] 0 0.1
} -result 1

test glitch-step-error {a step 0.2 LSB larger than the reference is no glitch} -body {
    set path [write_case glitch_step_error.txt [glitch_record {2e-6} {} 8e-6 1.2]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    near [dict get $figures impulse_pvs] 0 0.5
} -result 1

test glitch-dead-output {an output that does not follow the step fails} -body {
    set rows {}
    foreach row [glitch_record {2e-6} {}] {
        lset row 1 0.0
        lappend rows $row
    }
    run_meas glitch [write_case glitch_dead_output.txt $rows]
} -match glob -result {1 *output moved*}

test glitch-flat {a flat record fails} -body {
    set rows {}
    for {set index 0} {$index <= 6000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend rows [list $t 0.6 0.6 [clock_at $t {2e-6}] 1.2 1.2 0.6 0.0 1.2 1.2 1.2 1.2 1.2 1.2]
    }
    run_meas glitch [write_case glitch_flat.txt $rows]
} -match glob -result {1 *does not step at any CLK edge*}

test glitch-truncated {a record that ends inside the window fails} -body {
    run_meas glitch [write_case glitch_truncated.txt [glitch_record {2e-6} {{2e-6 44}} 3e-6]]
} -match glob -result {1 *truncated*}

# Launch of the reference

# The sampled CLK crosses half its swing half a nanosecond before each edge, so delays read 0.5 ns long
test glitch-delayed-clean {a clean step launched with the legs 3.2 ns after the edge reads near zero} -body {
    set path [write_case glitch_delayed_clean.txt [glitch_record {2e-6} {} 8e-6 1.0 {} -delay 3.2e-9]]
    set output [lindex [run_meas glitch $path] 1]
    list [near [figure $output impulse_pvs] 0 0.1] [near [figure $output leg_delay_ns] 3.7 0.01]
} -result {1 1}

test glitch-launched-at-clock {a reference launched at the CLK edge while the legs switch later fails} -body {
    run_meas glitch [write_case glitch_launched_at_clock.txt [glitch_record {2e-6} {} 8e-6 1.0 {} -delay 3.2e-9 -launch clock]]
} -match glob -result {1 *reference is launched 0.500 ns*legs switch after 3.700 ns*}

test glitch-delay-first-larger {the longer leg delay on the first of two changes} -body {
    set path [write_case glitch_delay_first.txt [glitch_record {1e-6 5e-6} {} 8e-6 1.0 {} -delay {4e-9 2e-9}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    set changes [dict get $figures changes]
    list [format %.2f [dict get $figures leg_delay_ns]] [format %.2f [expr {[dict get [lindex $changes 1] delay] * 1e9}]] \
        [dict get [lindex $changes 0] up] [dict get [lindex $changes 1] up]
} -result {4.50 2.50 1 0}

test glitch-delay-second-larger {the longer leg delay on the second of two changes} -body {
    set path [write_case glitch_delay_second.txt [glitch_record {1e-6 5e-6} {} 8e-6 1.0 {} -delay {2e-9 4e-9}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    list [format %.2f [dict get $figures leg_delay_ns]] [format %.2f [expr {[dict get [lindex [dict get $figures changes] 0] delay] * 1e9}]]
} -result {4.50 2.50}

test glitch-skew {bit legs crossing 1.5 ns after the rising LEG_T3 read 1.5 ns apart} -body {
    set path [write_case glitch_skew.txt [glitch_record {2e-6} {} 8e-6 1.0 {} -delay 3e-9 -skew 1.5e-9]]
    set output [lindex [run_meas glitch $path] 1]
    list [near [figure $output skew_opposite_ns] 1.5 0.02] [near [figure $output impulse_pvs] 0 0.1]
} -result {1 1}

test glitch-skew-first-larger {the larger skew on the first of two changes} -body {
    set path [write_case glitch_skew_first.txt [glitch_record {1e-6 5e-6} {} 8e-6 1.0 {} -delay 3e-9 -skew {2.9e-9 1.1e-9}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    list [near [dict get $figures skew_opposite_ns] 2.9 0.02] \
        [near [expr {[dict get [lindex [dict get $figures changes] 1] skew] * 1e9}] 1.1 0.02]
} -result {1 1}

test glitch-skew-second-larger {the larger skew on the second of two changes, bits ahead of LEG_T3} -body {
    set path [write_case glitch_skew_second.txt [glitch_record {1e-6 5e-6} {} 8e-6 1.0 {} -delay 3e-9 -skew {-1.1e-9 -2.9e-9}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    near [dict get $figures skew_opposite_ns] 2.9 0.02
} -result 1

test glitch-bits-still {a record where only LEG_T3 switches has no skew and fails} -body {
    set rows {}
    foreach row [glitch_record {2e-6} {} 8e-6 1.0 {} -delay 3e-9] {
        lappend rows [lreplace $row 8 13 1.2 1.2 1.2 1.2 1.2 1.2]
    }
    run_meas glitch [write_case glitch_bits_still.txt $rows]
} -match glob -result {1 *skew is unknown*}

test glitch-legs-still {legs that do not switch where the reference steps fail} -body {
    set rows {}
    foreach row [glitch_record {2e-6} {}] {
        lappend rows [lreplace $row 7 13 0.0 1.2 1.2 1.2 1.2 1.2 1.2]
    }
    run_meas glitch [write_case glitch_legs_still.txt $rows]
} -match glob -result {1 *no leg end crosses VREFB/2*}

test glitch-old-record {a record without VREFB, VREFIN and the legs fails} -body {
    set rows {}
    foreach row [glitch_record {2e-6} {{2e-6 44}}] {
        lappend rows [lrange $row 0 3]
    }
    run_meas glitch [write_case glitch_old_record.txt $rows]
} -match glob -result {1 *expected 14 columns, found 4*}

test glitch-garbled {a garbled VREFB value fails} -body {
    set rows [glitch_record {2e-6} {}]
    lset rows 2100 4 1.2x
    run_meas glitch [write_case glitch_garbled.txt $rows]
} -match glob -result {1 *'1.2x' is not a number*}

# VREFB diagnostics

# A kick of A pV s peaks at A / 20 ns / e
test vrefb-kick {a 200 pV s dip with 0.3 mV of offset reads 200 pV s and a 3.38 mV peak} -body {
    set path [write_case glitch_vrefb_kick.txt [glitch_record {2e-6} {} 8e-6 1.0 {} -delay 3e-9 \
        -kicks {{2.000003e-6 -200}} -offset 0.3e-3]]
    set output [lindex [run_meas glitch $path] 1]
    list [near [figure $output vrefb_area_pvs] 200 5] \
        [near [figure $output vrefb_peak_lsb] [expr {(200e-12 / 20e-9 / exp(1) - 0.3e-3) / $lsb}] 0.01] \
        [near [figure $output impulse_pvs] 0 0.1]
} -result {1 1 1}

test vrefb-first-larger {the larger kick on the first of two changes} -body {
    set path [write_case glitch_vrefb_first.txt [glitch_record {1e-6 5e-6} {} 8e-6 1.0 {} \
        -kicks {{1e-6 -300} {5e-6 -100}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    list [near [dict get $figures vrefb_area_pvs] 300 8] \
        [near [dict get $figures vrefb_peak_lsb] [expr {300e-12 / 20e-9 / exp(1) / $lsb}] 0.01]
} -result {1 1}

test vrefb-second-larger {the larger kick on the second of two changes} -body {
    set path [write_case glitch_vrefb_second.txt [glitch_record {1e-6 5e-6} {} 8e-6 1.0 {} \
        -kicks {{1e-6 -100} {5e-6 -300}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    list [near [dict get $figures vrefb_area_pvs] 300 8] \
        [near [dict get $figures vrefb_peak_lsb] [expr {300e-12 / 20e-9 / exp(1) / $lsb}] 0.01]
} -result {1 1}

test vrefb-dip-larger {a dip larger than the overshoot after it} -body {
    set path [write_case glitch_vrefb_dip.txt [glitch_record {2e-6} {} 8e-6 1.0 {} \
        -kicks {{2e-6 -250} {2.2e-6 100}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    near [dict get $figures vrefb_area_pvs] 250 6
} -result 1

test vrefb-overshoot-larger {an overshoot larger than the dip before it} -body {
    set path [write_case glitch_vrefb_overshoot.txt [glitch_record {2e-6} {} 8e-6 1.0 {} \
        -kicks {{2e-6 -100} {2.2e-6 250}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    near [dict get $figures vrefb_area_pvs] 250 6
} -result 1

test vrefb-level-shift {a 20 uV move of VREFB's level between the codes is no lobe} -body {
    set path [write_case glitch_vrefb_shift.txt [glitch_record {2e-6} {} 8e-6 1.0 {} -delay 3e-9 -shift 20e-6]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    near [dict get $figures vrefb_area_pvs] 0 0.5
} -result 1

test vrefb-load-edge-skipped {a kick at a CLK edge with no reference step is not counted} -body {
    set path [write_case glitch_vrefb_load_edge.txt [glitch_record {3e-6} {} 6e-6 1.0 {0.5e-6} \
        -kicks {{0.5e-6 -500} {3e-6 -100}}]]
    set figures [::meas::glitch [::meas::read_record $path 14] 2e-6 $lsb]
    list [near [dict get $figures vrefb_area_pvs] 100 3] [dict get $figures edges]
} -result {1 1}

# Report and exit
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "meas: $passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
