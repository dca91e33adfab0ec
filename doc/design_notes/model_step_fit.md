# Model: step fit at the slow corner

## Failure

The first step fit of the model bench joined the slew line to an exponential fitted to the approach, and took a ring ratio for the overshoot. At the slow corner it gave the rising step a Vlin of 0 mV and a ring ratio of -2.4e14 (`make model` on commit 327697f, run `build/model/spec/model/slow`, extracted core). The model still settled 58 ns after the transistors, inside the row, but the set was useless for any other step. A fit of both time constants at once by least squares ran off to two equal time constants with amplitudes of opposite sign of some 76 V at typical.

## Cause

At the slow corner the output buffer slews almost all the way from code 64 to 511 and then overshoots by 57.6 mV (25 LSB). No approach is left between the slew and the overshoot for an exponential to fit, so the join fell to the end of the slew line. At typical the buffer's two time constants (about 39 and 54 ns) lie close together, and a free fit of both trades one against the other without limit.

## Fix

The model now settles from Vlin with the slew rate as its starting slope, so an overshoot follows from the slew itself, and no ring ratio is stored. The fit takes the slow time constant from the overshoot's decay alone. It then chooses Vlin from a grid of 200 values, and with it the fast time constant from the slope, so that the model settles within 2 ns of the transistors, the squared error over the step deciding between equals. The settling time of the fitted step matched the transistors' within 2 ns on the rising and falling step at all three corners of that run.

| Corner | Step | Transistors | First fit | Fit now |
|---|---|---|---|---|
| tt | 64 to 511 | 0.481 us | 0.466 us | 0.481 us |
| tt | 511 to 64 | 0.516 us | 0.520 us | 0.516 us |
| slow | 64 to 511 | 0.633 us | 0.691 us | 0.635 us |
| slow | 511 to 64 | 0.638 us | 0.631 us | 0.639 us |

The first fit's figures are the model bench's, run in Icarus. The figures of the fit now are the fit's own step, computed in Tcl from the same records, before the model was changed to it.

A step smaller than Vlin (about 80 to 170 mV) starts from rest and does not overshoot, and a larger one overshoots as the full-scale step does. Steps other than 64 to 511 and back were not simulated on transistors.
