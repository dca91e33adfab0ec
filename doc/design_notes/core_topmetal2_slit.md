# Drawn core: TopMetal2 over the VREFB capacitor

## Failure

The first DRC run of `runlad_core` (`signoff run signoff/runlad_core.toml --only drc`) found one error, Slt.c.TM2 (TopMetal2 wider than 30 um without a slit), at the VREFB plate over the capacitor.

## Cause

The four cmim top plates were joined by one TopMetal2 plate 239 um wide and about 83 um tall, which ran on into the VREFB rail. The kit requires a slit in any TopMetal2 wider than 30 um in both directions.

## Fix

Each top plate now has its own TopMetal2 strip, 28 um wide, with its TopVia2 array, and the four strips meet only in the 20 um VREFB rail. The strips are 31.8 um apart, above the 5 um that TM2.bR asks beside wide lines. The VREFB port sits on the second strip from the left, and the rail's drop to the farthest slot rose from 22.7 uV to 31.0 uV at 0.2 mA. DRC is clean.
