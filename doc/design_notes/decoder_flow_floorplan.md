# Decoder flow: power grid on a small core

## Failure

The first flow run, at CORE_UTILIZATION = 30, stopped in the power grid step with "PDN-0185 Insufficient width (52.92 um) to add straps on layer TopMetal2 in grid "grid" with total strap width 40.0 um and offset 13.6 um" (`tclsh flow/decoder_flow.tcl build`, log `build/decoder/flow.log`).

## Cause

The platform's grid puts a ring and stripes of TopMetal1 and TopMetal2 around the core, with a strap offset of 13.6 um. The decoder's 38 mapped cells (907 um2) at 30% give a core under 53 um wide, which leaves no room for the straps.

## Fix

CORE_UTILIZATION = 25 in `flow/decoder_config.mk`. The core is then wide enough for the stock grid, and the die measures 95.24 um by 95.24 um with the rings' margin. The routed decoder holds 61 cells (1214 um2, 36% of the core) after the clock tree, the fanout buffers of RST_N and LOAD, and the hold delay cells on the inputs.
