#!/usr/bin/env bash
# xschem netlist of one schematic
set -euo pipefail

name=$1
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/netlist
rundir=$root/build/xschem/$name
rcfile=${PDK_ROOT:?netlist: set PDK_ROOT to the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.tech/xschem/xschemrc

# Check the kit and the schematic before the old netlist is removed
[ -f "$rcfile" ] || { echo "xschem: PDK_ROOT=$PDK_ROOT holds no ihp-sg13g2 xschemrc" >&2; exit 1; }
[ -f "$root/xschem/$name.sch" ] || { echo "xschem: no schematic xschem/$name.sch" >&2; exit 1; }
command -v xschem >/dev/null || { echo "xschem: xschem not found" >&2; exit 1; }

# testbenches stay top-level decks, cells become subcircuits
subckt=1
case $name in tb_*) subckt=0 ;; esac

# xschem may exit without a netlist when HOME has no .xschem
mkdir -p "${HOME:?}/.xschem" "$out" "$rundir"
rm -f "$rundir/$name.spice"
cd "$rundir"
echo "xschem: netlisting $name"
PDK=ihp-sg13g2 xschem --rcfile "$rcfile" -n -s -q -x \
    --tcl "set undo_type memory; set top_is_subckt $subckt" \
    -o "$rundir" "$root/xschem/$name.sch" </dev/null >"$rundir/xschem.log" 2>&1
if [ ! -s "$rundir/$name.spice" ]; then
    rm -f "$out/$name.spice"
    echo "xschem: no netlist for $name, see $rundir/xschem.log" >&2
    exit 1
fi

# Replace the netlist in one step, so that a bench running beside never reads half of it
mv -f "$rundir/$name.spice" "$out/$name.spice.new"
mv -f "$out/$name.spice.new" "$out/$name.spice"
