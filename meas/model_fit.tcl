#!/usr/bin/env tclsh
# Runlad model fit

source [file join [file dirname [file normalize [info script]]] runlad_meas.tcl]

namespace eval ::fit {
    variable vref_nominal 1.2
    variable settle_band 1.17e-3
    variable settle_hold 5e-6
    variable ring_lsb 0.25
    variable fast_top_lsb 32.0
    variable tail_bottom_lsb 0.25
    variable level_names {gain_error offset floor_level}
    variable timing_names {delay slew tau_fast tau_slow}
    variable step_names {delay slew linear tau_fast tau_slow}
}

# Least-squares line, intercept and slope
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

# DC levels by code, {VLAD VOUT}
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

# Check codes from 64 up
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

# Static parameter set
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

    # Fit the buffer through codes 64 and 511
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

# Superposed VLAD at 1.2 V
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

# Static VOUT of a code
proc ::fit::level {set code vrefin} {
    variable vref_nominal
    set vlad [expr {[superposed $set $code] * $vrefin / $vref_nominal}]
    set vout [expr {(1.0 + [dict get $set gain_error]) * $vlad + [dict get $set offset]}]
    return [expr {max($vout, [dict get $set floor_level])}]
}

# Resample a record column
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

# Step error every nanosecond, H at the edge and 0 on arrival, so that each fit weighs its stretch
# of the step evenly whatever ngspice's timesteps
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

# Fit one step
proc ::fit::step {rows edge stop lsb} {
    variable ring_lsb
    variable fast_top_lsb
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

    # Fit the overshoot's decay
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
        set tau_slow [expr {-1.0 / $tail_rate}]
        set settle [expr {[settle_time $rows $edge] + $edge - $launch}]
        lassign [fit_ringing $samples $height $launch $slew [expr {exp($tail_log)}] $tail_rate $peak_time $settle] linear tau_fast
    } else {

        # Fit a plain approach
        set top [expr {min(0.1 * $height, $fast_top_lsb * $lsb)}]
        set times {}
        set logs {}
        foreach sample $samples {
            lassign $sample t error
            if {$error <= $top && $error >= $tail_bottom_lsb * $lsb} {
                lappend times $t
                lappend logs [expr {log($error)}]
            }
        }
        lassign [line $times $logs] fast_log fast_rate
        if {$fast_rate >= 0} {
            error "the output does not settle after the edge at $edge s"
        }
        set tau_fast [expr {-1.0 / $fast_rate}]
        set tau_slow $tau_fast
        set linear [join_plain $height $launch $slew $fast_log $fast_rate]
    }
    if {$linear <= 0} {
        error "the settling of the step after $edge s starts past its final value"
    }

    return [dict create delay [expr {($launch - $edge) * 1e9}] slew [expr {$slew * 1e-6}] linear $linear \
        tau_fast [expr {$tau_fast * 1e9}] tau_slow [expr {$tau_slow * 1e9}] \
        start [dict get $step start] final [dict get $step final] overshoot $peak]
}

# Join an approach to the slew line where they cross, or else where they come closest
proc ::fit::join_plain {height launch slew fast_log fast_rate} {
    set line_end [expr {$launch + $height / $slew}]
    set join {}
    set closest {}
    set gap_least inf
    for {set n 0} {$n < 20000} {incr n} {
        set t [expr {$line_end - $n * 0.1e-9}]
        if {$t < $launch} {
            break
        }
        set gap [expr {exp($fast_log + $fast_rate * $t) - ($height - $slew * ($t - $launch))}]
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
    return [expr {$height - $slew * ($join - $launch)}]
}

# Remaining error of the model's step, in V and s
proc ::fit::step_rest {height slew linear tau_fast tau_slow elapsed} {
    if {$height > $linear} {
        set slewing [expr {($height - $linear) / $slew}]
        set start $linear
        set slope $slew
    } else {
        set slewing 0.0
        set start $height
        set slope 0.0
    }
    if {$elapsed < $slewing} {
        return [expr {$height - $slew * $elapsed}]
    }
    set after [expr {$elapsed - $slewing}]
    set apart [expr {1.0 / $tau_fast - 1.0 / $tau_slow}]

    # Take the critically damped limit where the two time constants meet
    if {abs($apart) <= 1e-9 / $tau_slow} {
        return [expr {($start + ($start / $tau_slow - $slope) * $after) * exp(-$after / $tau_slow)}]
    }
    set fast [expr {($slope - $start / $tau_slow) / $apart}]
    return [expr {$fast * exp(-$after / $tau_fast) + ($start - $fast) * exp(-$after / $tau_slow)}]
}

# Squared error over a window
proc ::fit::step_cost {window height slew linear tau_fast tau_slow} {
    set sum 0.0
    foreach {elapsed error} $window {
        set sum [expr {$sum + ([step_rest $height $slew $linear $tau_fast $tau_slow $elapsed] - $error) ** 2}]
    }
    return $sum
}

# Fast time constant for one Vlin
proc ::fit::ringing_fast {height launch slew tail_amplitude tail_rate linear} {
    set join [expr {$launch + ($height - $linear) / $slew}]
    set slow [expr {-$tail_amplitude * exp($tail_rate * $join)}]
    return [expr {($linear - $slow) / ($slew + $slow * $tail_rate)}]
}

# Settling time of the model's step
proc ::fit::rest_settle {height slew linear tau_fast tau_slow} {
    variable settle_band
    set previous {}
    set last 0.0
    for {set n 0} {$n <= 3000} {incr n} {
        set elapsed [expr {$n * 1e-9}]
        set outside [expr {abs([step_rest $height $slew $linear $tau_fast $tau_slow $elapsed]) - $settle_band}]
        if {$previous ne {} && $previous > 0 && $outside <= 0} {
            set last [expr {$elapsed - 1e-9 + 1e-9 * $previous / ($previous - $outside)}]
        }
        set previous $outside
    }
    return $last
}

# Vlin of a ringing step from a grid of 200 values from H / 2 down to H / 2000: of those with which
# the model settles within 2 ns of the transistors, or else the nearest, the one of least squared
# error from half-way down the slew to four slow time constants after the overshoot's peak
proc ::fit::fit_ringing {samples height launch slew tail_amplitude tail_rate peak_time settle} {
    set stop [expr {$peak_time - 4.0 / $tail_rate}]
    set window {}
    set count 0
    foreach sample $samples {
        lassign $sample t error
        if {$error < 0.5 * $height && $t <= $stop && [incr count] % 2 == 0} {
            lappend window [expr {$t - $launch}] $error
        }
    }
    if {[llength $window] < 40} {
        error "too few samples between the slew and the overshoot's decay"
    }
    set tau_slow [expr {-1.0 / $tail_rate}]
    set best {}
    foreach n [lsearch -all [lrepeat 200 x] x] {
        set linear [expr {0.5 * $height * 0.001 ** ($n / 199.0)}]
        set tau_fast [ringing_fast $height $launch $slew $tail_amplitude $tail_rate $linear]
        if {$tau_fast <= 0} {
            continue
        }
        set apart [expr {max(2e-9, abs([rest_settle $height $slew $linear $tau_fast $tau_slow] - $settle))}]
        set cost [step_cost $window $height $slew $linear $tau_fast $tau_slow]
        if {$best eq {} || $apart < [lindex $best 2] || ($apart == [lindex $best 2] && $cost < [lindex $best 3])} {
            set best [list $linear $tau_fast $apart $cost]
        }
    }
    if {$best eq {}} {
        error "no Vlin gives the ringing step a fast time constant"
    }
    return [lrange $best 0 1]
}

# Settling time after an edge, the last exit from the band interpolated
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

# Edges of the two steps
proc ::fit::step_edges {rows} {
    ::meas::check_time $rows
    set edges [::meas::clock_edges $rows 2]
    if {[llength $edges] != 2} {
        error "expected two rising CLK edges in the step record, found [llength $edges]"
    }
    return $edges
}

# Dynamic parameter set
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

# Read a parameter file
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

# Names of a complete set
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

# Write a parameter file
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

# Drift of a fresh set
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

# Model against transistors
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

# Output of the model's step
proc ::fit::model_step {set direction edge start final t} {
    set elapsed [expr {max(0.0, $t - $edge - [dict get $set delay\[$direction\]] * 1e-9)}]
    set rest [step_rest [expr {abs($final - $start)}] [expr {[dict get $set slew\[$direction\]] * 1e6}] \
        [dict get $set linear\[$direction\]] [expr {[dict get $set tau_fast\[$direction\]] * 1e-9}] \
        [expr {[dict get $set tau_slow\[$direction\]] * 1e-9}] $elapsed]
    return [expr {$final >= $start ? $final - $rest : $final + $rest}]
}

# Merge the checked sets
proc ::fit::merge {path command commit folders} {
    set sets [dict create]
    foreach folder $folders {
        set found [read_params [file join $folder checked_params.svh]]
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
