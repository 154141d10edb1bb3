#!/usr/bin/env bash
# Reference study: every deck at the 15 corners (the loop and its step also inside the whole block), the slow ramps at half and double rate, then 40 mismatch samples at tt_27.
# Run from the project's root after `make gds`; the logs and tables go to build/studies/reference.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/studies/reference
config=studies/reference/reference.toml
mkdir -p "$out"

.venv/bin/python -m cusplib.supervisor.netlist build
signoff sim "$config" reference startup offset lockout regulation loop settle loop_block settle_block --schematic --samples 0 --out "$out/corners" | tee "$out.corners.txt"
signoff sim "$config" regulation --schematic --corner tt_27,sf_m40,sf_125,fs_125 --samples 0 --at rate=0.005,0.02 --out "$out/rates" | tee "$out.rates.txt"
signoff sim "$config" reference --schematic --corner tt_27 --samples 40 --out "$out/mismatch" | tee "$out.mismatch.txt"
