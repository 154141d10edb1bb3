#!/usr/bin/env bash
# Mismatch split of the trip sigma at tt_27, one group's mismatch removed at a time.
# Run from the project's root after `make gds`; the logs and tables go to build/studies/mismatch_split.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/studies/mismatch_split
config=studies/mismatch_split/split.toml
cores=${CORES:-3}
python=.venv/bin/python

mkdir -p "$out/nominal" "$out/runs"
$python studies/mismatch_split/split.py netlists --out "$out" | tee "$out/netlists.txt"

# mult must leave the nominal trips exactly where they were
for variant in none all load_1e9 copies; do
  signoff sim "$config" trip --schematic --corner tt_27 --samples 0 -j "$cores" -D variant="$variant" \
    --out "$out/nominal/$variant" > "$out/nominal/$variant.txt"
done
$python studies/mismatch_split/split.py same "$out"/nominal/{none,all,load_1e9,copies} | tee "$out/nominal.txt"

# The same 40 seeds for every copy. signoff sim exits 1 whenever a sigma row misses, as it does on most copies,
# so only a status above 1 stops here; the table fails on any sample that left no trips.
for variant in none load pair resistors pnp comparator divider rest all load_1e9 copies; do
  status=0
  signoff sim "$config" trip --schematic --corner tt_27 --samples 40 -j "$cores" -D variant="$variant" \
    --out "$out/runs/$variant" > "$out/runs/$variant.txt" || status=$?
  tail -n 3 "$out/runs/$variant.txt"
  test "$status" -le 1
done
$python studies/mismatch_split/split.py table "$out/runs" | tee "$out/split.txt"

# Offset gain: its ingredients at the operating point, and the simulated dVref/dVos of the reference study.
# The gain deck's 40 samples give Vref of the reference alone on the same seeds as the trip runs.
signoff sim "$config" gain --schematic --corner tt_27 --samples 0 -j 1 --out "$out/gain" | tee "$out/gain.txt"
signoff sim "$config" gain --schematic --corner tt_27 --samples 40 -j "$cores" --out "$out/gain_samples" \
  | tee "$out/gain_samples.txt"
$python studies/mismatch_split/split.py vref "$out/runs/none" "$out/gain_samples" | tee "$out/vref.txt"
signoff sim studies/reference/reference.toml offset --schematic --corner tt_27 --samples 0 -j 1 \
  --out "$out/offset" | tee "$out/offset.txt"
