#!/bin/sh
# Netlist one xschem schematic
# usage: xschem_netlist.sh SCHEMATIC OUTPUT [lvs]
set -eu
schematic=$1
output=$2
mode=${3:-sim}
root=$(cd "$(dirname "$0")/.." && pwd)

# Give xschem a config folder, because some runs exit 1 without one.
[ -d "${HOME:-/nonexistent}/.xschem" ] || mkdir -p "$HOME/.xschem"

options="set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$root/xschem"
[ "$mode" = lvs ] && options="$options; set lvs_ignore 1"

mkdir -p "$(dirname "$output")"
rm -f "$output"
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl "$options" -o "$(dirname "$output")" -N "$(basename "$output")" "$schematic"
if ! grep -q '^\.subckt' "$output" 2>/dev/null; then
    echo "xschem_netlist: no subcircuit in $output" >&2
    exit 1
fi
echo "netlisted $schematic -> $output"
