#!/bin/sh
# Reruns drc, and lvs where it applies, on the cells of each limit probe and prints a table per probe.
# Usage: ./run.sh [scratch directory]   (PYTHON may name a python with gdstk, default .venv/bin/python)
set -eu
: "${PDK_ROOT:?must name the folder that holds sky130A}"
command -v signoff > /dev/null || { echo "signoff is not on PATH" >&2; exit 1; }
command -v patch > /dev/null || { echo "patch is not on PATH" >&2; exit 1; }

study=$(cd "$(dirname "$0")" && pwd)
root=$(git -C "$study" rev-parse --show-toplevel)
python=${PYTHON:-$root/.venv/bin/python}
"$python" -c 'import gdstk, numpy' 2> /dev/null || {
  echo "$python can't import gdstk and numpy; run make venv in $root or set PYTHON" >&2; exit 1; }
work=${1:-$(mktemp -d)}
mkdir -p "$work"
work=$(cd "$work" && pwd)
commit=$(git -C "$root" rev-parse HEAD)

fail() {
  echo "probe $1: $2" >&2
  exit 1
}

# Prints one row per rule that a deck found broken, or one pass row, and one lvs row for every cell when lvs ran.
table() {
  "$python" - "$@" << 'EOF'
import json
import sys

report, ran, cells = sys.argv[1], sys.argv[2].split(","), sys.argv[3:]
checks = json.load(open(report))["checks"]
print(f"{'cell':48} {'check':12} {'result':6} text")
for cell in cells:
    drc = [item for item in checks["drc"]["items"] if item["name"].split("/")[0] == cell]
    lvs = [item for item in checks["lvs"]["items"] if item["name"] == cell] if "lvs" in ran else [None]
    if not drc or len(lvs) != 1:
        sys.exit(f"{report} has no drc or lvs item for {cell}")
    rows = []
    for item in drc:
        if item["status"] == "pass":
            continue
        deck, _, text = item["text"].partition(": ")
        if deck not in ("KLayout", "Magic") or " of '" not in text:
            sys.exit(f"{report}: drc of {cell} did not run: {item['text']}")
        rows.append((deck, item["status"], text))
    if not rows:
        rows = [("", drc[0]["status"], drc[0]["text"])]
    for deck, status, text in rows:
        print(f"{cell:48} {('drc ' + deck).strip():12} {status:6} {text}")
    if lvs[0]:
        print(f"{cell:48} {'lvs':12} {lvs[0]['status']:6} {lvs[0]['text']}")
EOF
}

# One probe in its own copy of HEAD. A patch of built files goes in after the build.
probe() {
  name=$1 patch=$2 stage=$3 checks=$4
  shift 4
  copy=$work/$name
  rm -rf "$copy"
  mkdir -p "$copy"
  git -C "$root" archive "$commit" | tar -x -C "$copy"

  if [ "$stage" = source ]; then
    patch -p1 -s -F 0 -d "$copy" < "$study/$patch" || fail "$name" "$patch does not apply"
  fi
  # python -m puts the copy first on sys.path, ahead of the editable install in .venv, so the
  # patched package is the one that builds.
  (cd "$copy" && "$python" -m cusplib.build build) > "$work/$name.build.log" 2>&1 ||
    fail "$name" "build failed, see $work/$name.build.log"
  if [ "$stage" = built ]; then
    patch -p1 -s -F 0 -d "$copy" < "$study/$patch" || fail "$name" "$patch does not apply"
  fi
  for cell; do
    [ -s "$copy/build/gds/$cell.gds" ] && [ -s "$copy/build/spice/$cell.spice" ] ||
      fail "$name" "the build wrote no $cell"
  done

  config=signoff/limit_probe_$name.toml
  list=$(printf '"%s", ' "$@")
  cat > "$copy/$config" << EOF
include = "signoff/cusplib.limits.toml"

[library]
cells = [${list%, }]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
parasitics = "rc"
EOF

  # signoff exits 1 on a FAIL verdict, which is a probe's result; 2 and above are errors
  status=0
  (cd "$copy" && signoff run "$config" --only "$checks") > "$work/$name.signoff.log" 2>&1 || status=$?
  [ "$status" -le 1 ] || fail "$name" "signoff exited with $status, see $work/$name.signoff.log"
  report=$copy/build/signoff/limit_probe_$name/report.json
  [ -f "$report" ] || fail "$name" "no report.json, see $work/$name.signoff.log"

  echo
  echo "$name: ${patch:-no patch}, signoff run $config --only $checks"
  echo
  table "$report" "$checks" "$@" || fail "$name" "no table from $report"
}

echo "Copies of $commit in $work"

probe resistor_length resistor_length.patch source drc,lvs \
  cusp_res_hpo_w0p35_l0p50 cusp_res_hpo_w0p35_l0p505 cusp_res_hpo_w0p35_l0p51 \
  cusp_res_hpo_w1p01_l0p50 cusp_res_hpo_w1p01_l0p505 cusp_res_hpo_w1p01_l0p51
probe string_pitch string_pitch.patch source drc,lvs \
  cusp_rstring_w0p35_n6_t0_4_6 cusp_rstring_w0p35_n6_p0p56_t0_4_6 cusp_rstring_w0p35_n6_p0p555_t0_4_6
probe pair_control "" none drc,lvs cusp_nmos_pair_w20p00_l6p25_abba_baab
probe pair_width pair_width.patch built drc,lvs cusp_nmos_pair_w20p00_l6p25_abba_baab
probe ring_box ring_box.patch source drc \
  cusp_ring_nwell_w0p51_h0p51 cusp_ring_nwell_w0p51_h5p00 cusp_ring_nwell_w0p505_h5p00 cusp_ring_nwell_w5p00_h0p505 \
  cusp_ring_nwell_w0p50_h0p50 cusp_ring_nwell_hv_w1p24_h1p24 cusp_ring_nwell_hv_w1p24_h5p00 \
  cusp_ring_nwell_hv_w1p235_h5p00 cusp_ring_nwell_hv_w5p00_h1p235 cusp_ring_nwell_hv_w0p51_h0p51
probe ring_around ring_around.patch source drc \
  cusp_nmos_mirror_w4p00_l4p00_ab_ba_in_ptap cusp_nmos_mirror_w4p00_l4p00_ab_ba_in_ptap_hv \
  cusp_nmos_mirror_w4p00_l4p00_ab_ba_in_nwell cusp_nmos_mirror_w4p00_l4p00_ab_ba_in_nwell_hv \
  cusp_pmos_mirror_w4p00_l4p00_babbab_in_ptap cusp_pmos_mirror_w4p00_l4p00_babbab_in_ptap_hv \
  cusp_pmos_mirror_w4p00_l4p00_babbab_in_nwell cusp_pmos_mirror_w4p00_l4p00_babbab_in_nwell_hv

echo
echo "Logs in $work"
