# cusplib

cusplib is a Python library of SKY130 layout primitives, drawn with gdstk on our own layer map, and the supply supervisor `cusp_supervisor` that is built from them. The supervisor is a brown-out and power-on-reset cell for chips with a 3.3 V analog supply.

Each primitive is a function that takes sizes in um and returns a `Cell`: a gdstk cell, its pins, one SPICE subcircuit naming the kit devices at the drawn sizes, and a layout check that reads the built GDS. Geometry is in integer nanometres on the 5 nm grid. Layer numbers live only in `cusplib/layers.py` and rule values, each with the name of its kit rule, only in `cusplib/rules.py`.

## Set-up

```
make        # installs the package into .venv, builds every GDS and netlist under build/, runs sign-off
make test   # the same build, pytest, the layout checks, signoff run on every configuration, and signoff/pending
```

The machine must have `signoff`, the project's sign-off command, with Magic, netgen, KLayout, ngspice (with its shared library, libngspice) and the sky130A PDK under `$PDK_ROOT`, and Python 3.13 (`python3.13`), which the sizing harness's InSpice needs. `make test` runs `signoff run signoff/cusplib.toml` and `signoff run signoff/supervisor.toml`. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints at the end. `.ci/run` installs what is missing and calls `make test`.

## Cells

| Cell | Primitive | Drawn (um) | Ports |
|---|---|---|---|
| cusp_res_hpo_w0p35 | poly_resistor | 0.35 x 10 | r0 r1 |
| cusp_res_hpo_w5p73 | poly_resistor | 5.73 x 10 | r0 r1 |
| cusp_res_hpo_w1p00 | poly_resistor | 1.00 x 10 | r0 r1 |
| cusp_res_hpo_w1p01 | poly_resistor | 1.01 x 10 | r0 r1 |
| cusp_res_hpo_w0p35_l0p51 | poly_resistor | 0.35 x 0.51 | r0 r1 |
| cusp_rstring_w0p35_n6_t0_4_6 | resistor_string | six segments of 0.35 x 10, in a p-tap ring | tap0 tap4 tap6 vss |
| cusp_rstring_w0p35_n2x2_t0_1_2 | resistor_string | two segments of two 0.35 x 10 stripes, in a p-tap ring | tap0 tap1 tap2 vss |
| cusp_ring_nwell_w5p00_h5p00 | guard_ring | n-well ring around a 5 x 5 box | vdd |
| cusp_ring_nwell_w0p51_h0p51 | guard_ring | n-well ring around the smallest box, 0.51 x 0.51 | vdd |
| cusp_ring_nwell_hv_w1p24_h1p24 | guard_ring | thick-oxide n-well ring, under hvi, around its smallest box, 1.24 x 1.24 | vdd |
| cusp_nmos_pair_w20p00_l6p25_abba_baab | mos_array | NMOS pair, 8 fingers of 20 x 6.25 each, rows ABBA and BAAB, in a p-tap ring | da db ga gb s vss |
| cusp_pmos_pair_w20p00_l6p25_abba_baab | mos_array | PMOS pair, 8 fingers of 20 x 6.25 each, rows ABBA and BAAB, in an n-well ring | da db ga gb s vdd |
| cusp_nmos_mirror_w4p00_l4p00_ab_ba | mos_array | NMOS 1:1 mirror, 4 fingers of 4 x 4 each, 2 x 2 quad, in a p-tap ring | da db s vss |
| cusp_pmos_mirror_w4p00_l4p00_babbab | mos_array | PMOS 1:2 mirror, 4 and 8 fingers of 4 x 4, one row, in an n-well ring | da db s vdd |
| cusp_nmos_mirror_w0p50_l20p00_s2_abba_baab | mos_array | NMOS 1:1 mirror, 8 fingers each of two 0.5 x 20 gates in series, rows ABBA and BAAB, in a p-tap ring | da db s vss |
| cusp_pnp_w3p40_3x3 | pnp | 3 x 3 vertical PNPs with 3.40 x 3.40 emitters, the centre one against the eight around it, in a p-tap ring | e1 e8 b vss |
| cusp_pnp_w3p40_5x5 | pnp | 5 x 5 vertical PNPs with 3.40 x 3.40 emitters, the centre one against the 24 around it, in a p-tap ring | e1 e24 b vss |
| cusp_ncap_w20p00_l12p60_x2 | mos_capacitor | NMOS capacitor for about 1.5 pF, 2 fingers of 20 x 12.6, in a p-tap ring | g vss |
| cusp_pcap_w8p25_l8p25_x1 | mos_capacitor | PMOS capacitor for about 200 fF, 1 finger of 8.25 x 8.25, in an n-well ring | g vdd |
| cusp_pmos_row_w0p42_l20p00_n11_stack | mos_row | PMOS stack, 11 gates of 0.42 x 20 in series from vdd to d on one gate, in an n-well ring | g d vdd |
| cusp_nmos_row_logic_n5 | mos_row | five NMOS of 0.42 x 1, 0.42 x 4, 1 x 0.5, 2 x 0.5 and 2 x 2, the last two in series, in a p-tap ring | a x b y c d vss |

A resistor cell's name carries L only when L is not the default 10 um, and an array's name carries the number of gates in series (s2) only when it is not 1. In a mirror, da is the diode's drain and every gate. The design of each primitive is in `doc/`.

## Supervisor

`cusp_supervisor` (ports VDDA, VSS and rst_n) is written as a schematic so far, around the reference `cusp_reference`, which has a layout. `cusplib/supervisor/circuit.py` turns `design/supervisor_sizes.toml` into a list of instances for each, with their cells or kit devices, sizes and nets. `python -m cusplib.supervisor.netlist build` (part of `make gds`) prints the lists into `build/spice/cusp_reference.spice` and `build/spice/cusp_supervisor.spice`, with the subcircuits of the primitive cells they use. The same two netlists are committed as `design/cusp_reference.spice` and `design/cusp_supervisor.spice` (`python -m cusplib.supervisor.netlist --committed` writes them, and a test holds them to the writer), so the circuit can be read without running Python. `python -m cusplib.supervisor.layout build` (also part of `make gds`) places and wires the reference from the same list into `build/gds/cusp_reference.gds`. `signoff run signoff/cusplib.toml` signs the reference off with drc, lvs, pex and the `reference` bench on its extraction, and `python -m cusplib.check library build` runs the check of every cell placed in it. Until the block has a layout, `signoff run signoff/supervisor.toml` holds the schematic to every row of the specification (the items ROW/schematic) with the benches trip, supply, step, ramp, hold and dip, and keeps the rows themselves open. Two rows are the project's own: brownout_hold (hold bench) and reset_pulse (dip bench). `doc/supervisor.rst` describes the circuit and its results, and `doc/reference.rst` the reference inside it. `studies/reference/`, `studies/supervisor/`, `studies/mismatch_split/` and `studies/crossings/` hold studies run with `signoff sim` outside CI. The tests of their scripts run in `make test`.

The sizes come from a study in Python (`cusplib/sizing/`): one ngspice worker per corner, started through InSpice's shared-library interface, runs the benches on candidates that Optuna proposes, with a wiring allowance of 20 fF on every net outside the primitive cells. `python -m cusplib.sizing.study --write` runs the study of record outside CI and writes the chosen sizes into `design/supervisor_sizes.toml`. `make test` runs a three-trial smoke study at two corners. `studies/sizing/README.rst` describes the harness, the study and its benchmark, and `studies/sizing/results.rst` holds the study's trials.

## Layout

| Path | What it holds |
|---|---|
| cusplib/ | the package: layer map, rules, `Cell`, primitives, the build, the layout checks, the supervisor's circuit description, netlist writer and reference layout, and the sizing harness |
| design/ | the supervisor's sizes, written by the sizing study and read by the circuit description, and the netlists printed from them |
| benches/ | ngspice decks that signoff runs on the extracted cells, and on the supervisor's schematic until it has a layout |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest suite; `tests/faults/` holds the planted bugs, `tests/cases/` our own inputs, `tests/fixtures/` files taken from elsewhere |
| doc/ | design notes and the design review table |
| studies/ | short runs outside CI, each with its report |
