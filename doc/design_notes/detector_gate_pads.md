# Detector: small pads and MD3's gate contacts

## Failure

The first GDS of `dvdd_detect` failed the kit's DRC deck (`signoff run` on a scratch configuration with `--only drc,lvs`, LVS already matching) with 6 Metal1 and 17 Metal2 pads below the minimum area (M1.d, M2.d) and 8 Metal1 spaces of 0.177 um at MD3 (M1.b).

## Cause

At w = 0.3 um and 0.5 um the generators' drain and source pads are smaller than the minimum area, and so are the unused lower gate pads and source strips on Metal2. At w = 0.3 um and l = 0.5 um (MD3 alone) each gate pad sits 0.177 um from the drain and source pads, corner to corner, below the 0.18 um of M1.b.

## Fix

The sources are drawn without Metal2 (`viasrc 0`) and run to the tie stripes on Metal1, the drain pads are widened away from the gate, and the unused lower gate pads are stretched on Metal2. MD3 is drawn without gate contacts (`topc 0 botc 0`), and its gate poly is carried above the device to a contact of its own. The cell is now DRC clean and matches.
