# Stub over a leg's wide drop (Mn.f)

## Failure

A KLayout check of the core of commit c69bd60 found one M4.f and one M5.f error at (380.625, 290.43) um: two lines over 10 um wide, 0.5 um apart along a run above 10 um, where Mn.f asks 0.6 um. Sign-off's DRC had passed the core, and the wiring bench's `wide10_space_metal_um` had printed 0.75 um.

## Cause

Leg B1's A stub, 12 um wide, lands on the N1 track, the lowest in channel B. Leg B4's drop in slot 14 stayed 22 um wide up to 0.5 um below that track and narrowed only above it. On Metal4 and Metal5 the stub's lower end and the drop's wide part faced each other across 0.5 um from x = 375.25 to 386 um, a run of 10.75 um.

Neither check could see it. The kit's deck measures Mn.f between the metal and its wide part with shielded edges, and the drop's own edge, lying on its wide part's edge, shields the pair. The script's figure paired its drawn rectangles with the list sorted by y, but left a rectangle's loop at the first one more than 20 um to its right in x. The drop's wide rectangle met such a one before it reached the stub, so the pair was never measured. With that early exit taken out, the old script prints 0.5 um.

## Fix

The drops' wide part now ends 1 um below the lowest track (`channel_b_y0` in `layout/runlad_core.tcl`), and `layout/finish_gds.py` measures the four wide-line space figures on the merged metal of the finished GDS, every placed cell included, without shielding. On the old drawing it prints 0.500 um on Metal4. On the new one it prints 0.750 um. The kit's Mn.f check on Metal4, run once outside the project without shielding, found the pair on the old drawing and finds none on the new one. The planted fault `core_stub_over_drop` puts the drop back and must fail `wide10_space_metal`.
