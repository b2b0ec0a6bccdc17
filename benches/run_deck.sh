#!/usr/bin/env bash
# Run one bench deck outside sign-off
set -euo pipefail

if [ $# -lt 3 ]; then
    echo "usage: [RUN_DECK_CORNERS=FILE] benches/run_deck.sh BENCH CORNER VDD [NETLIST] [NAME=VALUE ...]" >&2
    exit 2
fi
bench=$1
corner=$2
vdd=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$root/build/netlist/xtal32k.spice
if [ $# -gt 0 ] && [[ $1 != *=* ]]; then
    netlist=$1
    shift
fi
netlist=$(realpath -m "$netlist")
extra=("$@")

fail() {
    echo "run_deck: $*" >&2
    exit 1
}

# Check the tools and the kit before anything is removed
for tool in ngspice python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
: "${PDK_ROOT:?run_deck: set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK_ROOT
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
models=$kit/models
[ -f "$kit/.spiceinit" ] && [ -f "$models/cornerMOSlv.lib" ] ||
    fail "PDK_ROOT=$PDK_ROOT holds no ihp-sg13g2 ngspice models"

# Check the arguments
[[ $vdd =~ ^[0-9]*\.?[0-9]+$ ]] || fail "supply '$vdd' is not a number in volts"
[ -s "$netlist" ] || fail "no cell netlist $netlist"
tag=""
for setting in "${extra[@]}"; do
    [[ $setting =~ ^[a-z_][a-z0-9_]*=[0-9]*\.?[0-9]+([eE][+-]?[0-9]+)?[a-z]*$ ]] || fail "parameter '$setting' is not NAME=NUMBER"
    tag="$tag-${setting//=/}"
done
config=$root/benches/bench_config.py
figures=$(python3 "$config" figures "$bench") || fail "no figure list for bench '$bench'"
optional=$(python3 "$config" optional "$bench") || fail "no figure list for bench '$bench'"

# Take the corner from the locked limits, or from the file named in
# RUN_DECK_CORNERS (the crossings of benches/crossings.toml, for example)
corners=""
if [ -n "${RUN_DECK_CORNERS:-}" ]; then
    corners=$(realpath -m "$RUN_DECK_CORNERS")
    [ -f "$corners" ] || fail "no corners file $corners"
fi
header=$(python3 "$config" header "$corner" "$vdd" "$models" ${corners:+"$corners"}) ||
    fail "no header for corner '$corner'${corners:+ in $corners}"

# Netlist the testbench when it is missing or older than its schematic. A
# study may name a variant of the bench's deck in RUN_DECK_TESTBENCH instead;
# the bench's post script and figures stay the same.
if [ -n "${RUN_DECK_TESTBENCH:-}" ]; then
    deck=$(realpath -m "$RUN_DECK_TESTBENCH")
    [ -s "$deck" ] || fail "no testbench $deck"
else
    deck=$root/build/netlist/tb_$bench.spice
    schematic=$root/xschem/tb_$bench.sch
    [ -f "$schematic" ] || fail "no testbench $schematic"
    if [ ! -s "$deck" ] || [ "$schematic" -nt "$deck" ]; then
        command -v xschem >/dev/null || fail "xschem not found"
        "$root/scripts/netlist.sh" "tb_$bench" || fail "xschem could not netlist tb_$bench"
    fi
fi

# Make a fresh run folder
variant=""
[ -n "${RUN_DECK_TESTBENCH:-}" ] && variant=-$(basename "$deck" .spice)
run=$root/build/runs/$bench$variant-$corner-$vdd-$(basename "$netlist" .spice)$tag
rm -rf "$run"
mkdir -p "$run"
echo "run_deck: $bench at $corner, vdd $vdd V, cell $netlist"
echo "run_deck: run folder $run"

# Keep the models on one thread
cp "$kit/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >>"$run/.spiceinit"

# Write the header, the deck with its title line made a comment, and the
# settings last. ngspice keeps the last .param of a name, so a setting ahead of
# the models would lose to their defaults.
{
    echo "$header"
    echo ".include $root/models/crystal.spice"
    echo ".include $root/models/pin_load.spice"
    echo ".include $netlist"
    sed -e '1s/^/* /' -e '/^\.end[[:space:]]*$/Id' "$deck"
    for setting in "${extra[@]}"; do
        echo ".param ${setting%%=*} = ${setting#*=}"
    done
    echo ".end"
} >"$run/deck.spice"

# Refuse a setting that reaches nothing
if [ ${#extra[@]} -gt 0 ]; then
    python3 "$config" settings "$run/deck.spice" "${extra[@]%%=*}" || fail "a setting does not reach the simulation"
fi

# Run ngspice in batch
echo "run_deck: ngspice"
status=0
(cd "$run" && ngspice -b deck.spice >ngspice.log 2>&1) || status=$?
if [ "$status" -ne 0 ]; then
    fail "ngspice exited with $status, see $run/ngspice.log"
fi

# Fail on an operating point that Newton did not solve directly. ngspice then
# steps gmin or the sources, or falls back to a transient operating point, and
# goes on with results that can be far off.
trouble="error|singular matrix|gmin stepping|source stepping|transient op|timestep too small"
if grep -Eqi "$trouble" "$run/ngspice.log"; then
    grep -Ei "$trouble" "$run/ngspice.log" | head -5 >&2
    fail "ngspice reported trouble, see $run/ngspice.log"
fi
cp "$run/ngspice.log" "$run/figures.log"

# Run the post script of the bench
post=$root/benches/$bench.py
[ -f "$post" ] || fail "no post script $post"
echo "run_deck: post script $(basename "$post")"
post_status=0
(cd "$run" && SIGNOFF_DIR=$run python3 "$post" >post.log) || post_status=$?
[ "$post_status" -eq 0 ] || fail "post script exited with $post_status, see $run/post.log"
cat "$run/post.log" >>"$run/figures.log"

# Print the figures, every one a number, and those that exist only sometimes
echo "run_deck: figures"
read -ra names <<<"$figures"
python3 "$root/benches/spice_output.py" "$run/figures.log" "${names[@]}" || fail "figures of $bench are incomplete"
for name in $optional; do
    grep -E "^$name = " "$run/figures.log" || true
done
