# NEEDA

NEEDA is a 2.45 GHz transmit pre-driver and 4-step variable-gain amplifier for a microcontroller's
low-power radio, on SKY130 (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1), 1.71 to 1.89 V, -40 to
85 C. It drives a power amplifier's 50-ohm input with at least 10 dB of gain and no spiral inductor:
each gain stage is shunt-peaked by a gyrator-C active inductor (two transconductors and a series gate
resistor, tuned by VTUNE). It wakes from power-down in well under a microsecond, and a tester can read
its gain from DC readings of the ATEST pin while it applies one tone.

Every block is transistors. The core (needa_buf, needa_out and AI2) is drawn by layout/needa_core.py
and the input stage (needa_lna with AI1) by layout/needa_lna.py, on drawing primitives that both share
(layout/drawing.py). Both pass DRC and LVS and are simulated from their extracted netlists
(capacitance only) in every whole-circuit bench; the other blocks are schematics with junction areas
and estimated wire loads.
The design is checked at the four corners of the specification and, outside CI, at eight crossings of
its ranges ([doc/crossings.md](doc/crossings.md)). What is not met or not built stands in
[signoff/pending](signoff/pending); the review findings and their runs are in
[doc/design_review.rst](doc/design_review.rst).

![needa_core layout](doc/needa_core_layout.png)

The drawn core is 207.5 x 109.2 um (22,649 um2, signoff's needa_core.area_um2), made by `make layout`
(2026-12-23). Its gain fingers (base 0.5, G0 1, G1 2 units as seven half units, dummies at both ends)
are interdigitated in common centroid, and its followers sit in isolated p-wells over deep n-well.

## Block diagram

```
 VTUNE ─► needa_bias ══ reference currents to every block (all off, start-up too, with PD high)
 RF_IN ─┬─► needa_lna ──n1──► needa_buf ──n2──► needa_out ──n3── Cout ─┬─ RF_OUT
        │   Cin, M1/M2 cascode,  source        base 0.5 + G0 1 +      │
        │   M3, follower M4 + R_F follower     G1 2 units, R_D, R_L,  │
        │   feedback, AI1 load   └──────── needa_core (drawn) ────────┘│
        │                                          AI2 on pk           │
        └─ C_a1 ─ya─► needa_mux ◄─yb─ C_b1/C_b2 ──────────────────────┘
                               │ y
                            needa_det (pre-amplifier, square law, transimpedance) ─► ATEST
 PD, TEST, G1, G0 ─► needa_ctrl (sky130_fd_sc_hd cells) ─► en, en_g0, en_g1, det_en, sel_out (+ complements)
```

Pins of the top subcircuit `needa` (cells/needa.spice): `rf_in rf_out pd g1 g0 test vtune atest vdd vss`.
One block a file in `cells/`; the logic is `rtl/needa_ctrl.sv`.

## Results

The figures below come from `.ci/run` on a clean clone of commit d74adfe with an empty HOME,
2026-12-23 (`make test`: pytest, then `signoff run` on each configuration; 24 min 9 s on 8 cores).
Both configurations end in **SIGNOFF PASS**: signoff/needa.toml (every row of the specification, the
project's own rows and three planted faults, all caught) and signoff/needa_core.toml (DRC, LVS,
extraction, its row core_gain and the planted layout fault). The commits after it change only docs, a
comment and the PNGs drawn from that run.

The source column says where a figure comes from. "Extracted core": the whole circuit with needa_core
simulated from its extracted layout (capacitance only; Magic's netlist with each transistor's fingers
merged, `make extract`) and the other blocks as schematics with junction areas and estimated wire loads.
"Schematic": the loop bench, which joins the core's schematic halves through its probes. "Model": the
Verilog-A model fitted at that corner, against the extracted circuit. "Routed logic": needa_ctrl routed
by the stock OpenROAD flow. Corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V,
-40 C) and ff_cold (1.89 V, -40 C). Mismatch samples use fixed seeds. (signoff prints "met on the
schematic" for every row, also where the core was extracted.) The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives every figure with its conditions, the curves and the
crossings.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst | source |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, code 3 | >= 10 dB | 15.0 | 15.8 | 15.5 | 16.3 | 15.0 | extracted core |
| S21, 30 mismatch samples | >= 10 dB | 14.4 to 15.6 |  |  |  | 14.4 | extracted core |
| gain step, code 0 to 3 | >= 9 dB | 12.4 | 12.9 | 12.5 | 10.7 | 10.7 | extracted core |
| least step between codes | >= 0 dB | 1.74 | 1.87 | 1.95 | 1.29 | 1.29 | extracted core |
| least step, 30 mismatch samples | >= 0 dB | 1.56 to 2.11 |  |  |  | 1.56 | extracted core |
| worst S11, 2.40 to 2.4835 GHz | <= -9 dB | -12.7 | -9.92 | -9.06 | -14.6 | -9.06 | extracted core |
| worst S11, 30 mismatch samples | <= -9 dB | -13.6 to -11.8 |  |  |  | -11.8 | extracted core |
| wake-up to 1 dB of final, -25 dBm | <= 1000 ns | 50.1 | 68.7 | 83.0 | 46.3 | 83.0 | extracted core |
| power-down current (ff, 1.89 V, 85 C) | <= 2 uA |  |  |  | 0.80 | 0.80 | extracted core |
| test-mode gain error, codes 0 to 3 | <= 1.5 dB | 0.10 | 0.08 | 0.06 | 0.17 | 0.17 | extracted core |
| test-mode gain error, 6 mismatch samples | <= 1.5 dB | 0.10 to 0.15 |  |  |  | 0.15 | extracted core |
| test-mode error at code 0 (own row) | <= 1.5 dB | 0.10 | 0.03 | 0.06 | 0.12 | 0.12 | extracted core |
| test-mode error, tone -28 dBm (own row) | <= 1.5 dB | 0.10 | 0.08 | 0.05 | 0.20 | 0.20 | extracted core |
| test-mode error, tone -22 dBm (own row) | <= 1.5 dB | 0.11 | 0.11 | 0.09 | 0.13 | 0.13 | extracted core |
| test-mode error, 6 samples at ss_cold (own row) | <= 1.5 dB | | | 0.06 to 0.18 | | 0.18 | extracted core |
| supply power, code 3 | <= 75 mW | 45.4 |  |  |  | 45.4 | extracted core |
| least Rollett K, 0.1 to 10 GHz | >= 1 | 17.2 | 15.6 | 15.3 | 15.1 | 15.1 | extracted core |
| greatest abs(Delta), 0.1 to 10 GHz | <= 1 | 0.79 | 0.72 | 0.70 | 0.85 | 0.85 | extracted core |
| no oscillation: greatest pp, last 200 ns | <= 1 mV | 0.053 | 0.33 | 0.12 | 0.006 | 0.33 | extracted core |
| input loop phase margin | >= 45 deg | 63.6 | 66.0 | 61.3 | 53.4 | 53.4 | schematic |
| start-up current ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | extracted core |
| whole-circuit transient gain, code 3 | >= 10 dB | 14.6 | 14.4 | 13.7 | 17.8 | 13.7 | extracted core |
| packet scenario gain, code 3 | >= 10 dB | 14.6 |  |  |  | 14.6 | extracted core |
| own row: loop margin at ss_cold, 1.89 V | >= 45 deg |  |  | 47.2 |  | 47.2 | schematic |
| own row: S11 at ff, 85 C, 1.71 V | <= -9 dB |  |  |  | -12.96 | -12.96 | extracted core |
| own row: S21 at ff, 85 C, 1.71 V | >= 10 dB |  |  |  | 11.8 | 11.8 | extracted core |
| model S21 against the transistors, code 3 | <= 1 dB | 0.0010 | 0.0042 | 0.0066 | 0.0008 | 0.0066 | model against extracted core |
| own row: model's S11, code 3 | <= -9 dB | -12.8 | -10.1 | -9.22 | -14.7 | -9.22 | model |
| logic bench and reset test (Icarus) | 0 failures | 0 |  |  |  | 0 | RTL |
| logic setup slack (slow and fast, 5% derate) | >= 0 ns |  |  |  |  | 2.52 | routed logic |
| logic hold slack (slow and fast, 5% derate) | >= 0 ns |  |  |  |  | 0.106 | routed logic |
| logic router, DRC and antenna violations | 0 |  |  |  |  | 0 | routed logic |
| stretch: output 1 dB compression | >= -3 dBm | 2.76 |  |  |  | 2.76 | extracted core |
| stretch: VTUNE raises S21 | >= 2 dB | 1.52 |  |  |  | 1.52 | **missed** (stretch, gates nothing) |
| stretch: VTUNE lowers S21 | >= 2 dB | 0.66 |  |  |  | 0.66 | **missed** (stretch, gates nothing) |

The same run also prints these figures:
- S22 at code 3 is -10.6 dB at tt and -7.86 dB at ff_cold (design target -8 dB: signoff/pending).
- The headroom margins at ss_cold are 0.12 V for VDD - n1 - V_dsat(M3), 0.07 V for AI2's VDD - x - V_dsat, and
  0.05 V for AI2's at VTUNE = VDD.
- The model's wake-up is within 4.4 ns of the transistors' at every corner (87.4 against 83.1 ns at
  ss_cold), and the transistors' output 1 dB point is -2.0 to 4.4 dBm over the corners (model bench).

What stands open (signoff/pending) is design targets, the stretch rows and the crossings that move the
passives against the transistors, which run outside CI (`make crossings`, doc/crossings.md). CI took
24 min 9 s against the 30 min aim; the same circuit took 29 min 3 s and 31 min 1 s before testmode's
step grew from 25 to 30 ps (doc/failures.md 46, 47). Testmode's 24 runs and quiet's four are most of the
simulation.

## Model

model/needa.va is a behavioural model of the RF path in Verilog-A (OpenVAF), fitted at each corner from
block runs of the transistors by the model bench; its structure, its fit and its figures are in
[doc/datasheet.md](doc/datasheet.md#behavioural-model), and the records made with it (output power to
saturation, gain against VTUNE, a packet's envelope) in [doc/model_records.md](doc/model_records.md).

## Logic

needa_ctrl goes through the kit's stock OpenROAD flow (flow/, the flow bench); the whole-circuit benches
simulate the cells of that flow's synthesis. How it is constrained, what the routed netlist adds and its
slack are in [doc/datasheet.md](doc/datasheet.md#logic-and-its-flow).

## Commands

- `make sim` -- the main job: builds the logic's transistor netlist, draws the core
  (build/gds/needa_core.gds) and runs `signoff run` on each configuration in signoff/: needa.toml
  (every bench at every corner, mismatch samples, planted faults) and needa_core.toml (the core's DRC,
  LVS, extraction and its own row), the latter alongside the former.
- `make test` -- the tests, as CI runs them: `pytest` on measure/, logic/, model/ and flow/, then `make sim`.
- `make ctrl` -- the logic's transistor netlist from the flow's synthesis (build/ctrl/needa_ctrl.spice, generated).
- `make flow` -- the logic through the stock OpenROAD flow, timed at the slow and fast corners (build/flow).
- `make bench B=sparam C=tt` -- one bench at one corner while designing (`signoff sim`).
- `make layout` -- the GDS of the core (layout/needa_core.py) and of the input stage and its opened copy
  for the loop bench (layout/needa_lna.py); `klayout -zz -r layout/plot_needa_core.py` and
  `klayout -zz -r layout/plot_needa_lna.py` redraw doc/needa_core_layout.png and doc/needa_lna_layout.png.
- `make extract` -- the drawn blocks' extracted netlists as the whole-circuit benches simulate them:
  Magic's (`signoff extract`), with each transistor's fingers merged into one device by
  layout/merge_fingers.py (build/extracted/*_nf.spice, generated).
- `make blocks` -- the block benches (benches/blocks/blocks.toml) at every corner, outside CI.
- `make crossings` -- each block's shortest bench and the whole-circuit sparam, stab, loop, wake and
  testmode benches at the eight crossings of benches/crossings/crossings.toml, outside CI, four runs
  at a time (`XJOBS=N`; `XBENCHES="..."` reruns some benches); writes doc/crossings.md, which names
  the commit each bench ran on.
- `make deps` -- the Python packages that measure/ and the tests import (a prerequisite of the others).
- `make testmode-contacts` -- the testmode bench at ss_cold with 1 milliohm supply contacts, outside CI.
- `make plots RUN=FOLDER LABEL="..."` -- the datasheet's PNGs redrawn by doc/plots.py from a signoff run's spec
  folder (build/signoff/needa/spec after `make sim`).
- `make model` -- checks that the Verilog-A model compiles with OpenVAF (build/model/needa.osdi). The model
  bench, `make model-records` and the model's test each compile their own copy in their run folder.
- `make model-records` -- the model bench at tt, then the model alone: doc/model_records.md and its plots.

`.ci/run` installs what the project uses and runs `make test`, then prints signoff/pending and its
wall time.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine's PATH (`signoff help`). It judges the
benches against the specification's limits, which signoff/needa.limits.toml holds unchanged. Its last
line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, each with its reason. Both configurations of this design end in
`SIGNOFF PASS` (Results); signoff/pending holds design targets, stretch rows and a check that runs
outside CI, none of them a row that signoff fails.

## Tester procedure (test mode)

A tester reads the gain at each code from DC readings of ATEST with one -25 dBm tone at 2.45 GHz (within
3 dB) and the tap ratio k = C_b1/C_a1 = 0.25. The procedure, its waits and the estimate's formula are in
[doc/datasheet.md](doc/datasheet.md#tester-procedure-test-mode); the testmode bench runs it at every
corner with 0.2 ohm of contact resistance in each supply path.

## Files

`cells/` blocks (SPICE), `rtl/` and `tb/` the logic and its Icarus bench, `logic/` its conversion to
a transistor netlist and the logic command bench, `flow/` its OpenROAD flow and the flow bench,
`model/` the Verilog-A model, its fit, its bench and its records, `benches/` the whole-circuit decks (benches/blocks/ the block benches), `measure/` the measurement code
(numpy, scipy, scikit-rf) with its tests in `tests/`, `signoff/` the configurations, the locked limits
and the pending list, `layout/` the core's klayout.db script and its picture, `doc/` the datasheet and its curves
(doc/plots.py), the model's records, the failures, the review table and the crossings, `Makefile`,
`.ci/run`.
