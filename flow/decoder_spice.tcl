# Routed decoder to a SPICE subcircuit

# Set up the kit, the checks and the cell stubs
source [file join [file dirname [info script]] decoder_kit.tcl]
if {![info exists ::env(ROUTED_NETLIST)]} {
    error "ROUTED_NETLIST is not set"
}
set routed [file normalize $::env(ROUTED_NETLIST)]
if {![file readable $routed]} {
    error "missing file $routed"
}

# Read the routed netlist
puts "reading $routed"
yosys read_verilog -lib [file join $out stdcell_stubs.v]
yosys read_verilog $routed

# Drop fill and decap cells, which have only supply pins and no function; the flow
# leaves them out of its netlist already
set fillers [selected decoder/t:sg13g2_fill_* decoder/t:sg13g2_decap_* %u]
if {[llength $fillers] > 0} {
    yosys delete {*}$fillers
}
puts "dropped [llength $fillers] fill and decap cells"

# Restore the port order of the RTL, which the flow's writer does not keep
yosys rename decoder decoder_routed
set wrapper [file join $out decoder_port_order.v]
set handle [open $wrapper w]
puts $handle "// Written by flow/decoder_spice.tcl"
puts $handle "module decoder (input CLK, input LOAD, input RST_N, input \[8:0\] CODE, output \[6:0\] THERM, output \[5:0\] BIN);"
puts $handle "    decoder_routed routed (.CLK(CLK), .LOAD(LOAD), .RST_N(RST_N), .CODE(CODE), .THERM(THERM), .BIN(BIN));"
puts $handle "endmodule"
close $handle
yosys read_verilog $wrapper
yosys hierarchy -check -top decoder
set routed_cells [llength [selected decoder_routed/t:*]]

# Keep every placed cell through the clean-up, the clock tree's dummy loads too
yosys setattr -set keep 1 decoder_routed/t:*
yosys flatten -separator _
yosys opt_clean -purge

# Check the cells and the outputs
check_decoder_cells
yosys tee -o [file join $out decoder_routed_stat.txt] stat -liberty $liberty
set cells [selected t:sg13g2_*]
puts "routed decoder holds [llength $cells] standard cells"
if {[llength $cells] != $routed_cells} {
    error "[llength $cells] cells left of the $routed_cells in $routed"
}

# Add the supply ports and tie every cell to them
yosys cd decoder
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
set draft $netlist.part
yosys write_spice -neg VSS -pos DVDD $draft

# Check the written netlist
set expected "decoder CLK LOAD RST_N"
foreach {bus width} {CODE 9 THERM 7 BIN 6} {
    for {set bit 0} {$bit < $width} {incr bit} {
        append expected " $bus$bit"
    }
}
append expected " DVDD VSS"
set handle [open $draft r]
set text [read $handle]
close $handle
set problems {}
if {![regexp -nocase -line {^\.subckt\s+(.*?)\s*$} $text -> found]} {
    lappend problems "no subcircuit line"
} elseif {$found ne $expected} {
    lappend problems "subcircuit line \"$found\""
}
if {[regexp -nocase -line {^\.subckt\s+sg13g2_} $text]} {
    lappend problems "a copy of a standard cell"
}
if {[regexp -nocase -line {^V} $text]} {
    lappend problems "nets joined through a voltage source"
}
set instances [regexp -all -nocase -line {^X} $text]
if {$instances != [llength $cells]} {
    lappend problems "$instances instances for [llength $cells] cells"
}
if {[llength $problems] > 0} {
    file delete $draft
    error "$netlist not written: [join $problems {, }]"
}

# Name the source in the first lines
set routed_sum [lindex [exec sha256sum $routed] 0]
set handle [open $netlist w]
puts $handle "* Decoder subcircuit written by flow/decoder_spice.tcl from the routed netlist"
puts $handle "* routed netlist sha256 $routed_sum"
puts -nonewline $handle $text
close $handle
file delete $draft
puts "wrote $netlist"
