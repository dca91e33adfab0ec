# Switch leg: rising against falling legs

## Failure

The first build's leg released the pull-down on the fast falling edge of the level shifter's latch and turned the pull-up on only after the slow rising edge, which comes through the weak 0.3 um by 2 um load. At the midscale change the six falling bit legs therefore crossed VREFB/2 about 2 ns before the rising thermometer leg, and VLAD sat some 37 mV low meanwhile. The skew row compared legs switching the same way only, so it passed.

## Fix tried

A mirrored driver was built. The up request was a NAND of SHIFT and GATE_DOWN_B, the down request a NAND of SHIFT_B and GATE_UP_B, and each gate was driven by an inverter from its request. On either edge the old switch was released from the latch node that falls fast, and the new one waited for the node that rises, so both directions saw the same number and kind of stages. A small boost sped the latch's rising node once the opposite node had fallen, and MOS capacitors held the boost's middle nodes below AVDD + 50 mV. Its figures are in the table below.

It was set aside before sign-off for two reasons. Its DC operating points at -40 C did not converge in the stability bench (gmin and source stepping failed at the first held code, and a run with the gate line GATE_DOWN_B also preset was stopped after 10 minutes), and offset at slow stalled the same way. It had also dropped the DVDD-present detector's gate on the up request, so a latch held high turned its leg on (design note legs_follow_woken_latches). The schematic is kept in this note's history (commit ffc874f).

## What is kept

The leg keeps the first build's driver, with its switches moved out into eight unit switches (`sw_unit`, one eighth of the old switch each). Bits 0 to 4 use four real units and four dummy units whose LEG and VREFB are on VSS, so every driver sees the same gate load and the dummies put no charge into VREFB or the ladder. The switch-leg bench now switches the bits opposite to the thermometer legs and prints `skew_opposite_ns`, held by the row `leg_skew_opposite`, which this driver misses (1.13 ns at tt, 0.88 at slow, 1.45 at fast). Because the bits now switch opposite to the thermometer legs, the same-direction row `leg_skew` compares the four-unit bits with bit 5 and misses too (0.276, 0.325 and 0.242 ns). Both rows stand in signoff/pending.

## Floor of the bit switches

A leg of n units crosses later than an eight-unit leg on the same gate ramp, because its leg node keeps about 34 fF of ladder and wire whatever n is. In a scratch sweep at tt, one-unit legs crossed 0.14 ns after bit 5, two-unit legs 0.12 ns and four-unit legs 0.07 ns. Only the four-unit floor leaves room in the 0.2 ns row, so bits 0 to 4 carry four units and bit 5 eight.

## Leg lengths

Each leg's lower unit is shortened by its own switch's mean on-resistance at typical (pull-up and pull-down averaged, switch-leg bench at tt), divided by the rppd slope of 103.8 ohm per um for a 2.5 um body, and rounded to 10 nm. The table is xschem/ladder_table.tcl, read by the ladder's writer and by the layout script.

| Leg | Units | Pull-up (ohm) | Pull-down (ohm) | Mean (ohm) | Lower unit (um) |
|---|---|---|---|---|---|
| T0 to T6, B5 | 8 | 36.6 | 39.1 | 37.8 | 95.64 |
| B0 to B4 | 4 | 73.1 | 78.2 | 75.6 | 95.27 |
| TERM | 8, pull-down only | | 39.1 | 39.1 | 95.62 |

## Attempts on the opposite-edge skew

All runs are the switch-leg bench on the schematic (`signoff sim signoff/runlad.toml switch_leg --corner C`), or scratch copies of its deck for the sweeps.

| Attempt | Opposite skew tt / slow / fast (ns) | Overshoot tt / slow / fast (mV) | Outcome |
|---|---|---|---|
| First build, release on the fast edge | about 2 (glitch waveform) | met | no row |
| Down request from SHIFT_B, old driver | 0.43 at tt, dead time 2.5 ns | | the slow latch edge sets the dead time |
| Same with the boost and stronger drivers | 0.09 / 0.30 / 0.22 | 49 / 53 / 50 | rise path slows more than the fall path at slow |
| Mirrored driver, boost without capacitors | 0.11 / 0.14 / 0.18 (sweep) | up to 150 at slow on the boost nodes | boost nodes float |
| Mirrored driver, 4 um boost capacitors | 0.108 / broken / 0.180 | 38 / / 35 | at slow the falling bit 5 leg bounces through VREFB/2 three times |
| Mirrored driver, 3 um boost capacitors | 0.139 / 0.182 / 0.233 | 55 / 65 / 47 | operating points at -40 C fail in the stability bench, set aside |
| First build's driver with unit switches (kept) | 1.13 / 0.88 / 1.45 | 37 / 45 / 43 | converges everywhere, skew rows missed |

The next attempt is the mirrored driver with DVOK in both halves and presets for every node of its stacks, so that the DC benches can hold its latches at -40 C. What limits it after that is the four-unit legs' lag plus a drift of about 0.1 ns between the rise and fall paths over corners, since the pull-up needs GATE_UP about VREFB/2 higher than the pull-down needs GATE_DOWN.

## Glitch after the change

With the 25 pF VREFB capacitor and the recompensated reference buffer on the first build's leg, the midscale glitch read 396.2 pV s at tt (glitch bench, schematic, before the unit switches). With the mirrored driver it read 262.6 pV s at tt, VREFB peaking at 14.4 LSB with a 382 pV s lobe, against 127 LSB and 1222 pV s before the capacitor. What is left is the VREFB lobe (the legs' charge and the 39 uA midscale load step against the buffer's output impedance at tens of MHz), the ladder's own RC between the bit legs and the thermometer leg, and the leg timing, which with the kept driver is still about 1 ns between rising and falling legs. The 5 pV s stretch row would need legs within about 20 ps, each bit advanced by its ladder delay, and a few ohms of reference impedance up to 50 MHz.

The glitch row now runs on the extracted core (`make signoff` on commit 48502e4, kept driver, C-only parasitics). The wiring capacitance of the leg row delays the legs by 5.7 to 6.4 ns after the clock, against 3.5 ns on the schematic, and lengthens the time that the legs spend between their rails.

| Corner | Impulse, schematic (pV s) | Impulse, extracted (pV s) | VREFB peak, extracted (LSB) | Larger VREFB lobe, extracted (pV s) |
|---|---|---|---|---|
| tt | 411.6 | 622.2 | 13.6 | 421.1 |
| slow | 391.4 | 577.4 | 12.9 | 393.9 |
| fast | 445.6 | 686.7 | 19.1 | 451.2 |

The schematic figures at slow and fast are from the clean-clone CI run of commit 397fcc3, and the one at tt from `signoff sim` on commit 0d0b88e. The VREFB lobe is most of the impulse at every corner, so the reference impedance at tens of MHz stays the first thing to cut, ahead of the leg timing.

## Skew on the extracted core

The glitch bench prints the rising against falling skew of its own record (`skew_opposite_ns`), the largest time between LEG_T3's crossing of VREFB/2 and any bit leg's crossing, over its two midscale changes. On the mirrored array's extracted core it reads far more than the switch-leg bench does on the schematic, because the leg row's wiring capacitance loads the slow pull-up path more than the pull-down path (`make signoff` on commit 328ac5b).

| Corner | Switch-leg bench, schematic (ns) | Glitch bench, extracted, 255 to 256 (ns) | Glitch bench, extracted, 256 to 255 (ns) | Glitch, extracted (pV s) |
|---|---|---|---|---|
| tt | 1.13 | 2.86 | 3.00 | 612.9 |
| slow | 0.88 | 2.40 | 2.56 | 569.2 |
| fast | 1.45 | 3.36 | 3.50 | 676.6 |

On 255 to 256 the thermometer leg rises late, and on 256 to 255 the bit legs rise late, so both directions show the same lag of the rising leg.
