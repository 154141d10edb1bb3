#!/bin/sh
# Runs capacitance.sp on the built subcircuits and on signoff's extracted netlists, and prints the table.
# Usage: ./run.sh [scratch directory], after make gds and signoff run signoff/cusplib.toml --only drc,lvs,pex
set -eu
: "${PDK_ROOT:?must name the folder that holds sky130A}"

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
deck=$root/studies/mos_capacitor/capacitance.sp

cp "$deck" "$work/schematic.sp"
sed 's|build/spice/|build/signoff/cusplib/netlists/|' "$deck" > "$work/extracted.sp"
for netlist in schematic extracted; do
  (cd "$root" && ngspice -b "$work/$netlist.sp" > "$work/$netlist.log" 2>&1) || {
    echo "ngspice failed on $netlist, see $work/$netlist.log" >&2; exit 1; }
done

echo "Capacitance in fF at 1 kHz, tt, 27 C; gate drive is V(g) - V(vss) for the nfet cell and V(vdd) - V(g) for the pfet cell"
echo
printf '%-10s %16s %16s %16s %16s\n' 'drive/V' 'ncap schematic' 'ncap extracted' 'pcap schematic' 'pcap extracted'
grep '^cv ' "$work/schematic.log" > "$work/schematic.cv"
grep '^cv ' "$work/extracted.log" > "$work/extracted.cv"
paste -d ' ' "$work/schematic.cv" "$work/extracted.cv" |
  awk '{ printf "%-10s %16.1f %16.1f %16.1f %16.1f\n", $2, $3 * 1e15, $7 * 1e15, $4 * 1e15, $8 * 1e15 }'

echo
echo "Logs in $work"
