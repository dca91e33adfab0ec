# Corner crossings

The three corners of the sign-off (tt, slow and fast) pair process, supplies, temperature and passives in one fixed way. Outside CI, each block's shortest bench also runs at crossings that move one or more of these away from its corner. The crossings are not rows of the sign-off. Every figure below comes from the drawn core `runlad_core`, extracted with C-only parasitics, with the bias, buffers and routed decoder from their netlists, except the switch-leg bench, which runs the switch array's schematic as it does in the sign-off.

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

`make crossings` ran on 2026-12-26 on commit 26f0dde, the mirrored array and the routed decoder, with the runs eight at a time (`make -j8 crossing-runs`, then `make crossings` to gather them). All 32 runs ended and were gathered, in 8.8 minutes of wall time and 56 CPU minutes. The run of the first drawn array (commit 2bae537, schematic core) is in this file's history.

## Misses and failures

| Bench | Crossing | Figure | Limit | Reading of the cause |
|---|---|---|---|---|
| `switch_leg` | every crossing but `fast_m40` | skew 0.228 to 0.457 ns | 0.2 ns | The four-unit bit legs cross later than the eight-unit legs on the same gate ramp, as at the sign-off corners (row `leg_skew`, listed). |
| `switch_leg` | every crossing | opposite skew 0.284 to 2.342 ns | 0.2 ns | The kept driver turns the pull-up on only after the level shifter's slow edge (row `leg_skew_opposite`, listed, design note sw_leg_opposite_skew). It is worst at 125 C and AVDD 3.0 V. |
| `switch_leg` | `slow_125` | on-resistance balance 12.2 ohm | 10 ohm | At ss, 125 C and AVDD 3.0 V the pull-up (74.7 ohm) loses more than the pull-down (62.5 ohm), because the PMOS and the NMOS pull-up lose more overdrive at low supply and high temperature. The leg poly is centred on the mean at typical only. |
| `linearity` | `slow_125`, `fast_125_3v0` | no figure | | The bench's own check refused the sweep: the largest distance of a leg end from its rail was 5.42 mV and 5.28 mV, against the 5 mV that the check allows. At 125 C with AVDD 3.0 V the switches' on-resistance (75 ohm at slow) times the leg current puts a leg that is fully on that far from its rail, so this is the check's margin and not a latch left half-way. |

The overshoot at `fast_m40`, 61.3 mV against 50 mV in the run of the first drawn array, now reads 46.8 mV and is met. The leg's schematic has changed since that run, and the bench prints the peak but not its node, so the change is not traced to one device.

Every other row is met at every crossing: the buffers keep 64.3 deg of margin or more, the bias starts within 0.05 us, the whole converter's error is 0.183 LSB at most at the two crossings where it runs, and DNL and INL are 0.016 and 0.046 LSB at most where they were measured. These misses are listed in `signoff/pending` under `corner_crossings`. The switch-leg misses wait on the leg driver's next revision. The two linearity runs give no figure until the switches' on-resistance at hot, low-supply corners comes down or the check is shown to need a wider margin there, and until then they stay listed.

## Table

| Bench | Crossing | Row | Figure | Limit | Verdict |
|---|---|---|---|---|---|
| switch_leg | slow_m40_3v6 | leg_ron | 25.2615 ohm | at most 100 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_ron_down | 31.5405 ohm | at most 100 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_ron_balance | 6.27927 ohm | at most 10 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_break_before_make | 0.26952 ns | at least 0 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_dead_time | 0.5552 ns | at most 1 | met on the schematic |
| switch_leg | slow_m40_3v6 | leg_skew | 0.22773 ns | at most 0.2 | missed on the schematic |
| switch_leg | slow_m40_3v6 | leg_skew_opposite | 0.28383 ns | at most 0.2 | missed on the schematic |
| switch_leg | slow_m40_3v6 | leg_overshoot | 0.0416896 V | at most 0.05 | met on the schematic |
| function | fast_125_3v0 | function_typ | 0.08571733 LSB | at most 1.5 | met on the schematic |
| function | fast_125_3v0 | function | 0.08571733 LSB | at most 1.5 | met on the schematic |
| stability | fast_125_3v0 | pm_refbuf | 65.2713 deg | at least 55 | met on the schematic |
| stability | fast_125_3v0 | pm_outbuf | 70.0942 deg | at least 55 | met on the schematic |
| function | slow_m40_3v6 | function_typ | 0.1833387 LSB | at most 1.5 | met on the schematic |
| function | slow_m40_3v6 | function | 0.1833387 LSB | at most 1.5 | met on the schematic |
| switch_leg | slow_125 | leg_ron | 74.7232 ohm | at most 100 | met on the schematic |
| switch_leg | slow_125 | leg_ron_down | 62.4958 ohm | at most 100 | met on the schematic |
| switch_leg | slow_125 | leg_ron_balance | 12.2274 ohm | at most 10 | missed on the schematic |
| switch_leg | slow_125 | leg_break_before_make | 0.51145 ns | at least 0 | met on the schematic |
| switch_leg | slow_125 | leg_dead_time | 0.8804 ns | at most 1 | met on the schematic |
| switch_leg | slow_125 | leg_skew | 0.45726 ns | at most 0.2 | missed on the schematic |
| switch_leg | slow_125 | leg_skew_opposite | 1.9262 ns | at most 0.2 | missed on the schematic |
| switch_leg | slow_125 | leg_overshoot | 0.0316612 V | at most 0.05 | met on the schematic |
| switch_leg | fast_m40 | leg_ron | 20.9979 ohm | at most 100 | met on the schematic |
| switch_leg | fast_m40 | leg_ron_down | 26.9308 ohm | at most 100 | met on the schematic |
| switch_leg | fast_m40 | leg_ron_balance | 5.93312 ohm | at most 10 | met on the schematic |
| switch_leg | fast_m40 | leg_break_before_make | 0.21478 ns | at least 0 | met on the schematic |
| switch_leg | fast_m40 | leg_dead_time | 0.4217 ns | at most 1 | met on the schematic |
| switch_leg | fast_m40 | leg_skew | 0.17552 ns | at most 0.2 | met on the schematic |
| switch_leg | fast_m40 | leg_skew_opposite | 0.6982 ns | at most 0.2 | missed on the schematic |
| switch_leg | fast_m40 | leg_overshoot | 0.0467983 V | at most 0.05 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_ron | 59.4663 ohm | at most 100 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_ron_down | 54.0069 ohm | at most 100 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_ron_balance | 5.45936 ohm | at most 10 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_break_before_make | 0.42481 ns | at least 0 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_dead_time | 0.713 ns | at most 1 | met on the schematic |
| switch_leg | fast_125_3v0 | leg_skew | 0.36291 ns | at most 0.2 | missed on the schematic |
| switch_leg | fast_125_3v0 | leg_skew_opposite | 2.3419 ns | at most 0.2 | missed on the schematic |
| switch_leg | fast_125_3v0 | leg_overshoot | 0.0425629 V | at most 0.05 | met on the schematic |
| switch_leg | ss_bcs | leg_ron | 40.415 ohm | at most 100 | met on the schematic |
| switch_leg | ss_bcs | leg_ron_down | 33.5783 ohm | at most 100 | met on the schematic |
| switch_leg | ss_bcs | leg_ron_balance | 6.83674 ohm | at most 10 | met on the schematic |
| switch_leg | ss_bcs | leg_break_before_make | 0.33484 ns | at least 0 | met on the schematic |
| switch_leg | ss_bcs | leg_dead_time | 0.6311 ns | at most 1 | met on the schematic |
| switch_leg | ss_bcs | leg_skew | 0.32643 ns | at most 0.2 | missed on the schematic |
| switch_leg | ss_bcs | leg_skew_opposite | 0.8836 ns | at most 0.2 | missed on the schematic |
| switch_leg | ss_bcs | leg_overshoot | 0.0393664 V | at most 0.05 | met on the schematic |
| switch_leg | ff_wcs | leg_ron | 40.3766 ohm | at most 100 | met on the schematic |
| switch_leg | ff_wcs | leg_ron_down | 48.0544 ohm | at most 100 | met on the schematic |
| switch_leg | ff_wcs | leg_ron_balance | 7.67825 ohm | at most 10 | met on the schematic |
| switch_leg | ff_wcs | leg_break_before_make | 0.34199 ns | at least 0 | met on the schematic |
| switch_leg | ff_wcs | leg_dead_time | 0.6092 ns | at most 1 | met on the schematic |
| switch_leg | ff_wcs | leg_skew | 0.24096 ns | at most 0.2 | missed on the schematic |
| switch_leg | ff_wcs | leg_skew_opposite | 1.4507 ns | at most 0.2 | missed on the schematic |
| switch_leg | ff_wcs | leg_overshoot | 0.0413186 V | at most 0.05 | met on the schematic |
| stability | slow_125 | pm_refbuf | 73.7983 deg | at least 55 | met on the schematic |
| stability | slow_125 | pm_outbuf | 74.4571 deg | at least 55 | met on the schematic |
| stability | fast_m40 | pm_refbuf | 64.3208 deg | at least 55 | met on the schematic |
| stability | fast_m40 | pm_outbuf | 69.4585 deg | at least 55 | met on the schematic |
| stability | slow_m40_3v6 | pm_refbuf | 73.7131 deg | at least 55 | met on the schematic |
| stability | slow_m40_3v6 | pm_outbuf | 73.8873 deg | at least 55 | met on the schematic |
| stability | ss_bcs | pm_refbuf | 65.3094 deg | at least 55 | met on the schematic |
| stability | ss_bcs | pm_outbuf | 69.9908 deg | at least 55 | met on the schematic |
| stability | ff_wcs | pm_refbuf | 73.3417 deg | at least 55 | met on the schematic |
| stability | ff_wcs | pm_outbuf | 73.7851 deg | at least 55 | met on the schematic |
| offset | slow_125 | | | | no row at this crossing |
| offset | fast_m40 | | | | no row at this crossing |
| offset | fast_125_3v0 | | | | no row at this crossing |
| offset | slow_m40_3v6 | | | | no row at this crossing |
| offset | ss_bcs | | | | no row at this crossing |
| offset | ff_wcs | | | | no row at this crossing |
| startup | slow_125 | startup | 0.05 us | at most 5 | met on the schematic |
| startup | fast_m40 | startup | 0.02 us | at most 5 | met on the schematic |
| startup | fast_125_3v0 | startup | 0.02 us | at most 5 | met on the schematic |
| startup | slow_m40_3v6 | startup | 0.04 us | at most 5 | met on the schematic |
| startup | ss_bcs | startup | 0.0194 us | at most 5 | met on the schematic |
| startup | ff_wcs | startup | 0.05 us | at most 5 | met on the schematic |
| linearity | slow_125 | dnl | | | not measured: 1 of 1 runs gave no value: at slow temp=125.0, the post of bench linearity exited with 1: runlad_meas: record /work/main/build/crossings/linearity_slow_125/spec/linearity/slow_temp_125.0/weights.dat is missing or unreadable; see build/crossings/linearity_slow_125/spec/linearity/slow_temp_125.0/post.log |
| linearity | slow_125 | inl | | | not measured: 1 of 1 runs gave no value: at slow temp=125.0, the post of bench linearity exited with 1: runlad_meas: record /work/main/build/crossings/linearity_slow_125/spec/linearity/slow_temp_125.0/weights.dat is missing or unreadable; see build/crossings/linearity_slow_125/spec/linearity/slow_temp_125.0/post.log |
| linearity | slow_125 | inl_stretch | | | not measured: 1 of 1 runs gave no value: at slow temp=125.0, the post of bench linearity exited with 1: runlad_meas: record /work/main/build/crossings/linearity_slow_125/spec/linearity/slow_temp_125.0/weights.dat is missing or unreadable; see build/crossings/linearity_slow_125/spec/linearity/slow_temp_125.0/post.log |
| linearity | fast_m40 | dnl | 0.00857318 LSB | at most 0.5 | met on the schematic |
| linearity | fast_m40 | inl | 0.0414044 LSB | at most 1 | met on the schematic |
| linearity | fast_m40 | inl_stretch | 0.0414044 LSB | at most 0.5 | met on the schematic |
| linearity | fast_125_3v0 | dnl | | | not measured: 1 of 1 runs gave no value: at fast vdd=3.0, the post of bench linearity exited with 1: runlad_meas: record /work/main/build/crossings/linearity_fast_125_3v0/spec/linearity/fast_vdd_3.0/weights.dat is missing or unreadable; see build/crossings/linearity_fast_125_3v0/spec/linearity/fast_vdd_3.0/post.log |
| linearity | fast_125_3v0 | inl | | | not measured: 1 of 1 runs gave no value: at fast vdd=3.0, the post of bench linearity exited with 1: runlad_meas: record /work/main/build/crossings/linearity_fast_125_3v0/spec/linearity/fast_vdd_3.0/weights.dat is missing or unreadable; see build/crossings/linearity_fast_125_3v0/spec/linearity/fast_vdd_3.0/post.log |
| linearity | fast_125_3v0 | inl_stretch | | | not measured: 1 of 1 runs gave no value: at fast vdd=3.0, the post of bench linearity exited with 1: runlad_meas: record /work/main/build/crossings/linearity_fast_125_3v0/spec/linearity/fast_vdd_3.0/weights.dat is missing or unreadable; see build/crossings/linearity_fast_125_3v0/spec/linearity/fast_vdd_3.0/post.log |
| linearity | slow_m40_3v6 | dnl | 0.0111044 LSB | at most 0.5 | met on the schematic |
| linearity | slow_m40_3v6 | inl | 0.0376919 LSB | at most 1 | met on the schematic |
| linearity | slow_m40_3v6 | inl_stretch | 0.0376919 LSB | at most 0.5 | met on the schematic |
| linearity | ss_bcs | dnl | 0.0164045 LSB | at most 0.5 | met on the schematic |
| linearity | ss_bcs | inl | 0.0464058 LSB | at most 1 | met on the schematic |
| linearity | ss_bcs | inl_stretch | 0.0464058 LSB | at most 0.5 | met on the schematic |
| linearity | ff_wcs | dnl | 0.013871 LSB | at most 0.5 | met on the schematic |
| linearity | ff_wcs | inl | 0.0431986 LSB | at most 1 | met on the schematic |
| linearity | ff_wcs | inl_stretch | 0.0431986 LSB | at most 0.5 | met on the schematic |

| Bench | Crossing | Printed figures |
|---|---|---|
| switch_leg | slow_m40_3v6 | leg_high=1.1998, leg_low=0.00021437, vrefb_level=1.2, t_gd_fall=2.2819e-08..1.0291e-07, t_gu_rise=2.3227e-08..1.0346e-07, t_gub_fall=2.372e-08..1.0401e-07, t_gu_fall=2.2589e-08..1.0268e-07, t_gub_rise=2.304e-08..1.0314e-07, t_gd_rise=2.332e-08..1.0342e-07, t_leg_rise=2.3205e-08..1.0341e-07, t_leg_fall=2.3261e-08..1.0336e-07, ron_up_ohm=25.262, ron_down_ohm=31.541, ron_diff_ohm=6.2793, dead_min_ns=0.26952, dead_max_ns=0.5552, skew_ns=0.22773, skew_opposite_ns=0.28383, overshoot_v=0.04169 |
| function | fast_125_3v0 | vrefb_64=1.2001, vout_64=0.14984, vrefin_64=1.2, vout_code=0.15217..1.1978, error_lsb=0.085717 |
| stability | fast_125_3v0 | crossover=2.3913e+06..9.0959e+06, phase_cross=-114.73..-103.26, refbuf_pm_deg=65.271, outbuf_pm_deg=70.094 |
| function | slow_m40_3v6 | vrefb_64=1.2, vout_64=0.15043, vrefin_64=1.2, vout_code=0.15233..1.1979, error_lsb=0.18334 |
| switch_leg | slow_125 | leg_high=1.1995, leg_low=0.00041201, vrefb_level=1.2, t_gd_fall=2.5388e-08..1.055e-07, t_gu_rise=2.6062e-08..1.0638e-07, t_gub_fall=2.684e-08..1.0731e-07, t_gu_fall=2.3109e-08..1.0321e-07, t_gub_rise=2.3906e-08..1.0401e-07, t_gd_rise=2.4429e-08..1.0453e-07, t_leg_rise=2.6079e-08..1.0641e-07, t_leg_fall=2.4365e-08..1.0448e-07, ron_up_ohm=74.723, ron_down_ohm=62.496, ron_diff_ohm=12.227, dead_min_ns=0.51145, dead_max_ns=0.8804, skew_ns=0.45726, skew_opposite_ns=1.9262, overshoot_v=0.031661 |
| switch_leg | fast_m40 | leg_high=1.1998, leg_low=0.00022357, vrefb_level=1.1999, t_gd_fall=2.2224e-08..1.0232e-07, t_gu_rise=2.2525e-08..1.0274e-07, t_gub_fall=2.2933e-08..1.0318e-07, t_gu_fall=2.1341e-08..1.0144e-07, t_gub_rise=2.1704e-08..1.018e-07, t_gd_rise=2.1929e-08..1.0203e-07, t_leg_rise=2.2498e-08..1.0268e-07, t_leg_fall=2.1879e-08..1.0198e-07, ron_up_ohm=20.998, ron_down_ohm=26.931, ron_diff_ohm=5.9331, dead_min_ns=0.21478, dead_max_ns=0.4217, skew_ns=0.17552, skew_opposite_ns=0.6982, overshoot_v=0.046798 |
| switch_leg | fast_125_3v0 | leg_high=1.1995, leg_low=0.00043502, vrefb_level=1.1999, t_gd_fall=2.4658e-08..1.0477e-07, t_gu_rise=2.5185e-08..1.0548e-07, t_gub_fall=2.5842e-08..1.0625e-07, t_gu_fall=2.1957e-08..1.0206e-07, t_gub_rise=2.2626e-08..1.0273e-07, t_gd_rise=2.3063e-08..1.0317e-07, t_leg_rise=2.5173e-08..1.0545e-07, t_leg_fall=2.2996e-08..1.0311e-07, ron_up_ohm=59.466, ron_down_ohm=54.007, ron_diff_ohm=5.4594, dead_min_ns=0.42481, dead_max_ns=0.713, skew_ns=0.36291, skew_opposite_ns=2.3419, overshoot_v=0.042563 |
| switch_leg | ss_bcs | leg_high=1.1996, leg_low=0.00027862, vrefb_level=1.1999, t_gd_fall=2.3217e-08..1.0331e-07, t_gu_rise=2.3702e-08..1.0394e-07, t_gub_fall=2.4196e-08..1.0454e-07, t_gu_fall=2.2172e-08..1.0227e-07, t_gub_rise=2.2702e-08..1.028e-07, t_gd_rise=2.3044e-08..1.0314e-07, t_leg_rise=2.3731e-08..1.0399e-07, t_leg_fall=2.2999e-08..1.0311e-07, ron_up_ohm=40.415, ron_down_ohm=33.578, ron_diff_ohm=6.8367, dead_min_ns=0.33484, dead_max_ns=0.6311, skew_ns=0.32643, skew_opposite_ns=0.8836, overshoot_v=0.039366 |
| switch_leg | ff_wcs | leg_high=1.1997, leg_low=0.00031708, vrefb_level=1.2, t_gd_fall=2.3818e-08..1.0393e-07, t_gu_rise=2.4257e-08..1.0454e-07, t_gub_fall=2.4903e-08..1.0523e-07, t_gu_fall=2.204e-08..1.0214e-07, t_gub_rise=2.2589e-08..1.0269e-07, t_gd_rise=2.2947e-08..1.0305e-07, t_leg_rise=2.4207e-08..1.0443e-07, t_leg_fall=2.2873e-08..1.0298e-07, ron_up_ohm=40.377, ron_down_ohm=48.054, ron_diff_ohm=7.6783, dead_min_ns=0.34199, dead_max_ns=0.6092, skew_ns=0.24096, skew_opposite_ns=1.4507, overshoot_v=0.041319 |
| stability | slow_125 | crossover=1.6879e+06..6.1528e+06, phase_cross=-106.2..-94.93, refbuf_pm_deg=73.798, outbuf_pm_deg=74.457 |
| stability | fast_m40 | crossover=2.7144e+06..1.1899e+07, phase_cross=-115.68..-103.48, refbuf_pm_deg=64.321, outbuf_pm_deg=69.459 |
| stability | slow_m40_3v6 | crossover=1.9219e+06..8.2206e+06, phase_cross=-106.29..-94.058, refbuf_pm_deg=73.713, outbuf_pm_deg=73.887 |
| stability | ss_bcs | crossover=2.696e+06..1.1403e+07, phase_cross=-114.69..-102.72, refbuf_pm_deg=65.309, outbuf_pm_deg=69.991 |
| stability | ff_wcs | crossover=1.72e+06..6.2503e+06, phase_cross=-106.66..-95.037, refbuf_pm_deg=73.342, outbuf_pm_deg=73.785 |
| offset | slow_125 | offset_mv=-0.077329 |
| offset | fast_m40 | offset_mv=-0.065187 |
| offset | fast_125_3v0 | offset_mv=-0.10661 |
| offset | slow_m40_3v6 | offset_mv=-0.057108 |
| offset | ss_bcs | offset_mv=-0.06779 |
| offset | ff_wcs | offset_mv=-0.07996 |
| startup | slow_125 | vres_30=0.1332, vrefin_30=1.2, started_30=1, last_start=1.005e-05, startup_us=0.05 |
| startup | fast_m40 | vres_30=0.09898, vrefin_30=1.2, started_30=1, last_start=1.002e-05, startup_us=0.02 |
| startup | fast_125_3v0 | vres_30=0.14287, vrefin_30=1.2, started_30=1, last_start=1.002e-05, startup_us=0.02 |
| startup | slow_m40_3v6 | vres_30=0.092619, vrefin_30=1.2, started_30=1, last_start=1.004e-05, startup_us=0.04 |
| startup | ss_bcs | vres_30=0.10231, vrefin_30=1.2, started_30=1, last_start=1.0019e-05, startup_us=0.0194 |
| startup | ff_wcs | vres_30=0.12864, vrefin_30=1.2, started_30=1, last_start=1.005e-05, startup_us=0.05 |
| linearity | fast_m40 | dnl_lsb=0.0085732, inl_lsb=0.041404 |
| linearity | slow_m40_3v6 | dnl_lsb=0.011104, inl_lsb=0.037692 |
| linearity | ss_bcs | dnl_lsb=0.016404, inl_lsb=0.046406 |
| linearity | ff_wcs | dnl_lsb=0.013871, inl_lsb=0.043199 |
