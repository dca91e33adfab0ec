# Benches: DC operating points of the whole converter

## Failure

A plain `op` of the converter at a code with legs up converged only after dynamic gmin stepping, about 700 Newton iterations, and in some mismatch samples not at all. At typical, sample 13 of the linearity bench stopped with "Transient op failed, timestep too small". A DC sweep that changed the switch lines by one code per point fell back to gmin stepping at every point where a latch had to flip, and at some points failed. A 25-code sweep took 20 s to 80 s, so the 63 linearity runs would not fit in CI. The stability bench, which seeded each code from a 12 us power-up transient, lost code 511 to "timestep too small" during the supply ramp.

## Cause

Two effects add up. Newton cannot carry a level-shifter latch from one state to the other in a single step, because the kit's PSP models (compiled with OpenVAF) have no step limiting. On top of that, the HV devices converge slowly even near the solution. A single diode-connected `sg13_hv_nmos` (10 um / 2 um, 30 uA) needs gmin stepping for its operating point in ngspice 45. In a scratch copy of the model card with `swimpact = 0` the same diode converged without it, so the impact-ionisation term is the likely source. The kit is used as delivered, so this is recorded and worked around in the benches only. Tolerances (reltol, abstol, vntol, gmin) and KLU made no difference.

## Fix

The DC benches take their switch lines from `benches/code_sweep.spice`, written by `benches/code_sweep_gen.tcl`:

- The sweep visits the 512 codes in an order in which every step flips one leg. The thermometer count rises every 64 steps, and the 6 binary bits run through a Gray sequence in between.
- Each step is eight sweep points. Over the first seven, the switch lines and a 0.1 S preset on each of the leg's seven latch and driver nodes move from the old state to the new one. At the eighth point the presets are off, so the measured point is an operating point of the unaltered circuit. The bench refuses the run if a preset is on at a measured point.
- The first point holds code 0 with its presets on, which gets the first operating point in every sample.
- Single operating points (offset, stability) are solved first with the presets on, then again from those node voltages as nodesets with the presets off.

Six and seven points per step were tried. With six, the sweep fell back to gmin stepping at most steps. Seven worked over 41 steps at typical, and eight is used for margin at the corners. A sweep of 4090 points takes about 2.5 minutes per run at typical on one core. Over codes 16 to 40 the measured voltages agreed to 1e-11 V with a sweep in numeric order with the presets held on.
