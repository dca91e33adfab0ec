# Core: VREFB crossing under the VSS rail

## Failure

The first core with the rebuilt leg row failed the kit's DRC deck (`signoff run` on a scratch configuration with stand-in leg cells, `--only drc,lvs`) with two TopMetal1 spaces below 1.64 um (TM1.b), at the lower ends of both VREFB crossings.

## Cause

The leg cells put their VSS strap below their VREFB strap, so VREFB must pass the VSS rail on its way up from the capacitor. It does so on TopMetal1 in the two empty slots. Those crossings started 0.4 um above the capacitor's box, which left 1.2 um to the plates' own TopMetal1.

## Fix

The crossings start 1 um above the capacitor's box, 1.8 um from the plates' TopMetal1, and they were widened to 26 um to win back via area. `vrefb_rail_uv` is 40.08 uV against its 50 uV limit. The core is now DRC clean with the stand-ins.
