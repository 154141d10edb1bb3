#!/usr/bin/env bash
# Times one run of each supervisor bench at tt_27 on the schematic, pinned to one core, one bench after another.
# Run from the project's root after `make gds`; the table goes to build/studies/supervisor/timing.txt.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/studies/supervisor/timing
core=${CORE:-0}
mkdir -p "$out"

runs=("trip" "supply" "step" "ramp 10u" "ramp 100u" "ramp 1m" "ramp 10m" "hold" "dip 20f" "dip 1p")
{
  echo "bench seconds"
  for run in "${runs[@]}"; do
    set -- $run
    at=()
    [ $# -gt 1 ] && at=(--at "$([ "$1" = dip ] && echo cload || echo ramp)=$2")
    start=$(date +%s.%N)
    taskset -c "$core" signoff sim signoff/supervisor.toml "$1" --schematic --corner tt_27 --samples 0 "${at[@]}" \
      --out "$out/${1}${2:-}" > "$out/${1}${2:-}.txt"
    end=$(date +%s.%N)
    echo "$run $(echo "$end - $start" | bc)"
  done
} | tee build/studies/supervisor/timing.txt
