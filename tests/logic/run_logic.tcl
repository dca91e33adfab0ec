# Logic bench and reset test runner

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build build
if {[info exists ::env(BUILD)]} {
    set build $::env(BUILD)
}
if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root $build logic]
}
file mkdir $folder

proc stop {message} {
    puts stderr "logic bench: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        stop "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Locate the sources, the routed netlist and the kit's cell models
if {![info exists ::env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set routed_path $build/decoder/decoder_routed.v
set routed [file join $root $routed_path]
set sources [list [file join $root rtl decoder.sv] [file join $root model runlad_model.sv] \
    [file join $root tests logic decoder_tb.sv] [file join $root tests logic reset_tb.sv] \
    $routed $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]
foreach path $sources {
    read_text $path
}

# Take the routed netlist only as stamped with the converter's subcircuit
set stamp [read_text [file join $root $build decoder flow_stamp.txt]]
set sum [lindex [exec sha256sum $routed] 0]
if {![regexp -line "^$sum [string map {. \\.} $routed_path]\$" $stamp]} {
    stop "$routed is not the netlist of the last decoder build: run make decoder-netlist"
}
puts "routed netlist $routed_path matches the build stamp"

# Rename the routed module, since the model holds the RTL's decoder
set text [read_text $routed]
set renamed [regsub -all -line {^module decoder\s*\(} $text "module decoder_routed ("]
if {[regexp -all -line {^module decoder_routed \(} $renamed] != 1} {
    stop "no single module decoder in $routed"
}
set copy [file join $folder decoder_routed.v]
set handle [open $copy w]
puts -nonewline $handle $renamed
close $handle

# Compile and run one testbench, returning its log
proc simulate {top files} {
    global folder root
    set binary [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    puts "compiling $top"
    if {[catch {exec iverilog -g2012 -I [file join $root model] -s $top -o $binary {*}$files \
            > [file join $folder $top.compile.log] 2>@1} message]} {
        puts [read_text [file join $folder $top.compile.log]]
        stop "iverilog failed on $top"
    }
    puts "running $top"
    if {[catch {exec vvp -n $binary > $log 2>@1} message]} {
        puts [read_text $log]
        stop "vvp failed on $top"
    }
    return [read_text $log]
}

set kit [list $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]

# Self-checking bench: RTL and routed netlist side by side, the model as load
set log [simulate decoder_tb [concat [list [file join $root tests logic decoder_tb.sv] \
    [file join $root rtl decoder.sv] [file join $root model runlad_model.sv] $copy] $kit]]
foreach line [split $log "\n"] {
    if {[regexp {^decoder_tb: (FAIL|power|every|LOAD|random|settled|reset|lost)} $line]} {
        puts $line
    }
}
if {![regexp -line {^decoder_tb: checks (\d+) failures (\d+)$} $log -> checks failures] ||
        ![regexp -line {^decoder_tb: worst level error (\S+) LSB$} $log -> level_error]} {
    stop "decoder_tb ended without its summary"
}

# Reset test of the routed netlist from an unknown start
set log [simulate reset_tb [concat [list [file join $root tests logic reset_tb.sv] $copy] $kit]]
if {[regexp -line {^reset_tb: error: (.*)$} $log -> problem]} {
    puts $log
    stop "reset test: $problem"
}
if {![regexp -line {^reset_tb: checks (\d+) unknown (\d+)$} $log -> reset_checks unknown]} {
    stop "reset_tb ended without its summary"
}
puts "reset test: $reset_checks checks"

puts "checks = $checks"
puts "failures = $failures"
puts "level_error_lsb = $level_error"
puts "reset_checks = $reset_checks"
puts "unknown_outputs = $unknown"
