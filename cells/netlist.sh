#!/usr/bin/env bash
# Usage: cells/netlist.sh cells/ibuf.sch build/netlist/ibuf.spice
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 SHEET.sch OUTPUT.spice" >&2
    exit 2
fi
sheet=$1
output=$2
cell=$(basename "$sheet" .sch)

export PDK_ROOT=${PDK_ROOT:?PDK_ROOT must point at the PDK install}
# the kit rc reads $PDK, which may name another PDK in a shared shell
export PDK=ihp-sg13g2
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc

# xschem aborts when its user folder is missing
mkdir -p "$HOME/.xschem"

output_dir=$(dirname "$output")
mkdir -p "$output_dir"
rm -f "$output"

# top_is_subckt wraps the sheet in a .subckt with the pin order of NAME.sym.
# Undo is kept in memory because parallel runs otherwise fail at random.
if ! xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$output_dir" -N "$(basename "$output")" "$sheet" >/dev/null; then
    echo "$0: xschem failed on $sheet" >&2
    exit 1
fi

if ! grep -q "^\.subckt $cell " "$output"; then
    echo "$0: no .subckt $cell in $output" >&2
    exit 1
fi
if grep -q 'IS MISSING' "$output"; then
    echo "$0: missing symbol in $sheet" >&2
    grep 'IS MISSING' "$output" >&2
    exit 1
fi

# drop the sch_path header, it holds the absolute checkout path
sed -i '/^\*\* sch_path:/d' "$output"
