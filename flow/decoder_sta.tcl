# Routed decoder timing at one corner

foreach name {STA_CORNER STA_LIBERTY STA_TECH_LEF STA_CELL_LEF STA_ODB STA_SPEF STA_SDC STA_FINDINGS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "error: $name is not set"
        exit 1
    }
}
set corner $::env(STA_CORNER)

# Read one corner's library, the routed design and its extracted parasitics
read_lef $::env(STA_TECH_LEF)
read_lef $::env(STA_CELL_LEF)
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Stop on an unconstrained endpoint, a missing clock or delay, or a loop
set findings $::env(STA_FINDINGS)
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
    -multiple_clock -loops -generated_clocks > $findings
if {[file size $findings] > 0} {
    puts "error: check_setup at $corner found problems, see $findings"
    exit 1
}

# Check that every output is driven by one flop pin and nothing else
set block [ord::get_db_block]
set outputs 0
foreach term [$block getBTerms] {
    if {[$term getIoType] ne "OUTPUT"} {
        continue
    }
    set drivers {}
    foreach iterm [[$term getNet] getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend drivers "[[$iterm getInst] getName]/[[$iterm getMTerm] getName] ([[[$iterm getInst] getMaster] getName])"
        }
    }
    if {[llength $drivers] != 1 || ![regexp {^\S+/(Q|Q_N) \(sg13g2_df} [lindex $drivers 0]]} {
        puts "error: output [$term getName] is driven by [join $drivers {, }], not by one flop"
        exit 1
    }
    incr outputs
}
if {$outputs != 13} {
    puts "error: $outputs outputs found, 13 expected"
    exit 1
}
puts "all $outputs outputs come straight from flip-flops"

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print the worst setup and hold slack, recovery and removal included
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
puts [format "slack %s setup_ns = %.4f" $corner $setup]
puts [format "slack %s hold_ns = %.4f" $corner $hold]

