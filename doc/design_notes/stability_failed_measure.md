# Stability bench with a dead loop

The planted fault `outbuf_unbiased` cuts the output buffer's mirror off its IBIAS port. On a copy with that patch at tt, the output buffer's loop gain was -27 to -73 dB and its `meas ac crossover` found nothing. The bench still printed `outbuf_pm_deg = 1000` and a valid `refbuf_pm_deg`. signoff rejected the run because the measure failed, so the row failed, but the deck's own check had been skipped.

The cause is in ngspice. A failed `meas` leaves its vector undefined, so `margin` and then `bad` could not be computed, and `if bad > 0` was skipped without an error. The failure count stayed at zero, and the worst margin kept its start value of 1000.

The bench now presets `crossover` to -1 and `phase_cross` to 1000 before the two measures, and it counts a case as failed when the crossover is not positive. On the patched copy at tt and fast, the bench now reports "no valid margin" for all nine output-buffer codes and prints no figure. At slow the operating point of the patched copy does not converge, which also leaves no figure. On the unpatched design the figures are unchanged (71.41 and 72.37 degrees at tt).
