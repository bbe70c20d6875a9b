#!/usr/bin/env bash
# Netlist the KOBOLD-TANK top blocks

set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
schematics=${KT_SCHEMATIC_DIR:-$here}

# Write the top cell's .subckt line on request, so that a deck can .include the netlist
subckt=0
if [ "${1:-}" = "--subckt" ]; then
    subckt=1
    shift
fi
if [ $# -lt 1 ]; then
    echo "usage: $0 [--subckt] OUTDIR [BLOCK ...]" >&2
    exit 2
fi
out=$1
shift

# Netlist the top blocks unless others are named
if [ $# -gt 0 ]; then
    tops=("$@")
else
    tops=(kt_core kt_buffer)
fi

if [ ! -f "$schematics/xschemrc" ]; then
    echo "netlist: $schematics has no xschemrc" >&2
    exit 2
fi

# Create the xschem user folder, because xschem can exit 1 without a netlist when it is missing
mkdir -p "$HOME/.xschem" "$out"

status=0
for name in "${tops[@]}"; do
    schematic=$schematics/$name.sch
    netlist=$out/$name.spice
    if [ ! -f "$schematic" ]; then
        echo "netlist: $schematic is missing" >&2
        status=1
        continue
    fi
    rm -f "$netlist"
    echo "netlist: $name"
    if ! xschem -n -s -q -x --rcfile "$schematics/xschemrc" --tcl "set undo_type memory; set top_is_subckt $subckt" \
            -o "$out" -N "$name.spice" "$schematic"; then
        echo "netlist: xschem failed on $name" >&2
        status=1
        continue
    fi
    if [ ! -s "$netlist" ]; then
        echo "netlist: $netlist is missing or empty" >&2
        status=1
        continue
    fi

    # Fail on a missing symbol, which xschem only marks in the netlist
    if grep -q "IS MISSING" "$netlist"; then
        echo "netlist: xschem failed on $name, a symbol is missing:" >&2
        grep "IS MISSING" "$netlist" >&2
        status=1
        continue
    fi
    if [ $subckt -eq 1 ] && ! grep -qi "^\.subckt $name " "$netlist"; then
        echo "netlist: $netlist has no .subckt line for $name" >&2
        status=1
        continue
    fi
    echo "netlist: wrote $netlist"
done
exit $status
