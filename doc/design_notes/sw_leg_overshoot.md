# Switch leg: internal nodes above AVDD

## Failure

The first cut of `sw_leg` drove several internal nodes above AVDD on every switching edge. The switch-leg bench (`benches/switch_leg.sp`, schematic, tt) printed `overshoot_v = 0.098`, against a limit of 0.05 V. The worst nodes were DOWN_B (98 mV), SHIFT_B (90 mV) and GATE_UP_B (70 mV).

## Cause

Each of these nodes is held high by a small PMOS when a fast edge arrives on a device tied to it. The channel charge of a thick-oxide device that turns on or off in about 100 ps, together with its gate-drain overlap, lands on the drain before the holding PMOS can return it to AVDD.

- SHIFT_B: the 8 um cascode under the latch formed its channel when the LV input pulled its source down.
- DOWN_B: the late NAND input (GATE_UP_B) sat next to the output, and no other PMOS held the node at that instant.
- GATE_UP_B: its inverter was driven by the fast rising edge of the large NOR that drives GATE_UP.

## Fix

The cascodes were narrowed to 2 um, which still flips the latch at ss, -40 C, DVDD 1.08 V and AVDD 3.6 V. The late input of the DOWN_B NAND was moved to the bottom of the stack. The NOR pull-up was reduced to 6 um and the GATE_UP_B inverter to 1 um and 0.5 um, so that GATE_UP rises more slowly than the inverter can follow. M24 was then sized to 2 um after the slower turn-off of the pull-up (see `sw_leg_skew.md`) moved the worst kick back onto DOWN_B. The bench now prints 0.036 V at tt, 0.038 V at slow and 0.041 V at fast.
