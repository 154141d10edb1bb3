#!/usr/bin/env bash
# Step bench on a study copy with a 2.60 V falling trip. Run from anywhere; the logs and tables go to build/studies/trip260.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/studies/trip260
config=studies/supervisor/trip260.toml
jobs=${JOBS:-1}
upper=55
mkdir -p "$out"

# Study copies, rebuilt from the current sizes and writer
for count in 54 $upper 56; do
  .venv/bin/python studies/supervisor/trip260.py --upper "$count" --out "$out/spice/upper$count"
done

# The same copy from the committed sizes and writer, to tell whether the run stands for HEAD's netlist. Python runs
# without site and from the scratch folder, because the editable install would otherwise import the working tree.
head=$(git rev-parse --short HEAD)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
git archive HEAD cusplib design | tar -x -C "$scratch"
site=$(.venv/bin/python -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')
root=$PWD
(cd "$scratch" && PYTHONPATH="$scratch:$site" "$root/.venv/bin/python" -S "$root/studies/supervisor/trip260.py" \
  --upper "$upper" --out "$scratch/spice" > /dev/null)
if cmp -s "$scratch/spice/cusp_supervisor.spice" "$out/spice/upper$upper/cusp_supervisor.spice"; then
  echo "netlist: as at $head" | tee "$out/commit.txt"
else
  echo "netlist: working tree, differs from $head" | tee "$out/commit.txt"
fi

# signoff sim exits 1 when a row is missed (54 stripes misses trip_fall on purpose), so we let that through and
# fail instead when a bench printed fewer figures than it should.
run() {
  local name=$1 expected=$2 status=0
  shift 2
  signoff sim "$config" "$@" --schematic --samples 0 -j "$jobs" --out "$out/$name" > "$out/$name.txt" || status=$?
  cat "$out/$name.txt"
  if [ "$status" -gt 1 ] || [ "$(grep -c '_us=\|vfall_v=' "$out/$name.txt")" -lt "$expected" ]; then
    echo "trip260: $name failed (exit $status), see $out/$name.txt" >&2
    exit 1
  fi
}

# Trip at tt_27 on both sides of the chosen count
run scan54 1 trip -D upper=54 --corner tt_27
run scan56 1 trip -D upper=56 --corner tt_27

# Every corner with the chosen count
run corners 45 trip step step_vref -D upper=$upper
