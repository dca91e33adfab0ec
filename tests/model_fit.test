# Model fit tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model_fit.tcl]
set cases [file join $root tests cases]
file mkdir $cases

set vref 1.2
set lsb [expr {$vref / 512.0}]

proc write_case {name rows} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts $channel "# written by tests/model_fit.test"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# DC points of an ideal ladder, VOUT with a gain error, an offset and a floor
proc dc_points {vrefin gain offset floor {slips {}}} {
    set codes [::meas::weight_codes]
    for {set segment 1} {$segment < 8} {incr segment} {
        lappend codes [expr {64 * $segment + 63}]
    }
    lappend codes 100 300 301
    set vlad_rows {}
    set vout_rows {}
    foreach code $codes {
        set vlad [expr {$code * $vrefin / 512.0}]
        if {[dict exists $slips $code]} {
            set vlad [expr {$vlad + [dict get $slips $code]}]
        }
        lappend vlad_rows [list $code $vlad 1e-4]
        lappend vout_rows [list $code [expr {$code == 0 ? $floor : $gain * $vlad + $offset}]]
    }
    return [list $vlad_rows $vout_rows]
}

proc levels_of {name vrefin gain offset floor {slips {}}} {
    lassign [dc_points $vrefin $gain $offset $floor $slips] vlad_rows vout_rows
    return [::fit::read_levels [write_case ${name}_points.txt $vlad_rows] [write_case ${name}_outputs.txt $vout_rows]]
}

# Step parameters of an output that overshoots after its slew, and of one that does not
set ringing {delay[0] 30.0 slew[0] 4.0 linear[0] 0.04 tau_fast[0] 15.0 tau_slow[0] 60.0
    delay[1] 20.0 slew[1] 3.0 linear[1] 0.03 tau_fast[1] 12.0 tau_slow[1] 80.0}
set plain {delay[0] 25.0 slew[0] 2.0 linear[0] 0.1 tau_fast[0] 50.0 tau_slow[0] 50.0
    delay[1] 15.0 slew[1] 2.5 linear[1] 0.125 tau_fast[1] 50.0 tau_slow[1] 50.0}

# Step record from 64 to 511 at 10 us and back at 15.2 us, as the model steps, sampled every 2 ns;
# CLK crosses half its swing at each edge's sample (n = 450 and 3050)
proc step_record {set {low 0.15} {high 1.1977}} {
    set rows {}
    for {set n 0} {$n <= 5600} {incr n} {
        set t [expr {9.1e-6 + $n * 2e-9}]
        if {$n < 3050} {
            set v [::fit::model_step $set 0 10e-6 $low $high $t]
        } else {
            set v [::fit::model_step $set 1 15.2e-6 $high $low $t]
        }
        set clk [expr {$n == 450 || $n == 3050 ? 0.6 : ($n > 450 && $n < 453) || ($n > 3050 && $n < 3053) ? 1.2 : 0.0}]
        lappend rows [list $t $v $clk]
    }
    return $rows
}

# Static set

test static-known {gain error, offset and floor of a known converter} -body {
    set set [::fit::static_set [levels_of ideal $vref 1.002 -0.4e-3 3e-3] $vref]
    list [near [dict get $set gain_error] 0.002 1e-9] [near [dict get $set offset] -0.4e-3 1e-9] \
        [near [dict get $set floor_level] 3e-3 1e-12] [near [dict get $set weight\[7\]\[5\]] [expr {32 * $lsb}] 1e-12]
} -result {1 1 1 1}

test static-vrefin {levels taken at VREFIN 1.0 V are kept at 1.2 V} -body {
    set set [::fit::static_set [levels_of low_reference 1.0 1.0 0.0 1e-3] 1.0]
    list [near [dict get $set base\[4\]] [expr {256 * $lsb}] 1e-12] [near [::fit::level $set 300 1.0] [expr {300 / 512.0}] 1e-12]
} -result {1 1}

test static-superposed {a bit weight slip shows at every code with that bit} -body {
    set set [::fit::static_set [levels_of slip $vref 1.0 0.0 1e-3 [dict create 260 [expr {0.3 * $lsb}]]] $vref]
    list [near [::fit::level $set 263 $vref] [expr {263.3 * $lsb}] 1e-9] [near [::fit::level $set 259 $vref] [expr {259 * $lsb}] 1e-9]
} -result {1 1}

test static-floor {a code below the floor reads the floor, one above it its level} -body {
    set set [::fit::static_set [levels_of floor $vref 1.0 -2e-3 1e-3] $vref]
    list [near [::fit::level $set 1 $vref] 1e-3 1e-12] [near [::fit::level $set 2 $vref] [expr {2 * $lsb - 2e-3}] 1e-12]
} -result {1 1}

test static-missing {DC points without a weight code fail} -body {
    lassign [dc_points $vref 1.0 0.0 1e-3] vlad_rows vout_rows
    set levels [::fit::read_levels [write_case missing_points.txt [lrange $vlad_rows 1 end]] \
        [write_case missing_outputs.txt [lrange $vout_rows 1 end]]]
    ::fit::static_set $levels $vref
} -returnCodes error -result {the DC points lack code 0}

test static-dead {a ladder that stays at 0 V fails} -body {
    set rows {}
    foreach code [concat [::meas::weight_codes] 511] {
        lappend rows [list $code 0.0 0.0]
        lappend outputs [list $code 1e-3]
    }
    ::fit::static_set [::fit::read_levels [write_case dead_points.txt $rows] [write_case dead_outputs.txt $outputs]] $vref
} -returnCodes error -match glob -result {*the ladder is dead}

test levels-mismatched {VOUT and VLAD records of different codes fail} -body {
    lassign [dc_points $vref 1.0 0.0 1e-3] vlad_rows vout_rows
    ::fit::read_levels [write_case apart_points.txt $vlad_rows] [write_case apart_outputs.txt [lreverse $vout_rows]]
} -returnCodes error -match glob -result {code * does not match code *}

test levels-garbled {a garbled VOUT line fails} -body {
    lassign [dc_points $vref 1.0 0.0 1e-3] vlad_rows vout_rows
    lset vout_rows 5 1 0.0x1
    ::fit::read_levels [write_case garbled_points.txt $vlad_rows] [write_case garbled_outputs.txt $vout_rows]
} -returnCodes error -match glob -result {*'0.0x1' is not a number}

test check-codes {check codes are the codes from 64 up that are no weight} -body {
    ::fit::check_codes [levels_of codes $vref 1.0 0.0 1e-3]
} -result {100 127 191 255 300 301 319 383 447 511}

# Step fit

# The slow time constant comes back within 6%, since the overshoot's decay still holds some of the
# fast part, and Vlin and the fast time constant within 10%, since they are chosen so that the fitted
# step settles with the record
test step-ringing {a ringing step's delay, slew, Vlin and time constants come back} -body {
    set fitted [::fit::dynamic_set [step_record $ringing] $lsb]
    set results {}
    foreach direction {0 1} {
        set known [dict get $ringing tau_slow\[$direction\]]
        lappend results [near [dict get $fitted delay\[$direction\]] [dict get $ringing delay\[$direction\]] 1.0] \
            [near [dict get $fitted slew\[$direction\]] [dict get $ringing slew\[$direction\]] 0.05] \
            [near [dict get $fitted tau_slow\[$direction\]] $known [expr {0.06 * $known}]]
        foreach name {linear tau_fast} {
            set known [dict get $ringing $name\[$direction\]]
            lappend results [near [dict get $fitted $name\[$direction\]] $known [expr {0.1 * $known}]]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test step-plain {a step with no overshoot has one time constant} -body {
    set fitted [::fit::dynamic_set [step_record $plain] $lsb]
    list [near [dict get $fitted tau_fast\[0\]] 50.0 1.0] [near [dict get $fitted tau_slow\[1\]] 50.0 1.0] \
        [expr {[dict get $fitted tau_fast\[1\]] == [dict get $fitted tau_slow\[1\]]}] \
        [near [dict get $fitted linear\[1\]] 0.125 0.005] [near [dict get $fitted slew\[1\]] 2.5 0.05]
} -result {1 1 1 1 1}

test step-settling-kept {the fitted set settles when the record does} -body {
    set rows [step_record $ringing]
    set again [step_record [::fit::dynamic_set $rows $lsb]]
    set results {}
    foreach edge [::fit::step_edges $rows] {
        lappend results [near [::fit::settle_time $again $edge] [::fit::settle_time $rows $edge] 5e-9]
    }
    set results
} -result {1 1}

test step-wrong-way {a record that steps down first fails} -body {
    ::fit::dynamic_set [step_record $plain 1.1977 0.15] $lsb
} -returnCodes error -match glob -result {*goes the wrong way}

test step-flat {a record that never leaves code 64 fails} -body {
    ::fit::dynamic_set [step_record $plain 0.15 0.15] $lsb
} -returnCodes error -match glob -result {the output moves only *}

test step-truncated {a record that ends before the second step settles fails} -body {
    ::fit::dynamic_set [lrange [step_record $plain] 0 4000] $lsb
} -returnCodes error -match glob -result {*before the second step has settled}

test step-one-edge {a record with one CLK edge fails} -body {
    set rows {}
    foreach row [step_record $plain] {
        if {[lindex $row 0] > 15e-6} {
            lset row 2 0.0
        }
        lappend rows $row
    }
    ::fit::dynamic_set $rows $lsb
} -returnCodes error -result {expected two rising CLK edges in the step record, found 1}

# Settling time

test settle-exponential {an exponential of 100 ns settles at tau ln(H / band)} -body {
    set rows {}
    for {set n 0} {$n <= 3000} {incr n} {
        set t [expr {$n * 2e-9}]
        set clk [expr {$n == 500 ? 1.2 : 0.0}]
        set v [expr {$t < 1e-6 ? 0.15 : 1.2 - 1.05 * exp(-($t - 1e-6) / 100e-9)}]
        lappend rows [list $t $v $clk]
    }
    set edge [lindex [::meas::clock_edges $rows 2] 0]
    near [expr {[::fit::settle_time $rows $edge] + $edge - 1e-6}] [expr {100e-9 * log(1.05 / 1.17e-3)}] 1e-9
} -result 1

test settle-no-excursion {an output that never leaves its band fails} -body {
    set rows {}
    for {set n 0} {$n <= 3000} {incr n} {
        lappend rows [list [expr {$n * 2e-9}] 0.6 [expr {$n == 500 ? 1.2 : 0.0}]]
    }
    ::fit::settle_time $rows [lindex [::meas::clock_edges $rows 2] 0]
} -returnCodes error -match glob -result {no excursion after the edge*}

# Drift of a fresh set from the committed one

proc full_set {step} {
    global vref
    return [dict merge [::fit::static_set [levels_of drift $vref 1.0 0.0 1e-3] $vref] $step]
}

test drift-none {a set against itself reads zero} -body {
    set set [full_set $ringing]
    set drift [::fit::drift $set $set]
    list [dict get $drift level_lsb] [dict get $drift timing_pct]
} -result {0.0 0.0}

test drift-level {a bit weight 0.2 LSB off reads 0.2 LSB} -body {
    set committed [full_set $ringing]
    set fresh $committed
    dict set fresh weight\[5\]\[3\] [expr {[dict get $fresh weight\[5\]\[3\]] + 0.2 * $lsb}]
    set drift [::fit::drift $fresh $committed]
    list [format %.4f [dict get $drift level_lsb]] [expr {([dict get $drift level_code] >> 6) == 5 && ([dict get $drift level_code] & 8) != 0}]
} -result {0.2000 1}

test drift-level-worst-first {the larger of two level slips, larger first} -body {
    set committed [full_set $ringing]
    set fresh $committed
    dict set fresh base\[2\] [expr {[dict get $fresh base\[2\]] - 0.3 * $lsb}]
    dict set fresh base\[6\] [expr {[dict get $fresh base\[6\]] + 0.1 * $lsb}]
    set drift [::fit::drift $fresh $committed]
    list [format %.4f [dict get $drift level_lsb]] [expr {[dict get $drift level_code] >> 6}]
} -result {0.3000 2}

test drift-level-worst-last {the larger of two level slips, larger last} -body {
    set committed [full_set $ringing]
    set fresh $committed
    dict set fresh base\[2\] [expr {[dict get $fresh base\[2\]] - 0.1 * $lsb}]
    dict set fresh base\[6\] [expr {[dict get $fresh base\[6\]] + 0.3 * $lsb}]
    set drift [::fit::drift $fresh $committed]
    list [format %.4f [dict get $drift level_lsb]] [expr {[dict get $drift level_code] >> 6}]
} -result {0.3000 6}

test drift-timing-worst-first {the larger of two timing changes, larger first} -body {
    set fresh $ringing
    dict set fresh delay\[0\] 33.0
    dict set fresh tau_slow\[1\] 82.4
    set drift [::fit::drift [full_set $fresh] [full_set $ringing]]
    list [format %.2f [dict get $drift timing_pct]] [dict get $drift timing_name]
} -result {10.00 {delay[0]}}

test drift-timing-worst-last {the larger of two timing changes, larger last} -body {
    set fresh $ringing
    dict set fresh delay\[0\] 30.9
    dict set fresh tau_slow\[1\] 88.0
    set drift [::fit::drift [full_set $fresh] [full_set $ringing]]
    list [format %.2f [dict get $drift timing_pct]] [dict get $drift timing_name]
} -result {10.00 {tau_slow[1]}}

# Parameter files

test params-round-trip {a written set reads back as written} -body {
    set path [file join $cases round_trip_params.txt]
    set set [full_set $ringing]
    ::fit::write_params $path [dict create tt $set slow $set] {{written by tests/model_fit.test}}
    set sets [::fit::read_params $path]
    set drift [::fit::drift [dict get $sets slow] $set]
    list [dict keys $sets] [expr {[dict get $drift level_lsb] < 1e-6}] [expr {[dict get $drift timing_pct] < 1e-6}]
} -result {{tt slow} 1 1}

test params-incomplete {a set without a slew rate is not written} -body {
    set set [full_set $ringing]
    dict unset set slew\[1\]
    ::fit::write_params [file join $cases incomplete_params.txt] [dict create fast $set] {}
} -returnCodes error -result {the parameter set of corner fast lacks slew[1]}

test params-garbled {a garbled value fails} -body {
    set path [file join $cases garbled_params.txt]
    set channel [open $path w]
    puts $channel "    if (corner == \"tt\") begin\n        offset = 0.1.2;\n    end"
    close $channel
    ::fit::read_params $path
} -returnCodes error -match glob -result {*'0.1.2' is not a number}

test params-missing {a missing parameter file fails} -body {
    ::fit::read_params [file join $cases no_such_params.txt]
} -returnCodes error -match glob -result {parameter file * is missing or unreadable}

# Model against transistors

test agreement-worst-first {the larger of two level errors, larger first} -body {
    set levels [levels_of agreement $vref 1.0 0.0 1e-3]
    set codes [::fit::check_codes $levels]
    set rows {}
    foreach code $codes {
        set error [expr {$code == 127 ? 0.4 : $code == 447 ? -0.2 : 0.0}]
        lappend rows [list $code [expr {($code + $error) * $lsb}]]
    }
    lassign [::fit::agreement $levels $rows $codes $lsb] worst code
    list [format %.4f $worst] $code
} -result {0.4000 127}

test agreement-worst-last {the larger of two level errors, larger last} -body {
    set levels [levels_of agreement $vref 1.0 0.0 1e-3]
    set codes [::fit::check_codes $levels]
    set rows {}
    foreach code $codes {
        set error [expr {$code == 127 ? 0.2 : $code == 447 ? -0.4 : 0.0}]
        lappend rows [list $code [expr {($code + $error) * $lsb}]]
    }
    lassign [::fit::agreement $levels $rows $codes $lsb] worst code
    list [format %.4f $worst] $code
} -result {0.4000 447}

test agreement-missing-code {a model record without a check code fails} -body {
    set levels [levels_of agreement $vref 1.0 0.0 1e-3]
    set codes [::fit::check_codes $levels]
    set rows {}
    foreach code [lrange $codes 1 end] {
        lappend rows [list $code [expr {$code * $lsb}]]
    }
    ::fit::agreement $levels $rows $codes $lsb
} -returnCodes error -result {the model's record lacks check code 100}

# Report and exit
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "model_fit: $passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
