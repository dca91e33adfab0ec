# Switch leg: pull-up and pull-down on-resistance over corners

## Failure

With a pull-down of 40 um and a pull-up of 64 um (NMOS) and 20 um (PMOS), both near 48 ohm at typical, the slow corner gave 54.8 ohm up and 40.4 ohm down. The difference of 14.4 ohm broke the 10 ohm limit (`benches/switch_leg.sp`, schematic, slow).

## Cause

The pull-down NMOS has the whole of AVDD as gate drive, so its on-resistance follows the cold mobility and falls by about 15% at slow and rises by about 23% at fast. The pull-up NMOS sits at VREFB with its body at VSS and has only about 1.2 V of overdrive. At slow its lower overdrive (AVDD 3.0 V, higher threshold) cancels the mobility gain, so it barely moves. The PMOS gate drive is VREFB alone and does not follow AVDD, so it cannot restore the balance.

## Fix

Both switches were made larger so that the same percentage split gives fewer ohms. The pull-up was then set about 6% stronger than the pull-down at typical, which splits the error evenly between slow and fast. The PMOS was reduced to 10 um because it moves the fast corner the wrong way. The result is 36.6 ohm up and 39.1 ohm down at tt, with a worst-leg difference of 2.5 ohm at tt, 7.7 ohm at slow and 7.9 ohm at fast. The design around the mean of the two at typical (37.9 ohm) is left to the ladder.
