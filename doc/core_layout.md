# Drawn core (`runlad_core`)

The core is drawn by `layout/runlad_core.tcl`, a Magic script that places the kit's own rppd and cmim generators and types out the wiring between them. It now holds the ladder, its dummy ring and the VREFB decoupling capacitor. The switch legs and the DVDD-present detector are not placed in it yet. Their row is left free below the array, with its pins, ties and rails in place.

The unit switch and the two switches of a leg are drawn by `layout/sw_unit.tcl` as cells of their own, checked by the same configuration (see "Switch cells" below). The leg driver (`sw_leg`) is placed but not wired, and the detector is not drawn.

![runlad_core](runlad_core.png)

The ladder's 34 units sit in one row of 2.5 um by 96 um rppd units, every unit vertical and inside its own guard ring. Each 2R leg takes one slot of two neighbouring columns, its upper unit (A) on the left and its lower unit (B) on the right. A slot is 25 um wide, the pitch of the leg row, so every leg's wire drops straight down to its own leg cell. The thermometer legs take the even slots about the centre in the order T0, T1, T2 and so on, alternating right and left, and the binary section fills the slots between them. The six bridges sit in three pairs. A full ring of 96 um dummy units of the same width surrounds the row, with both heads of each dummy tied to its own guard ring.

| Slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Content | TERM | B0 | T6 | RBR0, RBR1 | T4 | B1 | T2 | B2 | T0 | RBR2, RBR3 | T1 | B3 | T3 | B4 | T5 | RBR4, RBR5 | B5 |

Each lower unit's length comes from `xschem/ladder_table.tcl`, which the ladder's schematic writer reads too. After you change a switch's on-resistance there, run `tclsh xschem/ladder_gen.tcl > xschem/ladder.sch`, then `make netlists layout`. Lengths are rounded to 10 nm, so the drawn and simulated units agree exactly.

## Wiring

The upper heads of each slot are joined by a Metal1 and Metal2 strap above the row. Below the row, the A units and bridges run down on Metal1 to two node tracks and to the VLAD bus, all on Metal2 and Metal3. N1, N3 and N5 sit above the row, so each is brought down to track 2 by a crossing between the two units of its bridge pair. The B units stack down to Metal4 and Metal5 and drop 22 um wide over the bottom dummy row to the leg pins. VLAD leaves the bus centre on its own Metal3 sense line, which carries no current, to the right edge.

The script prints the figures of its own geometry, at the process specification's typical sheet and via resistance. The `wiring` command bench in `signoff/runlad_core.toml` holds them as rows, so a narrow strap fails a row instead of the build. The figures below come from `make layout`.

| Figure | Value | Limit |
|---|---|---|
| `leg_t_max_ohm`, worst thermometer leg, pin to the VLAD sense point | 1.426 ohm | 2 ohm |
| `leg_t_spread_ohm`, spread across the thermometer legs | 0.33 ohm | 0.5 ohm |
| `leg_b5_ohm`, bit 5, pin to N5 | 1.472 ohm | 2 ohm |
| `bridge_ohm`, N5 through RBR5 and the bus to the sense point | 1.001 ohm | 2 ohm |
| `vrefb_rail_uv`, 0.2 mA from the VREFB port to the farthest slot | 29.1 uV | 50 uV |
| `vss_rail_uv`, 0.2 mA from the nearer rail end to the farthest slot | 24.8 uV | 50 uV |
| `tie_distance_um`, leg slot or N+ area to a substrate tie | 12 um | 20 um |
| `wide_space_metal1_um` | 0.75 um | 0.22 um |
| `wide_space_metal2to5_um` | 1.0 um | 0.24 um |
| `wide10_space_metal_um` | 1.0 um | 0.6 um |
| `wide_space_topmetal2_um` | 5.0 um | 5.0 um |

The lower bits are printed too (1.28 to 1.67 ohm) but have no limit. Note that the tie distance is taken over the empty leg slots as if they were N+, until the leg cells bring their own.

### Linearity with the wiring added

The printed resistances were added once to the linearity bench, outside sign-off: each leg's figure in series between its switch and its ladder pin, and the bridge figure between RBR5 and VLAD. The runs are scratch copies of the `linearity` deck (`signoff sim signoff/runlad.toml linearity --corner tt`, nominal, schematic leaves), with the figures of the layout at commit 0d0b88e, and the slow copy takes the slow corner's model lines. The wires are at typical sheet resistance in both.

| Corner | DNL without wiring | DNL with wiring | INL without wiring | INL with wiring |
|---|---|---|---|---|
| tt | 0.0046 LSB | 0.0052 LSB | 0.0155 LSB | 0.0162 LSB |
| slow | 0.0120 LSB | 0.0130 LSB | 0.0167 LSB | 0.0179 LSB |

The wiring adds about 0.001 LSB of DNL and INL. The leg row is being redrawn for the leg cells, so the figures must be printed again after it, and the run repeated if they move by more than a few tenths of an ohm.

## Building and checking

| Command | Result |
|---|---|
| `make layout` | `build/layout/runlad_core.gds`, the switch cells' GDS and the figures |
| `make layout-picture` | the same, and `doc/runlad_core.png` |
| `signoff run signoff/runlad_core.toml` | DRC and LVS of the core and the switch cells, extraction, the wiring rows, the DNL row and the planted strap fault |
| `signoff extract signoff/runlad_core.toml runlad_core` | `build/extracted/runlad_core.spice` |

Magic leaves EXTBlock out of the rppd units, so `layout/finish_gds.py` adds it around every resistor body before sign-off reads the GDS. The LVS schematic is `spice/runlad_core.spice`. Its capacitor lines must match `cap_side` and `cap_count` in the script. In the DNL row's deck (`benches/linearity_core.sp`) the extracted core replaces the ladder, while the switch legs, buffers and bias stay schematic.

## Leg row

The leg row lies between a substrate tie stripe below (y = 80.2 to 81.0) and another above the pins (y = 134.6 to 135.4). Vertical tie stripes 0.8 um wide run between them at every slot boundary, x = 12.5 + 25 k. All coordinates are in um from the core's lower left corner.

| Item | Position | Layers |
|---|---|---|
| Slot s, leg cell area | centre x = 25 (s + 1), 24.2 um between stripes, y = 81.6 to 127.6 | any below TopMetal2 |
| Leg pin of slot s | x = centre ± 10, y = 127.6 to 133.6 | Metal1 to Metal5 with vias, labelled on Metal2 |
| VREFB rail | y = 82.1 to 102.1, full width | TopMetal2 |
| VSS rail | y = 107.1 to 127.1, full width | TopMetal2 |
| VSS tap in slot 9 | x = 240 to 260 under the VSS rail, and a Metal5 tab x = 245 to 255 from the capacitor | Metal1 to TopMetal1 |
| Free slots | 3 (x = 100) and 15 (x = 400) | |

A leg cell meets its pin on Metal2 (or any of Metal1 to Metal5) along the pin's lower edge. It brings its own via stack up to TopMetal2 under each rail, and it keeps its diffusion and Metal1 clear of the tie stripes at its sides. AVDD, DVDD, DVOK and the 13 switch lines are not drawn yet. TopMetal1 is free over the whole row except the tap in slot 9, and so is the area beside the capacitor (x below 108 or above 342, y below 79).

| Port | Layer | Place |
|---|---|---|
| VLAD | Metal3 | right edge, y = 237.2 to 239.2 |
| LEG_T0 to LEG_T6, LEG_B0 to LEG_B5, LEG_TERM | Metal2 | leg pins |
| VREFB | TopMetal2 | bottom edge, x = 211 to 239 |
| VSS | TopMetal2 | both ends of the VSS rail |

The capacitor is three cmim plates of 75 um by 75 um (25 pF), the kit's largest, each fed by its own 28 um TopMetal2 strip from the VREFB rail. The VREFB port is on the middle strip. The bottom plates are joined on Metal5 and tied to VSS through the tap in slot 9. The core measures 450 um by 484.9 um (218,190 um2, the `runlad_core.area_um2` figure of `signoff run signoff/runlad_core.toml --only lvs`).

## Switch cells

`sw_unit` is one unit switch of `build/xschem/sw_unit.spice`: the pull-down MDN (6 um by 0.6 um), the pull-up NMOS MUN (two fingers of 5.5 um by 0.6 um) and the pull-up PMOS MUP (1.25 um by 0.5 um) inside its own n-well ring, which is strapped to the PMOS source on VREFB. All three come from the kit's generators and stand vertically in a row, 10.9 um wide, on a pitch of 8 um. A substrate tie stripe beside MDN carries VSS and keeps every N+ area of the unit within 1 um of a tie. LEG and VREFB cross the drains and sources on Metal3 and land on Metal4 pads. The three gates rise to Metal4 lines that run through the unit, so stacked units join without further wiring.

| Port | Layer | Place in the unit (x, from MDN's centre) |
|---|---|---|
| GATE_DOWN | Metal4 line | x = 0 |
| LEG | Metal4 pad, y = -1 to 1 | x = 1.3 |
| GATE_UP | Metal4 line | x = 4.0 |
| VREFB | Metal4 pad, y = -1 to 1 | x = 6.3 |
| GATE_UP_B | Metal4 line | x = 8.5 |
| VSS | Metal1 tie stripe | x = 1.35 to 1.95 |

`leg_switch_8` and `leg_switch_4` stack eight units into one column of 10.9 um by 65.8 um, the subcircuits of the same names in `spice/switch_array.spice`. They differ only in the Metal4 lines of LEG and VREFB. In `leg_switch_8` both run the full column. In `leg_switch_4` they are cut above the fourth unit, and the upper four (the dummies) have their LEG and VREFB lines tied to the VSS stripe through a Metal5 bridge and a via stack. The thermometer legs, bit 5 and the termination take `leg_switch_8`, bits 0 to 4 take `leg_switch_4`. Note that LVS drops the dummies because their devices are shorted, so only DRC covers them.

| Cell | DRC | LVS | Area |
|---|---|---|---|
| sw_unit | clean | match | 91.6 um2 |
| leg_switch_8 | clean | match | 714.9 um2 |
| leg_switch_4 | clean | match | 714.9 um2 |


## Leg driver placement

`layout/sw_leg.tcl` places the 34 devices of `build/xschem/sw_leg.spice` from the kit's generators in a column 11.0 um wide and 92.8 um tall. From the bottom, the regions are the LV input NMOS (M1, M3, M6), the HV NMOS, the LV PMOS M5 in its own DVDD well, and the HV PMOS in one AVDD well, with a substrate tie stripe between the NMOS regions and a well tie stripe at both ends of each well. M27 (eight fingers of 5 um) is the widest device at 10.3 um. The short LV gates are contacted on Metal1 only, because the generator's Metal2 gate pad lies 0.2 um from the drain at 0.13 um.

The devices are not wired yet, so the cell is not in the configuration. Its only DRC errors on a scratch run are 12 Metal1 and 86 Metal2 pads below the minimum area (M1.d, M2.d), every one of them a terminal that the wiring will extend. Placement, wells and ties are clean. The n-wells overhang the column by 0.6 um on each side, so the driver (12.2 um) and a switch column (10.9 um) fit side by side in the slot's 24.2 um with 1.1 um to share between them and the tie stripes. The leg cell will be about 95 um tall, so the leg row grows from 46 um to about 100 um, and the rails and tie stripes move with it.

## Sign-off status

The results below come from one `signoff run signoff/runlad_core.toml` on this branch, with the ladder, the capacitor and the switch cells drawn and the legs not placed.

| Check | Result |
|---|---|
| DRC | clean on runlad_core, sw_unit, leg_switch_8 and leg_switch_4 |
| LVS | match on the same four cells |
| Wiring rows | all eleven met, with the figures above |
| Planted fault `core_narrow_strap` | caught |
| DNL row | not measured, because `sw_leg` has no layout |

Note that the DNL bench also reported a dead deck at the slow corner ("VLAD is off its end points or VOUT does not follow it"), so its post found no weights there. The sweep is DC, so the capacitor does not enter it. A rerun of the slow corner alone (`signoff sim` with the deck's own figures printed) gave VOUT within 0.07 mV of VLAD, but no measured point was read as code 16, 448 or 511, so the end-point check compared against nothing. The code read at the measured points is where to look next. The cause has not been found yet.

## Not drawn yet

The following is still to be done, in this order:

- the wiring of the `sw_leg` driver, then the leg cell that joins it to a switch column through the Metal4 gate lines
- the fourteen leg cells placed in phase 1's slots, their LEG lines stacked up to the leg pins and their VREFB and VSS stacked up to the TopMetal2 rails
- the DVDD-present detector (XMD1 to XMD10) in free slot 3 or 15, and DVOK along the row
- the switch lines, AVDD and DVDD as ports on metal, and `spice/runlad_core.spice` as the full core without the wire loads of `spice/switch_array.spice`
- the DNL bench on the full extracted core, with the presets on the extracted latch nodes
- the tie distance over the legs' real N+ areas, which is still taken over the empty slots
