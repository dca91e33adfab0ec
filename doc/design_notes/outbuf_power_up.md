# Output buffer: VOUT jumps while AVDD ramps

## Failure

In the supply-sequence benches at the slow corner (`signoff sim signoff/runlad.toml supply_avdd_first --corner slow`, schematic), VOUT rises to 0.565 V (241 LSB) for about half a microsecond while AVDD ramps from 0 to 3.0 V in 10 us, with DVDD absent and every leg pulled down. VLAD stays at 0 V over the same time. The DVDD-first bench shows the same jump (0.573 V, 244 LSB) when AVDD ramps with DVDD already up and the code at 64. The row that holds VOUT at or below code 64's level while DVDD is absent fails on it. Once AVDD is up, the legs, the DVDD-present detector and the reset all keep VOUT at its floor, and then at code 64.

## Cause

The beta multiplier starts at about 1.3 V of AVDD (4.3 us into the ramp). Its output current turns on the output stage's PMOS source (M7, eight times the buffer's bias) at once. The first stage cannot yet drive node X, because its NMOS cascode bias VB (from M9) still sits near 0 V. X stays at about 30 mV, so the output NMOS (M6) stays off and M7 charges the 10 pF load. Within 0.2 us X and VB come up (0.46 V and 0.87 V at 4.4 us), M6 turns on, and VOUT falls back to its floor by 4.8 us.

| Time (us) | AVDD (V) | Bias resistor (V) | VB (V) | X (V) | VOUT (V) |
|---|---|---|---|---|---|
| 4.2 | 1.26 | 0.044 | 0.026 | 0.029 | 0.033 |
| 4.4 | 1.32 | 0.073 | 0.869 | 0.464 | 0.390 |
| 4.6 | 1.38 | 0.083 | 0.904 | 0.727 | 0.224 |
| 4.8 | 1.44 | 0.086 | 0.911 | 0.816 | 0.008 |

## Fix

It is not mended in this branch, because the output buffer's compensation, slew and stability rows would all have to be run again. Either of these should remove the jump:

- Filter the gate of M7 with an rppd and cmim low-pass of about 1 us, so that the output source comes on after the first stage and its cascode bias.
- Add a small NMOS from VOUT to VSS that the bias cell's start-up node holds on until the core current has settled, and size it to sink M7's full current at the fast corner.

The supply-sequence rows show whether a fix works: `supply_avdd_ramp` must read at most 64.5 LSB at the slow corner.
