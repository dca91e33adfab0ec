# Real-number model (`runlad_model`)

`model/runlad_model.sv` is a timed real-number model of the whole converter for the chip's DVFS simulations. It is plain SystemVerilog that Icarus (`iverilog -g2012`) and Verilator (`--binary`) both run. The code path is the decoder's own RTL (`rtl/decoder.sv`), instantiated inside the model, so latency and reset are the logic's. The analog part is a handful of equations whose parameters are fitted to the transistors at each corner by the `model` bench and kept in `model/runlad_params.svh`.

## Ports and parameters

| Port | Type | Use |
|---|---|---|
| AVDD | `input real` | analog supply in V |
| DVDD | `input real` | logic supply in V |
| VREFIN | `input real` | reference in V |
| CLK, LOAD, RST_N | `input logic` | as on the chip |
| CODE[8:0] | `input logic` | code |
| VOUT | `output real` | output in V |

| Parameter | Default | Use |
|---|---|---|
| CORNER | `"tt"` | parameter set: `"tt"`, `"slow"` or `"fast"` |
| TSTEP | 10.0 | update interval of VOUT in ns |

The model counts what it reports in two integers, `errors` and `warnings`, which your bench can read hierarchically (for example `dut.errors`). Each report is one line that begins with `runlad_model: error:` or `runlad_model: warning:`.

## Using it

Compile the decoder, the model and your bench together, with `model/` on the include path:

```
iverilog -g2012 -I model -o sim.vvp rtl/decoder.sv model/runlad_model.sv my_bench.sv
verilator --binary -j 1 -Imodel tests/model_test.vlt rtl/decoder.sv model/runlad_model.sv my_bench.sv
```

`tests/model_test.vlt` turns off two lint warnings that Verilator raises on the decoder (it has no `timescale` and compares a 3-bit field with an integer). Give CORNER as a literal, such as `runlad_model #(.CORNER("slow")) dut (...)`, because Icarus 13 can't pass a string parameter of your bench on to the model. To simulate against another parameter file, put its folder ahead of `model/` on the include path, for example a bench run's fresh set with `-I build/model/spec/model/slow/fresh -I model`. Icarus 12 looks in the working folder before the include path, so don't keep a `runlad_params.svh` there.

## Behaviour

**Levels.** VLAD(k) is built from the corner's 56 segment weights, as the linearity bench takes them: the base level V0(J) of the J thermometer legs that are up, plus the weight w(J, b) of every bit b that is set. It is scaled by VREFIN / 1.2 V. The static output is (1 + e) VLAD(k) + Vos, with the buffer's gain error e and offset Vos fitted through codes 64 and 511, and never below the floor Vfloor (VOUT at code 0).

**Steps.** When THERM or BIN changes, on a loading CLK edge or an asynchronous reset, the output starts to move after the leg delay td of the step's direction. It slews at SR+ or SR- while it is more than Vlin from its target. From there it settles with two time constants, starting from Vlin with the slew rate as its slope, so that a step which slews ends in the overshoot that the transistors show. A step smaller than Vlin starts from rest and does not overshoot. Each direction has its own td, slew rate, Vlin and time constants. A new change that comes while the output is still moving starts from the output's value at that time.

**Supplies and code.** The model keeps a code-valid state, which is clear at time 0 and whenever DVDD falls below 0.5 V, the lowest level at which a transistor run kept the code (the 1 us dip of the supply sequences). Only RST_N low with DVDD above 0.8 V sets it.

| Condition | VOUT | Report |
|---|---|---|
| AVDD below 2.9 V | 0 V at once, then a step from 0 V when AVDD returns | one warning each time AVDD falls |
| DVDD below 0.8 V | the floor, because every leg pulls down | none |
| code not valid, both supplies up | full scale (the level of code 511) | one error, at the next TSTEP |
| THERM or BIN unknown (Icarus only) | full scale | one error, at the next TSTEP |
| otherwise | the code's level | none |

The silicon's flops wake at any code when the logic supply has been lost, which is why a lost code gives full scale and an error, not the old level. Verilator is two-state, so an unknown code can only be caught in Icarus. The error of a lost code is reported at the next TSTEP rather than at once, so that a reset given within the first TSTEP is seen first. The model takes the reset as the decoder's RTL does, on a falling edge of RST_N or on a rising CLK edge while RST_N is low, so drive RST_N low after time 0 (for example `initial #1 rst_n = 1'b0;`) and not from its declaration, which leaves THERM and BIN unknown and VOUT at full scale until such a CLK edge.

VOUT is updated every TSTEP and at every change of a supply, VREFIN, RST_N or the decoder's outputs. Between updates it holds its value, and each update computes it exactly from the equations above.

A corner with no parameter set, or a set that lacks a value or holds a time constant or slew rate that is not positive, stops the simulation at time 0 with an error. A missing `runlad_params.svh` stops the build.

## Parameter file

`model/runlad_params.svh` is written by `make model`, never by hand. Its header names the command and the commit it was made on. It holds one set for each corner: the 8 base levels and 48 bit weights in V at VREFIN = 1.2 V, the gain error, offset and floor, and for each direction (index 0 rising, 1 falling) the leg delay and time constants in ns, the slew rate in V/us and Vlin in V.

`make model` runs the `model` bench at the three corners (`signoff sim signoff/runlad.toml model --corner tt,slow,fast -j 2`), takes the set that each run checked, and writes the file. Run it after any change to the circuit, and commit the file with the change, because the bench's drift rows fail when the committed sets no longer match the transistors.

## The `model` bench

`benches/model.tcl` is one command bench in `signoff/runlad.toml`. At the corner it runs at, it simulates the whole converter through signoff's header and cells: the extracted core `runlad_core` with C-only parasitics, the buffers and bias from their schematics, and the decoder's netlist as the other benches take it.

1. `benches/model_points.sp` runs one DC sweep of 88 codes with the switch lines driven from the bench (ORDER 2 of the code sweep, whose codes the bench writes into the run folder as `model_codes.spice`): the 56 segment-weight codes, then 32 check codes. The check codes are each segment's last code 64 J + 63 and 25 codes drawn with a fixed seed from 65 to 510, none of them a weight code. The linearity benches' checks of the measured points show the converter alive first.
2. `benches/model_step.sp` runs one transient through the decoder, loading 511 at 10 us and 64 at 15.2 us, with CLK pulsed only at the two loads, and shows VREFB at VREFIN and VOUT at its code before each load and at the end.
3. `meas/model_fit.tcl` fits the corner's set and writes it into the run folder.
4. `benches/model_check.sv` runs the model with that set in Icarus at the 32 check codes and on the same step.
5. The bench prints its figures and compares the set with the committed one.

| Figure | Definition | Row | Limit |
|---|---|---|---|
| `model.error_lsb` | largest abs(model - transistors) at the 32 check codes, by DC, in units of VREFIN / 512 | `model_agreement` (the specification's) | 0.5 LSB |
| `model.settle_diff_us` | largest difference of settling time, model against transistors, on the step up and the step down | `model_settling` | 0.1 us |
| `model.drift_level_lsb` | largest difference of the static output at any code from 0 to 511, fresh set against the committed one | `model_drift_levels` | 0.05 LSB |
| `model.drift_timing_pct` | largest difference of a leg delay, slew rate or time constant, fresh set against the committed one | `model_drift_timing` | 5% |

Settling time is counted as the settling row counts it, from the CLK edge to the last exit from a band of 1.17 mV about the value 5 us later, with the exit interpolated between samples. A failed simulation, a dead converter, a fit that can't be made or a model that reports an error stops the bench with a message and no figure.

### Step fit

The fit resamples each step of the transient at 1 ns. The slew rate and leg delay come from a straight line through the step from 80% down to 20% of its height, the delay being where that line leaves the old level. If the output overshoots by more than a quarter LSB, the slow time constant is the decay of the overshoot from 70% of its peak down. Vlin is then chosen from 200 values between half the step and a 2000th of it, the fast time constant following from the slope at the end of the slew, so that the model settles within 2 ns of the transistors, the least squared error over the step deciding between equals. An output that does not overshoot gets one time constant, fitted to its approach from 32 LSB down to a quarter LSB, and Vlin where that exponential meets the slew line. Design note model_step_fit gives the reasons.

## Results

All figures come from `make model` on commit ed24d3d (`signoff sim signoff/runlad.toml model --corner tt,slow,fast -j 2`), on the extracted core with the buffers, bias and mapped decoder as schematic netlists. The model figures are Icarus runs of the model with each corner's fresh set.

| Figure | tt | slow | fast |
|---|---|---|---|
| `model.error_lsb` (worst check code) | 0.0038 LSB (127) | 0.0134 LSB (482) | 0.0135 LSB (127) |
| settling 64 to 511, transistors and model | 0.481 and 0.480 us | 0.633 and 0.634 us | 0.379 and 0.377 us |
| settling 511 to 64, transistors and model | 0.516 and 0.515 us | 0.638 and 0.637 us | 0.414 and 0.413 us |
| `model.settle_diff_us` | 0.0017 us | 0.0008 us | 0.0017 us |
| `model.drift_level_lsb` | 9.0e-7 LSB | 1.7e-7 LSB | 9.4e-7 LSB |
| `model.drift_timing_pct` | 1.8e-7 % | 1.4e-7 % | 1.3e-7 % |

The drift figures of that run compare each set with the file that the same run then wrote, so they show only that a rerun of the bench repeats its sets. The fitted sets were:

| Parameter | tt | slow | fast |
|---|---|---|---|
| gain error e | 1.81e-5 | 4.57e-5 | 1.82e-5 |
| offset Vos | -0.069 mV | -0.072 mV | -0.124 mV |
| floor Vfloor | 1.368 mV | 0.954 mV | 2.502 mV |
| leg delay, rising and falling | 32.8 and 19.4 ns | 41.5 and 24.3 ns | 29.7 and 14.8 ns |
| slew rate, rising and falling | 4.34 and 4.16 V/us | 2.77 and 3.00 V/us | 6.64 and 6.11 V/us |
| Vlin, rising and falling | 83.2 and 109.9 mV | 95.6 and 77.6 mV | 155.5 and 166.6 mV |
| time constants, rising | 28.0 and 53.7 ns | 48.8 and 56.2 ns | 32.1 and 43.6 ns |
| time constants, falling | 40.8 and 53.9 ns | 42.6 and 61.0 ns | 39.4 and 48.1 ns |

Each corner's bench run took about 2.2 to 2.4 CPU minutes on one thread: 46 to 55 s for the DC points, 80 to 84 s for the step, and a few seconds for the fit and Icarus. `make model` took 7.2 CPU minutes in all (4.9 minutes of wall time with two corners at a time), signoff's extraction of the core included.

## Limits of the model

- Only the full-scale step from 64 to 511 and back is simulated on transistors. Smaller steps follow the same equations and are not characterised.
- The model holds no glitch, no VREFB disturbance, no noise and no mismatch. Its levels are those of the nominal extracted core at each corner.
- Codes below 64 are modelled from the same buffer fit and the floor. The output buffer is specified from code 64 up.
- The model bench does not measure the supply thresholds. 0.8 V is the detector's threshold and 0.5 V the dip through which the decoder kept its code (Supply sequences). 2.9 V lies below the specification's supply range and was not measured on the circuit.
- The time from a supply's return to a settled output is modelled as an ordinary step, not as the bias start-up.

## Full linearity over mismatch

`make linearity-mc` takes the mismatch draws that CI can't afford. It runs the `linearity` bench on 300 mismatch samples at one corner (`MC_CORNER`, default tt) with a seed of its own (`MC_SEED`, default 7, a series that sign-off never draws), then puts each sample's 56 segment weights into the corner's parameter set and runs the model in Icarus at all 512 codes (`model/linearity_mc.tcl`). DNL and INL come from the model's VOUT with the endpoint fit over codes 16 to 511. Because the model's levels are the superposed weights, its DNL and INL equal those that the `linearity` bench's measurement prints for the same sample, which the run shows to the fifth digit.

| Corner | Seed | Samples | DNL worst | DNL mean, sigma | DNL 99th percentile | INL worst | INL mean, sigma | INL 99th percentile |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 300 | 0.243 LSB | 0.098, 0.032 LSB | 0.179 LSB | 0.280 LSB | 0.104, 0.034 LSB | 0.196 LSB |

The run is `make linearity-mc` on commit e5d36c4 (extracted core of the mirrored array, buffers and bias from their schematics, 23.5 minutes on 8 cores, 178 CPU minutes). The worst sample of both figures is the same draw, against 0.5 and 1 LSB (0.5 LSB for the stretch row of INL). The slow and fast corners were not run this way; their 20 samples in sign-off read 0.206 and 0.202 LSB of DNL at worst.
