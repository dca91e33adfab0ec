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
