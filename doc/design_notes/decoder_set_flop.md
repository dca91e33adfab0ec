# Decoder: the reset value of THERM0

## Cause

Reset sets code 64, so THERM0 must come up high while every other output comes up low. The sg13g2 library has reset flip-flops only. The first netlist from `dfflibmap` therefore stored THERM0 inverted in a reset flop and put an `sg13g2_inv_1` between the flop and the THERM0 line. That inverter broke the rule that all 13 lines change on one clock edge with no gate after the registers, and THERM0 would have switched one gate delay after the other legs.

## Fix

The flow maps every asynchronous-set flop before `dfflibmap` runs, using `flow/decoder_setflop_map.v`. The mapping places an `sg13g2_dfrbp_1` that stores the inverted data and drives THERM0 from its Q_N pin, so the inverter moves in front of the D input, where `abc` absorbs it into the next-state logic. Run `simplemap` after the mapping, because the inverter it creates is a coarse cell that `abc` would otherwise leave unmapped.

`flow/decoder_synth.tcl` now stops with an error unless exactly 13 flop Q or Q_N pins drive the outputs and no other cell does (`flow/decoder_checks.tcl`). The same check runs again on the routed netlist in `flow/decoder_spice.tcl` and in the flow's timing sessions. Removing the set-flop mapping from a copy of the flow makes that check fail, as it should.

## Net aliases

With the default `opt_clean`, the name of the internal net `therm_next[3]` survived as an alias of CODE8, and `write_spice` joined the two through a 0 V source. Use `opt_clean -purge` to drop such names. `flow/decoder_spice.tcl` also rejects a subcircuit that contains any voltage source.
