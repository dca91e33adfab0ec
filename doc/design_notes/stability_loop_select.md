# Stability bench: wrong loop measured

## Failure

The stability bench printed the same loop gain and phase margin for the reference buffer and the output buffer at every code, and the reference buffer at code 0 showed a loop gain of -17 dB.

## Cause

The bench picked the probe with `if $loop eq refbuf`. In ngspice's control language that comparison was never true, so the output-buffer probe was used every time. At code 0 the output buffer sits at its floor, which explains the -17 dB.

## Fix

The loops are numbered (1 for the reference buffer, 2 for the output buffer) and compared as numbers. At typical the reference buffer now has at least 91 dB of loop gain and 76.8 degrees of margin over codes 0 to 511, and the output buffer 72.3 degrees over codes 64 to 511.
