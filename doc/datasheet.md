# Runlad datasheet

Runlad is a 9-bit voltage-identification DAC on IHP SG13G2. It sets the reference of a core-supply regulator from a code written by the power manager, from 0.150 V at code 64 to 1.198 V at code 511 in steps of VREFIN / 512 (2.34 mV with the 1.2 V reference), into 10 pF. The converter is a segmented R-2R ladder: the three MSBs drive seven equal thermometer legs and the six LSBs stay binary, each leg sized by the reciprocity theorem with its own switch's on-resistance. Its DNL is within half an LSB untrimmed, on the extracted ladder, over corners and mismatch.

```
 CODE[8:0] LOAD CLK RST_N          VREFIN (1.2 V)
        |  (DVDD)                        |
   +----v-----+  THERM[6:0]        +-----v-----+
   | decoder  |  BIN[5:0]          |  refbuf   |--> VREFB (sensed at the ladder)
   +----+-----+                    +-----------+     |
        |                                            |
   +----v------------------------------------------v-+
   | switch array: 14 legs, level shifters, drivers,  |
   | DVDD-present detector, 25 pF VREFB decoupling    |
   +----+---------------------------------------------+
        | 14 leg ends
   +----v-----+  VLAD   +-----------+
   |  ladder  |-------->|  outbuf   |--> VOUT (10 pF)
   +----------+         +-----------+
   bias: beta multiplier with start-up, feeds refbuf and outbuf
```

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply, switch drivers |
| DVDD | supply | 1.08 to 1.32 V | decoder and level-shifter inputs |
| VSS | ground | 0 V | one ground for both supplies |
| VREFIN | input | 1.2 V | reference, from a source of up to 1 kohm |
| CODE[8:0] | input | DVDD logic | code |
| LOAD | input | DVDD logic | takes CODE on the next rising CLK edge |
| CLK | input | DVDD logic | update clock, 50 MHz at most |
| RST_N | input | DVDD logic | active low, asynchronous, sets code 64 |
| VOUT | output | 0.15 to 1.2 V | buffered output, 10 pF load |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| AVDD | 3.0 V | 3.3 V | 3.6 V |
| DVDD | 1.08 V | 1.2 V | 1.32 V |
| VREFIN | | 1.2 V | |
| Temperature | -40 C | 27 C | 125 C |
| Load on VOUT | | 10 pF | |
| CLK frequency | | | 50 MHz |

Characterisation covers three corners: tt (typical process, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, passives worst case) and fast (ff, 3.6 V, 1.32 V, 125 C, passives best case). Codes 0 to 63 are converted too, but the output buffer is specified from code 64 up. Below it VOUT follows VLAD down to a floor of about 1 to 2.5 mV.

## Electrical characteristics

Every figure below comes from one `make signoff` on commit 328ac5b (both sign-off configurations, 8 cores). The ladder, the switch array and the VREFB capacitor are simulated from the drawn core `runlad_core`, extracted with C-only parasitics. The bias, both buffers and the routed decoder are simulated from their netlists, and the switch-leg rows from the switch array's schematic. Min and max are over the three corners, and over the mismatch samples where a row has them. The limits are the specification's.

| Parameter | Min | Typ (tt) | Max | Limit | View, bench |
|---|---|---|---|---|---|
| DNL, codes 16 to 511 | | 0.0046 LSB | 0.032 LSB (fast) | 0.5 LSB | extracted, `linearity` |
| DNL, 20 mismatch samples a corner | | 0.185 LSB | 0.206 LSB (slow, sample 12) | 0.5 LSB | extracted, `linearity` |
| INL, endpoint fit | | 0.016 LSB | 0.060 LSB (fast) | 1 LSB (0.5 stretch) | extracted, `linearity` |
| INL, 20 mismatch samples a corner | | 0.210 LSB | 0.231 LSB (fast, sample 12) | 1 LSB (0.5 stretch) | extracted, `linearity` |
| DNL and INL of a full 512-code sweep | | 0.0023 and 0.013 LSB | 0.023 and 0.053 LSB (fast) | 0.5 and 1 LSB | extracted, `linearity_sweep` |
| DNL with a 1% per mm sheet gradient | | 0.0066 LSB | | 0.02 LSB (own row) | extracted, `gradient` |
| Output buffer offset at code 256, 30 samples | -1.84 mV | | 0.94 mV | ±5 mV | schematic, `offset` |
| Settling, 64 to 511, to 0.5 LSB | 0.38 us (fast) | 0.48 us | 0.60 us (slow) | 2 us | extracted, `settling` |
| Reference buffer phase margin, worst code | 65.3 deg (fast) | 70.3 deg | 73.9 deg | at least 55 deg | extracted, `stability` |
| Output buffer phase margin, worst code | 70.2 deg (fast) | 72.5 deg | 73.6 deg | at least 55 deg | extracted, `stability` |
| Start-up after a 10 us supply ramp | 0.03 us | 0.03 us | 0.04 us (slow) | 5 us | extracted, `startup` |
| Supply current, worst code (235), AVDD + DVDD | | 0.531 mA | | 0.8 mA | extracted, `supply` |
| Whole converter, written codes | 0.047 LSB | 0.055 LSB | 0.178 LSB (slow) | 1.5 LSB | extracted, `function` |
| Midscale glitch impulse | 569 pV s (slow) | 613 pV s | 677 pV s (fast) | 5 pV s (stretch, missed) | extracted, `glitch` |
| Switch on-resistance, pull-up and pull-down | | 36.6 and 39.1 ohm | | 100 ohm | schematic, `switch_leg` |
| Pull-up against pull-down | 2.5 ohm | 2.5 ohm | 7.7 ohm (fast) | 10 ohm | schematic, `switch_leg` |
| Dead time | 0.32 ns | | 0.63 ns (slow) | 0 to 1 ns | schematic, `switch_leg` |
| Leg skew, same direction | 0.24 ns | 0.28 ns | 0.33 ns (slow) | 0.2 ns, missed | schematic, `switch_leg` |
| Leg skew, rising against falling | 0.88 ns | 1.13 ns | 1.45 ns (fast) | 0.2 ns, missed | schematic, `switch_leg` |
| Model against transistors, 32 codes | | 0.0038 LSB | 0.0135 LSB (fast) | 0.5 LSB | model and extracted, `model` |
| Area of the core | | 301,752 um2 | | | layout, bounding box of the GDS of commit ee45795 |

The glitch bench also reads the rising against falling skew on the extracted core: 2.86 to 3.00 ns at tt, 2.40 to 2.56 ns at slow and 3.36 to 3.50 ns at fast, against 0.88 to 1.45 ns on the switch-leg bench's schematic array. The function figure at slow is the output's distance from code 64 just before the first load, 4.8 us after the supply ramp; every loaded code reads within 0.13 LSB there.

![DNL and INL against code](plots/linearity.png)

DNL and INL of the extracted core against code at the three corners, built from the 56 simulated segment weights of the `linearity` bench (nominal runs of the sign-off above).

![Step from 64 to 511](plots/step.png)

VOUT after the CLK edge that loads code 511 from code 64, at the three corners (`settling` bench, extracted core).

![Supply current against code](plots/supply_current.png)

AVDD plus DVDD current at the 42 codes 64 J + B (B in 0, 21, 31, 32, 43 and 63) at tt, from DC operating points of the `supply` bench. The row takes the current from one transient at the worst code, 235, which gives 0.531 mA against 0.532 mA at DC.

![Loop gain and phase](plots/loops.png)

Loop gain and phase of both buffers at every code the `stability` bench checks, tt, extracted core, with each loop broken in place by Tian's method. The reference buffer carries the 25 pF VREFB capacitor.

![Midscale glitch](plots/glitch.png)

VOUT minus the reference buffer's clean 1 LSB step, and VREFB minus VREFIN, after the CLK edge that loads 256 from 255, at tt (`glitch` bench, extracted core).

## Digital interface

The decoder takes CODE on a rising CLK edge while LOAD is high, and all 13 switch lines change from flip-flops on that edge. RST_N low sets code 64 at once, with or without a clock. The routed decoder is timed with a 20 ns clock at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each alone, with a 5% derate and the extracted parasitics.

| Parameter | Value | Limit |
|---|---|---|
| CODE, LOAD and RST_N release, latest after the CLK edge | 10 ns | |
| CODE, LOAD and RST_N release, earliest after the CLK edge | 0 ns | |
| Worst setup slack, slow and fast | 7.81 ns (slow) | at least 0 |
| Worst hold slack, slow and fast | 0.19 ns (fast) | at least 0 |
| Routing, rule and antenna violations | 0 | 0 |
| Logic bench failures | 0 of 63,290 checks | 0 |
| Unknown outputs after reset | 0 | 0 |

The interface constraints and their reasons are in doc/decoder.md.

## Real-number model

`model/runlad_model.sv` is a timed real-number model with the chip's pins (AVDD, DVDD and VREFIN as `real`, VOUT as `real`) for DVFS simulations in Icarus or Verilator. It holds the decoder's RTL and, for each corner, the 56 segment weights, gain error, offset, floor, leg delay, slew rate and settling of the transistors, fitted by the `model` bench in the same sign-off run that checks it. Select the corner with the CORNER parameter ("tt", "slow" or "fast"). How to compile it and what it does on a lost supply or code are in doc/model.md.

| Corner | Model against transistors | Settling 64 to 511, transistors and model | Settling 511 to 64, transistors and model |
|---|---|---|---|
| tt | 0.0038 LSB | 0.482 and 0.480 us | 0.517 and 0.516 us |
| slow | 0.0134 LSB | 0.633 and 0.635 us | 0.639 and 0.638 us |
| fast | 0.0135 LSB | 0.379 and 0.378 us | 0.414 and 0.414 us |

Only the full-scale step is characterised on transistors, so treat the model's settling of smaller steps as an estimate.

## Application notes

**Reference.** Drive VREFIN from a source of up to 1 kohm. The reference buffer senses VREFB at the ladder and holds it within 1 LSB of VREFIN at every code, with the 25 pF decoupling capacitor inside the core. VOUT scales with VREFIN.

**Reset order.** Hold RST_N low while DVDD ramps and release it once DVDD is within its range. The decoder's flip-flops can wake at any code, and while DVDD is below about 0.8 V the DVDD-present detector holds every leg down, so VOUT stays at its floor until a reset sets code 64. A DVDD dip to 0.5 V for 1 us keeps the loaded code. A longer or deeper loss of DVDD needs a new reset, because the flops then hold an unknown code.

**Supplies.** The supplies may come up in either order, but VOUT stays at or below code 64's level through power-up only when AVDD is up before DVDD ramps. When DVDD comes up first, or with AVDD, VOUT rises above code 64's level while the supplies are below their ranges (203.5 LSB in the `supply_dvdd_first` bench at slow, extracted core, from `.ci/run` on commit f7bc71f), so bring AVDD up first where the regulator must not see that step. The sequences below were simulated on the extracted core at slow, with every level-shifter latch woken in the pull-up state (the worst case), and each met its row: VOUT stays at or below code 64's level while AVDD ramps first (8.0 LSB) and while DVDD is absent for 50 us (0.6 LSB), the code after reset is within 0.05 LSB, a DVDD dip to 0.5 V leaves VOUT at the floor (3.6 to 4.8 LSB) and then at the loaded code, and after a 10 us AVDD brown-out to 1.0 V the bias and VREFB restart within 0.12 us.

![Supply sequences](plots/supply_sequences.png)

AVDD, DVDD and VOUT through the four supply sequences at slow (`supply_avdd_first`, `supply_dvdd_first`, `supply_dvdd_dip` and `supply_brownout` benches, extracted core).

## Layout

The core `runlad_core` holds the ladder, the switch array with its leg cells and the DVDD-present detector, and the VREFB capacitor, in 450 um by 670.6 um. The ladder's 34 units stand in one row inside a ring of dummies, each 2R leg's two units mirrored about the row's centre and the N5 and N4 bridges in the two centre columns, so every leg's centroid lies on the centre. The core is DRC clean and matches its schematic, and every wiring row holds (doc/core_layout.md). The buffers and the bias are not drawn.

![Core layout](runlad_core.png)

## Open items

The items below are not met, and stand in `signoff/pending`.

| Item | Figure | Limit |
|---|---|---|
| Leg skew, rising against falling | 0.88 to 1.45 ns (schematic), 2.40 to 3.50 ns (extracted, glitch bench) | 0.2 ns |
| Leg skew, same direction | 0.24 to 0.33 ns (schematic) | 0.2 ns |
| Midscale glitch (stretch) | 569 to 677 pV s (extracted) | 5 pV s |
| Logic bench with back-annotated gate delays | not run | |
| Model settling of steps smaller than full scale | not characterised | |

The skew rows were missed by seven recorded attempts on the leg driver (design note sw_leg_opposite_skew). The plots are drawn by `make datasheet` (doc/datasheet_plots.tcl) from the run folders of the last `make signoff`, and the layout picture by `make layout-picture`.
