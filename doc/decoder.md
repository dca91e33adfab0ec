# Decoder

The decoder (`rtl/decoder.sv`) takes CODE on a rising CLK edge while LOAD is high. It drives THERM[6:0], the thermometer code of CODE[8:6], and BIN[5:0], equal to CODE[5:0], straight from flip-flops, so all 13 lines change on one edge with no gate after the registers. RST_N low sets code 64 at once, with or without a clock.

| Port | Direction | Use |
|---|---|---|
| CLK | input | update clock, 50 MHz at most |
| LOAD | input | takes CODE on the next rising CLK edge |
| RST_N | input | active low, asynchronous, sets code 64 |
| CODE[8:0] | input | code from the power manager |
| THERM[6:0] | output | thermometer legs, one for each segment below CODE[8:6] |
| BIN[5:0] | output | binary legs |

The converter's benches simulate the routed decoder, not the RTL. `make decoder-netlist` builds it in four steps:

| Step | Script | Writes, under build/decoder |
|---|---|---|
| Mapping onto the sg13g2 cells (Yosys) | `flow/decoder_synth.tcl` | `decoder_mapped.v` |
| Place and route (OpenROAD's flow scripts, about one minute on two cores) | `flow/decoder_flow.tcl build` with `flow/decoder_config.mk` and `flow/decoder.sdc` | `orfs/`, `decoder_routed.v`, `decoder_drc.lyrdb`, `decoder_density.lyrdb` |
| Subcircuit for ngspice (Yosys) | `flow/decoder_spice.tcl` | `decoder.spice` |
| Stamp of sources and products | `flow/decoder_flow.tcl stamp` | `flow_stamp.txt` |

The flow takes the project's own mapped netlist (SYNTH_NETLIST_FILES), because the flow's synthesis would map the set flop of THERM0 with an inverter after it (design note decoder_set_flop). DONT_BUFFER_PORTS = 1 keeps placement from buffering the ports. The flow repairs at both corners (CORNERS = slow fast, with the kit's Liberty at 1.08 V and 125 C and at 1.32 V and -40 C) with a hold margin of 0.1 ns, and its detailed router uses the fixed seed OR_SEED = 7. Its results, reports and logs stay under `build/decoder/orfs`.

Both Yosys steps check that every cell is an sg13g2 cell and that each output is driven by exactly one flop Q or Q_N pin. The subcircuit step also checks the port order (CLK, LOAD, RST_N, CODE0 to CODE8, THERM0 to THERM6, BIN0 to BIN5, DVDD, VSS), that no cell was lost, that no standard cell is copied in and that no two nets are joined by a voltage source. Fill and decap cells carry only supply pins and are left out. Every logic cell is kept, the clock tree's dummy load included.

## Interface timing

`flow/decoder.sdc` constrains the power manager's interface. You time the decoder against it with `tclsh flow/decoder_flow.tcl check`.

| Constraint | Value | Reason |
|---|---|---|
| Clock on CLK | 20 ns | 50 MHz at most |
| CODE, LOAD and RST_N, latest | 10 ns after the edge | the power manager launches them from its own flops on CLK and may take half the period |
| CODE, LOAD and RST_N, earliest | 0 ns after the edge | its flops can switch right at the edge, so every hold check carries this block's whole clock tree |
| THERM and BIN, latest | 10 ns before the next edge | they feed level shifters, not a register, so this bounds the clock-to-output time far inside the settling budget |
| THERM and BIN, earliest | 0 ns | |
| Output load | 20 fF | one level-shifter input (about 10 fF of gate) and its wire |
| Input driver | sg13g2_buf_4 | |
| Derate | 5%, early and late, on cells and nets | |

RST_N is asserted asynchronously but must be released like CODE, so its recovery and removal checks are timed with the other paths. The earliest input time of zero makes the flow put delay cells on every input to meet hold.

## Checks of the routed decoder

The `flow` bench in `signoff/runlad.toml` runs `tclsh flow/decoder_flow.tcl check`. It first compares every source and build product with the stamp, so a decoder that is missing, stale or only partly rebuilt fails. It then times the routed design in one OpenROAD session for each corner, with only that corner's Liberty loaded, the flow's extracted parasitics (OpenRCX with the platform's rules, one RC set for both corners) and the SDC above. Each session stops on any finding of `check_setup` and checks again that every output comes straight from a flop. The bench prints the worst setup and hold slack over both corners, recovery and removal included.

The violation count adds three reports of the flow:

| Count | Read from |
|---|---|
| routing | the detailed router's report, matched with the last count in its log |
| antenna | the last antenna check in the router's log, matched with its report |
| rules | the kit's KLayout deck (`sg13g2_minimal.lydrc`) on the final GDS, density rules off |

The density rules of the deck are chip-level (global density and 800 um windows) and are met after the chip's fill. A 95 um block alone can't meet them, so the count leaves them out, and the bench prints how many the block misses (`decoder_density.lyrdb`). A missing or garbled report is an error, never a zero. `make flow-test` runs the counts' own tests (`tests/flow.test`).

## Logic bench and reset test

The `logic` bench runs `tclsh tests/logic/run_logic.tcl`, which compiles two testbenches in Icarus (`iverilog -g2012`). It reads the routed netlist only if its hash matches the stamp, so it simulates exactly the decoder that `decoder.spice` was written from.

`tests/logic/decoder_tb.sv` runs the RTL and the routed netlist (with the kit's sg13g2 cell models) side by side on the same inputs, with the model `runlad_model` as the load. The clock runs at 50 MHz, and CODE and LOAD change on falling edges only, from a fixed seed.

| Phase | What it drives |
|---|---|
| power-up | both supplies ramp in 10 us with RST_N low, then RST_N is released |
| every code | all 512 codes loaded back to back in a seeded order |
| LOAD held low | 300 cycles of changing CODE |
| random loads | 3000 cycles of random LOAD and CODE |
| settled levels | codes 64, 511, 255, 256 and each bit alone above 64, then 24 seeded codes, each held 5 us |
| reset in the middle | RST_N asserted a third of a period after an edge and held while loads are offered |
| lost code | DVDD falls to 0 V in 1 us, stays there for 100 us with RST_N high, and returns |

At every falling edge both netlists must show the rule's outputs. Every change of an output line must come within 2 ns of a rising edge at which LOAD is high, or within 2 ns of RST_N falling, and at most once in that window. After each settled code the model's VOUT must lie within 0.5 LSB of code VREFIN / 512. The model's typical set has a gain error of 1.8e-5 and an offset of -69 uV, together under 0.04 LSB from code 64 to 511, and its segment weights put VLAD within a few hundredths of an LSB of the ideal level. 0.5 LSB therefore leaves room for a later set and for the tail of the 5 us settling, while one wrong bit or leg (1 LSB or more) still fails. The lost code must raise the model's error count by exactly one, and a second model instance, whose RST_N never goes low, must raise at least one. The first model must count no other error.

The gate-level run has no back-annotated delays, because Icarus 13 does not read the flow's SDF (conditional paths written as `1'b0`, interconnect delays to ports) and refuses the cell models' `ifnone` edge paths under `-gspecify`. Every output therefore changes at its edge, and the bench checks order and count, not delay. The clock-to-output time and every setup and hold are held by the `flow` bench.

`tests/logic/reset_tb.sv` starts the routed netlist with every input and flop unknown, asserts RST_N, runs the clock in reset with LOAD and CODE unknown, and releases it with LOAD low. It counts the output lines that are unknown at any check after RST_N is asserted.

| Figure | Meaning |
|---|---|
| `logic.failures` | failed checks of the bench |
| `logic.checks` | checks made |
| `logic.level_error_lsb` | largest distance of a settled VOUT from its level |
| `logic.unknown_outputs` | output lines unknown after RST_N |
| `logic.reset_checks` | checks of the reset test |

The planted fault `fault_logic` (`tests/faults/decoder_therm_slip.patch`) compares thermometer line 3 against the wrong count in the RTL and must fail the row `logic_bench`. It changes the RTL only, so its build runs no flow.

## Results

The figures below come from `signoff sim` runs on one routed decoder (routed netlist sha256 c87b7ee9), whose netlist a fresh `make decoder-netlist` wrote again unchanged. The flow and logic runs were made after the merge of the model (commit 8907f98), the function run just before it with the same decoder.

| Figure | Value | Run |
|---|---|---|
| Worst setup slack | 7.805 ns at slow, 9.067 ns at fast | `build/sim_flow`, extracted parasitics |
| Worst hold slack | 0.437 ns at slow, 0.192 ns at fast | `build/sim_flow`, extracted parasitics |
| Violations | 0 (routing 0, antenna 0, rules 0) | `build/sim_flow` |
| Density rules missed by the block alone | 15 | `build/sim_flow`, not counted |
| Logic bench | 0 failures in 63290 checks | `build/sim_logic`, model and routed netlist |
| Worst settled level | 0.0186 LSB | `build/sim_logic`, model |
| Reset test | 0 unknown outputs in 13 checks | `build/sim_logic`, routed netlist |
| Whole converter, written codes, tt | 0.0251 LSB | `build/sim_function_tt`, extracted core, schematic buffers and bias, routed decoder as transistors |

The planted fault, applied to a scratch copy, gave 6334 failures in 63208 checks and a settled level 64 LSB off, so the row `logic_bench` fails as it must.

## Commands

| Command | What it does |
|---|---|
| `make decoder-netlist` | maps, places and routes the decoder and writes its subcircuit |
| `signoff sim signoff/runlad.toml flow --out build/sim_flow` | times the routed decoder and counts its violations |
| `signoff sim signoff/runlad.toml logic --out build/sim_logic` | runs the logic bench and the reset test |
| `make flow-test` | tests the violation counts |
