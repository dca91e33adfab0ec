# Extracted core: slow DC sweeps on SPARSE

## Failure

The first sign-off run with the extracted core in `signoff/runlad.toml` (`make signoff` on commit 493e892, stopped after 27 minutes) spent six to nine minutes on each linearity run at the slow corner, against about 1.5 minutes on the schematic. At that pace the spec step alone would have taken well over the 30 minutes that CI has.

## Cause

The extracted core is flat and carries 2,340 capacitors, many of them between neighbouring nets. A capacitor adds nothing to a DC solution, but it still adds its entries to the matrix, and SPARSE 1.3's ordering fills them in. The number of Newton iterations hardly changed. A scratch copy of the slow nominal linearity deck took 7,140 iterations and 287 s of CPU on the extracted core, against 6,931 iterations and 66 s on the schematic.

## Fix

The sign-off configurations select KLU. On the same scratch deck KLU took 58 s, with the same DNL and INL to the last printed digit. With the output buffer's start hold added, KLU then stopped on a singular matrix at a leg node (`xcore.leg_t3`, stability at tt) and in the slow linearity sweep. A conductance of 1 Tohm from every node to ground (`rshunt=1e12`, which the supply benches already used) removed it: the slow linearity deck then ran in 31 s of wall time to 0.0251158 LSB of DNL, against 0.0251113 LSB without the shunt on SPARSE, and the stability deck at tt gave 70.91 and 72.47 deg, as before.

| Run (scratch copies, slow linearity deck, nominal) | Solver | Time, one thread | DNL |
|---|---|---|---|
| schematic core | SPARSE | 66 s | |
| extracted core | SPARSE | 287 s | 0.0251113 LSB |
| extracted core | KLU | 58 s | 0.0251113 LSB |
| extracted core, start hold in the output buffer | KLU with `rshunt=1e12` | 31 s | 0.0251158 LSB |

The design notes on DC convergence record that KLU did not change how the schematic converged. It is chosen here for speed alone.
