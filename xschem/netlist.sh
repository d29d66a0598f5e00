#!/usr/bin/env bash
# Usage: xschem/netlist.sh CELL...   writes build/xschem/CELL.spice from xschem/CELL.sch
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/xschem

if [ $# -eq 0 ]; then
  echo "usage: xschem/netlist.sh CELL..." >&2
  exit 2
fi
if [ -z "${PDK_ROOT:-}" ]; then
  echo "netlist.sh: PDK_ROOT is not set" >&2
  exit 1
fi
export PDK=ihp-sg13g2

# xschem keeps its state under HOME and stops if the folder is missing
if [ -z "${HOME:-}" ]; then
  export HOME=$out/home
fi
mkdir -p "$HOME/.xschem" "$out"

status=0
for cell in "$@"; do
  schematic=$root/xschem/$cell.sch
  netlist=$out/$cell.spice
  log=$out/$cell.log
  rm -f "$netlist" "$log"

  problem=""
  if [ ! -f "$schematic" ]; then
    problem="no schematic xschem/$cell.sch"
  elif ! (cd "$out" && xschem -n -s -q -x -r --rcfile "$root/xschem/xschemrc" \
            --tcl 'set undo_type memory' -o "$out" -N "$cell.spice" "$schematic") \
            </dev/null >"$log" 2>&1; then
    problem="xschem failed"
  # xschem exits 0 after some broken rc files and missing symbols, so read its log and output too
  elif grep -q -e "Tcl_AppInit() error" -e "Symbol not found" -e "^Error" "$log"; then
    problem="xschem reported an error"
  elif [ ! -s "$netlist" ]; then
    problem="no netlist written"
  elif grep -q "IS MISSING" "$netlist"; then
    problem="a symbol is missing"
  elif ! grep -q -i "^\.subckt $cell " "$netlist" || ! grep -q -i "^\.ends" "$netlist"; then
    problem="no .subckt $cell and .ends"
  fi

  if [ -n "$problem" ]; then
    if [ -f "$log" ]; then
      problem="$problem, see ${log#$root/}"
    fi
    echo "netlist.sh: $cell: $problem" >&2
    rm -f "$netlist"
    status=1
  else
    echo "netlist.sh: wrote ${netlist#$root/}"
  fi
done
exit $status
