# Function bench: timestep too small at a load edge

## Failure

With the output buffer's start hold added (design note outbuf_start_hold), the function bench at typical stopped at 19.49 us with "Timestep too small ... trouble with node code0" (`signoff sim signoff/runlad.toml function --corner tt`, schematic, run `build/signoff/hold_function_tt`). The rows `function_typ` and `function` had no value at tt. Before the hold the same bench gave 0.0251 LSB (run `build/signoff/base_function_tt`).

## Cause

The stop is numerical. It comes at the rising edge of the load strobe that follows the step from code 256 to 128. In a scratch copy of the run that also saved the buffer's nodes (`/work/runs/avddramp/tr_function_exact`), every analog node was still by then (VOUT 0.600 V, X 0.619 V, HOLD 0 V, RELEASE 3.3 V), and the hold devices were off. Two scratch copies of the same deck ran to the end and gave 0.0251 LSB. One had MC 19 um wide instead of 20 um (`fv1`), and the other gave every node 1 Tohm to ground (`fv2`). A 5% change in a device that is off cannot move the function, so the hold only changed the timestep history that ngspice took to the edge.

## Fix

The bench now gives every node 1 Tohm to ground (`rshunt=1e12`), as the supply-sequence benches already do for a latch node that leakage alone holds. This adds 1 pA per volt at each node, far below any current that the converter's figures depend on.

## Results

Every run is on the schematic. Runs under `build/signoff/` are `signoff sim` runs, and those under `/work/runs/avddramp/` are scratch copies of them with the netlist or the option changed by hand.

| Run | Corner | Output buffer | Node shunt | `function.error_lsb` |
|---|---|---|---|---|
| `build/signoff/base_function_tt` | tt | before the hold | no | 0.0251 LSB |
| `build/signoff/hold_function_tt` | tt | with the hold | no | no value, stopped at 19.49 us |
| `/work/runs/avddramp/fv1` | tt | with the hold, MC 19 um | no | 0.0251 LSB |
| `/work/runs/avddramp/fv2` | tt | with the hold | yes | 0.0251 LSB |
| `/work/runs/avddramp/fbase_shunt` | tt | before the hold | yes | 0.0251 LSB |
| `build/signoff/hold_function_tt_shunt` | tt | with the hold | yes | 0.0251 LSB |
| `/work/runs/avddramp/fbase_slow` | slow | before the hold | no | 0.0553 LSB |
| `build/signoff/hold_function_slow_shunt` | slow | with the hold | yes | 0.0551 LSB |
| `/work/runs/avddramp/fbase_fast` | fast | before the hold | no | 0.0362 LSB |
| `build/signoff/hold_function_fast_shunt` | fast | with the hold | yes | 0.0340 LSB |

The shunt leaves the typical figure unchanged to the last digit, with and without the hold. The cause inside ngspice was not found, so another small change in the converter can bring the stop back at some other edge.
