#!/bin/sh
# netlist one xschem schematic as a subcircuit, in the port order of its symbol
set -eu
sch=$1
out=$2
mkdir -p "$(dirname "$out")" "${HOME:-/tmp}/.xschem"
xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$(dirname "$out")" -N "$(basename "$out")" "$sch"
test -s "$out"
grep -q '^\.subckt' "$out"
