# Wake bench: timestep too small on the mirrored array

## Failure

After the array was redrawn common-centroid, the `wake` bench stopped at typical with "Timestep too small; time = 0.00066539, timestep = 1.25e-18: trouble with node vrefb" (`make signoff` on commit 328ac5b, extracted core). At 665 us DVDD has ramped to about 0.79 V, where the DVDD-present detector releases the legs and the latches that woke high start to flip. The slow and fast runs of the same sign-off passed.

## Cause

The extracted core of the mirrored array carries 12.74 pF of wiring capacitance against 9.92 pF before, and VREFB is held by the bench's source through 1 ohm. As the legs are released, the integration step falls below the solver's limit on VREFB. The circuit is not at fault: four scratch copies of the same deck at typical each finished with the converter alive and VLAD at code 64, with the maximum step halved (64.013 LSB), with a 0.2 us step limit (64.014 LSB), with gmin at 1e-11 (64.013 LSB) and with tighter charge and current tolerances (64.007 LSB).

## Fix

The bench takes the tighter tolerances (`chgtol=1e-16 abstol=1e-13`), which change no device and only make the solver more careful. `signoff sim signoff/runlad.toml wake --corner tt,slow,fast` then gives 64.01, 63.98 and 64.02 LSB against 64.5 LSB, on the extracted core.
