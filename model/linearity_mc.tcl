#!/usr/bin/env tclsh
# Full linearity of mismatch samples through the model
#
# Usage: tclsh model/linearity_mc.tcl RUN_DIR CORNER JOBS
# RUN_DIR is the spec folder of a signoff sim of the linearity bench with
# mismatch samples. Each sample's 56 segment weights replace the base and
# weights of the corner's committed set, and the model then runs in Icarus at
# all 512 codes; DNL and INL come from the model's VOUT.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model_fit.tcl]

lassign $argv run_dir corner jobs
if {$run_dir eq "" || $corner eq "" || ![string is integer -strict $jobs] || $jobs < 1} {
    error "usage: tclsh model/linearity_mc.tcl RUN_DIR CORNER JOBS"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is missing"
    }
}
set work [file join $root build linearity_mc $corner]
file delete -force $work
file mkdir $work
set vrefin 1.2
set supplies [dict create tt {3.3 1.2} slow {3.0 1.08} fast {3.6 1.32}]
if {![dict exists $supplies $corner]} {
    error "unknown corner $corner"
}
lassign [dict get $supplies $corner] avdd dvdd

# Take the committed set of the corner for the buffer and the dynamics
set committed [::fit::read_params [file join $root model runlad_params.svh]]
if {![dict exists $committed $corner]} {
    error "model/runlad_params.svh holds no set for corner $corner"
}
set nominal [dict get $committed $corner]

# Find the sample runs
set samples [lsort -dictionary [glob -nocomplain -types d [file join $run_dir linearity ${corner}_sample_*]]]
if {[llength $samples] == 0} {
    error "no mismatch samples of corner $corner in [file join $run_dir linearity]"
}
puts "linearity_mc: [llength $samples] samples of corner $corner"

# Write every code once, in order
set channel [open [file join $work codes.txt] w]
for {set code 0} {$code < 512} {incr code} {
    puts $channel $code
}
close $channel

# Replace the levels of the set by a sample's weights, scaled to VREFIN 1.2 V
proc sample_set {nominal path} {
    set table [::meas::code_table [::meas::read_record $path 3]]
    set set $nominal
    for {set segment 0} {$segment < 8} {incr segment} {
        set base [expr {64 * $segment}]
        if {![dict exists $table $base]} {
            error "$path lacks code $base"
        }
        dict set set base\[$segment\] [dict get $table $base]
        for {set bit 0} {$bit < 6} {incr bit} {
            set code [expr {$base + (1 << $bit)}]
            if {![dict exists $table $code]} {
                error "$path lacks code $code"
            }
            dict set set weight\[$segment\]\[$bit\] [expr {[dict get $table $code] - [dict get $table $base]}]
        }
    }
    return $set
}

# Quote a word for sh
proc quoted {words} {
    return [join [lmap word $words {string cat ' [string map {' '\\''} $word] '}]]
}

# Start one sample's model run, compiled against its own parameter file
proc start_run {sample} {
    global root work corner nominal avdd dvdd vrefin
    set name [file tail $sample]
    set folder [file join $work $name]
    file mkdir $folder
    ::fit::write_params [file join $folder runlad_params.svh] \
        [dict create $corner [sample_set $nominal [file join $sample weights.dat]]] \
        [list "Sample $name, written by model/linearity_mc.tcl"]
    set script [list iverilog -g2012 -o [file join $folder check.vvp] -I $folder -I [file join $root model] \
        "-DMODEL_CORNER=\"$corner\"" [file join $root rtl decoder.sv] [file join $root model runlad_model.sv] \
        [file join $root benches model_check.sv]]
    set run [list vvp -n [file join $folder check.vvp] +avdd=$avdd +dvdd=$dvdd +vrefin=$vrefin \
        +codes=[file join $work codes.txt] +levels=[file join $folder levels.dat] +step=[file join $folder step.dat]]
    set log [quoted [list [file join $folder icarus.log]]]
    set command "[quoted $script] > $log 2>&1 && [quoted $run] >> $log 2>&1"
    return [list $name [open |[list sh -c $command] r]]
}

# Run the samples, JOBS at a time
set results {}
for {set first 0} {$first < [llength $samples]} {incr first $jobs} {
    set running {}
    foreach sample [lrange $samples $first [expr {$first + $jobs - 1}]] {
        lappend running [start_run $sample]
    }
    foreach entry $running {
        lassign $entry name pipe
        if {[catch {close $pipe} message]} {
            error "Icarus failed on $name: $message (see [file join $work $name icarus.log])"
        }
        set log [read [set handle [open [file join $work $name icarus.log]]]]
        close $handle
        if {![regexp -line {^model_check: 0 errors, \d+ warnings$} $log]} {
            error "the model reported errors on $name (see [file join $work $name icarus.log])"
        }
        set figures [::meas::linearity [::meas::read_record [file join $work $name levels.dat] 2] $vrefin]
        lappend results [list $name [dict get $figures dnl_lsb] [dict get $figures inl_lsb]]
    }
    puts "linearity_mc: [llength $results] of [llength $samples] samples done"
}

# Summarise
proc summary {results column} {
    set values [lsort -real -decreasing [lmap row $results {lindex $row $column}]]
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($count - 1))}]
    set worst [lindex [lsort -real -decreasing -index $column $results] 0]
    set percentile [lindex $values [expr {int(floor(0.01 * $count))}]]
    return [list [lindex $worst $column] [lindex $worst 0] $mean $sigma $percentile]
}
foreach column {1 2} figure {dnl inl} {
    lassign [summary $results $column] worst name mean sigma percentile
    puts [format "%s worst %.4f LSB (%s), mean %.4f, sigma %.4f, 99th percentile %.4f" $figure $worst $name $mean $sigma $percentile]
    puts [format "%s_worst_lsb = %.6g" $figure $worst]
}
set channel [open [file join $work results.txt] w]
puts $channel "sample dnl_lsb inl_lsb"
foreach row $results {
    puts $channel [join $row " "]
}
close $channel
puts "linearity_mc: wrote [file join $work results.txt]"
