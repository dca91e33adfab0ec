# Stability bench with a dead loop

The planted fault `outbuf_unbiased` cuts the output buffer's mirror off its IBIAS port. On a copy with that patch at tt, the output buffer's loop gain was -27 to -73 dB and its `meas ac crossover` found nothing. The bench still printed `outbuf_pm_deg = 1000` and a valid `refbuf_pm_deg`. signoff rejected the run because the measure failed, so the row failed, but the deck's own check had been skipped.

The cause is in ngspice. A failed `meas` leaves its vector undefined, so `margin` and then `bad` could not be computed, and `if bad > 0` was skipped without an error. The failure count stayed at zero, and the worst margin kept its start value of 1000.

The bench now presets `crossover` to -1 and `phase_cross` to 1000 before the two measures, and it counts a case as failed when the crossover is not positive. On the patched copy at tt and fast, the bench now reports "no valid margin" for all nine output-buffer codes and prints no figure. At slow the operating point of the patched copy does not converge, which also leaves no figure. On the unpatched design the figures are unchanged (71.41 and 72.37 degrees at tt).

## Failed operating point at slow

At slow the patched copy's operating point does not converge, and in the clean-clone CI run of commit 397fcc3 the faults step waited on it for most of half an hour. ngspice tried dynamic gmin, true gmin and source stepping, then fell back to its transient operating point, which on this circuit (a singular matrix at the unbiased buffer's RZ node) ran for many minutes. The bench then read the failed point as if it were there, ran its AC analyses on it, each of which tried the operating point again, and went on to the next code.

The bench now deselects the transient operating point after each `source` (`optran 1 1 1 0 0 0`, whose zero times deselect it while its first three flags keep Newton, gmin and source stepping on), presets the figures it reads so that a missing point reads as dead, and leaves the code loop at the first dead point. None of the CI logs of that run shows a transient operating point in any bench of the unpatched design, so no good run needs it. On the patched copy, `signoff sim signoff/runlad.toml stability --corner slow` now ends in 35 s with "dead at code -1, meant to be 0" and no figure.
