# Decoder synthesis to sg13g2 cells

# Set up the kit, the checks and the cell stubs
source [file join [file dirname [info script]] decoder_kit.tcl]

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

# Check the cells and the outputs
check_decoder_cells

# Report the cell count
yosys tee -o [file join $out decoder_stat.txt] stat -liberty $liberty
set cells [selected t:sg13g2_*]
puts "decoder maps onto [llength $cells] standard cells"

# Write the mapped netlist for place and route
set mapped [file join $out decoder_mapped.v]
yosys write_verilog -noattr -noexpr -nohex -nodec $mapped
puts "wrote $mapped"
