# Drawn core (`runlad_core`)

The core is drawn by `layout/runlad_core.tcl`, a Magic script that places the kit's own rppd and cmim generators and types out the wiring between them. It now holds the ladder, its dummy ring and the VREFB decoupling capacitor. The switch legs and the DVDD-present detector are not placed in it yet. Their row is left free below the array, with its pins, ties and rails in place.

The unit switch and the two switches of a leg are drawn by `layout/sw_unit.tcl`, the leg driver (`sw_leg`) by `layout/sw_leg.tcl`, and the two leg cells that join them by `layout/leg_cell.tcl`. All of them are cells of their own, checked by the same configuration (see "Switch cells" and "Leg cells" below), and none is placed in the core yet. The detector is not drawn.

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

## Building and checking

| Command | Result |
|---|---|
| `make layout` | `build/layout/runlad_core.gds`, the GDS of the switch cells, the leg driver and the leg cells, and the figures |
| `make layout-picture` | the same, and `doc/runlad_core.png` |
| `signoff run signoff/runlad_core.toml` | DRC and LVS of the core, the switch cells, the leg driver and the leg cells, extraction, the wiring rows, the DNL row and the planted strap fault |
| `signoff extract signoff/runlad_core.toml runlad_core` | `build/extracted/runlad_core.spice` |

Magic leaves EXTBlock out of the rppd units, so `layout/finish_gds.py` adds it around every resistor body before sign-off reads the GDS. The LVS schematic is `spice/runlad_core.spice`. Its capacitor lines must match `cap_side` and `cap_count` in the script. In the DNL row's deck (`benches/linearity_core.sp`) the extracted core replaces the ladder, and the extracted leg driver and leg switches replace theirs, while the buffers and bias stay schematic. The wire loads of `spice/switch_array.spice` still stand in for the leg row's wiring.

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

`leg_switch_8` and `leg_switch_4` stack eight units into one column of 10.9 um by 65.8 um, the subcircuits of the same names in `spice/switch_array.spice`. They differ only in the Metal4 lines of LEG and VREFB. In `leg_switch_8` both run the full column. In `leg_switch_4` they are cut above the fourth unit, and the upper four (the dummies) have their LEG and VREFB lines tied to the VSS stripe through a Metal5 bridge and a via stack in the top unit, where the leg cell keeps Metal5 free. The thermometer legs, bit 5 and the termination take `leg_switch_8`, bits 0 to 4 take `leg_switch_4`. Note that LVS drops the dummies because their devices are shorted, so only DRC covers them.

| Cell | DRC | LVS | Area |
|---|---|---|---|
| sw_unit | clean | match | 91.6 um2 |
| leg_switch_8 | clean | match | 714.9 um2 |
| leg_switch_4 | clean | match | 714.9 um2 |


## Leg cells

A leg cell holds one switch leg of `spice/switch_array.spice`: the driver `sw_leg` in a column on the left and a switch column on the right. `leg_cell_8` takes `leg_switch_8` and `leg_cell_4` takes `leg_switch_4`, so the thermometer legs, bit 5 and the termination use the first and bits 0 to 4 the second. Both cells are 24.2 um by 100 um (2,420 um2), the footprint that the core's leg row is reworked to, one slot between two tie stripes. Their LVS schematic is `spice/leg_cell.spice`, where each cell instantiates `sw_leg` and its switch column.

The switch column stands upside down at x = 13.4, with its unit centres at y = 82 - 8 k for unit k. The real units of a four-unit leg are then on top, and LEG leaves the column's top end on Metal4 and rises on a 5 um wide stack of Metal2 to Metal4 to the pin. VREFB reaches the real units' Metal4 line from its strap on a 1.4 um Metal5 runner that crosses the dummies, with Via4 only above y = 55. The column's tie stripe runs down on Metal1 to a via stack under the VSS strap. The driver's three gate outputs leave it on Metal3 and cross to the column's gate lines at y = 60 (GATE_DOWN), 68 (GATE_UP) and 76 (GATE_UP_B), in bands of units 3, 2 and 1 that hold no Metal3.

| Net | Layer | Place (cell um) |
|---|---|---|
| IN | Metal2 | x = 11.6 to 12.6, y = 0 to 1.0 |
| DVOK | Metal5 strap, full width | y = 5.0 to 6.0 |
| LEG | Metal2 | x = 2.1 to 22.1, y = 99.0 to 100.0 |
| VREFB | Metal5 strap, full width | y = 24.0 to 36.0 |
| AVDD | Metal5 strap, full width | y = 86.0 to 90.0 |
| DVDD | Metal5 strap, full width | y = 2.0 to 4.0 |
| VSS | Metal5 strap, full width | y = 8.0 to 20.0 |

The ports are labelled on these layers, in this order. No other Metal5 reaches the cell's left or right edge, and nothing is drawn on TopMetal1 or TopMetal2, so the core can run its rails there and drop via stacks onto the straps.

`sw_leg` places the 28 devices of `build/xschem/sw_leg.spice` from the kit's generators in six rows, 12.6 um by 90 um with its strap pieces (1,134 um2). From the bottom, the rows are the LV input NMOS (M6, M1, M3) beside M5 in its own DVDD well, the level shifter's HV NMOS (M10, M11, M16, M15, M2, M4), the output HV NMOS (M19, M20, M22, M26, M25, M28), and three HV PMOS rows in one AVDD well (M7, M8, M12, M9, then M13, M14, M23, M24, M21, then M17, M18, M27). Each row stands on its own tie rail, a substrate tie for an NMOS row and a well tie for a PMOS row, and the sources on that rail drop to it on Metal1. Gates are contacted at the top only. Every other terminal rises on a Metal2 stub to a Metal3 track above its row, except the cascode sources of M2 and M4, which drop to the tracks of the input row. Nets that leave their row run on Metal4 lines, and the VSS and AVDD rails are joined by Metal4 lines that drop from their straps through Via4.

The HV devices of a row sit 0.5 um (NMOS) or 0.34 um (PMOS) apart, so that their ThickGateOx and pSD merge instead of leaving gaps below TGO.e and pSD.b. Every N+ area lies within 5.6 um of a substrate tie, the farthest being the upper end of M28. On the left, the AVDD well is the shape closest to the neighbouring tie stripe, 0.3 um from the cell edge against the 0.24 um that NW.f asks. On the right, the switch column's n-well ends 0.58 um from the edge.

The cells were checked on this branch with `signoff run signoff/runlad_core.toml --only drc` and `--only lvs`. Both were also placed side by side between three vertical tie stripes and two horizontal ones in a scratch cell outside the project, and `signoff run --only drc` on a scratch configuration found no error there either.

| Cell | DRC | LVS | Area |
|---|---|---|---|
| sw_leg | clean | match, 28 devices and 8 ports | 1,134 um2 |
| leg_cell_8 | clean | match, 52 devices and 7 ports | 2,420 um2 |
| leg_cell_4 | clean | match, 52 devices and 7 ports | 2,420 um2 |

The leg cells have not been simulated from their extracted netlists, and the core's leg row still has to be reworked to this interface.

## Sign-off status

The DRC and LVS rows below come from `signoff run signoff/runlad_core.toml --only drc` and `--only lvs`, and the DNL row from the nominal runs described under the table, all on the branch that drew the leg cells. The wiring and fault rows come from an earlier full `signoff run signoff/runlad_core.toml`, with the ladder, the capacitor and the switch cells drawn and the legs not placed, and were not run again.

| Check | Result |
|---|---|
| DRC | clean on runlad_core, sw_unit, leg_switch_8, leg_switch_4, sw_leg, leg_cell_8 and leg_cell_4 |
| LVS | match on the same seven cells |
| Wiring rows | all eleven met, with the figures above |
| Planted fault `core_narrow_strap` | caught |
| DNL row, nominal | met at tt, slow and fast, see below |

With the leg driver drawn, the DNL row runs on the extracted ladder, capacitor, leg driver and leg switches. The nominal runs below come from `signoff sim signoff/runlad_core.toml linearity --corner C --samples 0`. The mismatch samples were not run.

| Corner | DNL | INL |
|---|---|---|
| tt | 0.0046 LSB | 0.0155 LSB |
| slow | 0.0251 LSB | 0.0438 LSB |
| fast | 0.0317 LSB | 0.0600 LSB |

Note that the earlier full run's DNL bench reported a dead deck at the slow corner ("VLAD is off its end points or VOUT does not follow it"), so its post found no weights there. The sweep is DC, so the capacitor does not enter it. A rerun of the slow corner alone (`signoff sim` with the deck's own figures printed) gave VOUT within 0.07 mV of VLAD, but no measured point was read as code 16, 448 or 511, so the end-point check compared against nothing. The code read at the measured points is where to look next. The nominal slow run above found its end points, and the cause of the earlier dead deck has not been found.

## Not drawn yet

The following is still to be done, in this order:

- the fourteen leg cells placed in phase 1's slots, their LEG lines stacked up to the leg pins and their VREFB and VSS stacked up to the TopMetal2 rails
- the DVDD-present detector (XMD1 to XMD10) in free slot 3 or 15, and DVOK along the row
- the switch lines, AVDD and DVDD as ports on metal, and `spice/runlad_core.spice` as the full core without the wire loads of `spice/switch_array.spice`
- the DNL bench on the full extracted core, with the presets on the extracted latch nodes
- the tie distance over the legs' real N+ areas, which is still taken over the empty slots
