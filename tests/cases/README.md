# Measurement test cases

`tests/meas.test` writes every record in this folder each time it runs, so the records are not kept in the repository.

A glitch record has fourteen columns, as the glitch bench writes them: time, VOUT, the reference buffer's output, CLK, VREFB, VREFIN, the reference's ideal step, LEG_T3 and LEG_B0 to LEG_B5. The test records step one LSB up at each odd CLK edge and down at each even one, with LEG_T3 rising and the bit legs falling about their crossing of VREFB/2.

| Record | Holds | Expected |
|---|---|---|
| `glitch_delayed_clean.txt` | legs, reference and VOUT all step 3.2 ns after the CLK edge | impulse near 0, leg delay 3.7 ns |
| `glitch_launched_at_clock.txt` | the same, with the reference launched at the CLK edge | error |
| `glitch_delay_first.txt`, `glitch_delay_second.txt` | leg delays of 4 and 2 ns in both orders | leg delay 4.5 ns |
| `glitch_close_first.txt`, `glitch_close_second.txt` | two changes 1.5 us apart, glitches of 30 and 10 pV s in both orders | both changes measured, 30 pV s |
| `glitch_skew.txt` | bit legs crossing 1.5 ns after LEG_T3 | skew 1.5 ns, impulse near 0 |
| `glitch_skew_first.txt`, `glitch_skew_second.txt` | skews of 2.9 and 1.1 ns in both orders, the bits late and then early | skew 2.9 ns |
| `glitch_bits_still.txt` | LEG_T3 switches, the bit legs never do | error |
| `glitch_legs_still.txt` | legs that never switch | error |
| `glitch_old_record.txt` | the four columns of the earlier record | error |
| `glitch_garbled.txt` | a VREFB value that is not a number | error |
| `glitch_vrefb_kick.txt` | a 200 pV s dip on VREFB with 0.3 mV of offset | 200 pV s, peak 1.44 LSB |
| `glitch_vrefb_first.txt`, `glitch_vrefb_second.txt` | dips of 300 and 100 pV s in both orders | 300 pV s |
| `glitch_vrefb_dip.txt`, `glitch_vrefb_overshoot.txt` | a dip and an overshoot of 250 and 100 pV s in both orders | 250 pV s |
| `glitch_vrefb_shift.txt` | VREFB 20 uV higher at code 256 | no lobe |
| `glitch_vrefb_load_edge.txt` | a 500 pV s dip at a load edge, 100 pV s at the change | 100 pV s |

The peak of a VREFB kick of area A is A / (20 ns e), and the sampled CLK crosses half its swing 0.5 ns before each edge, so every leg delay reads 0.5 ns long.

`tests/model_fit.test` writes its DC records here too: `NAME_points.txt` holds code, VLAD and VREFB current as the model bench's DC sweep writes them, and `NAME_outputs.txt` holds code and VOUT. They come from an ideal ladder with a known gain error, offset and floor, with a slip added where a case needs one. Its parameter-file cases (`round_trip_params.txt`, `garbled_params.txt`) are in the form of `model/runlad_params.svh`. Its step records are built in memory from the model's own step equations and are not written.

## Flow report cases

`tests/flow.test` writes its cases here too: the detailed router's report and log (`route_*`), the routing log's antenna counts with the antenna report (`antenna_*`) and KLayout report databases (`drc_*`).

| Case | Holds | Expected |
|---|---|---|
| `route_three.rpt`, `route_three.log` | three violations, the log's passes at 10 and 3 | 3 |
| `route_clean.rpt`, `route_clean.log` | an empty report after passes at 10 and 0 | 0 |
| `route_disagrees.log` | a last pass at 6 beside the three listed | error |
| `route_garbled.rpt` | a line before the first violation | error |
| `route_no_count.log` | no violation count | error |
| `antenna_two_zero.log`, `antenna_zero_two.log` | checks of 2 and 0 in both orders | the last, 0 and 2 |
| `antenna_zero.log` with `antenna_two.log` | a count of 0 beside a report that lists a net | error |
| `drc_three.lyrdb`, `drc_empty.lyrdb` | three items and none | 3 and 0 |
| `drc_truncated.lyrdb` | a database cut short | error |

A missing report fails in each of the three counts.

`tests/gradient.test` writes the unit tables of the gradient bench here too, as `units_*.txt`. Each holds the 34 ladder units 12.5 um apart in one row at y = 400 um, with the lengths of the unit table.

| Table | Holds | Expected |
|---|---|---|
| `units_full.txt` | every unit | 34 units read back |
| `units_garbled.txt` | a length of `9x5.64` | error |
| `units_short.txt` | 33 units | error |
| `units_twice.txt` | RT0A twice | error |
| `units_scale.txt` | every unit, with RT0A scaled by 1.01 and RB4B by 0.99 in the test | 96.96 and 94.3173 um |
| `units_length.txt` | RT1B drawn 59.58 um long, the netlist 95.64 um | error |

The extracted netlists of the same tests are built in memory, with the units in reverse order and a dummy at each end.
