#!/usr/bin/env bash
# Supervisor cross-checks on the schematic: trips against Vref, the release delay, the ramp without its triangle at tt_27,
# the bias-free defaults, and the trip and step benches at half their ramp and step.
# Run from the project's root after `make gds`; the logs and tables go to build/studies/supervisor.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/studies/supervisor
config=studies/supervisor/supervisor.toml
mkdir -p "$out"

.venv/bin/python -m cusplib.supervisor.netlist build
signoff sim "$config" hand delay ramp_cut --schematic --corner tt_27 --samples 0 --out "$out/checks" | tee "$out.checks.txt"
signoff sim "$config" defaults --schematic --samples 0 --out "$out/defaults" | tee "$out.defaults.txt"

# resolution of the trip and step benches: half the slow ramp, half the step grid
signoff sim signoff/supervisor.toml trip --schematic --corner tt_27,sf_125 --samples 0 --at slow=2,1 --out "$out/trip_rate" | tee "$out.trip_rate.txt"
signoff sim signoff/supervisor.toml step --schematic --corner sf_m40 --samples 0 --at grid=50n,25n --out "$out/step_grid" | tee "$out.step_grid.txt"
