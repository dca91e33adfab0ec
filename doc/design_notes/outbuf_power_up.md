# Output buffer: VOUT jumps while AVDD ramps

## Failure

In the supply-sequence benches at the slow corner, before the switch legs were changed (`signoff sim signoff/runlad.toml supply_avdd_first --corner slow`, schematic), VOUT rises to 0.565 V (241 LSB) for about half a microsecond while AVDD ramps from 0 to 3.0 V in 10 us, with DVDD absent and every leg pulled down. VLAD stays at 0 V over the same time. The DVDD-first bench shows the same jump (0.573 V, 244 LSB) when AVDD ramps with DVDD already up and the code at 64. The row that holds VOUT at or below code 64's level while DVDD is absent fails on it. Once AVDD is up, the legs, the DVDD-present detector and the reset all keep VOUT at its floor, and then at code 64.

## Cause

The beta multiplier starts at about 1.3 V of AVDD (4.3 us into the ramp). Its output current turns on the output stage's PMOS source (M7, eight times the buffer's bias) at once. The first stage cannot yet drive node X, because its NMOS cascode bias VB (from M9) still sits near 0 V. X stays at about 30 mV, so the output NMOS (M6) stays off and M7 charges the 10 pF load. Within 0.2 us X and VB come up (0.46 V and 0.87 V at 4.4 us), M6 turns on, and VOUT falls back to its floor by 4.8 us.

| Time (us) | AVDD (V) | Bias resistor (V) | VB (V) | X (V) | VOUT (V) |
|---|---|---|---|---|---|
| 4.2 | 1.26 | 0.044 | 0.026 | 0.029 | 0.033 |
| 4.4 | 1.32 | 0.073 | 0.869 | 0.464 | 0.390 |
| 4.6 | 1.38 | 0.083 | 0.904 | 0.727 | 0.224 |
| 4.8 | 1.44 | 0.086 | 0.911 | 0.816 | 0.008 |

## Fix

The gate of M7 is now fed through a low-pass filter instead of straight from IBIAS.

| Device | Size | Value at typical | Purpose |
|---|---|---|---|
| RF (rhigh) | 0.5 um by 170 um | about 500 kohm | from IBIAS to the gate of M7 (net PULLUP_GATE) |
| CF (cmim) | 36 um by 36 um | about 2 pF | from the gate of M7 to AVDD |

The capacitor goes to AVDD, not VSS, so the gate follows AVDD up and M7 stays off while the supply ramps. Once the bias starts, the gate takes more than a microsecond to follow IBIAS down, and by then the first stage and VB are up and M6 holds the output. The filter carries no DC current, so M7's quiescent current, the slew and the loop are unchanged in steady state. rhigh is used because the same resistance in rppd would take about 2000 squares, and the filter needs no accuracy from it.

The planted fault `outbuf_unbiased` now also opens the filter's input, so that M7 loses its bias with the rest of the mirror.

## Results

The first table comes from the row's own deck, as `signoff sim` wrote it for the slow corner, run with ngspice to 12 us and with the internal nodes saved. Both columns are the schematic of this branch, without and with the filter.

| Figure, slow corner, 0 to 6.5 us | Without filter | With filter |
|---|---|---|
| highest VOUT from 4.2 to 5 us (bias start) | 0.774 V at 4.6 us | 0.045 V at 4.4 us |
| highest VOUT above VLAD | 0.269 V at 4.5 us | none |

The buffer's own jump is gone. The row `supply_avdd_ramp` is still missed (`signoff sim signoff/runlad.toml supply_avdd_first --corner slow`, schematic, 675.9 LSB), but now for a different reason. Since the switch legs with mirrored up and down drivers were merged, VLAD follows VREFB while the bench's preset holds every latch high (up to 11 us), and reaches 1.49 V at 7.6 us. VOUT follows VLAD as a buffer must. When the preset lets go, VLAD falls to 0 V within 0.2 us. The same cause makes `supply_dvdd_absent` read 515.8 LSB. The design note "Switch legs follow woken latches while AVDD ramps" describes it. With the first build's leg driver kept, the row read 94.9 LSB, and the rest of the jump is traced and mended in the design note "Output buffer: CC lifts VOUT when the first stage wakes".

The buffer and bias rows were run again with the filter, with `signoff sim signoff/runlad.toml BENCH --corner C` on the schematic. A dash marks a corner that was not run.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| `pm_outbuf` | `stability.outbuf_pm_deg` | at least 55 deg | 72.47 deg | 73.77 deg at code 64 only | 70.24 deg |
| `settling` | `settling.settle_us` | at most 2 us | 0.473 us | 0.600 us | 0.374 us |
| `offset` | `offset.offset_mv` | from -5 to 5 mV | -2.28 to 1.94 mV, sigma 0.98 mV | - | - |
| `startup` | `startup.startup_us` | at most 5 us | 0.03 us | 0.04 us | 0.03 us |
| `supply_avdd_ramp` | `supply_avdd_first.avdd_ramp_vout_lsb` | at most 64.5 LSB | - | 675.9 LSB, missed | 697.9 LSB, missed |

The stability run at slow was stopped after 15 minutes in a transient operating point at code 65, so only code 64 was measured there. The function bench was not run. With the fault patches applied to scratch copies, `outbuf_unbiased` leaves `pm_outbuf` without a value at tt (no crossover), and `bias_no_startup` leaves `startup` without a value at tt.
