# Leg pin notch at the leg cells' top edge

## Failure

The first DRC of the core with the real leg cells in its row (`signoff run signoff/runlad_core.toml --only drc`) found 14 M3.b and 14 M4.b errors, one of each per leg cell, at y = 181.5 um, just below the leg pins. Each leg cell and the leg row had been clean on their own, the row only with stand-in cells that held the Metal2 LEG pad and nothing above it.

## Cause

The leg cell's LEG stack of Metal2 to Metal4 stopped 0.2 um below the cell's top edge, where the core's pin stack of Metal1 to Metal5 begins. The Metal3 and Metal4 of the two stacks faced each other across 0.2 um, less than the 0.21 um that M3.b and M4.b allow.

## Fix

The stack in `layout/leg_cell.tcl` now runs up to the top edge, so it meets the core's pin and merges with it. The core's DRC is clean and its LVS matches with the real leg cells in place.
