# Decoder synthesis to sg13g2 cells

# Locate the project, the kit and the build folder
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set build build
if {[info exists ::env(BUILD)]} {
    set build $::env(BUILD)
}
set out [file join $root $build decoder]
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cells_spice $stdcell/spice/sg13g2_stdcell.spice
foreach path [list $liberty $cells_spice] {
    if {![file readable $path]} {
        error "missing kit file $path"
    }
}
file mkdir $out

# Return the objects of a selection as a list
proc selected {args} {
    global out
    set listing [file join $out selection.txt]
    yosys select -write $listing {*}$args
    set handle [open $listing r]
    set objects [split [string trim [read $handle]] "\n"]
    close $handle
    file delete $listing
    return [lsearch -all -inline -not $objects {}]
}

# Make the standard-cell stubs
source [file join $root flow stdcell_stubs.tcl]
write_stdcell_stubs $cells_spice $liberty [file join $out stdcell_stubs.v]

# Read and elaborate the RTL
puts "reading rtl/decoder.sv"
yosys read_slang [file join $root rtl decoder.sv]
yosys hierarchy -check -top decoder
yosys synth -top decoder -flatten
yosys read_verilog -lib [file join $out stdcell_stubs.v]

# Map the flip-flops, set flops first
yosys dfflegalize -cell {$_DFF_PN0_} x -cell {$_DFF_PN1_} x
yosys techmap -map [file join $root flow decoder_setflop_map.v]
yosys simplemap
yosys dfflibmap -liberty $liberty

# Map the logic
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys check -assert

# Check that every cell is mapped and every output comes from a flop
yosys cd decoder
set unmapped [selected {t:$*}]
if {[llength $unmapped] > 0} {
    error "unmapped cells left: $unmapped"
}
set flop_drivers [selected o:THERM o:BIN %u %ci1:+\[Q,Q_N\] t:sg13g2_df* %i]
set other_drivers [selected o:THERM o:BIN %u %ci1:-\[Q,Q_N\] t:* %i]
if {[llength $flop_drivers] != 13 || [llength $other_drivers] != 0} {
    error "outputs must come from 13 flop Q or Q_N pins, found [llength $flop_drivers] flops and drivers $other_drivers"
}
puts "all 13 outputs come straight from flip-flops"

# Report the cell count
yosys tee -o [file join $out decoder_stat.txt] stat -liberty $liberty
set cells [selected t:sg13g2_*]
puts "decoder maps onto [llength $cells] standard cells"

# Add the supply ports and tie every cell to them
yosys add -inout DVDD 1
yosys add -inout VSS 1
foreach cell $cells {
    set name [string range $cell [string length decoder/] end]
    yosys connect -port $name VDD DVDD
    yosys connect -port $name VSS VSS
}

# Flatten the bus ports to CODE0 ... BIN5
yosys splitnets -ports -format _
foreach {bus width} {CODE 9 THERM 7 BIN 6} {
    for {set bit 0} {$bit < $width} {incr bit} {
        yosys rename ${bus}_$bit $bus$bit
    }
}
yosys cd

# Write the netlist as a subcircuit
yosys setattr -mod -unset top decoder
set netlist [file join $out decoder.spice]
yosys write_spice -neg VSS -pos DVDD $netlist

# Check the written netlist
set expected "decoder CLK LOAD RST_N"
foreach {bus width} {CODE 9 THERM 7 BIN 6} {
    for {set bit 0} {$bit < $width} {incr bit} {
        append expected " $bus$bit"
    }
}
append expected " DVDD VSS"
set handle [open $netlist r]
set text [read $handle]
close $handle
set problems {}
if {![regexp -nocase -line {^\.subckt\s+(.*?)\s*$} $text -> found] || $found ne $expected} {
    lappend problems "unexpected subcircuit line"
}
if {[regexp -nocase -line {^\.subckt\s+sg13g2_} $text]} {
    lappend problems "a copy of a standard cell"
}
if {[regexp -nocase -line {^V} $text]} {
    lappend problems "nets joined through a voltage source"
}
if {[llength $problems] > 0} {
    file delete $netlist
    error "$netlist removed: [join $problems {, }]"
}
puts "wrote $netlist"
