#!/usr/bin/env bash
# The extracted reference against its schematic at the 15 corners: its own bench, the loop alone and inside the block, the block's step, and the wiring capacitance of the loop's nets.
# Run from the project's root; the logs and tables go to build/studies/reference.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/studies/reference
mkdir -p "$out"

make --no-print-directory gds
signoff extract signoff/cusplib.toml cusp_reference
.venv/bin/python studies/reference/extracted.py build/extracted/cusp_reference.spice "$out/extracted" build/spice | tee "$out.extracted_caps.md"
signoff sim studies/reference/extracted.toml reference --samples 0 --out "$out/extracted_reference" | tee "$out.extracted_reference.txt"
signoff sim studies/reference/extracted.toml reference --schematic --samples 0 --out "$out/schematic_reference" | tee "$out.schematic_reference.txt"
signoff sim studies/reference/extracted.toml loop loop_block step --schematic --samples 0 --out "$out/extracted_loop" | tee "$out.extracted_loop.txt"
signoff sim studies/reference/reference.toml loop loop_block --schematic --samples 0 --out "$out/schematic_loop" | tee "$out.schematic_loop.txt"
signoff sim signoff/supervisor.toml step --schematic --samples 0 --out "$out/schematic_step" | tee "$out.schematic_step.txt"
