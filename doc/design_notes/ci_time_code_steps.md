# CI time: supply bench and code steps

## Failure

A clean-clone CI run of commit d054b14 took 2020 s on 8 cores. The supply bench was its longest single run: one transient through the 42 codes 64 J + B, 66.6 us long, took 11.4 minutes, and the spec step could not end before it. The function bench took 19 CPU minutes over its three corners, and the model, logic, flow and gradient benches were still to come.

## Cause

The supply bench paid for 42 code changes in a transient, although the current at each code is a static figure. The function bench was thought to hold its codes longer than settling needs, but shortening its holds from 2.5 us to 1.5 us and its first load from 12 us to 10 us cut the run at tt only from 6 min 21 s to 6 min 7 s (`signoff sim signoff/runlad.toml function --corner tt`). A profile of the same deck cut short at each load showed where the time went: the power-up to 10 us took 39 s, and each load took 56 to 72 s. The sequence node SEQ that drives the code lines ramped over 1 ns, so at each load the code lines passed through every code between the old and the new one, and the low lines flipped hundreds of times within that nanosecond, each flip costing timesteps.

## Fix

The supply bench visits its 42 codes by DC operating points with the latch presets of the linearity bench (the code sweep's ORDER 2, whose codes the bench lists), takes the worst code there and confirms its current in one 12 us transient from power-up at that code. At tt the worst code is 235, at 0.532 mA by DC and 0.531 mA in the transient, the same as the transient of 42 codes gave (0.532 mA). The run takes 1.5 minutes.

The sequence node now steps in 1 ps in every bench that drives the code lines from it (function, settling, glitch, supply_dvdd_dip and supply_brownout), so the lines go straight from the old code to the new one through their 1 kohm and 50 fF. The same deck cut short after two loads took 65 s against 168 s, and the whole function run at tt took 3.2 minutes against 6.1 (`signoff sim`, one run alone; 4.6 minutes in the loaded sign-off run). The figures did not move: the glitch at tt read 622.15 against 622.18 pV s, and settling 0.474 against 0.475 us. The function bench keeps its 1.5 us holds, 2.5 times the slowest settling of the 64 to 511 step.

The bench times of the `make signoff` that followed, and the clean-clone CI time, are in the README.
