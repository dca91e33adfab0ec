# Decoder place, route and timing

set root [file normalize [file join [file dirname [info script]] ..]]
set build build
if {[info exists ::env(BUILD)]} {
    set build $::env(BUILD)
}
set out [file join $root $build decoder]
set work [file join $out orfs]
set results [file join $work results ihp-sg13g2 decoder base]
set reports [file join $work reports ihp-sg13g2 decoder base]
set logs [file join $work logs ihp-sg13g2 decoder base]
set stamp [file join $out flow_stamp.txt]
set corners {slow fast}

# Files whose content the routed decoder depends on
set sources {
    rtl/decoder.sv flow/decoder_kit.tcl flow/decoder_synth.tcl flow/decoder_checks.tcl flow/stdcell_stubs.tcl
    flow/decoder_setflop_map.v flow/decoder_config.mk flow/decoder.sdc flow/decoder_flow.tcl
    flow/decoder_sta.tcl flow/decoder_spice.tcl
}
set products [list \
    $out/decoder_mapped.v $results/6_final.v $results/6_final.odb $results/6_final.spef \
    $results/6_final.gds $reports/5_route_drc.rpt $reports/drt_antennas.log $logs/5_2_route.log \
    $out/decoder_drc.lyrdb $out/decoder_density.lyrdb \
    $out/decoder_routed.v $out/decoder.spice]

source [file join $root flow flow_reports.tcl]

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Run a command, its output into a log, and show the log's end on failure
proc run_logged {log args} {
    puts "running [lindex $args 0], log in $log"
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set handle [open $log r]
        set lines [split [read $handle] "\n"]
        close $handle
        puts [join [lrange $lines end-30 end] "\n"]
        error "[lindex $args 0] failed, see $log"
    }
}

# Time the routed decoder at one corner in its own session
proc run_sta {corner} {
    global root results out
    set platform [need_env FLOW_HOME]/platforms/ihp-sg13g2
    set libraries [dict create \
        slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
    set folder $out
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    set log [file join $folder sta_$corner.log]
    set ::env(STA_FINDINGS) [file join $folder check_setup_$corner.txt]
    set ::env(STA_CORNER) $corner
    set ::env(STA_LIBERTY) [dict get $libraries $corner]
    set ::env(STA_TECH_LEF) $platform/lef/sg13g2_tech.lef
    set ::env(STA_CELL_LEF) $platform/lef/sg13g2_stdcell.lef
    set ::env(STA_ODB) $results/6_final.odb
    set ::env(STA_SPEF) $results/6_final.spef
    set ::env(STA_SDC) [file join $root flow decoder.sdc]
    run_logged $log openroad -no_init -no_splash -threads 1 -exit [file join $root flow decoder_sta.tcl]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

# Hash every source and product
proc content_sums {} {
    global root sources products
    set sums {}
    foreach path [concat [lmap source $sources {file join $root $source}] $products] {
        if {![file readable $path]} {
            error "missing $path"
        }
        lappend sums [lindex [exec sha256sum $path] 0] [string range $path [string length $root/] end]
    }
    return $sums
}

# Place and route the mapped netlist and check its rules
proc build {} {
    global root out work results
    set mapped [file join $out decoder_mapped.v]
    if {![file readable $mapped]} {
        error "missing $mapped, run flow/decoder_synth.tcl first"
    }
    file delete -force $work
    file mkdir $work
    set flow_home [need_env FLOW_HOME]
    set make [list make --no-print-directory -C $work -f $flow_home/Makefile \
        DESIGN_CONFIG=[file join $root flow decoder_config.mk] WORK_HOME=$work \
        DECODER_BUILD=$out NUM_CORES=2]
    run_logged [file join $out flow.log] {*}$make finish

    # Check the kit's rules, the chip-level density rules apart
    set deck $flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc
    foreach {name density} {drc false density true} {
        run_logged [file join $out flow_$name.log] klayout -b -r $deck -rd in_gds=$results/6_final.gds \
            -rd report_file=[file join $out decoder_$name.lyrdb] -rd densityRules=$density -rd threads=1
    }

    file copy -force $results/6_final.v [file join $out decoder_routed.v]
    puts "routed decoder in $results"
}

# Record what the routed decoder was built from
proc stamp {} {
    global stamp
    set sums [content_sums]
    set handle [open $stamp w]
    puts $handle "# Written by flow/decoder_flow.tcl stamp: sha256 of the decoder's sources and build products"
    foreach {sum path} $sums {
        puts $handle "$sum $path"
    }
    close $handle
    puts "wrote $stamp"
}

# Fail unless the build products are those of the current sources
proc check_stamp {} {
    global stamp
    if {![file readable $stamp]} {
        error "no $stamp: run make decoder-netlist"
    }
    set recorded {}
    foreach line [split [read_text $stamp] "\n"] {
        if {[regexp {^([0-9a-f]{64}) (\S+)$} $line -> sum path]} {
            dict set recorded $path $sum
        }
    }
    set stale {}
    foreach {sum path} [content_sums] {
        if {![dict exists $recorded $path] || [dict get $recorded $path] ne $sum} {
            lappend stale $path
        }
    }
    if {[llength $stale] > 0} {
        error "routed decoder is stale or incomplete ([join $stale {, }]): run make decoder-netlist"
    }
    puts "routed decoder matches its sources ([dict size $recorded] files)"
}

# Time the routed decoder and count its violations
proc check {} {
    global corners reports logs out
    check_stamp

    # Time each corner alone
    set setup {}
    set hold {}
    foreach corner $corners {
        set log [run_sta $corner]
        if {![regexp -line "^slack $corner setup_ns = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "no setup slack at $corner"
        }
        lappend setup $value
        if {![regexp -line "^slack $corner hold_ns = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "no hold slack at $corner"
        }
        lappend hold $value
        puts "$corner corner: setup slack [lindex $setup end] ns, hold slack [lindex $hold end] ns"
    }

    # Count the violations
    set routing [count_route_violations $reports/5_route_drc.rpt $logs/5_2_route.log]
    set antenna [count_antenna_violations $reports/drt_antennas.log $logs/5_2_route.log]
    set rules [count_drc_items [file join $out decoder_drc.lyrdb]]
    set density [expr {[count_drc_items [file join $out decoder_density.lyrdb]] - $rules}]
    puts "routing $routing, antenna $antenna, rule $rules violations; $density chip-level density rules not met by the block alone"

    puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
    puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
    puts "violations = [expr {$routing + $antenna + $rules}]"
}

# Run the step named on the command line
if {$argc != 1 || [lindex $argv 0] ni {build stamp check}} {
    puts stderr "usage: tclsh flow/decoder_flow.tcl build|stamp|check"
    exit 2
}
if {[catch {[lindex $argv 0]} message]} {
    puts stderr "decoder flow: $message"
    exit 1
}
