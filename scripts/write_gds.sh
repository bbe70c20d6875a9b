#!/usr/bin/env bash
# Write a drawn cell as GDS with Magic

set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUT.gds" >&2
    exit 2
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "gds: PDK_ROOT is not set" >&2
    exit 1
fi
cell=$1
out=$(realpath -m "$2")
folder=build/layout
if [ ! -f "$folder/$cell.mag" ]; then
    echo "gds: $folder/$cell.mag is missing, run make layout first" >&2
    exit 1
fi
rm -f "$out"
mkdir -p "$(dirname "$out")"

# Read the cell from its own folder so that its subcells are found
echo "gds: writing $out from $folder/$cell.mag"
(cd "$folder" && timeout 600 magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    > "$cell.gds.log" 2>&1 <<TCL
load $cell -silent
select top cell
gds write $out
quit -noprompt
TCL
)
if [ ! -s "$out" ]; then
    echo "gds: magic wrote no $out (log $folder/$cell.gds.log)" >&2
    exit 1
fi
echo "gds: wrote $out"
