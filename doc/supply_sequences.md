# Supply sequences

Runlad has two supplies that may come up in either order. The DVDD-present detector sits in the AVDD domain and, while DVDD is below about 0.8 V, it pulls every leg down and forces every level-shifter latch to its low state. VLAD then sits at 0 V and VOUT at its floor, whatever state the latches woke in. RST_N must be held low while DVDD ramps, so that the decoder drives code 64 by the time the detector lets the legs follow it. The bias cell's start-up branch restarts the beta multiplier when AVDD returns after a brown-out. Until the bias has started, the output buffer holds its gain node X high and its output low, so VOUT stays at its floor while AVDD ramps ahead of DVDD (design note "Output buffer: CC lifts VOUT when the first stage wakes"). VOUT stays at or below code 64's level through power-up only when AVDD is up before DVDD ramps. When DVDD comes up first, or with AVDD, VOUT rises above code 64's level while the supplies are below their ranges (203.5 LSB in the DVDD-first bench at slow on the extracted core, from `.ci/run` on commit f7bc71f, against 203.4 LSB on the schematic in the Results below).

## Benches

Each sequence is one bench on the whole converter (`spice/runlad.spice` with the mapped decoder) at the slow corner (ss, AVDD 3.0 V, DVDD 1.08 V, -40 C). A bench prints its figures only after the converter has shown itself alive at the end of the sequence: VREFB within 1 LSB of VREFIN and VOUT within 4 LSB of its code's level.

| Bench | Sequence | Figures |
|---|---|---|
| `supply_avdd_first` | AVDD ramps in 10 us, DVDD stays absent for 50 us more, then ramps in 10 us with RST_N low, RST_N released 5 us later | highest VOUT while AVDD ramps, while DVDD is absent and while DVDD ramps, VOUT against code 64 at the end |
| `supply_dvdd_first` | DVDD ramps in 10 us with RST_N low, RST_N released, AVDD ramps in 10 us from 25 us | highest VOUT from the AVDD ramp on, VOUT against code 64 at the end |
| `supply_dvdd_dip` | both supplies ramp, code 300 loaded, DVDD falls to 0.5 V in 0.1 us, stays 1 us and returns in 0.1 us | VOUT at the end of the dip, VOUT against code 300 afterwards |
| `supply_brownout` | both supplies ramp, code 300 loaded, AVDD falls to 1.0 V in 1 us, stays 10 us and returns in 1 us | time from AVDD's return until the bias is started, VOUT against code 300 afterwards |
| `supply_ramp` | both supplies ramp in 1 ms with RST_N low, RST_N released 20 us later | highest VOUT and VLAD through the ramp, start-up time after it, VOUT against code 64 |

Every figure in LSB is in units of VREFIN / 512. The bias counts as started when the voltage across its resistor (its current) is within 10% of its settled value and VREFB is within 1 LSB of VREFIN, as in the start-up bench. The settled value is the one before the brown-out, or the one at the end of the 1 ms ramp.

Every latch wakes high wherever AVDD comes up with DVDD below the detector's threshold. A 10 ohm preset on each latch holds it high while AVDD ramps and lets it go while DVDD is still below the threshold, so the detector has to pull it down. The benches start from zero with `uic`, because an operating point of the whole converter with held latches does not converge at -40 C. The DVDD-first bench has no preset, because DVDD drives every latch's inputs while AVDD ramps. The benches give every node 1 Tohm to ground (`rshunt`), without which the DVDD dip stopped with "timestep too small" at a latch node that leakage alone holds at -40 C.

The first four benches are held by rows of the project's own in `signoff/runlad.toml` at the slow corner, and the dip's rows also at the fast corner, where the detector's NMOS threshold is lowest. To run one of them, use for example:

```
signoff sim signoff/runlad.toml supply_dvdd_dip --corner slow
```

The 1 ms ramp takes about 3 CPU minutes and has no row, so sign-off does not run it. Run it with `make supply-ramp`.

## Results

All figures come from `signoff sim` runs on the schematic netlists of the leaf cells and the mapped decoder. None comes from a layout. The slow column was run again, one bench at a time, after the output buffer's start hold was added (run folders `build/signoff/hold_*`). The fast figures of the dip rows are from earlier runs and were not repeated. The fast runs of `supply_avdd_first` had the mirrored leg driver that was later set aside, so they are left out.

| Row | Figure | Limit | slow | fast |
|---|---|---|---|---|
| `supply_avdd_ramp` | `supply_avdd_first.avdd_ramp_vout_lsb` | at most 64.5 LSB | 7.97 LSB | not run again |
| `supply_dvdd_absent` | `supply_avdd_first.absent_vout_lsb` | at most 64.5 LSB | 0.615 LSB | not run again |
| `supply_dvdd_ramp` | `supply_avdd_first.dvdd_ramp_vout_lsb` | at most 64.5 LSB | 64.24 LSB | not run again |
| `supply_avdd_first_code` | `supply_avdd_first.error_lsb` | at most 1.5 LSB | 0.042 LSB | not run again |
| `supply_dvdd_first_code` | `supply_dvdd_first.error_lsb` | at most 1.5 LSB | 0.042 LSB | not run |
| `supply_dip_floor` | `supply_dvdd_dip.dip_vout_lsb` | at most 64.5 LSB | 3.52 LSB | 4.72 LSB |
| `supply_dip_code` | `supply_dvdd_dip.after_error_lsb` | at most 1.5 LSB | 0.058 LSB | 0.059 LSB |
| `supply_brownout_restart` | `supply_brownout.restart_us` | at most 5 us | 0.13 us | not run |
| `supply_brownout_code` | `supply_brownout.after_error_lsb` | at most 1.5 LSB | 0.058 LSB | not run |

Half an LSB above code 64 leaves room for the output buffer's offset and settling, while a latch left high adds at least one LSB. The 1.5 LSB on the code is the limit of the function row.

The decoder keeps its code through the 1 us dip to 0.5 V at both corners (VOUT returns to 299.94 LSB at slow and 300.06 LSB at fast). During the brown-out the bias current falls to 30% of its settled value. With the latches held high, VLAD reaches 69.7 LSB at 3.0 us, at 0.9 V of AVDD, before the detector can pull the legs down. The output buffer has no bias yet and holds VOUT below 8 LSB. Without a row, the DVDD-first bench prints 203.4 LSB of VOUT and 74.9 LSB of VLAD while AVDD ramps. That peak comes when the buffer first regulates at code 64, after its start hold has let go while VREFB still overshoots.

### 1 ms ramp

Run by `make supply-ramp` (`signoff sim signoff/runlad.toml supply_ramp --corner slow`), schematic, with the output buffer's start hold (run `build/signoff/hold_ramp_slow`), about 3 CPU minutes.

| Figure | slow |
|---|---|
| highest VOUT through the ramp (`ramp_vout_lsb`) | 64.2 LSB |
| highest VLAD through the ramp (`ramp_vlad_lsb`) | 64.0 LSB |
| start-up after the ramp (`startup_us`) | 0 us, started 763 us into the ramp |
| VOUT against code 64 (`error_lsb`) | 0.042 LSB |

## Open failures

Every row of the four supply-sequence benches is met at the slow corner. The fast column of `supply_avdd_first` has not been run since the start hold was added.
