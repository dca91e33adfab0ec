#!/usr/bin/env tclsh
# Datasheet plots
#
# Usage: tclsh doc/datasheet_plots.tcl RUN_DIR OUT_DIR
# RUN_DIR is the spec folder of one sign-off run of signoff/runlad.toml
# (build/signoff/runlad/spec after make signoff). Each plot is drawn by
# gnuplot from the records that the benches wrote in their run folders, and
# the data files gnuplot reads are kept in build/datasheet.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas runlad_meas.tcl]

lassign $argv run_dir out_dir
if {$run_dir eq "" || $out_dir eq ""} {
    error "usage: tclsh doc/datasheet_plots.tcl RUN_DIR OUT_DIR"
}
if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is missing"
}
set work [file join $root build datasheet]
file mkdir $work $out_dir
set corners {tt slow fast}
set vref 1.2
set lsb [expr {$vref / 512.0}]

# Find the record of a bench run, or stop
proc record {bench corner name} {
    global run_dir
    set path [file join $run_dir $bench $corner $name]
    if {![file readable $path]} {
        error "missing record $path: run make signoff first"
    }
    return $path
}

# Write rows of numbers for gnuplot
proc write_data {name rows} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Run one gnuplot script and check the picture
proc plot {name script} {
    global out_dir work
    set png [file join $out_dir $name.png]
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 720,480 font 'Sans,10'"
    puts $channel "set output '$png'"
    puts $channel "set grid"
    puts $channel $script
    close $channel
    exec gnuplot $path
    set size [file size $png]
    if {$size > 100000} {
        error "$png is $size bytes, over 100 kB"
    }
    puts "wrote $png ($size bytes)"
}

# DNL and INL against code at the three corners
set lines {}
foreach corner $corners {
    set built [::meas::superpose [::meas::read_record [record linearity $corner weights.dat] 3]]
    set figures [::meas::linearity $built $vref]
    set rows {}
    dict for {code dnl} [dict get $figures dnl_of] {
        lappend rows [list $code $dnl [dict get $figures inl_of $code]]
    }
    lappend lines [list [write_data linearity_$corner.dat $rows] $corner]
    puts [format "linearity %s: DNL %.4f LSB, INL %.4f LSB" $corner [dict get $figures dnl_lsb] [dict get $figures inl_lsb]]
}
set dnl_plots {}
set inl_plots {}
foreach line $lines {
    lassign $line path corner
    lappend dnl_plots "'$path' using 1:2 with lines title '$corner'"
    lappend inl_plots "'$path' using 1:3 with lines title '$corner'"
}
plot linearity "set multiplot layout 2,1
set xrange \[16:511\]
set ylabel 'DNL (LSB)'
plot [join $dnl_plots {, }]
set xlabel 'code'
set ylabel 'INL (LSB)'
plot [join $inl_plots {, }]
unset multiplot"

# Step from 64 to 511, time from the loading CLK edge
set plots {}
foreach corner $corners {
    set rows [::meas::read_record [record settling $corner settling.dat] 3]
    set edge [lindex [::meas::clock_edges $rows 2] end]
    set shifted {}
    foreach row $rows {
        lassign $row t voltage
        if {$t >= $edge - 0.2e-6 && $t <= $edge + 1e-6} {
            lappend shifted [list [expr {($t - $edge) * 1e6}] $voltage]
        }
    }
    lappend plots "'[write_data step_$corner.dat $shifted]' using 1:2 with lines title '$corner'"
}
plot step "set xlabel 'time after the CLK edge (us)'
set ylabel 'VOUT (V)'
set key bottom right
plot [join $plots {, }]"

# Supply sequences at the slow corner
set panels {
    supply_avdd_first {AVDD first, DVDD after 50 us}
    supply_dvdd_first {DVDD first}
    supply_dvdd_dip {DVDD dip to 0.5 V for 1 us}
    supply_brownout {AVDD brown-out to 1.0 V for 10 us}
}
set script "set multiplot layout 2,2\nset xlabel 'time (us)'\nset ylabel 'V'\nset yrange \[-0.5:4.5\]\nset key top right horizontal"
foreach {bench title} $panels {
    set rows {}
    foreach row [::meas::read_record [record $bench slow sequence.dat] 4] {
        lassign $row t avdd dvdd vout
        lappend rows [list [expr {$t * 1e6}] $avdd $dvdd $vout]
    }
    set path [write_data $bench.dat $rows]
    append script "\nset title '$title'\nplot '$path' using 1:2 with lines title 'AVDD', '' using 1:3 with lines title 'DVDD', '' using 1:4 with lines lw 2 title 'VOUT'"
}
plot supply_sequences "$script\nunset multiplot"

# Supply current against code at typical
set rows {}
foreach row [::meas::read_record [record supply tt currents.dat] 2] {
    lassign $row code current
    lappend rows [list $code [expr {$current * 1e3}]]
}
plot supply_current "set xlabel 'code'
set ylabel 'AVDD + DVDD current (mA)'
set key off
plot '[write_data supply_current.dat $rows]' using 1:2 with linespoints pt 7 ps 0.6"

# Loop gain and phase of both buffers at every code, typical
set script "set multiplot layout 2,2\nset logscale x\nset format x '10^{%T}'\nset key off"
foreach buffer {refbuf outbuf} {
    set files [lsort -dictionary [glob -nocomplain [file join $run_dir stability tt loop_${buffer}_*.dat]]]
    if {[llength $files] == 0} {
        error "no loop records of $buffer in [file join $run_dir stability tt]"
    }
    set gain {}
    set phase {}
    foreach path $files {
        set rows [::meas::read_record $path 3]
        set copy [write_data [file tail $path] $rows]
        lappend gain "'$copy' using 1:2 with lines"
        lappend phase "'$copy' using 1:3 with lines"
    }
    append script "\nset title '$buffer loop gain'\nset ylabel 'dB'\nset xlabel 'Hz'\nplot [join $gain {, }]"
    append script "\nset title '$buffer loop phase'\nset ylabel 'deg'\nplot [join $phase {, }]"
}
plot loops "$script\nunset multiplot"

# Midscale glitch at typical, VOUT against the reference and VREFB against VREFIN
set rows [::meas::read_record [record glitch tt glitch.dat] [llength $::meas::glitch_columns]]
set edges [::meas::clock_edges $rows [::meas::glitch_column clk]]
set shifted {}
set edge [lindex $edges end-1]
foreach row $rows {
    set t [lindex $row 0]
    if {$t >= $edge - 0.05e-6 && $t <= $edge + 1e-6} {
        lappend shifted [list [expr {($t - $edge) * 1e6}] \
            [expr {([lindex $row 1] - [lindex $row 2]) * 1e3}] \
            [expr {([lindex $row 4] - [lindex $row 5]) * 1e3}]]
    }
}
plot glitch "set multiplot layout 2,1
set key off
set ylabel 'VOUT - reference (mV)'
plot '[write_data glitch.dat $shifted]' using 1:2 with lines
set xlabel 'time after the CLK edge of 255 to 256 (us)'
set ylabel 'VREFB - VREFIN (mV)'
plot '' using 1:3 with lines
unset multiplot"
