#!/bin/sh
# Runlad core wiring bench
#
# Draws the core again in the run folder and prints the figures of its
# wiring, once the extracted netlist under test is shown to hold the same
# ladder units as the table that the drawing reads.
set -eu

: "${SIGNOFF_DIR:?run by signoff}" "${SIGNOFF_NETLIST:?run by signoff}"
sh layout/draw.sh "$SIGNOFF_DIR" >"$SIGNOFF_DIR/draw.log" 2>&1 || {
    cat "$SIGNOFF_DIR/draw.log" >&2
    exit 1
}
tclsh layout/match_units.tcl "$SIGNOFF_NETLIST"
cat "$SIGNOFF_DIR/runlad_core.figures"
