#!/usr/bin/env tclsh
# Runlad model fit

source [file join [file dirname [file normalize [info script]]] runlad_meas.tcl]

namespace eval ::fit {
    variable vref_nominal 1.2
    variable settle_band 1.17e-3
    variable settle_hold 5e-6
    variable ring_lsb 0.25
    variable fast_top_lsb 32.0
    variable fast_bottom_lsb 4.0
    variable tail_bottom_lsb 0.25
    variable level_names {gain_error offset floor_level}
    variable timing_names {delay slew tau_fast tau_slow}
    variable step_names {delay slew linear tau_fast tau_slow ring}
}

# Least-squares line through x and y lists: intercept and slope
proc ::fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 3} {
        error "only $count samples to fit a line through"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "the samples of a line fit share one time"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

# Levels of the DC points: code to {VLAD VOUT}
proc ::fit::read_levels {points outputs} {
    set vlad_rows [::meas::read_record $points 3]
    set vout_rows [::meas::read_record $outputs 2]
    if {[llength $vlad_rows] != [llength $vout_rows]} {
        error "$points holds [llength $vlad_rows] codes and $outputs [llength $vout_rows]"
    }
    set levels [dict create]
    foreach vlad_row $vlad_rows vout_row $vout_rows {
        set code [expr {round([lindex $vlad_row 0])}]
        if {abs([lindex $vlad_row 0] - $code) > 1e-3 || abs([lindex $vout_row 0] - $code) > 1e-3} {
            error "code [lindex $vlad_row 0] of $points does not match code [lindex $vout_row 0] of $outputs"
        }
        if {[dict exists $levels $code]} {
            error "code $code appears twice in $points"
        }
        dict set levels $code [list [lindex $vlad_row 1] [lindex $vout_row 1]]
    }
    return $levels
}

# Check codes: every code of the levels from 64 up that is not a segment weight
proc ::fit::check_codes {levels} {
    set weights [::meas::weight_codes]
    set codes {}
    foreach code [lsort -integer [dict keys $levels]] {
        if {$code >= 64 && $code ni $weights} {
            lappend codes $code
        }
    }
    return $codes
}

# Static parameters: segment weights at VREFIN 1.2 V, gain error and offset from codes 64 and 511, floor at code 0
proc ::fit::static_set {levels vrefin} {
    variable vref_nominal
    foreach code [concat [::meas::weight_codes] 511] {
        if {![dict exists $levels $code]} {
            error "the DC points lack code $code"
        }
    }
    set scale [expr {$vref_nominal / $vrefin}]
    set set [dict create]
    for {set segment 0} {$segment < 8} {incr segment} {
        set base [lindex [dict get $levels [expr {64 * $segment}]] 0]
        dict set set base\[$segment\] [expr {$base * $scale}]
        for {set bit 0} {$bit < 6} {incr bit} {
            set vlad [lindex [dict get $levels [expr {64 * $segment + (1 << $bit)}]] 0]
            dict set set weight\[$segment\]\[$bit\] [expr {($vlad - $base) * $scale}]
        }
    }

    # Fit the buffer through codes 64 and 511, VLAD built as the model builds it
    set low [expr {[superposed $set 64] / $scale}]
    set high [expr {[superposed $set 511] / $scale}]
    set out_low [lindex [dict get $levels 64] 1]
    set out_high [lindex [dict get $levels 511] 1]
    if {$high - $low < 0.5 * $vrefin} {
        error [format "VLAD spans %.4f V from code 64 to 511: the ladder is dead" [expr {$high - $low}]]
    }
    set gain [expr {($out_high - $out_low) / ($high - $low)}]
    dict set set gain_error [expr {$gain - 1.0}]
    dict set set offset [expr {$out_low - $gain * $low}]
    dict set set floor_level [lindex [dict get $levels 0] 1]
    return $set
}

# VLAD of a code from a parameter set, at VREFIN 1.2 V
proc ::fit::superposed {set code} {
    set segment [expr {$code >> 6}]
    set vlad [dict get $set base\[$segment\]]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            set vlad [expr {$vlad + [dict get $set weight\[$segment\]\[$bit\]]}]
        }
    }
    return $vlad
}

# Static VOUT of a code, as the model computes it
proc ::fit::level {set code vrefin} {
    variable vref_nominal
    set vlad [expr {[superposed $set $code] * $vrefin / $vref_nominal}]
    set vout [expr {(1.0 + [dict get $set gain_error]) * $vlad + [dict get $set offset]}]
    return [expr {max($vout, [dict get $set floor_level])}]
}

# Samples of a time record's column every spacing from start to stop, by linear interpolation
proc ::fit::resample {rows column start stop spacing} {
    set samples {}
    set count [expr {int(floor(($stop - $start) / $spacing + 1e-9))}]
    set index 0
    set last [expr {[llength $rows] - 1}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$start + $n * $spacing}]
        while {$index < $last && [lindex $rows [expr {$index + 1}] 0] < $t} {
            incr index
        }
        if {$index >= $last || [lindex $rows $index 0] > $t} {
            error "record is truncated: it does not cover $t s"
        }
        set t0 [lindex $rows $index 0]
        set v0 [lindex $rows $index $column]
        set t1 [lindex $rows [expr {$index + 1}] 0]
        set v1 [lindex $rows [expr {$index + 1}] $column]
        lappend samples [list $t [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]]
    }
    return $samples
}

# Remaining error of a step after its edge, in the step's direction: H at the start, 0 on arrival,
# every nanosecond, so that each fit sees its stretch of the step evenly whatever the simulator's timesteps
proc ::fit::step_error {rows edge stop} {
    set start [::meas::value_at $rows $edge 1]
    set finals {}
    foreach row $rows {
        lassign $row t voltage
        if {$t >= $stop - 100e-9 && $t <= $stop} {
            lappend finals $voltage
        }
    }
    if {[llength $finals] == 0} {
        error "no samples in the 100 ns before $stop s"
    }
    set final [expr {[tcl::mathop::+ {*}$finals] / [llength $finals]}]
    set sign [expr {$final >= $start ? 1.0 : -1.0}]
    set samples {}
    foreach sample [resample $rows 1 $edge $stop 1e-9] {
        lassign $sample t voltage
        lappend samples [list $t [expr {$sign * ($final - $voltage)}]]
    }
    return [dict create start $start final $final sign $sign height [expr {abs($final - $start)}] samples $samples]
}

# Delay, slew and settling of one step, in the model's terms
proc ::fit::step {rows edge stop lsb} {
    variable ring_lsb
    variable fast_top_lsb
    variable fast_bottom_lsb
    variable tail_bottom_lsb
    set step [step_error $rows $edge $stop]
    set height [dict get $step height]
    set samples [dict get $step samples]
    if {$height < 16 * $lsb} {
        error [format "the output moves only %.3g mV after the edge at %g s" [expr {$height * 1e3}] $edge]
    }

    # Fit the slew from 80% down to 20% of the step
    set times {}
    set errors {}
    foreach sample $samples {
        lassign $sample t error
        if {$error < 0.2 * $height} {
            break
        }
        if {$error <= 0.8 * $height} {
            lappend times $t
            lappend errors $error
        }
    }
    lassign [line $times $errors] intercept slope
    if {$slope >= 0} {
        error "the output does not move towards its final value after the edge at $edge s"
    }
    set slew [expr {-$slope}]
    set launch [expr {max($edge, ($height - $intercept) / $slope)}]

    # Find the overshoot, if any, after the output first arrives
    set arrival {}
    set peak 0.0
    set peak_time {}
    foreach sample $samples {
        lassign $sample t error
        if {$arrival eq {} && $error <= 0} {
            set arrival $t
        }
        if {$arrival ne {} && -$error > $peak} {
            set peak [expr {-$error}]
            set peak_time $t
        }
    }
    set rings [expr {$peak > $ring_lsb * $lsb}]

    # Fit the overshoot's decay from 70% of its peak down
    set tail_amplitude 0.0
    set tail_rate 0.0
    if {$rings} {
        set times {}
        set logs {}
        foreach sample $samples {
            lassign $sample t error
            if {$t > $peak_time && -$error <= 0.7 * $peak && -$error >= max(0.2 * $peak, $tail_bottom_lsb * $lsb)} {
                lappend times $t
                lappend logs [expr {log(-$error)}]
            }
        }
        lassign [line $times $logs] tail_log tail_rate
        if {$tail_rate >= 0} {
            error "the overshoot after the edge at $edge s does not decay"
        }
        set tail_amplitude [expr {exp($tail_log)}]
    }

    # Fit the approach, the overshoot's decay added back
    set top [expr {min(0.1 * $height, $fast_top_lsb * $lsb)}]
    set bottom [expr {$rings ? $fast_bottom_lsb * $lsb : $tail_bottom_lsb * $lsb}]
    set times {}
    set logs {}
    foreach sample $samples {
        lassign $sample t error
        if {$arrival ne {} && $t >= $arrival} {
            break
        }
        set fast [expr {$error + $tail_amplitude * exp($tail_rate * $t)}]
        if {$error <= $top && $error >= $bottom && $fast > 0} {
            lappend times $t
            lappend logs [expr {log($fast)}]
        }
    }
    lassign [line $times $logs] fast_log fast_rate
    if {$fast_rate >= 0} {
        error "the output does not settle after the edge at $edge s"
    }
    if {!$rings} {
        set tail_rate $fast_rate
    }

    # Join the slew line and the fitted settling where they cross, searching back from where
    # the line reaches zero; with no crossing, join them where they come closest
    set line_end [expr {$launch + $height / $slew}]
    set join {}
    set closest {}
    set gap_least inf
    for {set n 0} {$n < 20000} {incr n} {
        set t [expr {$line_end - $n * 0.1e-9}]
        if {$t < $launch} {
            break
        }
        set curve [expr {exp($fast_log + $fast_rate * $t) - $tail_amplitude * exp($tail_rate * $t)}]
        set gap [expr {$curve - ($height - $slew * ($t - $launch))}]
        if {$gap < 0} {
            set join $t
            break
        }
        if {$gap < $gap_least} {
            set gap_least $gap
            set closest $t
        }
    }
    if {$join eq {}} {
        set join $closest
    }
    set linear [expr {$height - $slew * ($join - $launch)}]
    if {$linear <= 0} {
        error "the settling of the step after $edge s starts past its final value"
    }
    set ring [expr {$rings ? -$tail_amplitude * exp($tail_rate * $join) / $linear : 0.0}]

    return [dict create delay [expr {($launch - $edge) * 1e9}] slew [expr {$slew * 1e-6}] linear $linear \
        tau_fast [expr {-1e9 / $fast_rate}] tau_slow [expr {-1e9 / $tail_rate}] ring $ring \
        start [dict get $step start] final [dict get $step final] overshoot $peak]
}

# Settling time after an edge, as the settling figure defines it, with the last exit from the band
# interpolated between samples
proc ::fit::settle_time {rows edge} {
    variable settle_band
    variable settle_hold
    set final [::meas::value_at $rows [expr {$edge + $settle_hold}] 1]
    set previous {}
    set last {}
    foreach row $rows {
        lassign $row t voltage
        if {$t < $edge} {
            continue
        }
        if {$t > $edge + $settle_hold} {
            break
        }
        set outside [expr {abs($voltage - $final) - $settle_band}]
        if {$previous ne {}} {
            lassign $previous t0 outside0
            if {$outside0 > 0 && $outside <= 0} {
                set last [expr {$t0 + $outside0 * ($t - $t0) / ($outside0 - $outside)}]
            }
        }
        set previous [list $t $outside]
    }
    if {$last eq {}} {
        error "no excursion after the edge at $edge s: the output never moved"
    }
    return [expr {$last - $edge}]
}

# Both steps of a record: the edge that loads 511 and the one that loads 64
proc ::fit::step_edges {rows} {
    ::meas::check_time $rows
    set edges [::meas::clock_edges $rows 2]
    if {[llength $edges] != 2} {
        error "expected two rising CLK edges in the step record, found [llength $edges]"
    }
    return $edges
}

proc ::fit::dynamic_set {rows lsb} {
    variable settle_hold
    lassign [step_edges $rows] rise fall
    set end [lindex $rows end 0]
    if {$end < $fall + $settle_hold} {
        error "the step record ends at $end s, before the second step has settled"
    }
    set set [dict create]
    foreach direction {0 1} edge [list $rise $fall] stop [list $fall [expr {$fall + $settle_hold}]] {
        set step [step $rows $edge [expr {$stop - 1e-9}] $lsb]
        if {($direction == 0) != ([dict get $step final] > [dict get $step start])} {
            error "the step after the edge at $edge s goes the wrong way"
        }
        foreach name $::fit::step_names {
            dict set set $name\[$direction\] [dict get $step $name]
        }
    }
    return $set
}

# Parameter sets of a parameter file: corner to {name value ...}
proc ::fit::read_params {path} {
    if {![file readable $path]} {
        error "parameter file $path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sets [dict create]
    set corner {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {if \(corner == "(\w+)"\) begin} $line -> name]} {
            set corner $name
            dict set sets $corner [dict create]
        } elseif {[regexp {^\s*(\w+(?:\[\d+\])*)\s*=\s*(\S+);\s*$} $line -> name value] && $name ne "found"} {
            if {$corner eq {}} {
                error "$path line $number: a value outside any corner"
            }
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            dict set sets $corner $name $value
        }
    }
    if {[dict size $sets] == 0} {
        error "parameter file $path holds no corner"
    }
    return $sets
}

# Names that a complete set holds
proc ::fit::set_names {} {
    set names {}
    for {set segment 0} {$segment < 8} {incr segment} {
        lappend names base\[$segment\]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend names weight\[$segment\]\[$bit\]
        }
    }
    lappend names {*}$::fit::level_names
    foreach name $::fit::step_names {
        lappend names $name\[0\] $name\[1\]
    }
    return $names
}

proc ::fit::check_set {set corner} {
    foreach name [set_names] {
        if {![dict exists $set $name]} {
            error "the parameter set of corner $corner lacks $name"
        }
    }
}

# Write a parameter file with one set per corner
proc ::fit::write_params {path sets header} {
    set lines [list "// Runlad model parameters"]
    foreach line $header {
        lappend lines "// $line"
    }
    lappend lines "" "task automatic load_parameters(input string corner, output bit found);" "    found = 1'b1;"
    set keyword "if"
    dict for {corner set} $sets {
        check_set $set $corner
        lappend lines "    $keyword (corner == \"$corner\") begin"
        foreach name [set_names] {
            lappend lines [format "        %s = %.9g;" $name [dict get $set $name]]
        }
        set keyword "end else if"
    }
    lappend lines "    end else begin" "        found = 1'b0;" "    end" "endtask"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Largest difference of two sets: levels in LSB over every code, timing in percent
proc ::fit::drift {fresh committed} {
    variable vref_nominal
    set lsb [expr {$vref_nominal / 512.0}]
    set level_worst 0.0
    set level_code {}
    for {set code 0} {$code < 512} {incr code} {
        set apart [expr {abs([level $fresh $code $vref_nominal] - [level $committed $code $vref_nominal]) / $lsb}]
        if {$level_code eq {} || $apart > $level_worst} {
            set level_worst $apart
            set level_code $code
        }
    }
    set timing_worst 0.0
    set timing_name {}
    foreach name $::fit::timing_names {
        foreach direction {0 1} {
            set was [dict get $committed $name\[$direction\]]
            set now [dict get $fresh $name\[$direction\]]
            set apart [expr {$was == $now ? 0.0 : 100.0 * abs($now - $was) / max(abs($was), 1e-12)}]
            if {$timing_name eq {} || $apart > $timing_worst} {
                set timing_worst $apart
                set timing_name $name\[$direction\]
            }
        }
    }
    return [dict create level_lsb $level_worst level_code $level_code timing_pct $timing_worst timing_name $timing_name]
}

# Model against transistors at the check codes, in LSB
proc ::fit::agreement {levels model_rows codes lsb} {
    set model [::meas::code_table $model_rows]
    set worst 0.0
    set worst_code {}
    foreach code $codes {
        if {![dict exists $model $code]} {
            error "the model's record lacks check code $code"
        }
        set apart [expr {abs([dict get $model $code] - [lindex [dict get $levels $code] 1]) / $lsb}]
        if {$worst_code eq {} || $apart > $worst} {
            set worst $apart
            set worst_code $code
        }
    }
    if {[dict size $model] != [llength $codes]} {
        error "the model's record holds [dict size $model] codes, not the [llength $codes] check codes"
    }
    return [list $worst $worst_code]
}

# Output of the model's step from start to final, launched at the edge, at time t
proc ::fit::model_step {set direction edge start final t} {
    set height [expr {abs($final - $start)}]
    set linear [dict get $set linear\[$direction\]]
    set slew [expr {[dict get $set slew\[$direction\]] * 1e6}]
    set elapsed [expr {max(0.0, $t - $edge - [dict get $set delay\[$direction\]] * 1e-9)}]
    set slewing [expr {$height > $linear ? ($height - $linear) / $slew : 0.0}]
    if {$elapsed < $slewing} {
        set rest [expr {$height - $slew * $elapsed}]
    } else {
        set ring [dict get $set ring\[$direction\]]
        set after [expr {($elapsed - $slewing) * 1e9}]
        set rest [expr {min($height, $linear) * ((1.0 - $ring) * exp(-$after / [dict get $set tau_fast\[$direction\]])
            + $ring * exp(-$after / [dict get $set tau_slow\[$direction\]]))}]
    }
    return [expr {$final >= $start ? $final - $rest : $final + $rest}]
}

# Gather the checked sets of a make model run into the committed parameter file
proc ::fit::merge {path command commit folders} {
    set sets [dict create]
    foreach folder $folders {
        set found [read_params [file join $folder runlad_params.svh]]
        dict for {corner set} $found {
            check_set $set $corner
            if {[dict exists $sets $corner]} {
                error "two runs hold a set for corner $corner"
            }
            dict set sets $corner $set
            puts "model fit: took the set of corner $corner from $folder"
        }
    }
    write_params $path $sets [list \
        "Generated by $command on commit $commit" \
        "Written by meas/model_fit.tcl from the sets that the model bench checked; run make model, don't edit" \
        "Levels in V at VREFIN 1.2 V, delay and time constants in ns, slew in V/us; index 0 rising, 1 falling"]
    puts "model fit: wrote [dict size $sets] corners to $path"
}

proc ::fit::main {arguments} {
    set usage "usage: model_fit.tcl merge PARAMETER_FILE COMMAND COMMIT RUN_FOLDER ..."
    if {[lindex $arguments 0] ne "merge" || [llength $arguments] < 5} {
        error $usage
    }
    merge {*}[lrange $arguments 1 3] [lrange $arguments 4 end]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::fit::main $argv} message]} {
        puts stderr "model_fit: $message"
        exit 1
    }
}
