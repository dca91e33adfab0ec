#!/usr/bin/env tclsh
# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model_fit.tcl]

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DVDD SIGNOFF_VREFIN} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set; run the bench through signoff"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vrefin $env(SIGNOFF_VREFIN)
set lsb [expr {$vrefin / 512.0}]
set committed [file join $root model runlad_params.svh]

# Start a committed deck in the run folder, with the corner's header and cells after its title
proc start_deck {name} {
    global root dir corner env
    set channel [open [file join $root benches $name.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [join [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        {*}[lrange $lines 1 end]] \n]
    set channel [open [file join $dir $name.sp] w]
    puts -nonewline $channel $deck
    close $channel

    puts "model bench: running $name.sp at $corner"
    return [list $name [clock milliseconds] [open [list |sh -c "ngspice -b $name.sp > $name.log 2>&1"] r]]
}

# Wait for a deck and check that it showed the converter alive
proc finish_deck {run} {
    global dir
    lassign $run name start pipe
    if {[catch {close $pipe} message]} {
        error "ngspice failed on $name.sp: $message (see $name.log)"
    }
    set channel [open [file join $dir $name.log]]
    set log [read $channel]
    close $channel
    if {[regexp -line {^(?:Error|ERROR)\M.*$} $log line]} {
        error "ngspice reported an error in $name.sp: $line"
    }
    if {![regexp -line {^alive: .*$} $log line]} {
        if {![regexp -line {^dead: .*$} $log line]} {
            set line "no alive or dead line in $name.log"
        }
        error "$name.sp does not show the converter alive: $line"
    }
    puts [format "model bench: %s (%.0f s)" $line [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Codes of the DC sweep: the segment weights, then the check codes, each segment's
# last code 64 J + 63 and 25 drawn from 65 to 510 with a fixed seed, none a weight code
proc sweep_codes {} {
    set listed {}
    for {set segment 0} {$segment < 8} {incr segment} {
        lappend listed [expr {64 * $segment}]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend listed [expr {64 * $segment + (1 << $bit)}]
        }
    }
    set checks {}
    for {set segment 1} {$segment < 8} {incr segment} {
        lappend checks [expr {64 * $segment + 63}]
    }
    set state 2027
    while {[llength $checks] < 32} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set code [expr {64 + ($state >> 8) % 448}]
        if {$code ni $listed && $code ni $checks} {
            lappend checks $code
        }
    }
    return [concat $listed [lsort -integer $checks]]
}

# Write the sweep's codes as listed_code(s) of the code sweep's ORDER 2
proc write_sweep_codes {path} {
    set codes [sweep_codes]
    set points {}
    set step 0
    foreach code $codes {
        lappend points $step $code
        incr step
    }
    lappend points $step [lindex $codes end]
    set channel [open $path w]
    puts $channel "* Codes of the model bench's DC sweep, one a step"
    puts $channel ".func listed_code(s) {floor(pwl(s, [join $points {, }]) + 0.5)}"
    close $channel
}

# Write a list of numbers, one a line
proc write_lines {path values} {
    set channel [open $path w]
    puts $channel [join $values \n]
    close $channel
}

proc main {} {
    global root dir corner vrefin lsb committed env
    cd $dir

    # Simulate the transistors
    write_sweep_codes [file join $dir model_codes.spice]

    # Run the DC points and the step side by side, each ngspice on one thread, so that the
    # bench takes the longer of the two rather than their sum; wait for both before failing
    set failure {}
    foreach run [list [start_deck model_points] [start_deck model_step]] {
        if {[catch {finish_deck $run} message] && $failure eq {}} {
            set failure $message
        }
    }
    if {$failure ne {}} {
        error $failure
    }

    # Fit this corner's parameter set
    set levels [::fit::read_levels points.dat outputs.dat]
    set codes [::fit::check_codes $levels]
    if {[llength $codes] != 32} {
        error "the DC points hold [llength $codes] check codes, not 32"
    }
    set rows [::meas::read_record step.dat 3]
    set fresh [dict merge [::fit::static_set $levels $vrefin] [::fit::dynamic_set $rows $lsb]]
    file mkdir fresh
    ::fit::write_params [file join fresh runlad_params.svh] [dict create $corner $fresh] \
        [list "Fresh set of corner $corner, written by the model bench (benches/model.tcl)"]
    puts [format "model bench: %s set: gain error %.3g, offset %.3f mV, floor %.3f mV" $corner \
        [dict get $fresh gain_error] [expr {[dict get $fresh offset] * 1e3}] [expr {[dict get $fresh floor_level] * 1e3}]]
    foreach direction {0 1} word {rising falling} {
        puts [format "model bench: %s: delay %.1f ns, slew %.3f V/us, Vlin %.1f mV, tau %.1f and %.1f ns" $word \
            {*}[lmap name $::fit::step_names {
                expr {$name eq "linear" ? 1e3 * [dict get $fresh $name\[$direction\]] : [dict get $fresh $name\[$direction\]]}
            }]]
    }

    # Run the model with the fresh set at the check codes and on the step
    write_lines codes.txt $codes
    puts "model bench: running the model in Icarus at [llength $codes] codes and on the step"
    if {[auto_execok iverilog] eq {} || [auto_execok vvp] eq {}} {
        error "Icarus Verilog (iverilog, vvp) is not installed"
    }
    if {[catch {
        exec iverilog -g2012 -o model_check.vvp -I [file join $dir fresh] -I [file join $root model] "-DMODEL_CORNER=\"$corner\"" \
            [file join $root rtl decoder.sv] [file join $root model runlad_model.sv] [file join $root benches model_check.sv] \
            > icarus.log 2>@1
        exec vvp -n model_check.vvp +avdd=$env(SIGNOFF_VDD) +dvdd=$env(SIGNOFF_DVDD) +vrefin=$vrefin \
            +codes=codes.txt +levels=model_levels.dat +step=model_step.dat >> icarus.log 2>@1
    } message]} {
        error "Icarus failed on the model: $message (see icarus.log)"
    }
    set channel [open icarus.log]
    set log [read $channel]
    close $channel
    if {![regexp -line {^model_check: 0 errors, \d+ warnings$} $log]} {
        error "the model reported errors or did not finish (see icarus.log)"
    }

    # Compare levels and settling
    lassign [::fit::agreement $levels [::meas::read_record model_levels.dat 2] $codes $lsb] error_lsb error_code
    set model_rows [::meas::read_record model_step.dat 3]
    set settle_diff 0.0
    foreach transistor_edge [::fit::step_edges $rows] model_edge [::fit::step_edges $model_rows] word {{64 to 511} {511 to 64}} {
        set transistor [::fit::settle_time $rows $transistor_edge]
        set model [::fit::settle_time $model_rows $model_edge]
        puts [format "model bench: settling %s: %.3f us transistors, %.3f us model" $word [expr {$transistor * 1e6}] [expr {$model * 1e6}]]
        set settle_diff [expr {max($settle_diff, abs($model - $transistor) * 1e6)}]
    }
    puts "model bench: largest level error at code $error_code"
    puts [format "error_lsb = %.6g" $error_lsb]
    puts [format "settle_diff_us = %.6g" $settle_diff]

    # Keep the checked set for make model, under another name, since Icarus 12 looks for an
    # included file in the working folder before the include path
    file copy -force [file join fresh runlad_params.svh] checked_params.svh

    # Compare the fresh set with the committed one
    set sets [::fit::read_params $committed]
    if {![dict exists $sets $corner]} {
        error "model/runlad_params.svh holds no set for corner $corner; run make model"
    }
    set drift [::fit::drift $fresh [dict get $sets $corner]]
    puts "model bench: committed set apart most at code [dict get $drift level_code] and in [dict get $drift timing_name]"
    puts [format "drift_level_lsb = %.6g" [dict get $drift level_lsb]]
    puts [format "drift_timing_pct = %.6g" [dict get $drift timing_pct]]
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
