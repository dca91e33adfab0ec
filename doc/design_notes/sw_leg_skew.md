# Switch leg: leg dip during the dead time

## Failure

At ss, -40 C, AVDD 3.6 V and DVDD 1.08 V, the switch-leg bench printed `skew_ns = 0.39`, against a limit of 0.2 ns. Bits 0 and 1 crossed half of VREFB about 0.4 ns before the other legs on the falling edge.

## Cause

The pull-up NMOS (88 um) was turned off in about 100 ps. Its channel charge was split between VREFB and LEG, and LEG dropped from 1.2 V to about 0.6 V before the pull-down came on. Legs whose ladder node sat lowest crossed the 50% level during the dead time, so their crossing time depended on the ladder and not on the driver.

## Fix

The NOR transistor that turns the pull-up NMOS off (M19) was reduced from 4 um to 1 um. The gate now falls slowly enough for the channel to stay connected while it empties, so most of the charge returns to VREFB. LEG now dips by at most about 0.3 V before the pull-down comes on (to 0.91 V at tt), and the skew at that crossing is 0.008 ns. The dead time stays between 0.27 and 0.45 ns at every corner run. Note that the remaining dip still feeds charge into the ladder on every falling edge, so it belongs in the glitch run.
