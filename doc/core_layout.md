# Drawn core (`runlad_core`)

The core is drawn by `layout/runlad_core.tcl`, a Magic script that places the kit's own rppd and cmim generators and types out the wiring between them. It holds the ladder, its dummy ring, the VREFB decoupling capacitor and the leg row below the array. The row places the fourteen leg cells (`leg_cell_8`, `leg_cell_4`) and the DVDD-present detector (`dvdd_detect`) in 25 um slots, with the rails, strap joins and switch lines between them.

The unit switch and the two switches of a leg are drawn by `layout/sw_unit.tcl`, the leg driver (`sw_leg`) by `layout/sw_leg.tcl`, the two leg cells that join them by `layout/leg_cell.tcl`, and the detector by `layout/dvdd_detect.tcl`. Each is also checked as a cell of its own by the same configuration (see "Switch cells", "Leg cells" and "Detector cell" below). The core reads the leg cells from `build/layout/leg_cell_8.gds` and `leg_cell_4.gds`, and `RUNLAD_LEG_DIR=FOLDER make layout` draws it against leg cells in another folder.

![runlad_core](runlad_core.png)

## Array

The ladder's 34 units sit in one row of 2.5 um by 96 um rppd units, every unit vertical and inside its own guard ring, on a column pitch of 12.5 um. The array is common-centroid element by element. Pair p holds columns p and 33 - p, which lie mirrored about the centre of the row (x = 225 um), and each 2R leg takes one pair. Its lower unit B stands in the pair's even column and its upper unit A in the odd one, so every B stands over its own leg slot. The six bridges, which are single units, take the six centre columns, with RBR5 and RBR4 in the middle two. A full ring of 96 um dummy units of the same width surrounds the row, with both heads of each dummy tied to its own guard ring.

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Unit | B0 B | B2 A | TERM B | B3 A | B1 B | B4 A | T0 B | T1 A | T2 B | T3 A | T4 B | T5 A | T6 B | B5 A | RBR1 | RBR3 | RBR5 |

| Column | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 | 32 | 33 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Unit | RBR4 | RBR2 | RBR0 | B5 B | T6 A | T5 B | T4 A | T3 B | T2 A | T1 B | T0 A | B4 B | B1 A | B3 B | TERM A | B2 B | B0 A |

Column c is centred at x = 12.5 (c + 1.5) um. The thermometer legs hold pairs 6 to 12 and bit 5 pair 13, the innermost, because these legs carry the wiring rows and the inner pairs have the shortest mid-node runs. The other bits and the termination hold the outer pairs. Each element's centroid offset from the centre is printed as `centroid_t0_x_um`, `centroid_br5_y_um` and so on, and `centroid_leg_max_um`, the largest offset of any leg in x or y, is 0. The bridges sit at ±6.25 um (RBR5, RBR4), ±18.75 um (RBR3, RBR2) and ±31.25 um (RBR1, RBR0).

The script writes each unit's centre and length to `runlad_core.units` beside the GDS. The `gradient` bench reads it, scales every unit of the extracted core by a sheet gradient of 1% per mm at its centre, once along x and once along y, and runs the converter's linearity deck (design note array_gradient).

| Array | DNL along x | INL along x | Run |
|---|---|---|---|
| slot order of commit d054b14, each leg's two units side by side | 0.2017 LSB | 0.1018 LSB | `signoff sim signoff/runlad_core.toml gradient --corner tt`, extracted core |
| mirrored, as drawn now | 0.0066 LSB | 0.0165 LSB | `signoff run signoff/runlad_core.toml` on commit 2f88479, extracted core |

Without a gradient the extracted core reads 0.0046 LSB of DNL and 0.0155 LSB of INL at tt, which is also the y figure, since the whole row shares one y.

Each lower unit's length comes from `xschem/ladder_table.tcl`, which the ladder's schematic writer reads too. After you change a switch's on-resistance there, run `tclsh xschem/ladder_gen.tcl > xschem/ladder.sch`, then `make netlists layout`. Lengths are rounded to 10 nm, so the drawn and simulated units agree exactly.

## Wiring

Every leg's mid node is at the top of the row and its two ends at the bottom. Below the row, A's lower head joins its node and B's lower head drops to its leg pin. Above the row, the two upper heads of a pair are joined by a long mid-node run, which is counted in the leg's series wiring.

### Mid-node runs

Each upper head rises on Metal1 to a pad, a stack of Metal1 to TopMetal1 (10 um by 14 um) for the odd pairs and up to TopMetal2 for the even ones. From each pad a riser of 18 um climbs to the pair's track, which runs across the row over the top dummies. The odd pairs run on TopMetal1 and the even ones on TopMetal2. On each layer the tracks are nested, the shortest lowest, so no riser crosses a track of its own layer. A track widens with its length, so that every leg's wiring comes to the same total of 1.5 ohm. The width is limited to 28 um, which keeps the metal below the slit width, and T1 and the bits reach that limit. The widths below are those that the script printed in `make layout` on commit ee45795.

| Leg | Layer | Track length | Track width |
|---|---|---|---|
| B5 | TopMetal1 | 87.5 um | 13.2 um |
| T6 | TopMetal2 | 112.5 um | 3.7 um |
| T5 | TopMetal1 | 137.5 um | 8.0 um |
| T4 | TopMetal2 | 162.5 um | 6.4 um |
| T3 | TopMetal1 | 187.5 um | 14.3 um |
| T2 | TopMetal2 | 212.5 um | 10.8 um |
| T1 | TopMetal1 | 237.5 um | 28 um |
| T0 | TopMetal2 | 262.5 um | 19.7 um |
| B4, B3, B2 | TopMetal1 | 287.5, 337.5 and 387.5 um | 28 um |
| B1, TERM, B0 | TopMetal2 | 312.5, 362.5 and 412.5 um | 28 um |

TopMetal2 tracks and risers keep 5 um apart (TM2.bR), TopMetal1 tracks 2 um.

### Bridges

The bridges alternate their ends so that VLAD, N4, N2 and N0 meet their bridges above the row and N5, N3 and N1 below it. Above the row, N4 (RBR3 and RBR4) and N2 (RBR1 and RBR2) are joined by Metal1 and Metal2 straps on two levels, and VLAD and N0 by short jogs. Each of these four nodes is brought down through the row in a gap between two bridge units, on a 7 um stack of Metal1 to TopMetal1, to its track below the row. Below the row, the lower heads of RBR5 and RBR4 are joined on Metal1 to Metal5, and N5 runs down from there on a 13 um stack.

### Channel below the row

The channel holds, from the row downwards, the B head pads, the VLAD sense line, and six levels of node tracks on Metal2 and Metal3. The tracks are N5 and N0 (10 um, sharing a level), the VLAD bus (24 um), then N4, N3, N2 and N1 (14 um each). Every A unit and every bridge that ends below the row reaches its track on Metal1, with Metal4 and Metal5 beside it, which cross the other tracks. Each B head stacks up to TopMetal1 and drops to its leg pin on Metal4, Metal5 and TopMetal1, 22 um wide over the bottom dummy row. Across the channel the drop narrows to 10.5 um, leaving the room for the A stub beside it. It narrows 1 um below the lowest track, so a stub that lands there keeps 1 um from the drop's wide part, where Mn.f asks 0.6 um of two lines over 10 um wide. VLAD leaves the bus on its own Metal3 sense line, which carries no current, to the right edge. The sense tap rises in the gap between the N5 run and the N2 drop (x = 232.8 um), where the N5 track above the bus is open.

### Figures

The script prints the figures of its own geometry, at the process specification's typical sheet and via resistance. A stub with Metal4 and Metal5 beside its Metal1 is counted as two paths in parallel, each with every via on its way, and every other run counts all its vias. `layout/finish_gds.py` adds the tie distance and the smallest space beside a wide line in each of four classes of the kit's rules (M1.e, Mn.e, M1.f with Mn.f, and TM2.bR). It measures them on the merged metal of the finished GDS, every placed cell included. A line is wide where it passes the class's width, which is the part that an opening by half that width keeps, and a pair of facing edges counts where their projection on each other passes the run. No edge shields another. In the kit's deck a wide line's own edge, lying on the edge of its wide part, shields it from a line facing it, so that deck passed the case in design note "Stub over a leg's wide drop". The `wiring` command bench in `signoff/runlad_core.toml` holds them as rows, so a narrow strap fails a row instead of the build. The figures below are the wiring bench's of `signoff run signoff/runlad_core.toml` on commit ee45795.

| Figure | Value | Limit |
|---|---|---|
| `leg_t_max_ohm`, worst thermometer leg, pin to the VLAD sense point | 1.507 ohm | 2 ohm |
| `leg_t_spread_ohm`, spread across the thermometer legs | 0.011 ohm | 0.5 ohm |
| `leg_b5_ohm`, bit 5, pin to N5 | 1.500 ohm | 2 ohm |
| `bridge_ohm`, N5 through RBR5 and the bus to the sense point | 0.709 ohm | 2 ohm |
| `vrefb_rail_uv`, 0.2 mA from the VREFB port to the farthest slot | 36.53 uV | 50 uV |
| `vss_rail_uv`, 0.2 mA from the nearer rail end to the farthest slot | 43.04 uV | 50 uV |
| `tie_distance_um`, N+ Activ outside NWell to a substrate tie | 5.2 um | 20 um |
| `wide_space_metal1_um`, Metal1 over 0.3 um wide, run above 1 um | 0.71 um | 0.22 um |
| `wide_space_metal2to5_um`, Metal2 to Metal5 over 0.39 um wide, run above 1 um | 0.35 um | 0.24 um |
| `wide10_space_metal_um`, Metal1 to Metal5 over 10 um wide, run above 10 um | 0.75 um | 0.6 um |
| `wide_space_topmetal2_um`, TopMetal2 over 5 um wide, run above 50 um | 5.0 um | 5.0 um |

The lower bits and the termination are printed too (2.05 to 2.99 ohm) but have no limit. Their node tracks run out to the ends of the row. A node point is taken where the node's bridge toward VLAD meets it, so a bit's figure includes its track to that bridge and, for N4, N2 and N0, the drop through the row. The VREFB figure takes each end of the rail from its nearer crossing (see "Leg row") and ignores the other, so it is an upper bound. The tie distance covers every N+ area of the flattened core, 438 of them, the leg cells' and the detector's included. The smallest Metal1 and Metal4 spaces lie inside leg cells, at (102.3, 133.8) um and (13.8, 97.1) um, and the smallest over 10 um is a stub's 0.75 um beside a narrowed drop.

### Linearity with the wiring added

The printed resistances were added once to the linearity deck, outside sign-off. The runs are scratch copies of the tt and slow linearity runs of the core's sign-off run above (`build/core_signoff`, extracted core, nominal), with each leg's figure as a resistor between its B unit and its leg net and the bridge figure between RBR5 and VLAD. The wires are at typical sheet resistance at both corners.

| Corner | DNL without wiring | DNL with wiring | INL without wiring | INL with wiring |
|---|---|---|---|---|
| tt | 0.0046 LSB | 0.0051 LSB | 0.0155 LSB | 0.0158 LSB |
| slow | 0.0251 LSB | 0.0247 LSB | 0.0438 LSB | 0.0435 LSB |

The wiring moves DNL and INL by less than 0.001 LSB, as it did with the first drawn array. The extracted core that sign-off simulates holds capacitance only, so this estimate is the one place where the wire resistance enters the linearity.

## Building and checking

| Command | Result |
|---|---|
| `make layout` | `build/layout/runlad_core.gds`, the GDS of the switch cells, the leg driver, the leg cells and the detector, the figures and the unit centres (`runlad_core.units`) |
| `make layout-picture` | the same, and `doc/runlad_core.png` |
| `signoff run signoff/runlad_core.toml` | DRC and LVS of the core and of each of its cells, extraction, the wiring rows, the DNL row, the gradient row and the two planted faults (a narrow strap, a stub over a drop) |
| `make gradient-test` | the gradient bench's own tests (`tests/gradient.test`), also run by `make check` |
| `signoff extract signoff/runlad_core.toml runlad_core` | `build/extracted/runlad_core.spice` |

Magic leaves EXTBlock out of the rppd units, so `layout/finish_gds.py` adds it around every resistor body before sign-off reads the GDS. The LVS schematic is `spice/runlad_core.spice`, which places the switch array and the ladder of the benches, so that the extracted core's nets carry their names (`xswitch_xt0_shift` for `xswitch.xt0.shift`). The capacitor lines of `spice/switch_array.spice` must match `cap_side` and `cap_count` in the script. The DNL row runs the converter's own linearity deck (`benches/linearity.sp`) with the extracted core and the schematic buffers and bias. The wire loads in `spice/switch_array.spice` are `cparasitic` devices, which LVS ignores and the extracted netlist does not hold.

## Leg row

Every slot is 25 um wide and holds one cell of 24.2 um by 100 um, with its lower left corner at x = 25 (s + 1) - 12.1 for slot s. Substrate tie stripes 0.8 um wide (Metal1 on p+ Activ) run at every slot boundary, x = 12.5 + 25 k, and across the row below and above it. Each leg takes the slot under its B unit, so each leg's drop meets its cell's LEG pad. The three slots under the bridges (7, 8 and 9) hold no leg. The detector takes the middle one, and the other two carry the VREFB crossings, slot 9 also the VSS tap. All coordinates below are in um from the core's lower left corner.

| Item | Position | Layers |
|---|---|---|
| Tie stripe below the row | y = 80.2 to 81.0 | Metal1 on p+ Activ |
| Cell of slot s | x = 25 (s + 1) - 12.1 to 25 (s + 1) + 12.1, y = 81.6 to 181.6 | the cell's own |
| Leg pin of slot s | x = 25 (s + 1) ± 10, y = 181.6 to 187.6 | Metal1 to TopMetal1 with vias, labelled LEG_T0 and so on on Metal2 |
| Tie stripe above the pins | y = 188.6 to 189.4 | Metal1 on p+ Activ |
| DVDD join | y = 83.6 to 85.6, x = 0 to 450 | Metal5 |
| DVOK join | y = 86.6 to 87.6, x = 12.9 to 437.1 | Metal5 |
| VSS join | y = 89.6 to 101.6, x = 12.9 to 437.1 | Metal5 |
| VREFB join | y = 105.6 to 117.6, x = 12.9 to 212.1 and 237.9 to 437.1, open at the detector | Metal5 |
| AVDD join | y = 167.6 to 171.6, x = 0 to 450 | Metal5 |
| VSS rail | y = 89.6 to 101.1, full width | TopMetal2 |
| VREFB rail | y = 106.1 to 135.6, full width | TopMetal2 |
| VSS stack of every cell | x = centre ± 10, y = 90.1 to 101.1 | TopVia1, TopMetal1, TopVia2 |
| VREFB stack of every leg cell | x = centre ± 10, y = 106.1 to 117.1 | TopVia1, TopMetal1, TopVia2 |
| VSS tap in slot 9 | Metal1 plate x = 237.1 to 262.9 over the VSS join, stack x = 240 to 260 | Metal1 to Metal5 |
| Capacitor tab to the VSS tap | x = 245 to 255, Metal5 up to y = 82.6, then Metal4 under the DVDD and DVOK joins | Metal5, Metal4 |
| VREFB feed over the capacitor | x = 134.2 to 315.8, y = 64.6 to 84.6, joining the three strips | TopMetal2 |
| VREFB crossings in slots 7 and 9 | x = centre ± 13, y = 79.2 to 135.1 | TopMetal1, with TopVia2 to the feed and to the rail |
| Switch line of slot s | x = 25 (s + 1) ± 0.5, y = 0 to 82.6 | Metal2 |
| TERM's IN | x = 50 ± 0.5, down to the tie stripe below the row | Metal2 and Via1 |

The Metal5 joins bridge the 0.8 um gaps between neighbouring cells and run through the empty slots. The VREFB join stops at the edges of the detector's neighbours, so the rail alone carries VREFB past the detector. The VSS rail must keep 5 um from the VREFB rail and from the feed (TM2.bR), so VREFB reaches its rail from the capacitor through the two empty slots on TopMetal1, under the VSS rail. The crossings start 1 um above the capacitor plates, which keeps their TopMetal1 clear of the plates' own (TM1.b).

| Port | Layer | Place |
|---|---|---|
| THERM0 to THERM6, BIN0 to BIN5 | Metal2 | bottom edge, each at its leg's slot centre ± 0.5 |
| VLAD | Metal3 | right edge, y = 386.68 to 388.68 |
| VREFB | TopMetal2 | bottom edge, x = 211 to 239 |
| AVDD | Metal5 | both ends of the AVDD join |
| DVDD | Metal5 | both ends of the DVDD join |
| VSS | TopMetal2 | both ends of the VSS rail |

The switch lines of slots 4 to 12 run under the capacitor, below its Metal5 bottom plate on VSS. The thermometer lines sit at slots 3, 13, 4, 12, 5, 11 and 6 (THERM0 to THERM6), the binary lines at slots 0, 2, 16, 15, 14 and 10 (BIN0 to BIN5), and the termination at slot 1. DVOK stays inside the core. The capacitor is three cmim plates of 75 um by 75 um (25 pF), the kit's largest, each fed by its own 28 um TopMetal2 strip up to the feed. The VREFB port is on the middle strip. The bottom plates are joined on Metal5 and tied to VSS through the tap in slot 9. The core measures 450 um by 670.6 um (301,752 um2, the bounding box of its GDS on commit ee45795; `signoff run signoff/runlad_core.toml` on that commit printed `runlad_core.area_um2` = 3.0175e+05). The mirrored array's mid-node tracks and its deeper channel below the row added 129.6 um of height to the 540.9 um of the first drawn array.

## Detector cell

`dvdd_detect` is the DVDD-present detector of `spice/dvdd_detect.spice` (MD1 to MD10), drawn by `layout/dvdd_detect.tcl` from the kit's HV generators to a leg cell's boundary, without LEG, IN and VREFB. The NMOS devices stand in a column in the lower part of the cell, beside a substrate tie stripe, and the PMOS devices above them in one AVDD well with a well tie stripe along it. The two 30 um loads MD2 and MD4 are turned upright side by side. Every drain and gate lands on a Metal3 stub to a Metal4 trunk of its net, and the sources run on Metal1 to the tie stripes. MD3 has a gate contact of its own above the device (see `doc/design_notes/detector_gate_pads.md`).

| Port | Layer | Place in the cell |
|---|---|---|
| DVDD | Metal5 strap, full width | y = 2.0 to 4.0 |
| DVOK | Metal5 strap, full width | y = 5.0 to 6.0 |
| VSS | Metal5 strap, full width | y = 8.0 to 20.0 |
| AVDD | Metal5 strap, full width | y = 86.0 to 90.0 |

Active, poly, n-well and Metal1 keep at least 7.8 um from the cell's left and right edges, and Metal3 and Metal4 at least 1.3 um. The cell is DRC clean and matches its schematic (`signoff run signoff/runlad_core.toml --only drc` and `--only lvs` on this branch). It covers 2,162.8 um2 (`dvdd_detect.area_um2`). The switch leg and wake benches gave the same figures at typical before and after the detector was moved into its own subcircuit (`signoff sim`, schematic, runs `det_sl` and `det_wk` against `base_sl` and `base_wk` in `build/signoff/`).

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


## Sign-off status

The results below come from one `signoff run signoff/runlad_core.toml -j 2 --out build/core_signoff` on commit 2f88479 (not a clean clone), with the mirrored array, every leg cell and the detector placed in the core. It ended SIGNOFF PASS in 3.3 minutes of wall time. The DNL row runs the converter's linearity deck on the extracted core, with C-only parasitics, and with the reference buffer, the output buffer and the bias as schematic. Its presets act on the extracted latch and driver nets, whose names follow the schematic (`xswitch_xt0_shift` for `xswitch.xt0.shift`).

| Check | Result |
|---|---|
| DRC | clean on runlad_core and on each of its drawn cells (sw_unit, leg_switch_8, leg_switch_4, sw_leg, leg_cell_8, leg_cell_4, dvdd_detect), 8 of 8 items |
| LVS | match on the same cells, 9 of 9 items |
| Extraction | runlad_core, 12.74 pF of wiring capacitance (9.92 pF with the first drawn array) |
| Wiring rows | all eleven met, with the figures above |
| DNL row, extracted core | met at every corner: 0.0046 LSB at tt, 0.0251 LSB at slow, 0.0317 LSB at fast |
| Gradient row, extracted core at tt | met, 0.0066 LSB against 0.02 LSB |
| Planted fault `core_narrow_strap` | caught, the worst thermometer leg at 3.407 ohm |

The core measures 301,710 um2 (the `runlad_core.area_um2` figure of that run). Its picture, `doc/runlad_core.png`, is drawn by `make layout-picture` from the same GDS.

The converter's linearity rows were run on the same extracted core with `signoff sim signoff/runlad.toml linearity --corner tt,slow,fast -j 2 --out build/lin_mc` (63 runs, 28.5 minutes of CPU), with the buffers and bias as schematic.

| Corner | DNL, nominal | DNL, worst of 20 samples | INL, nominal | INL, worst of 20 samples |
|---|---|---|---|---|
| tt | 0.0046 LSB | 0.185 LSB (sample 12) | 0.0155 LSB | 0.210 LSB (sample 12) |
| slow | 0.0251 LSB | 0.206 LSB (sample 12) | 0.0438 LSB | 0.218 LSB (sample 19) |
| fast | 0.0317 LSB | 0.202 LSB (sample 11) | 0.0600 LSB | 0.231 LSB (sample 12) |

Every row holds (DNL 0.5 LSB, INL 1 LSB, the INL stretch 0.5 LSB). The nominal figures equal those of the first drawn array to the printed digit. The samples differ from that array's (0.183 LSB of DNL and 0.178 LSB of INL at worst), because the extracted devices come in another order, so each seeded draw falls on another device.

The converter's own configuration, `signoff/runlad.toml`, simulates its converter benches on the same extracted core, so DNL, INL, their mismatch samples, the glitch and the supply sequences there come from the drawn core. Only the switch-leg bench keeps the switch array's schematic, since it forces currents into the leg ends, which lie inside the core. That bench adds the array's estimated wire loads itself.
