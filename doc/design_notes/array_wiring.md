# Mirrored array: wiring rows, DRC and LVS

## Failure

The first drawing of the mirrored array (layout script at `make layout`, figures of `build/layout/runlad_core.figures`) missed the bridge row with 2.113 ohm against 2 ohm. The thermometer legs met their rows only narrowly, at 1.60 to 1.92 ohm with 0.32 ohm between them, and bit 2 read 3.67 ohm. Once the rows were met, the kit's DRC deck found two TopMetal1 spaces below the minimum, and LVS found two shorts.

## Causes and fixes

Each step below was drawn and measured with `make layout`. DRC and LVS were run with `signoff run signoff/runlad_core.toml --only drc,lvs -j 2`.

| Step | Change | Worst thermometer leg | Spread | Bit 5 | Bridge |
|---|---|---|---|---|---|
| 1 | thermometer legs on the outer pairs, stubs on Metal1 alone | 1.915 ohm | 0.315 ohm | 1.600 ohm | 2.113 ohm |
| 2 | Metal4 and Metal5 beside every stub, the leg drops narrowed across the tracks to make room, TopMetal1 in the upper bridge nodes' drops | 1.963 ohm | 0.363 ohm | 1.599 ohm | 1.648 ohm |
| 3 | thermometer legs on the inner pairs, bit 5 innermost, the bits outside them | 1.600 ohm | 0.007 ohm | 1.597 ohm | 1.613 ohm |
| 4 | N5 bridges joined below the row and brought down on a 13 um run, mid-node target 1.5 ohm | 1.507 ohm | 0.011 ohm | 1.499 ohm | 0.709 ohm |

In step 1 the bridge stubs were 4 um of Metal1 running 45 um down to the N5 track, 1.3 ohm alone, because the bridges alternate with the drops of the upper bridge nodes and leave no room for a wider stub. In steps 1 and 2 the thermometer legs held the long outer pairs. Their tracks sat above the bits' and reached the 28 um width limit, which keeps TopMetal1 and TopMetal2 below the slit width, while their risers climbed up to 162 um. Moving them to the inner pairs put their tracks at the bottom of each layer, so the risers are short and every thermometer leg reaches the same total. The bits now hold the outer pairs and read 2.0 to 3.0 ohm, which no row limits. Their long node tracks run to the ends of the row.

The DRC errors (TM1.b, 1.52 um) were between the TopMetal1 of the N5 strap below the row and the drops of VLAD and N2 beside it. TopMetal1 there is now kept to the N5 run's own width.

The first LVS short joined the VLAD bus to N5. The VLAD tap rose to the sense line on Metal3 at the centre of the row, straight through the N5 track, which step 4 had moved above the bus. The tap now rises in the gap between the N5 run and the N2 drop, and each thermometer leg's figure is taken to that point. The second short put the termination's upper unit on VLAD instead of N0, because the script's `switch -glob` matched `TERM` against `T*` before its own pattern. The termination is now matched first and the thermometer legs by `T?`. DRC and LVS then passed on every cell.
