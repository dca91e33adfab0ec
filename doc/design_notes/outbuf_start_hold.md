# Output buffer: CC lifts VOUT when the first stage wakes

## Failure

After the pull-up gate filter (design note "Output buffer: VOUT jumps while AVDD ramps") and with the first build's leg driver kept, the row `supply_avdd_ramp` still read 94.9 LSB against at most 64.5 LSB (`signoff sim signoff/runlad.toml supply_avdd_first --corner slow`, schematic, run `build/signoff/ar_base`). VOUT reached 0.222 V at 4.60 us, while AVDD was at 1.38 V. VLAD was at 0 V from 3.2 us on, so the legs did not cause it. The DVDD-first bench showed the same kind of jump (200.5 LSB, run `build/signoff/base_dvdd_first_slow`, no row).

## Cause

The jump comes from the compensation capacitor CC when the buffer's first stage wakes with the bias. Before the beta multiplier starts, node X floats near 0 V and M6 is off. When the bias starts at about 4.2 us, the tail and VB come up and the first stage drives X from 0.03 V to the 0.7 V that M6 needs to sink current. Until X reaches that level, M6 takes nothing, so the charge that X pushes through CC (4.4 pF) is shared with the 10 pF load. VOUT rises by CC / (CC + CL), about 0.30 of the step on X, and falls back once M6 conducts. M7 plays no part now, because the filter keeps its gate within 0.22 V of AVDD over the same time.

The trace below is a scratch copy of the row's deck at slow, run to 12 us with the internal nodes saved (`/work/runs/avddramp/trace0`, schematic before the fix).

| Time (us) | AVDD (V) | Bias resistor (V) | VB (V) | X (V) | VOUT (V) |
|---|---|---|---|---|---|
| 4.2 | 1.26 | 0.043 | 0.092 | 0.032 | 0.034 |
| 4.4 | 1.32 | 0.073 | 0.859 | 0.219 | 0.094 |
| 4.6 | 1.38 | 0.083 | 0.888 | 0.646 | 0.222 |
| 4.8 | 1.44 | 0.085 | 0.892 | 0.713 | 0.002 |

From 4.2 to 4.6 us, X rose by 0.614 V and VOUT by 0.188 V, a ratio of 0.306 against 0.304 for CC over CC plus the load. The same share of X's step reaches VOUT however slowly X moves, because M6 takes almost no current below about 0.65 V of gate at -40 C. For this reason a slower first stage would not help.

## Fix

Six devices hold the output stage in a known state until the bias has started. X is pulled up to AVDD, so M6 is on and holds OUT at its floor from the moment AVDD can drive a gate. OUT is clamped as well, to take the charge of X's own rise through CC at low AVDD. The clamp lets go first and the pull-up on X follows. X then falls to the loop's own level while M6 stays on, so the step on X never runs upward through CC while M6 is off.

| Device | Size | Net | Purpose |
|---|---|---|---|
| MC (hv NMOS) | 20 um by 0.6 um | OUT to VSS, gate HOLD | takes the charge of CC while X comes up, with only about 0.9 V on its gate |
| MH (hv NMOS) | 0.8 um by 1 um | HOLD to VSS, gate VB | copy of M9 (about 5 uA), drops HOLD within about 0.7 us of VB |
| CH (cmim) | 26 um by 26 um, about 1 pF | AVDD to HOLD | HOLD follows AVDD up while VB is low |
| MK (hv PMOS) | 1 um by 2 um | AVDD to RELEASE, gate IBIAS | about 0.5 uA from the bias mirror lifts RELEASE about 1.5 us after the bias starts |
| CK (cmim) | 18 um by 18 um, about 0.5 pF | RELEASE to VSS | RELEASE stays low and MX on until the bias starts |
| MX (hv PMOS) | 4 um by 0.5 um | AVDD to X, gate RELEASE | outdrives the first stage's pull-down while RELEASE is low |

In steady state HOLD sits at VSS and RELEASE at AVDD, so MC and MX are off and neither path carries DC current. The buffer's supply current, its loop and its slew are unchanged. The order matters. If OUT were still clamped after X was let go, the loop would pull X down (the clamp holds OUT below the buffer's floor) and X would climb through CC again when the clamp opened.

Lighter fixes were tried in scratch copies of the row's deck at slow (schematic netlist edited by hand, `/work/runs/avddramp/protoA` to `protoD`) and not kept:

| Change | Highest VOUT while AVDD ramps | Why it was not kept |
|---|---|---|
| OUT clamp (MC, MH, CH) alone, MH 0.3 um by 2 um | 0.135 V (57.7 LSB) at 7.25 us | the loop pulls X down to 0.25 V while OUT is clamped, and X climbs through CC on release |
| OUT clamp alone, MH 0.8 um by 1 um | 0.127 V (54.0 LSB) at 5.07 us | the same, with 10 LSB of margin only |
| pull-up on X (MK, CK, MX) alone | 0.214 V (91.4 LSB) at 3.26 us | X rises through CC at 0.9 V of AVDD, before M6 can conduct |

The planted fault `outbuf_unbiased` still applies to the schematic, and MK stays on IBIAS in it. With the fault, VB never comes up, so HOLD has no DC path at all. In a scratch copy of the stability run at tt with the faulted netlist (`/work/runs/avddramp/fault`), the operating point came out as NaN and ngspice stopped, so `pm_outbuf` has no value, as the fault requires. Before the hold the fault's recorded outcome at tt was a loop gain without a crossover. The fault step of `signoff run` itself was not run.

## Results

All figures come from `signoff sim signoff/runlad.toml BENCH --corner C` on the schematic, before the fix (commit 0d0b88e, run folders `build/signoff/ar_base` and `build/signoff/base_*`) and after it (run folders `build/signoff/hold_*`). Each run was one bench at one corner.

| Row | Figure | Limit | Corner | Before | After |
|---|---|---|---|---|---|
| `supply_avdd_ramp` | `supply_avdd_first.avdd_ramp_vout_lsb` | at most 64.5 LSB | slow | 94.88 LSB, missed | 7.97 LSB |
| `supply_dvdd_absent` | `supply_avdd_first.absent_vout_lsb` | at most 64.5 LSB | slow | 1.770 LSB | 0.615 LSB |
| `supply_dvdd_ramp` | `supply_avdd_first.dvdd_ramp_vout_lsb` | at most 64.5 LSB | slow | 64.242 LSB | 64.243 LSB |
| `supply_avdd_first_code` | `supply_avdd_first.error_lsb` | at most 1.5 LSB | slow | 0.0421 LSB | 0.0421 LSB |
| `supply_dvdd_first_code` | `supply_dvdd_first.error_lsb` | at most 1.5 LSB | slow | 0.0418 LSB | 0.0418 LSB |
| `supply_dip_floor` | `supply_dvdd_dip.dip_vout_lsb` | at most 64.5 LSB | slow | 3.520 LSB | 3.520 LSB |
| `supply_dip_code` | `supply_dvdd_dip.after_error_lsb` | at most 1.5 LSB | slow | 0.0577 LSB | 0.0577 LSB |
| `supply_brownout_restart` | `supply_brownout.restart_us` | at most 5 us | slow | 0.1293 us | 0.1285 us |
| `supply_brownout_code` | `supply_brownout.after_error_lsb` | at most 1.5 LSB | slow | 0.0579 LSB | 0.0578 LSB |
| `pm_outbuf` | `stability.outbuf_pm_deg` | at least 55 deg | tt | 72.474 deg | 72.465 deg |
| `pm_outbuf` | `stability.outbuf_pm_deg` | at least 55 deg | slow | 73.580 deg | 73.571 deg |
| `pm_outbuf` | `stability.outbuf_pm_deg` | at least 55 deg | fast | 70.240 deg | 70.230 deg |
| `settling` | `settling.settle_us` | at most 2 us | slow | 0.5998 us | 0.5998 us |
| `offset` | `offset.offset_mv` | from -5 to 5 mV | tt | -1.396 to 2.239 mV | -1.396 to 2.239 mV |
| `startup` | `startup.startup_us` | at most 5 us | slow | 0.038 us | 0.040 us |
| `function_typ`, `function` | `function.error_lsb` | at most 1.5 LSB | tt | 0.0251 LSB | 0.0251 LSB |
| `function` | `function.error_lsb` | at most 1.5 LSB | slow | 0.0553 LSB | 0.0551 LSB |
| `function` | `function.error_lsb` | at most 1.5 LSB | fast | 0.0362 LSB | 0.0340 LSB |

The function bench stopped at tt with the hold on a timestep failure, so its runs after the fix carry the node shunt of the design note "Function bench: timestep too small at a load edge". Its slow and fast figures before the fix come from scratch copies of those runs with the old buffer and the old bench (`/work/runs/avddramp/fbase_slow` and `fbase_fast`).

The output buffer's phase margin drops by 0.01 degree at every corner, probably from the drain of MC on OUT, and its loop gain is unchanged (94.8 dB at code 64 at slow in both runs). The reference buffer's margins are the same to the last digit. The start-up row moves by 2 ns, probably because the gate of MK adds to IBIAS.

The glitch row, a stretch row that was missed before and is missed after, reads 411.65 pV s at tt (run `build/signoff/hold_glitch_tt`) against 411.64 pV s in a scratch copy of that run with the old buffer (`/work/runs/avddramp/gbase`).

Figures without a row moved as follows. On the 1 ms ramp (`supply_ramp`, slow) VOUT now stays at or below 64.2 LSB through the ramp (run `build/signoff/hold_ramp_slow`). A scratch copy of that run with the buffer as it was before (`/work/runs/avddramp/rbase`) reached 150.3 LSB at 276 us. In the DVDD-first bench (`supply_dvdd_first`, slow) VOUT still reaches 203.4 LSB while AVDD ramps, against 200.5 LSB before. There the hold lets go at about 31 us while VLAD is already at 0.11 V and VREFB still overshoots. The loop drives X to 0 V, OUT dips to -0.21 V through CC, and when M7 has brought OUT back up to VLAD, X climbs from 0 V to M6's level through CC again. This is the same mechanism as the row's failure, started from the loop's own slew rather than from the bias, and this fix does not reach it.
