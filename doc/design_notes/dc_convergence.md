# Benches: DC operating points of the whole converter

## Failure

A plain `op` of the converter at a code with legs up converged only after dynamic gmin stepping, about 700 Newton iterations, and in some mismatch samples not at all. At typical, sample 13 of the linearity bench stopped with "Transient op failed, timestep too small". A DC sweep that changed the switch lines by one code per point fell back to gmin stepping at every point where a latch had to flip, and at some points failed. A 25-code sweep took 20 s to 80 s, so the 63 linearity runs would not fit in CI. The stability bench, which seeded each code from a 12 us power-up transient, lost code 511 to "timestep too small" during the supply ramp.

## Cause

Two effects add up. Newton cannot carry a level-shifter latch from one state to the other in a single step, because the kit's PSP models (compiled with OpenVAF) have no step limiting. On top of that, the HV devices converge slowly even near the solution. A single diode-connected `sg13_hv_nmos` (10 um / 2 um, 30 uA) needs gmin stepping for its operating point in ngspice 45. In a scratch copy of the model card with `swimpact = 0` the same diode converged without it, so the impact-ionisation term is the likely source. The kit is used as delivered, so this is recorded and worked around in the benches only. Tolerances (reltol, abstol, vntol, gmin) and KLU made no difference.

## Fix

The DC benches take their switch lines from `benches/code_sweep.spice`, written by `benches/code_sweep_gen.tcl`:

- The sweep visits the 512 codes in an order in which every step flips one leg. The thermometer count rises every 64 steps, and the 6 binary bits run through a Gray sequence in between.
- Each step is twelve sweep points at every corner. Over all but the last, the switch lines and a 0.1 S preset on each of the leg's seven latch and driver nodes move from the old state to the new one. At the last point the presets are off, so the measured point is an operating point of the unaltered circuit. The bench refuses the run if a preset is on at a measured point.
- The first point holds code 0 with its presets on, which gets the first operating point in every sample.
- Single operating points (offset, stability) are solved first with the presets on, then again from those node voltages as nodesets with the presets off.

The number of points per step was found by 41-step sweeps (`signoff sim`, schematic):

| Corner | Points per step | Steps that fell back to gmin stepping |
|---|---|---|
| tt | 5 | 40 of 41 |
| tt | 6 | 3 of 41 |
| tt | 7, 8, 10 | none |
| fast | 8 | none |
| slow (-40 C) | 8 | 18 of 41 |
| slow (-40 C) | 10 | 18 of 41 |
| slow (-40 C) | 12 | none |

A looser reltol (1e-3), a larger gmin, KLU, pinning the inverter output IN_B, switching the lines at the start of the step, and ramping the switch gates break-before-make did not remove the fallbacks at -40 C with eight points, and the last two made tt and fast worse. Each fallback costs several hundred iterations, so the finer ramp is the cheaper choice. A 512-step sweep takes about 2.5 minutes at typical on one otherwise idle core. Over codes 16 to 40 the measured voltages agreed to 1e-11 V with a sweep in numeric order with the presets held on, and at -40 C reltol 1e-3 and 1e-4 gave the same voltages to 1e-18 V.

## Still open

At -40 C the fallbacks come only on steps where a leg goes down (steps 3 and 6 of the first six, with eight points). In a leg that is down, the node NOR_MID between the two off PMOS of the pull-up NOR is held by leakage alone, which at -40 C is some 1000 times smaller than at 27 C. Pinning NOR_MID to AVDD during the ramp made every step fall back, which points at that node. A preset that moves NOR_MID to its own leaked level would let every corner use eight points. It is not built. Since the linearity bench takes 56 codes instead of 512 (design note linearity_ci_time), the benches keep twelve points a step everywhere, which costs about half as much again as eight at tt and fast. The linearity benches now take twelve points a step below 0 C and eight above, read from the deck's temperature. On the schematic, the segment-weight run at tt gave the same DNL and INL with eight points as with twelve (0.00460 and 0.01553 LSB), and so did the run at fast (0.03197 and 0.03588 LSB) (scratch copies of the `linearity` deck, one thread each). At fast the eight-point run took 17.6 s against 20.7 s for twelve.
