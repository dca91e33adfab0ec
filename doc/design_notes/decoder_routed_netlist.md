# Decoder: subcircuit from the routed netlist

## Failures

Two faults showed when `flow/decoder_spice.tcl` first turned the routed netlist into the converter's subcircuit.

The flow's netlist writer lists the ports as CLK, LOAD, RST_N, BIN, CODE, THERM. The subcircuit came out in that order, and the script's port check stopped it, because `spice/runlad.spice` connects the decoder by position.

The clock tree's dummy load `clkload0`, an inverter whose output is left open, disappeared in the clean-up after the port fix. The subcircuit then held 60 cells against the routed netlist's 61, so the clock net carried one gate less than the routed design that the flow timed.

## Fix

The script renames the routed module and wraps it in a module with the RTL's port order, then flattens it. Every routed cell gets the `keep` attribute before the clean-up, and the script stops unless the subcircuit holds as many cells as the routed netlist, fill and decap cells aside. Flattening joins names with `_` rather than `.`, so no inner net name carries ngspice's hierarchy separator.
