#!/usr/bin/env bash
# Supervisor cross-checks at tt_27 on the schematic: trips against Vref, the release delay, the ramp without its triangle.
# Run from the project's root after `make gds`; the logs and tables go to build/studies/supervisor.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/studies/supervisor
config=studies/supervisor/supervisor.toml

.venv/bin/python -m cusplib.supervisor.netlist build
signoff sim "$config" hand delay ramp_cut --schematic --corner tt_27 --samples 0 --out "$out/checks" | tee "$out.checks.txt"
signoff sim "$config" defaults --schematic --samples 0 --out "$out/defaults" | tee "$out.defaults.txt"
