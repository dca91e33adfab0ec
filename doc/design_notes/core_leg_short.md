# Drawn core: legs shorted to VLAD

## Failure

The first GDS of `runlad_core` passed DRC, but LVS (`signoff run signoff/runlad_core.toml --only lvs`) reported VLAD shorted to LEG_T0 and to every other leg from slot 1 to slot 15. Only LEG_TERM and LEG_B5, at the two ends of the row, stayed apart.

## Cause

Each thermometer leg's lower A stub widened from 8 um to 18 um at the bottom edge of band H. That edge is also the bottom edge of the stacked pad under the B head of the slot to its left, and the two Metal1 shapes overlapped by 1 um in x. They met along a shared edge, so the pad, and with it the leg's drop and pin, joined the stub and the VLAD bus. The script's own spacing measure skips shapes that touch, so it could not see this.

## Fix

The stub now stays 8 um wide down to the top of track 2, 1 um below band H, and widens only there. LVS matches, and the thermometer legs' wiring rose by 0.007 ohm. A stub that widens must start below band H, where no B pad lies beside it.
