# Corner crossings

The three corners of the sign-off (tt, slow and fast) pair process, supplies, temperature and passives in one fixed way. Outside CI, each block's shortest bench also runs at crossings that move one or more of these away from its corner. The crossings are not rows of the sign-off, and every figure below comes from the schematic netlists, not from the drawn core. Note that this first run used the mirrored leg driver, which was set aside afterwards (design note sw_leg_opposite_skew), so the switch-leg figures below do not describe the kept driver and the table must be run again.

## Crossings

| Crossing | Corner | Moved | Process | AVDD | DVDD | Temperature | Passives |
|---|---|---|---|---|---|---|---|
| `slow_125` | slow | `--at temp=125` | ss | 3.0 V | 1.08 V | 125 C | wcs |
| `fast_m40` | fast | `--at temp=-40` | ff | 3.6 V | 1.32 V | -40 C | bcs |
| `fast_125_3v0` | fast | `--at vdd=3.0` | ff | 3.0 V | 1.32 V | 125 C | bcs |
| `slow_m40_3v6` | slow | `--at vdd=3.6` | ss | 3.6 V | 1.08 V | -40 C | wcs |
| `ss_bcs` | ss_bcs | passives | ss | 3.0 V | 1.08 V | -40 C | bcs |
| `ff_wcs` | ff_wcs | passives | ff | 3.6 V | 1.32 V | 125 C | wcs |

The `slow_m40_3v6` crossing is the level shifter's worst case (findings 5 of the design review), and `fast_125_3v0` is the output buffer's bottom end (finding 9). Both also run the whole converter with the decoder (`function`).

`--at` of `signoff sim` moves temperature, AVDD (`vdd`) and the bench parameters, but not the passive corners: `--at res=bcs` stops with an error because no deck uses `{res}`. The two swapped crossings therefore run on a scratch configuration, `build/crossings/runlad_crossings.toml`, which `make crossings` writes from `signoff/runlad.toml` with the two corners of `benches/crossing_corners.toml` appended. It includes the same locked limits, and no row or limit is changed.

## Running

Run `make crossings` from the project root. It builds the netlists, runs every bench at every crossing, two at a time, each into its own folder `build/crossings/BENCH_CROSSING` with its output in `build/crossings/BENCH_CROSSING.log`, and gathers the table with `tclsh meas/crossings_table.tcl`. A run whose log is missing or holds no figures is listed and makes the gathering fail. The benches are:

| Block | Bench | How it runs |
|---|---|---|
| Switch legs | `switch_leg` | nominal |
| Reference and output buffers | `stability` | nominal |
| Output buffer | `offset` | `--samples 0`, the nominal offset only, without the 30 mismatch samples of its row |
| Bias | `startup` | nominal |
| Ladder with switches | `linearity` | `--samples 0`, so the `dnl_mismatch` and `inl_mismatch` rows are left out |
| Whole converter | `function` | `fast_125_3v0` and `slow_m40_3v6` only |

Note that `--corner` takes the place of each row's own corners, so rows held at tt alone in the sign-off (`leg_ron`, `leg_ron_down`, `function_typ`) are printed at the crossings too. Their limits are the typical ones.

## The run recorded here

The runs were made on 2026-12-25 between 17:21 and 18:10 UTC, on the schematic netlists of commit a465a8e with the target and script of commit cdea27f. `make crossings` was started at 17:34 UTC. `switch_leg` at `slow_125` was run before the target existed, with the same `signoff sim` command by hand. At 17:56 the target was stopped, because `stability` at `slow_125` was still in its operating points, and `make -j2` was then given the `startup` runs, `stability` at `slow_m40_3v6` and two `offset` runs by name. At 18:07 the last `offset` run (`slow_m40_3v6`) was stopped at the time limit. The table was gathered with `tclsh meas/crossings_table.tcl build/crossings RUN ...`, which exits 1 because 14 runs have no log.

Not run: `linearity` at every crossing, `offset` at five crossings, and `stability` at `slow_125`, `ss_bcs` and `ff_wcs`. Two `stability` runs at `slow_125` were stopped unfinished, one after about 5 minutes and one after 5 minutes with 3 of its 20 loop figures (refbuf 74.8 deg at code 0, refbuf 79.2 deg and outbuf 75.0 deg at code 64). At most of its codes, gmin and source stepping failed and ngspice fell back to a transient operating point. A first `offset` run at `slow_125` was stopped the same way, also in its operating point.

## Misses and failures

| Bench | Crossing | Figure | Limit | Reading of the cause |
|---|---|---|---|---|
| `switch_leg` | `slow_m40_3v6` | overshoot 64.4 mV | 50 mV | A node of the array rises more than 50 mV above AVDD at every -40 C crossing and stays within it at every 125 C one. Faster cold edges most likely couple more charge through gate-drain overlap (or the latch boost) onto a node held only weakly to AVDD. The bench prints the peak but not the node, so this is not isolated. |
| `switch_leg` | `fast_m40` | overshoot 63.9 mV | 50 mV | As above. |
| `switch_leg` | `ss_bcs` | overshoot 65.4 mV | 50 mV | As above. The passives are bcs here, so lower capacitance on the leg ends damps the kick less. |
| `switch_leg` | `slow_125` | on-resistance balance 12.2 ohm | 10 ohm | At ss and 125 C with AVDD 3.0 V, the pull-up (74.7 ohm) slows more than the pull-down (62.5 ohm), because the PMOS loses more overdrive at low supply and high temperature. The leg poly is centred on the mean at typical only. |
| `switch_leg` | `slow_125` | largest dead time 1.033 ns | 1 ns | The drivers are slowest at ss, 125 C and 3.0 V, so the break-before-make gap stretches by the slower gate edges. |
| `switch_leg` | `ff_wcs` | opposite skew 0.233 ns | 0.2 ns | With wcs passives the leg ends carry more resistance and capacitance, while the ff switches make the rising and falling drives unequal (40.4 against 48.1 ohm), so the leg ends cross VREFB/2 further apart. |
| `stability` | `slow_m40_3v6` | no figure | 55 deg | The operating point failed (transient operating point, timestep too small). The bench did not reach an AC run, so the buffers' margins at this crossing are unknown. This is a convergence failure of the bench's seeded operating point, and it does not show on its own that the circuit is dead. |

The level shifter flips at its worst case (`slow_m40_3v6`). LEG_T0 reaches 1.1998 V high and 0.21 mV low, with 0.18 to 0.61 ns of dead time and 0.113 ns of skew, and the whole converter gives 0.026 LSB of error there. At `fast_125_3v0`, the output buffer keeps 83.8 dB of loop gain and 71.1 deg of margin at code 64, VOUT settles at 0.14984 V for code 64, and the function error is 0.076 LSB.

## Table

| Bench | Crossing | Row | Figure | Limit | Verdict |
|---|---|---|---|---|---|
| switch_leg | slow_m40_3v6 | leg_ron | 25.2615 ohm | at most 100 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_ron_down | 31.5405 ohm | at most 100 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_ron_balance | 6.27927 ohm | at most 10 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_break_before_make | 0.18079 ns | at least 0 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_dead_time | 0.611 ns | at most 1 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_skew | 0.11252 ns | at most 0.2 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_skew_opposite | 0.11252 ns | at most 0.2 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_overshoot | 0.0643738 V | at most 0.05 | missed on the schematic |
| function | fast_125_3v0 | function_typ | 0.076288 LSB | at most 1.5 | met on the schematic |
| function | fast_125_3v0 | function | 0.076288 LSB | at most 1.5 | met on the schematic |
| stability | fast_125_3v0 | pm_refbuf | 67.1485 deg | at least 55 | met on the schematic |
| stability | fast_125_3v0 | pm_outbuf | 69.9814 deg | at least 55 | met on the schematic |
| function | slow_m40_3v6 | function_typ | 0.02641067 LSB | at most 1.5 | met on the schematic |
| function | slow_m40_3v6 | function | 0.02641067 LSB | at most 1.5 | met on the schematic |
| switch_leg | slow_125 | leg_ron | 74.7232 ohm | at most 100 | met on the schematic |
| switch_leg | slow_125 | leg_ron_down | 62.4958 ohm | at most 100 | met on the schematic |
| switch_leg | slow_125 | leg_ron_balance | 12.2274 ohm | at most 10 | missed on the schematic |
| switch_leg | slow_125 | leg_break_before_make | 0.4205 ns | at least 0 | met on the schematic |
| switch_leg | slow_125 | leg_dead_time | 1.0333 ns | at most 1 | missed on the schematic |
| switch_leg | slow_125 | leg_skew | 0.17079 ns | at most 0.2 | met on the schematic |
| switch_leg | slow_125 | leg_skew_opposite | 0.1733 ns | at most 0.2 | met on the schematic |
| switch_leg | slow_125 | leg_overshoot | 0.0485374 V | at most 0.05 | met on the schematic |
| switch_leg | fast_m40 | leg_ron | 20.9979 ohm | at most 100 | met on the schematic |
| switch_leg | fast_m40 | leg_ron_down | 26.9308 ohm | at most 100 | met on the schematic |
| switch_leg | fast_m40 | leg_ron_balance | 5.93312 ohm | at most 10 | met on the schematic |
| switch_leg | fast_m40 | leg_break_before_make | 0.16435 ns | at least 0 | met on the schematic |
| switch_leg | fast_m40 | leg_dead_time | 0.4807 ns | at most 1 | met on the schematic |
| switch_leg | fast_m40 | leg_skew | 0.07264 ns | at most 0.2 | met on the schematic |
| switch_leg | fast_m40 | leg_skew_opposite | 0.14006 ns | at most 0.2 | met on the schematic |
| switch_leg | fast_m40 | leg_overshoot | 0.0638705 V | at most 0.05 | missed on the schematic |
| switch_leg | fast_125_3v0 | leg_ron | 59.4662 ohm | at most 100 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_ron_down | 54.0069 ohm | at most 100 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_ron_balance | 5.45934 ohm | at most 10 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_break_before_make | 0.36687 ns | at least 0 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_dead_time | 0.9068 ns | at most 1 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_skew | 0.11221 ns | at most 0.2 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_skew_opposite | 0.17038 ns | at most 0.2 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_overshoot | 0.0450387 V | at most 0.05 | met on the schematic |
| switch_leg | ss_bcs | leg_ron | 40.415 ohm | at most 100 | met on the schematic |
| switch_leg | ss_bcs | leg_ron_down | 33.5783 ohm | at most 100 | met on the schematic |
| switch_leg | ss_bcs | leg_ron_balance | 6.83673 ohm | at most 10 | met on the schematic |
| switch_leg | ss_bcs | leg_break_before_make | 0.3125 ns | at least 0 | met on the schematic |
| switch_leg | ss_bcs | leg_dead_time | 0.7112 ns | at most 1 | met on the schematic |
| switch_leg | ss_bcs | leg_skew | 0.0892 ns | at most 0.2 | met on the schematic |
| switch_leg | ss_bcs | leg_skew_opposite | 0.1807 ns | at most 0.2 | met on the schematic |
| switch_leg | ss_bcs | leg_overshoot | 0.065354 V | at most 0.05 | missed on the schematic |
| switch_leg | ff_wcs | leg_ron | 40.3766 ohm | at most 100 | met on the schematic |
| switch_leg | ff_wcs | leg_ron_down | 48.0544 ohm | at most 100 | met on the schematic |
| switch_leg | ff_wcs | leg_ron_balance | 7.67826 ohm | at most 10 | met on the schematic |
| switch_leg | ff_wcs | leg_break_before_make | 0.25667 ns | at least 0 | met on the schematic |
| switch_leg | ff_wcs | leg_dead_time | 0.7264 ns | at most 1 | met on the schematic |
| switch_leg | ff_wcs | leg_skew | 0.1097 ns | at most 0.2 | met on the schematic |
| switch_leg | ff_wcs | leg_skew_opposite | 0.23328 ns | at most 0.2 | missed on the schematic |
| switch_leg | ff_wcs | leg_overshoot | 0.0470629 V | at most 0.05 | met on the schematic |
| stability | slow_125 | | | | not run (no log) |
| stability | fast_m40 | pm_refbuf | 65.6736 deg | at least 55 | met on the schematic |
| stability | fast_m40 | pm_outbuf | 69.3389 deg | at least 55 | met on the schematic |
| stability | slow_m40_3v6 | pm_refbuf | | | not measured: 1 of 1 runs gave no value: at slow vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/stability_slow_m40_3v6/spec/stability/slow_vdd_3.6/run.log |
| stability | slow_m40_3v6 | pm_outbuf | | | not measured: 1 of 1 runs gave no value: at slow vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/stability_slow_m40_3v6/spec/stability/slow_vdd_3.6/run.log |
| stability | ss_bcs | | | | not run (no log) |
| stability | ff_wcs | | | | not run (no log) |
| offset | slow_125 | | | | not run (no log) |
| offset | fast_m40 | | | | not run (no log) |
| offset | fast_125_3v0 | | | | no row at this crossing |
| offset | slow_m40_3v6 | | | | not run (no log) |
| offset | ss_bcs | | | | not run (no log) |
| offset | ff_wcs | | | | not run (no log) |
| startup | slow_125 | startup | 0.05 us | at most 5 | met on the schematic |
| startup | fast_m40 | startup | 0.02213 us | at most 5 | met on the schematic |
| startup | fast_125_3v0 | startup | 0.02 us | at most 5 | met on the schematic |
| startup | slow_m40_3v6 | startup | 0.04 us | at most 5 | met on the schematic |
| startup | ss_bcs | startup | 0.01935 us | at most 5 | met on the schematic |
| startup | ff_wcs | startup | 0.05 us | at most 5 | met on the schematic |
| linearity | slow_125 | | | | not run (no log) |
| linearity | fast_m40 | | | | not run (no log) |
| linearity | fast_125_3v0 | | | | not run (no log) |
| linearity | slow_m40_3v6 | | | | not run (no log) |
| linearity | ss_bcs | | | | not run (no log) |
| linearity | ff_wcs | | | | not run (no log) |

| Bench | Crossing | Printed figures |
|---|---|---|
| switch_leg | slow_m40_3v6 | leg_high=1.1998, leg_low=0.00021437, vrefb_level=1.2, t_gd_fall=2.3896e-08..1.0391e-07, t_gu_rise=2.4446e-08..1.0452e-07, t_gub_fall=2.4782e-08..1.0489e-07, t_gu_fall=2.3921e-08..1.0394e-07, t_gub_rise=2.4248e-08..1.0426e-07, t_gd_rise=2.4437e-08..1.0444e-07, t_leg_rise=2.4439e-08..1.0451e-07, t_leg_fall=2.4428e-08..1.0444e-07, ron_up_ohm=25.262, ron_down_ohm=31.541, ron_diff_ohm=6.2793, dead_min_ns=0.18079, dead_max_ns=0.611, skew_ns=0.11252, skew_opposite_ns=0.11252, overshoot_v=0.064374 |
| function | fast_125_3v0 | vrefb_64=1.2001, vout_64=0.14984, vrefin_64=1.2, vout_code=0.15219..1.1977, error_lsb=0.076288 |
| stability | fast_125_3v0 | crossover=2.4017e+06..9.205e+06, phase_cross=-112.85..-102.01, refbuf_pm_deg=67.148, outbuf_pm_deg=69.981 |
| function | slow_m40_3v6 | vrefb_64=1.2, vout_64=0.14998, vrefin_64=1.2, vout_code=0.15233..1.1976, error_lsb=0.026411 |
| switch_leg | slow_125 | leg_high=1.1995, leg_low=0.00041201, vrefb_level=1.2, t_gd_fall=2.4422e-08..1.045e-07, t_gu_rise=2.537e-08..1.0553e-07, t_gub_fall=2.5918e-08..1.0616e-07, t_gu_fall=2.4325e-08..1.044e-07, t_gub_rise=2.4867e-08..1.0495e-07, t_gd_rise=2.5355e-08..1.0539e-07, t_leg_rise=2.5389e-08..1.0557e-07, t_leg_fall=2.5349e-08..1.0539e-07, ron_up_ohm=74.723, ron_down_ohm=62.496, ron_diff_ohm=12.227, dead_min_ns=0.4205, dead_max_ns=1.0333, skew_ns=0.17079, skew_opposite_ns=0.1733, overshoot_v=0.048537 |
| switch_leg | fast_m40 | leg_high=1.1998, leg_low=0.00022357, vrefb_level=1.1999, t_gd_fall=2.1286e-08..1.0139e-07, t_gu_rise=2.1737e-08..1.0187e-07, t_gub_fall=2.2019e-08..1.0217e-07, t_gu_fall=2.1356e-08..1.0146e-07, t_gub_rise=2.1616e-08..1.0171e-07, t_gd_rise=2.1805e-08..1.0188e-07, t_leg_rise=2.1725e-08..1.0184e-07, t_leg_fall=2.1792e-08..1.0187e-07, ron_up_ohm=20.998, ron_down_ohm=26.931, ron_diff_ohm=5.9331, dead_min_ns=0.16435, dead_max_ns=0.4807, skew_ns=0.07264, skew_opposite_ns=0.14006, overshoot_v=0.06387 |
| switch_leg | fast_125_3v0 | leg_high=1.1995, leg_low=0.00043502, vrefb_level=1.1999, t_gd_fall=2.1871e-08..1.0197e-07, t_gu_rise=2.272e-08..1.0288e-07, t_gub_fall=2.3191e-08..1.0341e-07, t_gu_fall=2.1891e-08..1.0199e-07, t_gub_rise=2.2342e-08..1.0244e-07, t_gd_rise=2.2794e-08..1.0286e-07, t_leg_rise=2.272e-08..1.0288e-07, t_leg_fall=2.2778e-08..1.0285e-07, ron_up_ohm=59.466, ron_down_ohm=54.007, ron_diff_ohm=5.4593, dead_min_ns=0.36687, dead_max_ns=0.9068, skew_ns=0.11221, skew_opposite_ns=0.17038, overshoot_v=0.045039 |
| switch_leg | ss_bcs | leg_high=1.1996, leg_low=0.00027862, vrefb_level=1.1999, t_gd_fall=2.3182e-08..1.0326e-07, t_gu_rise=2.3866e-08..1.0397e-07, t_gub_fall=2.4212e-08..1.0437e-07, t_gu_fall=2.3062e-08..1.0314e-07, t_gub_rise=2.3447e-08..1.0351e-07, t_gd_rise=2.3886e-08..1.0382e-07, t_leg_rise=2.3887e-08..1.04e-07, t_leg_fall=2.3878e-08..1.0382e-07, ron_up_ohm=40.415, ron_down_ohm=33.578, ron_diff_ohm=6.8367, dead_min_ns=0.3125, dead_max_ns=0.7112, skew_ns=0.0892, skew_opposite_ns=0.1807, overshoot_v=0.065354 |
| switch_leg | ff_wcs | leg_high=1.1997, leg_low=0.00031708, vrefb_level=1.2, t_gd_fall=2.2049e-08..1.0215e-07, t_gu_rise=2.2703e-08..1.0287e-07, t_gub_fall=2.3149e-08..1.0335e-07, t_gu_fall=2.2161e-08..1.0226e-07, t_gub_rise=2.2536e-08..1.0264e-07, t_gd_rise=2.2824e-08..1.0291e-07, t_leg_rise=2.268e-08..1.0283e-07, t_leg_fall=2.2804e-08..1.029e-07, ron_up_ohm=40.377, ron_down_ohm=48.054, ron_diff_ohm=7.6783, dead_min_ns=0.25667, dead_max_ns=0.7264, skew_ns=0.1097, skew_opposite_ns=0.23328, overshoot_v=0.047063 |
| stability | fast_m40 | crossover=2.727e+06..1.2064e+07, phase_cross=-114.33..-102.22, refbuf_pm_deg=65.674, outbuf_pm_deg=69.339 |
| offset | fast_125_3v0 | offset_mv=-0.10223 |
| startup | slow_125 | vres_30=0.1332, vrefin_30=1.2, started_30=1, last_start=1.005e-05, startup_us=0.05 |
| startup | fast_m40 | vres_30=0.09898, vrefin_30=1.2, started_30=1, last_start=1.0022e-05, startup_us=0.02213 |
| startup | fast_125_3v0 | vres_30=0.14287, vrefin_30=1.2, started_30=1, last_start=1.002e-05, startup_us=0.02 |
| startup | slow_m40_3v6 | vres_30=0.092619, vrefin_30=1.2, started_30=1, last_start=1.004e-05, startup_us=0.04 |
| startup | ss_bcs | vres_30=0.10231, vrefin_30=1.2, started_30=1, last_start=1.0019e-05, startup_us=0.01935 |
| startup | ff_wcs | vres_30=0.12864, vrefin_30=1.2, started_30=1, last_start=1.005e-05, startup_us=0.05 |
