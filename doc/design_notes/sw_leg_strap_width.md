# Leg driver: AVDD and DVDD cut off from their straps

## Failure

The first wired GDS of `sw_leg` was DRC clean, but LVS on a scratch configuration (`signoff run` with `--only drc,lvs`) reported 21 layout nets against 19. The AVDD well, with every HV PMOS body and source, and the DVDD well, with M5 and the cascode gates of M2 and M4, were nets of their own, and the AVDD and DVDD ports had no devices.

## Cause

The Metal5 strap pieces were drawn with the column width held in a variable named `width`, and the device loop reused that name for each device's finger width. The straps were painted after the loop, so they came out 5 um wide (the width of M27's fingers) instead of 12.3 um. The VSS and DVOK drops sit left of x = 5 and still landed, while the AVDD drop at x = 11.5 and the DVDD drop at x = 7.9 had no Metal5 above them.

## Fix

The column width now has its own name (`column_width`). Every strap piece spans the column, both wells join their ports, and the cell matches. When you add a loop to a layout script, check that its variables do not shadow the script's floor-plan values.
