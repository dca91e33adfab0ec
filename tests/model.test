# Model tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build model_test]
file mkdir $build
set sources [list [file join $root rtl decoder.sv] [file join $root model runlad_model.sv] [file join $root tests model_test.sv]]
set lsb [expr {1.2 / 512}]

# Fail at once where a simulator is missing, since every case needs both
foreach tool {iverilog vvp verilator} {
    if {[auto_execok $tool] eq {}} {
        puts stderr "model.test: $tool is not installed, so the model can't be tested"
        exit 1
    }
}

proc run {args} {
    puts "model.test: $args"
    return [exec {*}$args 2>@1]
}

# Build the test bench once in each simulator
puts "model.test: building in Icarus and Verilator"
run iverilog -g2012 -I [file join $root model] -o [file join $build icarus.vvp] {*}$sources
run verilator --binary -j 1 --top-module model_test -I[file join $root model] --Mdir [file join $build verilator] \
    -o model_test [file join $root tests model_test.vlt] {*}$sources

proc icarus {scenario} {
    global build
    return [run vvp -n [file join $build icarus.vvp] +scenario=$scenario]
}

proc verilator {scenario} {
    global build
    return [run [file join $build verilator model_test] +scenario=$scenario]
}

# Lines of a run that begin with a word: the rest of each line
proc lines_of {output word} {
    set found {}
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $word} {
            lappend found [lrange $line 1 end]
        }
    }
    return $found
}

# Values of a scenario by name: {VOUT errors warnings}
proc values {output} {
    set found [dict create]
    foreach entry [lines_of $output value] {
        dict set found [lindex $entry 0] [lrange $entry 1 end]
    }
    return $found
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Both simulators

test levels-same {Icarus and Verilator give the same VOUT at eight codes} -body {
    set a [lines_of [icarus levels] level]
    set b [lines_of [verilator levels] level]
    if {[llength $a] != 8 || [llength $b] != 8} {
        error "expected eight levels, Icarus printed [llength $a] and Verilator [llength $b]"
    }
    set apart 0.0
    foreach first $a second $b {
        if {[lindex $first 0] != [lindex $second 0]} {
            error "codes differ: $first and $second"
        }
        set apart [expr {max($apart, abs([lindex $first 1] - [lindex $second 1]))}]
    }
    expr {$apart <= 1e-6}
} -result 1

test step-same {Icarus and Verilator give the same VOUT on the step from 64 to 511} -body {
    set a [lines_of [icarus levels] step]
    set b [lines_of [verilator levels] step]
    if {[llength $a] != 60 || [llength $b] != 60} {
        error "expected 60 step samples, Icarus printed [llength $a] and Verilator [llength $b]"
    }
    set apart 0.0
    foreach first $a second $b {
        set apart [expr {max($apart, abs([lindex $first 1] - [lindex $second 1]))}]
    }
    list [expr {$apart <= 1e-6}] [expr {[lindex $a 0 1] < 0.2}] [expr {[lindex $a end 1] > 1.19}]
} -result {1 1 1}

test levels-known {VOUT at 64 and 511 lies within 1 LSB of code times VREFIN over 512} -body {
    set levels [lines_of [icarus levels] level]
    set low [lindex $levels 0 1]
    set high [lindex $levels end 1]
    list [near $low [expr {64 * $lsb}] $lsb] [near $high [expr {511 * $lsb}] $lsb]
} -result {1 1}

# Supplies and the code-valid state, in Icarus

test no-reset {no reset gives full scale and one error} -body {
    lassign [dict get [values [icarus no_reset]] no_reset] vout errors warnings
    list [near $vout [expr {511 * $lsb}] $lsb] $errors $warnings
} -result {1 1 0}

test avdd-low {AVDD below 2.9 V gives 0 V and one warning, then the code again} -body {
    set found [values [icarus avdd_low]]
    lassign [dict get $found before] before
    lassign [dict get $found low] low errors warnings
    lassign [dict get $found after] after
    list [near $before [expr {300 * $lsb}] $lsb] [expr {$low == 0.0}] $errors $warnings [near $after $before 1e-6]
} -result {1 1 0 1 1}

test dvdd-dip {DVDD at 0.4 V gives the floor, loses the code, and reset brings code 64} -body {
    set found [values [icarus dvdd_dip]]
    lassign [dict get $found low] low
    lassign [dict get $found after] after errors
    lassign [dict get $found reset] reset
    list [expr {$low < 8 * $lsb}] [near $after [expr {511 * $lsb}] $lsb] $errors [near $reset [expr {64 * $lsb}] $lsb]
} -result {1 1 1 1}

test dvdd-sag {DVDD at 0.6 V gives the floor and keeps the code} -body {
    set found [values [icarus dvdd_sag]]
    lassign [dict get $found before] before
    lassign [dict get $found low] low
    lassign [dict get $found after] after errors
    list [expr {$low < 8 * $lsb}] [near $after $before 1e-6] $errors
} -result {1 1 0}

test unknown-code {an unknown code line gives full scale and one error} -body {
    lassign [dict get [values [icarus unknown_code]] unknown] vout errors
    list [near $vout [expr {511 * $lsb}] $lsb] $errors
} -result {1 1}

# Parameter sets

test unknown-corner {a corner with no parameter set stops with a message} -body {
    set binary [file join $build nocorner.vvp]
    run iverilog -g2012 -I [file join $root model] {-DTEST_CORNER="nocorner"} -o $binary {*}$sources
    catch {run vvp -n $binary} output
    list [regexp {runlad_model: error: .* no parameter set for corner "nocorner"} $output] [regexp {^value|\nlevel} $output]
} -result {1 0}

test missing-parameters {a missing parameter file stops the build} -body {
    list [catch {run iverilog -g2012 -I $build -o [file join $build missing.vvp] {*}$sources} output] \
        [regexp {runlad_params.svh} $output]
} -result {1 1}

test incomplete-parameters {a set without its slew rates stops with a message} -body {
    file mkdir [file join $build incomplete]
    set channel [open [file join $root model runlad_params.svh]]
    set text [read $channel]
    close $channel
    set channel [open [file join $build incomplete runlad_params.svh] w]
    puts $channel [regsub -all -line {^\s*slew\[\d\] = .*$} $text ""]
    close $channel
    set binary [file join $build incomplete.vvp]
    run iverilog -g2012 -I [file join $build incomplete] -o $binary {*}$sources
    catch {run vvp -n $binary} output
    regexp {runlad_model: error: the parameter set of corner "tt" is incomplete} $output
} -result 1

# Report and exit
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "model: $passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
