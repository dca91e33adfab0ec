# Runlad xschem set-up

# Find this folder before the PDK's set-up is sourced, which changes the script name
set runlad_xschem_dir [file dirname [file normalize [info script]]]

# Load the PDK's own set-up by its path, so that its symbol folders resolve
# It sources its menus from $env(PDK), so name the kit first
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Add the project's schematics and symbols
append XSCHEM_LIBRARY_PATH :$runlad_xschem_dir
set netlist_dir $runlad_xschem_dir/../build/xschem
