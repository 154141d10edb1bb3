#!/bin/sh
# Reruns every case of hold.sp and prints the tables.
# Usage: ./run.sh [scratch directory]
set -eu
: "${PDK_ROOT:?must name the folder that holds sky130A}"

deck=$(cd "$(dirname "$0")" && pwd)/hold.sp
work=${1:-$(mktemp -d)}
mkdir -p "$work"

corners="ff:125 tt:27 ss:-40"
options="a:pu_stack:0 b:pu_ptat:0 b2:pu_ptat:1n"

for c in $corners; do
  corner=${c%%:*} temp=${c#*:}
  for o in $options; do
    opt=${o%%:*} rest=${o#*:}
    pullup=${rest%%:*} iptat=${rest#*:}
    case=${corner}_${temp}_${opt}
    sed -e "s|\(sky130.lib.spice\) tt$|\1 $corner|" \
        -e "s|^\.temp .*|.temp $temp|" \
        -e "s|^\(xpu top hold vdda\) .*|\1 $pullup|" \
        -e "s|^\.param iptat = .*|.param iptat = $iptat|" \
        "$deck" > "$work/$case.sp"
    (cd "$work" && ngspice -b "$case.sp" > "$case.log" 2>&1) || {
      echo "ngspice failed on $case, see $work/$case.log" >&2; exit 1; }
  done
done

echo "Operating point at VDDA = 1.2 V, 100 ms transient from hold = VDDA, rst_n = 0"
echo
printf '%-7s %-4s %11s %11s %11s %11s %10s %10s %11s %11s\n' corner opt \
  'v(hold)/V' 'v(rst_n)/V' 'i_pu/A' 'i_po/A' 'hold<0.6V' 'rst>0.6V' 'hold@100ms' 'rst@100ms'
for c in $corners; do
  corner=${c%%:*} temp=${c#*:}
  for o in $options; do
    opt=${o%%:*}
    awk -v c="${corner} ${temp}" -v o="$opt" '
      $1 == "op" { h = $2; r = $3; i = $4; p = $5 }
      $1 == "t_hold" { t = sprintf("%.3g ms", $3 * 1e3) }
      $1 == "t_rst" { tr = sprintf("%.3g ms", $3 * 1e3) }
      $1 == "hold_end" { he = $3 }
      $1 == "rst_end" { re = $3 }
      END {
        if (t == "") t = "none"
        if (tr == "") tr = "none"
        printf "%-7s %-4s %11.4g %11.4g %11.4g %11.4g %10s %10s %11.4g %11.4g\n", c, o, h, r, i, p, t, tr, he, re
      }' "$work/${corner}_${temp}_${opt}.log"
  done
done

for c in $corners; do
  corner=${c%%:*} temp=${c#*:}
  echo
  echo "DC sweep, $corner $temp C"
  echo
  printf '%-6s %11s %11s %11s %11s %11s %11s %11s\n' \
    VDDA/V 'a hold' 'a rst_n' 'a i_pu' 'b hold' 'b rst_n' 'b2 hold' 'b2 rst_n'
  for o in a b b2; do
    grep '^dc ' "$work/${corner}_${temp}_$o.log" > "$work/${corner}_${temp}_$o.dc"
  done
  paste -d ' ' "$work/${corner}_${temp}_a.dc" "$work/${corner}_${temp}_b.dc" \
      "$work/${corner}_${temp}_b2.dc" |
    awk '{ printf "%-6.1f %11.3g %11.3g %11.3g %11.3g %11.3g %11.3g %11.3g\n",
           $2, $3, $4, $5, $8, $9, $13, $14 }'
done

echo
echo "Logs in $work"
