#!/bin/sh
# Runlad core drawing
#
# Usage: layout/draw.sh OUTPUT_DIR [PICTURE]
# Draws the unit switch, the two leg switches, the leg driver, the two leg
# cells, the detector and the core with Magic, prints the core's wiring figures
# and writes a GDS of each cell, the core's with the EXTBlock layer that Magic
# leaves out.
set -eu

out=${1:?usage: layout/draw.sh OUTPUT_DIR [PICTURE]}
picture=${2:-}
root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
python=${PYTHON_EXE:-python3}

# Run one Magic script from the output folder, so that its scratch files land there
run_magic() {
    script=$1
    log=$2
    if ! (cd "$out" && RUNLAD_LAYOUT_DIR="$PWD" magic -dnull -noconsole \
            -rcfile "$pdk/libs.tech/magic/ihp-sg13g2.magicrc" \
            "$root/layout/$script.tcl" </dev/null >"$log" 2>&1); then
        grep "^$script" "$out/$log" >&2 || true
        echo "draw.sh: Magic failed on layout/$script.tcl" >&2
        exit 1
    fi
}

mkdir -p "$out"
rm -f "$out/runlad_core.figures" "$out/runlad_core.units" "$out/runlad_core_magic.gds" "$out/runlad_core.gds" \
    "$out/sw_unit.gds" "$out/leg_switch_8.gds" "$out/leg_switch_4.gds" "$out/sw_leg.gds" "$out/dvdd_detect.gds" \
    "$out/leg_cell_8.gds" "$out/leg_cell_4.gds"

# Draw the unit switch and the leg switches
echo "draw.sh: drawing sw_unit, leg_switch_8 and leg_switch_4 with Magic (log in $out/sw_unit.log)"
run_magic sw_unit sw_unit.log
for cell in sw_unit leg_switch_8 leg_switch_4; do
    test -s "$out/$cell.gds" || { echo "draw.sh: Magic wrote no GDS for $cell" >&2; exit 1; }
done

# Draw the leg driver, then the leg cells that read it and the switch columns back
echo "draw.sh: drawing sw_leg with Magic (log in $out/sw_leg.log)"
run_magic sw_leg sw_leg.log
test -s "$out/sw_leg.gds" || { echo "draw.sh: Magic wrote no GDS for sw_leg" >&2; exit 1; }
echo "draw.sh: drawing leg_cell_8 and leg_cell_4 with Magic (log in $out/leg_cell.log)"
run_magic leg_cell leg_cell.log
for cell in leg_cell_8 leg_cell_4; do
    test -s "$out/$cell.gds" || { echo "draw.sh: Magic wrote no GDS for $cell" >&2; exit 1; }
done

# Draw the DVDD-present detector, which the core places in its leg row
echo "draw.sh: drawing dvdd_detect with Magic (log in $out/dvdd_detect.log)"
run_magic dvdd_detect dvdd_detect.log
test -s "$out/dvdd_detect.gds" || { echo "draw.sh: Magic wrote no GDS for dvdd_detect" >&2; exit 1; }

# Draw the core
echo "draw.sh: drawing runlad_core with Magic (log in $out/magic.log)"
run_magic runlad_core magic.log
test -s "$out/runlad_core.figures" || { echo "draw.sh: Magic wrote no figures" >&2; exit 1; }
test -s "$out/runlad_core_magic.gds" || { echo "draw.sh: Magic wrote no GDS" >&2; exit 1; }
test -s "$out/runlad_core.units" || { echo "draw.sh: Magic wrote no unit centres" >&2; exit 1; }

# Add EXTBlock, measure the tie distance and the spaces beside wide lines, and when asked draw the picture
if [ -n "$picture" ]; then
    "$python" "$root/layout/finish_gds.py" "$out/runlad_core_magic.gds" "$out/runlad_core.gds" \
        "$picture" "$pdk/libs.tech/klayout/tech/sg13g2.lyp"
else
    "$python" "$root/layout/finish_gds.py" "$out/runlad_core_magic.gds" "$out/runlad_core.gds"
fi

cat "$out/runlad_core.figures"
