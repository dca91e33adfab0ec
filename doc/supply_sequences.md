# Supply sequences

Runlad has two supplies that may come up in either order. The DVDD-present detector sits in the AVDD domain and, while DVDD is below about 0.8 V, it pulls every leg down and forces every level-shifter latch to its low state. VLAD then sits at 0 V and VOUT at its floor, whatever state the latches woke in. RST_N must be held low while DVDD ramps, so that the decoder drives code 64 by the time the detector lets the legs follow it. The bias cell's start-up branch restarts the beta multiplier when AVDD returns after a brown-out.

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

All figures come from `signoff sim` runs on the schematic netlists of the leaf cells and the mapped decoder. None comes from a layout. The four rows of `supply_avdd_first` were run again at the slow and fast corners after the output buffer's pull-up gate was filtered and after the switch legs with mirrored drivers were merged. The other rows are from the earlier runs and were not repeated.

| Row | Figure | Limit | slow | fast |
|---|---|---|---|---|
| `supply_avdd_ramp` | `supply_avdd_first.avdd_ramp_vout_lsb` | at most 64.5 LSB | 675.9 LSB, missed | 697.9 LSB, missed |
| `supply_dvdd_absent` | `supply_avdd_first.absent_vout_lsb` | at most 64.5 LSB | 515.8 LSB, missed | 514.9 LSB, missed |
| `supply_dvdd_ramp` | `supply_avdd_first.dvdd_ramp_vout_lsb` | at most 64.5 LSB | 64.24 LSB | 64.48 LSB |
| `supply_avdd_first_code` | `supply_avdd_first.error_lsb` | at most 1.5 LSB | 0.042 LSB | 0.023 LSB |
| `supply_dvdd_first_code` | `supply_dvdd_first.error_lsb` | at most 1.5 LSB | 0.043 LSB | not run |
| `supply_dip_floor` | `supply_dvdd_dip.dip_vout_lsb` | at most 64.5 LSB | 3.48 LSB | 4.72 LSB |
| `supply_dip_code` | `supply_dvdd_dip.after_error_lsb` | at most 1.5 LSB | 0.056 LSB | 0.059 LSB |
| `supply_brownout_restart` | `supply_brownout.restart_us` | at most 5 us | 0.28 us | not run |
| `supply_brownout_code` | `supply_brownout.after_error_lsb` | at most 1.5 LSB | 0.056 LSB | not run |

Half an LSB above code 64 leaves room for the output buffer's offset and settling, while a latch left high adds at least one LSB. The 1.5 LSB on the code is the limit of the function row.

The decoder keeps its code through the 1 us dip to 0.5 V at both corners (VOUT returns to 299.94 LSB at slow and 300.06 LSB at fast). During the brown-out the bias current falls to 30% of its settled value. With the latches held high, VLAD reaches 68.4 LSB at about 0.9 V of AVDD, before the detector can pull the legs down, while VREFB is only 0.28 V and VOUT stays below 30 mV. Without a row, the DVDD-first bench prints 244.4 LSB of VOUT and 67.5 LSB of VLAD while AVDD ramps.

### 1 ms ramp

Run by `make supply-ramp` (`signoff sim signoff/runlad.toml supply_ramp --corner slow`), schematic, 3.1 CPU minutes.

| Figure | slow |
|---|---|
| highest VOUT through the ramp (`ramp_vout_lsb`) | 220.4 LSB |
| highest VLAD through the ramp (`ramp_vlad_lsb`) | 64.0 LSB |
| start-up after the ramp (`startup_us`) | 0 us, started 763 us into the ramp |
| VOUT against code 64 (`error_lsb`) | 0.043 LSB |

## Open failures

The output buffer no longer jumps while AVDD ramps. Its pull-up source now turns on about a microsecond after the bias starts, once the first stage can hold the output (design note "Output buffer: VOUT jumps while AVDD ramps"). In the row's deck at the slow corner, VOUT stays at or below 0.045 V through the bias start, where it reached 0.774 V without the filter.

The rows `supply_avdd_ramp` and `supply_dvdd_absent` are missed all the same, because VLAD now follows VREFB while the preset holds the latches high, up to 11 us, and VOUT follows VLAD. This came with the switch legs' mirrored drivers and is described in the design note "Switch legs follow woken latches while AVDD ramps". Until it is mended, both rows are missed.
