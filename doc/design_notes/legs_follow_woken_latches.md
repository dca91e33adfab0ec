# Switch legs follow woken latches while AVDD ramps

## Failure

In the AVDD-first bench at the slow corner (`signoff sim signoff/runlad.toml supply_avdd_first --corner slow`, schematic), VLAD follows VREFB from the start of the AVDD ramp until the preset of the level-shifter latches lets go at 11 us. It reaches 1.49 V at 7.6 us and sits at 1.2 V from 8 us. VOUT follows it, so `supply_avdd_ramp` reads 675.9 LSB and `supply_dvdd_absent` 515.8 LSB, against at most 64.5 LSB. Within 0.2 us of the preset's release VLAD is at 0 V. The runs recorded in the supply sequences guide, made before the switch legs with mirrored up and down drivers were merged, had VLAD at 0 V over the same time.

## Cause

The mirrored leg driver dropped the DVDD-present detector's direct hold on the drivers. The first build's up request was a NAND of SHIFT and DVOK, so a latch held high could not turn the pull-up on while DVOK was low. The mirrored driver takes its up request from SHIFT and GATE_DOWN_B only, and relies on the latch presets (M11, M12) to pull the latch down. The bench's 10 ohm preset holds the latch high against M11 until 11 us, so the leg follows it. In a circuit without the bench's preset, M11 would pull the latch down as soon as DVOK_B rises, but the plan asks the detector to force every leg down, not only to preset the latch, so the circuit is at fault and not the bench.

## Fix

Open. Both driver halves need DVOK again: a third series device in the up request's NAND, and an OR of SHIFT_B with DVOK_B in the down request, ahead of the interlock. That slows the rise path against the fall path, so the sizes of the opposite-edge skew work (design note sw_leg_opposite_skew) must be trimmed again with it. Until then `supply_avdd_ramp` and `supply_dvdd_absent` stand in signoff/pending.
