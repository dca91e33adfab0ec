# Decoder kit set-up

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

# Netlist checks
source [file join $root flow decoder_checks.tcl]

# Make the standard-cell stubs
source [file join $root flow stdcell_stubs.tcl]
write_stdcell_stubs $cells_spice $liberty [file join $out stdcell_stubs.v]
