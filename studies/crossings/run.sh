#!/usr/bin/env bash
# Crossings of process, temperature, supply and passives, on the schematic. Run from the project's root after `make gds`.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/studies/crossings
config=studies/crossings/crossings.toml
jobs=${JOBS:-4}
mkdir -p "$out"

passives=""
for name in ss_rclow ff_rchigh sf_rclow sf_rchigh fs_rclow fs_rchigh; do
  for temp in m40 27 125; do
    passives+="${passives:+,}${name}_${temp}"
  done
done

.venv/bin/python -m cusplib.supervisor.netlist build
echo "netlist: $(git rev-parse --short HEAD)$(git diff --quiet -- design cusplib || echo ', with changes')" | tee "$out/commit.txt"

# signoff sim exits 1 when a row is missed, which is a result here. Anything above 1 stops the script.
run() {
  local name=$1 status=0
  shift
  local start=$SECONDS
  signoff sim "$config" "$@" --schematic --samples 0 -j "$jobs" --out "$out/$name" > "$out/$name.txt" || status=$?
  cat "$out/$name.txt"
  echo "$name: exit $status, $((SECONDS - start)) s" | tee -a "$out/times.txt"
  if [ "$status" -gt 1 ]; then
    echo "crossings: $name failed, see $out/$name.txt" >&2
    exit 1
  fi
}

: > "$out/times.txt"

# Slow and cold, and every passive crossing
run trip trip --corner "ss_m40,$passives"

# Fast and hot into the 2.4 V step, and every passive crossing
run step step --corner "ff_125,$passives"

# Quiescent current with the passives at their extremes
run supply supply --corner "$passives"
