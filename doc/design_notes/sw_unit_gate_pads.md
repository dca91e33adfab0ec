# Unit switch: gate pads and a bare PMOS gate end

## Failure

The first GDS of `sw_unit` failed the kit's DRC deck (`signoff run` on a scratch configuration with `--only drc`) with six Metal2 pads below the minimum area (M2.d) and Metal2 spacing errors of 0.2 um beside the PMOS (M2.b). With the lower gate contacts of every device removed (`botc 0`), the PMOS then failed pSD.i and pSD.i1 at its lower gate end.

## Cause

The generators put a Metal2 pad over every gate contact, top and bottom, and only one of them is wired. The PMOS gate line on Metal2 ran past its own drain and source strips at 0.2 um. Without its lower contact, the PMOS gate end lies too close to the ring's nSD, so pSD no longer encloses it by 0.4 um.

## Fix

Both NMOS devices are drawn with `botc 0 viagate 0` and their gates are wired on Metal1. The PMOS keeps both gate contacts, its lower pad is stretched to a legal area, and its gate leaves on Metal2 only above the device. Note also that Magic's `getcell` puts a cell's lower left corner, not its origin, at the box, so the stacking loop places each unit at the unit's own lower left corner. The cells are now DRC clean and match.
