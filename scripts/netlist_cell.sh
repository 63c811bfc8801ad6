#!/usr/bin/env bash
# ============================================================================
# netlist_cell.sh  Netlist one xschem leaf cell as a subcircuit
# ============================================================================
# Usage: netlist_cell.sh CELL OUTDIR
#
# The cell is placed in a one-instance wrapper and netlisted hierarchically,
# because only then does xschem write the symbol's template parameters on the
# .subckt line. The cell's own .subckt block is cut out of that netlist.
set -euo pipefail

cell=$1
outdir=$(realpath -m "$2")
root=$(cd "$(dirname "$0")/.." && pwd)
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc

[ -f "$root/xschem/$cell.sch" ] || { echo "netlist_cell: no schematic xschem/$cell.sch" >&2; exit 1; }
[ -f "$root/xschem/$cell.sym" ] || { echo "netlist_cell: no symbol xschem/$cell.sym" >&2; exit 1; }
mkdir -p "$outdir" "$HOME/.xschem"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cat > "$work/wrap_$cell.sch" <<SCH
v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$root/xschem/$cell.sym} 0 0 0 0 {name=xwrap}
SCH

# xschem can exit 1 with no netlist when several start in one second
for attempt in 1 2 3; do
  if (cd "$work" && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile "$rcfile" \
        -o "$work" -N "wrap_$cell.spice" "wrap_$cell.sch" >"$work/xschem.log" 2>&1) \
     && [ -s "$work/wrap_$cell.spice" ]; then
    break
  fi
  sleep 1
done
[ -s "$work/wrap_$cell.spice" ] || { cat "$work/xschem.log" >&2; echo "netlist_cell: xschem wrote no netlist for $cell" >&2; exit 1; }

awk -v cell="$cell" '
  tolower($1) == ".subckt" && $2 == cell { keep = 1 }
  keep { print }
  keep && tolower($1) == ".ends" { keep = 0; done = 1 }
  END { if (!done) exit 1 }
' "$work/wrap_$cell.spice" > "$work/$cell.spice" \
  || { echo "netlist_cell: no .subckt $cell in the netlist" >&2; exit 1; }

if grep -q '^\*\* expanding' "$work/$cell.spice"; then
  echo "netlist_cell: $cell is not a leaf cell" >&2; exit 1
fi
{ echo "* $cell, netlisted by scripts/netlist_cell.sh from xschem/$cell.sch (generated, do not edit)"
  cat "$work/$cell.spice"; } > "$outdir/$cell.spice"
echo "netlisted $cell"
