# Runlad

Runlad is a 9-bit voltage-identification DAC on IHP SG13G2. It sets the reference of a processor's core-supply regulator from a code written by the power manager. With the 1.2 V reference the output runs from 0.150 V at code 64 to 1.198 V at code 511 in steps of 2.34 mV, into 10 pF.

The converter is a segmented R-2R ladder: the three MSBs drive seven equal thermometer legs and the six LSBs stay binary. Every leg is sized by the reciprocity theorem, and each leg's poly is shortened by its own switch's on-resistance, so the unsymmetric ladder and its switches are designed together. `doc/design_note.rst` derives every leg. The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, characteristics over corners and mismatch, the digital interface, the model and its plots.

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

Every figure below comes from one `make signoff` in the project (both configurations side by side, not a clean clone) on commit 328ac5b, 26 December 2026. The ladder, the switch array and the VREFB capacitor are simulated from the drawn core `runlad_core`, extracted with C-only parasitics; the bias and both buffers come from their schematic netlists, the decoder from its routed netlist, and the switch-leg rows from the switch array's schematic. Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 125 C). Its table is build/signoff/runlad/spec/table.md, which is not committed. The datasheet (doc/datasheet.md) gives the same figures with their plots.

| Row | Limit | Least | Worst | Where |
|---|---|---|---|---|
| Whole converter, written codes | at most 1.5 LSB | 0.047 LSB | 0.178 LSB | slow |
| DNL, codes 16 to 511, from the 56 segment weights | at most 0.5 LSB | 0.0046 LSB | 0.032 LSB | fast |
| DNL, 20 mismatch samples at each corner | at most 0.5 LSB | 0.045 LSB | 0.206 LSB | slow, sample 12 |
| INL, endpoint fit, from the segment weights | at most 1 LSB | 0.016 LSB | 0.060 LSB | fast |
| INL, 20 mismatch samples at each corner | at most 1 LSB | 0.052 LSB | 0.231 LSB | fast, sample 12 |
| DNL of the full 512-code sweep | at most 0.5 LSB | 0.0023 LSB | 0.023 LSB | fast |
| INL of the full 512-code sweep | at most 1 LSB | 0.013 LSB | 0.053 LSB | fast |
| Sweep against segment weights, DNL(k) and INL(k) apart | 0.05 and 0.1 LSB | | 0.016 LSB | fast |
| Output buffer offset, 30 samples at tt | within 5 mV | -1.84 mV | 0.94 mV | tt, sample 12 |
| Settling, 64 to 511 into 10 pF | at most 2 us | 0.38 us | 0.60 us | slow |
| Reference buffer phase margin, 25 pF on VREFB | at least 55 deg | 73.9 deg | 65.3 deg | fast |
| Output buffer phase margin | at least 55 deg | 73.6 deg | 70.2 deg | fast |
| Start-up after a 10 us ramp | at most 5 us | 0.03 us | 0.04 us | slow |
| Supply current, worst code (235) | at most 0.8 mA | 0.531 mA | | tt only |
| Midscale glitch impulse (stretch) | at most 5 pV s | 569.2 pV s | 676.6 pV s | fast, missed |
| Model against transistors, 32 codes | at most 0.5 LSB | 0.0038 LSB | 0.0135 LSB | fast |
| Model settling against transistors (own row) | at most 0.1 us | 0.0010 us | 0.0017 us | slow |
| Committed model parameters against the fresh set (own rows) | 0.05 LSB and 5% | | 9.4e-7 LSB and 1.9e-7% | |
| Logic bench failures, 63,290 checks | 0 | | 0 | tt only |
| Unknown outputs after reset | 0 | | 0 | tt only |
| Decoder setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | | 7.81 and 0.19 ns | slow and fast |
| Decoder routing, rule and antenna violations | 0 | | 0 | |
| Switch on-resistance, pull-up and pull-down (schematic) | at most 100 ohm | 36.6 and 39.1 ohm | | tt only |
| Pull-up against pull-down (schematic) | at most 10 ohm | 2.5 ohm | 7.7 ohm | fast |
| Dead time (schematic) | 0 to 1 ns | 0.32 ns | 0.63 ns | slow |
| Leg-to-leg skew, same direction (schematic) | at most 0.2 ns | 0.242 ns | 0.325 ns | slow, missed |
| Rising against falling legs (schematic) | at most 0.2 ns | 0.88 ns | 1.45 ns | fast, missed |
| Device voltage above AVDD (schematic) | at most 50 mV | 37 mV | 43 mV | fast |
| VLAD while DVDD ramps, latches woken high | at most 64.5 LSB | 63.98 LSB | 64.02 LSB | fast |
| VOUT while AVDD ramps, latches held high | at most 64.5 LSB | | 8.0 LSB | slow |
| VOUT with AVDD up and DVDD absent | at most 64.5 LSB | | 0.6 LSB | slow |
| VOUT during a 1 us DVDD dip to 0.5 V | at most 64.5 LSB | 3.6 LSB | 4.8 LSB | fast |
| Restart after a 10 us AVDD brown-out to 1.0 V | at most 5 us | | 0.12 us | slow |

The wake row (VLAD while DVDD ramps) stopped at tt in that run with "timestep too small", and its figures come from the clean-clone CI run of commit df37e3e, with the tighter tolerances of design note wake_timestep; every other figure of that CI run equals the table's. The worst function figure, at slow, is the output's distance from code 64 just before the first load; every loaded code reads within 0.13 LSB.

The drawn core passes its own configuration, `signoff/runlad_core.toml`, in the same run: DRC clean and LVS matched on the core and each of its cells, the eleven wiring rows met, the gradient row met (0.0066 LSB against 0.02 LSB with a 1% per mm sheet gradient; 0.2017 LSB on the first drawn array), DNL on the extracted core 0.032 LSB at worst (fast), the planted narrow strap caught, and the verdict SIGNOFF PASS. The core now measures 450 um by 670.6 um (301,752 um2, the bounding box of its GDS on commit ee45795, doc/core_layout.md), its legs' drops ending 1 um below the lowest node track.

The glitch row is a stretch row and is not met. The two skew rows are missed after seven recorded attempts and stand in `signoff/pending` with their best figures; on the extracted core the glitch bench reads the rising against falling skew as 2.40 to 3.50 ns. The rows of the full sweep, its agreement with the segment weights, the VREFB current's peak, the switch leg, the supply sequences, the model's settling and drift, and the gradient are the project's own. Every open item stands in `signoff/pending`.

## Building and checking

You need the machine's EDA tools (ngspice, xschem, Yosys, Magic, KLayout, OpenROAD with its flow scripts in `FLOW_HOME`, Icarus Verilog, Verilator, the IHP SG13G2 PDK under `PDK_ROOT`) and `signoff`, the project's sign-off tool. `signoff` judges every figure against the locked limits in `signoff/runlad.limits.toml` and `signoff/runlad_core.limits.toml`; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of what is not met or not built yet.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, routes the decoder and runs the whole converter at typical (`signoff sim signoff/runlad.toml function --corner tt`) |
| `make netlists layout` | the schematic netlists, the routed decoder (`make decoder-netlist`, about a minute) and the drawn core's GDS |
| `make check` | runs the own tests (measurement, generated files, model and its fit, flow report counts, gradient bench) and `signoff run` on every configuration in `signoff/` |
| `make model` | characterises the model at the three corners and writes `model/runlad_params.svh`; run it after any change to the circuit |
| `make model-test` | runs the model in Icarus and Verilator and compares them (doc/model.md) |
| `make datasheet` | draws the datasheet's plots in `doc/plots` from the run folders of the last `make signoff` |
| `make layout-picture` | draws the core and `doc/runlad_core.png` |
| `make crossings` | runs each block's shortest bench at the corner crossings outside CI (doc/crossings.md) |
| `make linearity-mc` | runs 300 mismatch samples of the linearity bench outside CI and each through the model at all 512 codes (`MC_CORNER`, `MC_SEED`; doc/model.md) |

`.ci/run` installs the Debian packages it uses, builds everything from source and calls `make check`, which runs the two sign-off configurations side by side, then prints `signoff/pending` and its own time. The clean-clone CI time and the run time of each bench are given under "CI time" below.

The simulations run on KLU with 1 Tohm from every node to ground, because the extracted core's coupling capacitance made SPARSE's DC sweeps about five times slower (design note extracted_core_solver). The bench code lines step in 1 ps, and the supply bench finds its worst code by DC operating points, which together cut about 20 CPU minutes against the runs of commit 48502e4 (design note ci_time_code_steps).

### CI time

`.ci/run` on a clean clone of commit df37e3e, with the shared folder beside it and an empty HOME, took 1371 s on 8 cores and ended with rc 0. Its build, with the decoder's flow, and the own tests took about 1.5 minutes. `signoff/runlad.toml` ended SIGNOFF OPEN: spec 42 of 44 in 932 s, the two misses (`leg_skew`, `leg_skew_opposite`) in `signoff/pending`, and every planted fault caught in 342 s (6 of 6; the longest, `fault_model`, 340 s, and `bias_no_startup` 262 s). `signoff/runlad_core.toml` ran beside it and ended SIGNOFF PASS (DRC, LVS, extraction, its 14 rows and its planted fault). Its figures equal those of the table above, and it measured the wake row at 64.01, 63.98 and 64.02 LSB. The run before it, on commit da3f3cc, took 1606 s: its fault step took 484 s, because the model bench ran its DC points and its step one after the other and the stability bench went on through every code after a failed margin.

The plan's CI table, recosted from this run's folders (wall time of each run folder, summed; every ngspice run on one thread, the model bench's two decks side by side):

| Step | Runs | Summed (min) | Wall |
|---|---|---|---|
| linearity, 3 corners with 20 samples each | 63 | 34.6 | |
| function, 3 corners | 3 | 14.8 | |
| glitch, settling and startup, 3 corners each | 9 | 19.7 | |
| supply sequences | 5 | 12.1 | |
| linearity_sweep, 3 corners | 3 | 9.9 | |
| stability | 3 | 7.9 | |
| model, 3 corners (two decks at once, about 8 CPU minutes) | 3 | 6.0 | |
| offset, 30 samples | 30 | 5.6 | |
| supply, switch_leg and wake | 7 | 4.5 | |
| logic and flow | 2 | under 0.1 | |
| spec step of `signoff/runlad.toml` | | | 932 s |
| planted faults, 6 | | | 342 s |
| `signoff/runlad_core.toml` beside it (DRC, LVS, extraction, wiring, DNL, gradient, fault) | | | about 6 min |
| whole CI, clean clone | | | 1371 s |

To work on one bench at one corner, run for example `signoff sim signoff/runlad.toml settling --corner tt`.

## Layout of the project

| Folder | Holds |
|---|---|
| `xschem/` | leaf schematics and symbols (`ladder`, `sw_leg`, `sw_unit`, `refbuf`, `outbuf`, `bias`), the ladder's writer with its unit table (`ladder_gen.tcl`, `ladder_table.tcl`), and `xschemrc` |
| `spice/` | `switch_array.spice`, the DVDD-present detector `dvdd_detect.spice`, the top level `runlad.spice`, the drawn core `runlad_core.spice` and the leg cells' `leg_cell.spice`, written by hand |
| `layout/` | the Magic scripts of the drawn core `runlad_core`, the switch cells, the leg driver, the leg cells and the detector `dvdd_detect`, and their helpers (`make layout`, doc/core_layout.md) |
| `rtl/` | the decoder in SystemVerilog |
| `model/` | the real-number model `runlad_model`, its generated parameter file and its make targets (doc/model.md) |
| `flow/` | the decoder's mapping onto the sg13g2 standard cells, its OpenROAD flow configuration, constraints and scripts (`make decoder-netlist`, doc/decoder.md) |
| `meas/` | the Tcl measurement of DNL, INL, settling time and glitch impulse |
| `benches/` | ngspice decks, one for each bench that the limits name, the switch-leg and wake benches, the full linearity sweep (`linearity_sweep.sp`), the DC code sweep (`code_sweep.spice` and `code_sweep_loops.spice`, written by `code_sweep_gen.tcl`), the linearity benches' shared parts (`segment_weights.inc`, `measured_points.inc`), and the command benches of the model (`model.tcl` with its decks) and the gradient (`gradient.tcl`) |
| `signoff/` | the configuration, the copy of the locked limits and `pending` |
| `tests/` | the own tests (measurement, model, model fit, flow reports, gradient), the logic bench and reset test in `tests/logic/`, their generated cases in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots (`plots/`, drawn by `datasheet_plots.tcl`), design note, design review, the guides of the drawn core, the decoder and the model, the supply sequences and the notes on design failures |

## Measurement

`meas/runlad_meas.tcl` reads a record and prints its figure as `name = value`:

```
tclsh meas/runlad_meas.tcl weights RECORD -vref 1.2          # 56 segment weights (code, VLAD, VREFB current): dnl_lsb, inl_lsb
tclsh meas/runlad_meas.tcl compare SWEEP WEIGHTS -vref 1.2   # every code against the weights: dnl_lsb, inl_lsb, dnl_diff_lsb, inl_diff_lsb, iref_missed_ua
tclsh meas/runlad_meas.tcl linearity RECORD -vref 1.2        # every code (code, VLAD): dnl_lsb, inl_lsb
tclsh meas/runlad_meas.tcl settling RECORD -vref 1.2         # time, VOUT, CLK: settle_us
tclsh meas/runlad_meas.tcl glitch RECORD -vref 1.2           # time, VOUT, reference, CLK, VREFB, VREFIN, ideal step, LEG_T3, LEG_B0..5: impulse_pvs, vrefb_peak_lsb, vrefb_area_pvs, leg_delay_ns, skew_opposite_ns
```

It exits non-zero with a message on a missing, truncated, garbled, flat or dead record, or on a value that is not a finite number, and never prints a figure for one. DNL and INL use the endpoint fit over codes 16 to 511.

The linearity bench simulates 56 operating points: each thermometer segment's base code 64 J and each of the six bits alone on it. `weights` takes each bit's weight in each segment as its step above the base and builds V(k) for all 512 codes by superposition within the segment, so its DNL and INL are built from simulated segment weights. `compare` reads the full sweep of the `linearity_sweep` bench beside the weights taken in the same run, fits both curves at their end points, and prints the largest difference of DNL(k) and of INL(k) over the codes. It also prints how far the largest VREFB current of the sweep lies above the largest at the supply bench's codes 64 J + B (B in 0, 21, 31, 32, 43 and 63), which is zero when the peak is one of them.

Settling runs from the last rising CLK edge to the last time VOUT lies more than 1.17 mV from its value 5 us later, which must be the loaded code's level within 2 LSB. The glitch impulse is the larger lobe of VOUT minus a reference buffer's clean 1 LSB step, which the bench launches as the switching legs cross VREFB/2, so the converter's latency is not counted. Each change is measured from its CLK edge to the end of the window or to the next CLK edge, whichever comes first, and an edge where the reference does not step is reported and left out. `skew_opposite_ns` is the largest time between LEG_T3's crossing of VREFB/2 and any bit leg's crossing, which switch the other way at midscale.
