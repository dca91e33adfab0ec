# Reference buffer phase margin against the VREFB load

The first compensation of `refbuf` (CC of 3.9 pF, RZ of 0.56 kohm) reached a unity-gain frequency of 4.5 to 6.2 MHz. Its phase margin at zero ladder current fell to 59 degrees with 5 pF on VREFB and to 42 degrees with 20 pF, at the fast corner with an 18 uA bias. The VREFB net carries the ladder, fourteen switch wells and the sense line, so its capacitance is not known before layout. The second pole is set by M6, whose transconductance is lowest at zero load, when it carries only the 80 uA standing current of M7. RZ was also below 1/gm of M6 at that point, so the Miller zero was in the right half plane.

CC is now 6.3 pF and RZ 1.6 kohm. The unity-gain frequency is 2.0 to 3.9 MHz, and the zero stays in the left half plane at every load. With 10 pF on VREFB, the phase margin is at least 67 degrees at every corner and load from zero to 0.2 mA. The load step from 0.05 to 0.2 mA still recovers to 0.23 mV within 0.31 us.
