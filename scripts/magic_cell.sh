#!/usr/bin/env bash
# Magic cell build
set -euo pipefail

cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
rundir=$root/build/mag/$cell
rcfile=${PDK_ROOT:?magic: set PDK_ROOT to the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Check the kit and the cell script before the old build is removed
[ -f "$rcfile" ] || { echo "magic: PDK_ROOT=$PDK_ROOT holds no ihp-sg13g2 magicrc" >&2; exit 1; }
[ -f "$root/cells/$cell.tcl" ] || { echo "magic: no cell script cells/$cell.tcl" >&2; exit 1; }
command -v magic >/dev/null || { echo "magic: magic not found" >&2; exit 1; }
command -v klayout >/dev/null || { echo "magic: klayout not found, which adds the resistor layers" >&2; exit 1; }

# run in a folder of its own, so parallel cells never share .mag files
rm -rf "$rundir"
mkdir -p "$rundir" "$root/build/gds"
rm -f "$root/build/gds/$cell.gds" "$root/build/gds/$cell.resistors"
cd "$rundir"
echo "magic: building $cell"
PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile "$rcfile" "$root/cells/$cell.tcl" \
    </dev/null >"$rundir/magic.log" 2>&1 || true

# Magic exits 0 after a script error, so judge the log and the GDS instead
if grep -q "^Error parsing\|I/O error\|Failure to read" "$rundir/magic.log"; then
    grep "^Error parsing\|I/O error\|Failure to read" "$rundir/magic.log" >&2
    echo "magic: $cell failed, see $rundir/magic.log" >&2
    exit 1
fi
if [ ! -s "$root/build/gds/$cell.gds" ]; then
    echo "magic: $cell wrote no GDS, see $rundir/magic.log" >&2
    exit 1
fi
# Add the resistor layers that Magic leaves out, by the type that the layout
# script recorded for each resistor cell; a GDS without them is removed
if [ ! -f "$root/build/gds/$cell.resistors" ]; then
    rm -f "$root/build/gds/$cell.gds"
    echo "magic: $cell wrote no resistor list; write the GDS with xtal::write_gds" >&2
    exit 1
fi
if ! klayout -zz -r "$root/scripts/resistor_layers.py" -rd gds="$root/build/gds/$cell.gds" \
        -rd resistors="$root/build/gds/$cell.resistors" >"$rundir/resistor_layers.log" 2>&1; then
    cat "$rundir/resistor_layers.log" >&2
    rm -f "$root/build/gds/$cell.gds"
    echo "magic: the resistor layers of $cell failed" >&2
    exit 1
fi

# Judge Magic's own DRC count last. A cell with a count is left in build/gds
# with its resistor layers, so that the kit's deck can be run on it too, but
# the build stops here.
drc=$(sed -n 's/^magic drc: //p' "$rundir/magic.log")
if [ "$drc" != "0" ]; then
    echo "magic: $cell has Magic DRC count '${drc:-missing}'" >&2
    exit 1
fi
echo "magic: $cell written, Magic DRC clean"
