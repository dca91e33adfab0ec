# Runlad

Runlad is a 9-bit voltage-identification DAC on IHP SG13G2. It sets the reference of a processor's core-supply regulator from a code written by the power manager. With the 1.2 V reference the output runs from 0.150 V at code 64 to 1.198 V at code 511 in steps of 2.34 mV, into 10 pF.

The converter is a segmented R-2R ladder: the three MSBs drive seven equal thermometer legs and the six LSBs stay binary. Every leg is sized by the reciprocity theorem, and each leg's poly is shortened by its own switch's on-resistance, so the unsymmetric ladder and its switches are designed together. `doc/design_note.rst` derives every leg.

```
 CODE[8:0] LOAD CLK RST_N          VREFIN (1.2 V, 1 kohm source)
        |  (DVDD)                        |
   +----v-----+  THERM[6:0]        +-----v-----+
   | decoder  |  BIN[5:0]          |  refbuf   |--> VREFB (sensed at the ladder)
   +----+-----+                    +-----------+     |
        |                                            |
   +----v------------------------------------------v-+
   | switch_array: 14 x sw_leg (level shifter and     |
   | break-before-make driver) with 8 x sw_unit each, |
   | DVDD-present detector, 25 pF VREFB decoupling    |
   +----+---------------------------------------------+
        | 14 leg ends
   +----v-----+  VLAD   +-----------+
   |  ladder  |-------->|  outbuf   |--> VOUT (10 pF)
   +----------+         +-----------+
   bias: beta multiplier with start-up, feeds refbuf and outbuf
```

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply, switch drivers |
| DVDD | supply | 1.08 to 1.32 V | decoder and level-shifter inputs |
| VSS | ground | 0 V | one ground for both supplies |
| VREFIN | input | 1.2 V | reference, from a source of 1 kohm |
| CODE[8:0] | input | DVDD logic | code |
| LOAD | input | DVDD logic | takes CODE on the next rising CLK edge |
| CLK | input | DVDD logic | update clock, 50 MHz at most |
| RST_N | input | DVDD logic | active low, sets code 64; hold it low while DVDD ramps |
| VOUT | output | 0.15 to 1.2 V | buffered output, 10 pF load |

## Results

Every figure below comes from one `make signoff` in the project (both configurations side by side, not a clean clone) on commit 48502e4, 25 December 2026. The ladder, the switch array and the VREFB capacitor are simulated from the drawn core `runlad_core`, extracted with C-only parasitics; the bias, both buffers and the mapped decoder come from their schematic netlists, and the switch-leg rows from the switch array's schematic. Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 125 C). Its table is build/signoff/runlad/spec/table.md, which is not committed.

| Row | Limit | Least | Worst | Where |
|---|---|---|---|---|
| Whole converter, written codes | at most 1.5 LSB | 0.025 LSB | 0.055 LSB | slow |
| DNL, codes 16 to 511, from the 56 segment weights | at most 0.5 LSB | 0.0046 LSB | 0.032 LSB | fast |
| DNL, 20 mismatch samples at each corner | at most 0.5 LSB | 0.044 LSB | 0.183 LSB | fast, sample 14 |
| INL, endpoint fit, from the segment weights | at most 1 LSB | 0.016 LSB | 0.060 LSB | fast |
| INL, 20 mismatch samples at each corner | at most 1 LSB | 0.049 LSB | 0.178 LSB | slow, sample 11 |
| DNL of the full 512-code sweep | at most 0.5 LSB | 0.0023 LSB | 0.023 LSB | fast |
| INL of the full 512-code sweep | at most 1 LSB | 0.013 LSB | 0.053 LSB | fast |
| Sweep against segment weights, DNL(k) and INL(k) apart | 0.05 and 0.1 LSB | | 0.016 LSB | fast |
| Output buffer offset, 30 samples at tt | within 5 mV | -1.84 mV | 0.94 mV | tt, sample 12 |
| Settling, 64 to 511 into 10 pF | at most 2 us | 0.38 us | 0.60 us | slow |
| Reference buffer phase margin, 25 pF on VREFB | at least 55 deg | 73.9 deg | 66.0 deg | fast |
| Output buffer phase margin | at least 55 deg | 73.6 deg | 70.2 deg | fast |
| Start-up after a 10 us ramp | at most 5 us | 0.03 us | 0.04 us | slow |
| Supply current, worst code | at most 0.8 mA | 0.532 mA | | tt only |
| Midscale glitch impulse (stretch) | at most 5 pV s | 577.4 pV s | 686.7 pV s | fast, missed |
| Switch on-resistance, pull-up and pull-down (schematic) | at most 100 ohm | 36.6 and 39.1 ohm | | tt only |
| Pull-up against pull-down (schematic) | at most 10 ohm | 2.5 ohm | 7.7 ohm | fast |
| Dead time (schematic) | 0 to 1 ns | 0.32 ns | 0.63 ns | slow |
| Leg-to-leg skew, same direction (schematic) | at most 0.2 ns | 0.242 ns | 0.325 ns | slow, missed |
| Rising against falling legs (schematic) | at most 0.2 ns | 0.88 ns | 1.45 ns | fast, missed |
| Device voltage above AVDD (schematic) | at most 50 mV | 37 mV | 43 mV | fast |
| VLAD while DVDD ramps, latches woken high | at most 64.5 LSB | 64.05 LSB | 64.08 LSB | fast |
| VOUT while AVDD ramps, latches held high | at most 64.5 LSB | | 8.0 LSB | slow |
| VOUT with AVDD up and DVDD absent | at most 64.5 LSB | | 0.6 LSB | slow |
| VOUT during a 1 us DVDD dip to 0.5 V | at most 64.5 LSB | 3.6 LSB | 4.8 LSB | fast |
| Restart after a 10 us AVDD brown-out to 1.0 V | at most 5 us | | 0.13 us | slow |

The drawn core itself passes its own configuration, `signoff/runlad_core.toml`, in the same run: DRC clean and LVS matched on the core and each of its cells, the eleven wiring rows met, DNL on the extracted core 0.032 LSB at worst (fast), the planted narrow strap caught, and the verdict SIGNOFF PASS. The core measures 450 um by 540.9 um (243,390 um2, doc/core_layout.md).

The glitch row is a stretch row and is not met; the extracted core's wiring capacitance raised it from 391 to 446 pV s on the schematic to 577 to 687 pV s. The two skew rows are missed and listed in `signoff/pending` with their reasons and the attempts of design note sw_leg_opposite_skew. The rows of the full sweep, its agreement with the segment weights, the VREFB current's peak, the switch leg and the supply sequences are the project's own, in `signoff/runlad.toml`. The model, the logic bench and the decoder's flow are not built yet, so their rows are not measured. They stand in `signoff/pending` with every other open item.

## Building and checking

You need the machine's EDA tools (ngspice, xschem, Yosys, the IHP SG13G2 PDK under `PDK_ROOT`) and `signoff`, the project's sign-off tool. `signoff` judges every figure against the locked limits in `signoff/runlad.limits.toml`; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of what is not met or not built yet.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, maps the decoder and runs the whole converter at typical (`signoff sim signoff/runlad.toml function --corner tt`) |
| `make check` | runs the measurement's own tests (`tests/meas.test`, tcltest) and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Debian packages it uses, builds everything from source and calls `make check`, which runs the two sign-off configurations side by side, then prints `signoff/pending` and its own time. The clean-clone CI time is given under "CI time" below. In the `make signoff` of commit 48502e4 (8 cores, nothing else running), `signoff/runlad.toml` took 23.0 minutes: 1096 s in its spec step and 284 s in its planted faults, while `signoff/runlad_core.toml` ran beside it in about 6 minutes. The runs of each bench of `signoff/runlad.toml` in that run, each on one thread, took (wall time of each run folder, summed; eight runs share the cores, so a run takes longer than it would alone):

| Bench | Runs | Summed | Longest run |
|---|---|---|---|
| linearity (segment weights, nominal and 20 mismatch samples a corner) | 63 | 34.3 min | 0.9 min |
| function | 3 | 19.0 min | 6.5 min |
| supply | 1 | 11.4 min | 11.4 min |
| linearity_sweep (all 512 codes and the weights, nominal) | 3 | 10.4 min | 4.4 min |
| glitch | 3 | 8.9 min | 3.1 min |
| stability | 3 | 8.1 min | 2.7 min |
| settling | 3 | 7.8 min | 2.7 min |
| supply_dvdd_dip | 2 | 7.2 min | 3.6 min |
| offset | 30 | 5.4 min | 0.2 min |
| startup | 3 | 4.0 min | 1.4 min |
| supply_brownout | 1 | 3.8 min | 3.8 min |
| supply_avdd_first | 1 | 3.0 min | 3.0 min |
| supply_dvdd_first | 1 | 2.1 min | 2.1 min |
| switch_leg | 3 | 2.0 min | 0.7 min |
| wake | 3 | 1.1 min | 0.4 min |

The simulations run on KLU with 1 Tohm from every node to ground, because the extracted core's coupling capacitance made SPARSE's DC sweeps about five times slower (design note extracted_core_solver).

### CI time

`.ci/run` on a clean clone of commit 42f1aed, with the shared folder beside it and an empty HOME, took 1502 s on 8 cores and ended with rc 0. In it, `signoff/runlad.toml` ended SIGNOFF OPEN (spec 33 of 41 in 1188 s, every miss in `signoff/pending`; faults 4 of 4 caught in 296 s), and `signoff/runlad_core.toml` ended SIGNOFF PASS (DRC, LVS, extraction, its 13 rows and its planted fault). Its figures equal those of the table above.

To work on one bench at one corner, run for example `signoff sim signoff/runlad.toml settling --corner tt`.

## Layout of the project

| Folder | Holds |
|---|---|
| `xschem/` | leaf schematics and symbols (`ladder`, `sw_leg`, `sw_unit`, `refbuf`, `outbuf`, `bias`), the ladder's writer with its unit table (`ladder_gen.tcl`, `ladder_table.tcl`), and `xschemrc` |
| `spice/` | `switch_array.spice`, the DVDD-present detector `dvdd_detect.spice`, the top level `runlad.spice`, the drawn core `runlad_core.spice` and the leg cells' `leg_cell.spice`, written by hand |
| `layout/` | the Magic scripts of the drawn core `runlad_core`, the switch cells, the leg driver, the leg cells and the detector `dvdd_detect`, and their helpers (`make layout`, doc/core_layout.md) |
| `rtl/` | the decoder in SystemVerilog |
| `flow/` | the decoder's mapping onto the sg13g2 standard cells (`make decoder-netlist`) |
| `meas/` | the Tcl measurement of DNL, INL, settling time and glitch impulse |
| `benches/` | ngspice decks, one for each bench that the limits name, the switch-leg and wake benches, the full linearity sweep (`linearity_sweep.sp`), the DC code sweep (`code_sweep.spice` and `code_sweep_loops.spice`, written by `code_sweep_gen.tcl`), and the linearity benches' shared parts (`segment_weights.inc`, `measured_points.inc`) |
| `signoff/` | the configuration, the copy of the locked limits and `pending` |
| `tests/` | the measurement's tests, their generated cases in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design note, design review, the drawn core's guide, the supply sequences and the notes on design failures |

## Measurement

`meas/runlad_meas.tcl` reads a record and prints its figure as `name = value`:

```
tclsh meas/runlad_meas.tcl weights RECORD -vref 1.2          # 56 segment weights (code, VLAD, VREFB current): dnl_lsb, inl_lsb
tclsh meas/runlad_meas.tcl compare SWEEP WEIGHTS -vref 1.2   # every code against the weights: dnl_lsb, inl_lsb, dnl_diff_lsb, inl_diff_lsb, iref_missed_ua
tclsh meas/runlad_meas.tcl linearity RECORD -vref 1.2        # every code (code, VLAD): dnl_lsb, inl_lsb
tclsh meas/runlad_meas.tcl settling RECORD -vref 1.2         # time, VOUT, CLK: settle_us
tclsh meas/runlad_meas.tcl glitch RECORD -vref 1.2           # time, VOUT, reference, CLK, VREFB, VREFIN, ideal step, LEG_T3, LEG_B0..5: impulse_pvs, vrefb_peak_lsb, vrefb_area_pvs, leg_delay_ns
```

It exits non-zero with a message on a missing, truncated, garbled, flat or dead record, or on a value that is not a finite number, and never prints a figure for one. DNL and INL use the endpoint fit over codes 16 to 511.

The linearity bench simulates 56 operating points: each thermometer segment's base code 64 J and each of the six bits alone on it. `weights` takes each bit's weight in each segment as its step above the base and builds V(k) for all 512 codes by superposition within the segment, so its DNL and INL are built from simulated segment weights. `compare` reads the full sweep of the `linearity_sweep` bench beside the weights taken in the same run, fits both curves at their end points, and prints the largest difference of DNL(k) and of INL(k) over the codes. It also prints how far the largest VREFB current of the sweep lies above the largest at the supply bench's codes 64 J + B (B in 0, 21, 31, 32, 43 and 63), which is zero when the peak is one of them.

Settling runs from the last rising CLK edge to the last time VOUT lies more than 1.17 mV from its value 5 us later, which must be the loaded code's level within 2 LSB. The glitch impulse is the larger lobe of VOUT minus a reference buffer's clean 1 LSB step, which the bench launches as the switching legs cross VREFB/2, so the converter's latency is not counted.
