# Switch legs follow woken latches while AVDD ramps

## Failure

In the AVDD-first bench at the slow corner (`signoff sim signoff/runlad.toml supply_avdd_first --corner slow`, schematic), VLAD follows VREFB from the start of the AVDD ramp until the preset of the level-shifter latches lets go at 11 us. It reaches 1.49 V at 7.6 us and sits at 1.2 V from 8 us. VOUT follows it, so `supply_avdd_ramp` reads 675.9 LSB and `supply_dvdd_absent` 515.8 LSB, against at most 64.5 LSB. Within 0.2 us of the preset's release VLAD is at 0 V. The runs recorded in the supply sequences guide, made before the switch legs with mirrored up and down drivers were merged, had VLAD at 0 V over the same time.

## Cause

Not yet found. The waveform shows that the DVDD-present detector no longer holds the legs down while a latch is held high, and acts only once the latch is free to flip. Either the new leg lost the detector's direct hold on its drivers, or the bench's 10 ohm preset now overrides a hold that acts through the latch. In the second case the figure would come from the bench and not from the circuit.

## Fix

Open. It belongs to the switch leg or to the supply benches, not to the output buffer.
