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

![needa_lna layout](doc/needa_lna_layout.png)

The drawn input stage is 257.2 x 112.5 um (28,922 um2, needa_lna.area_um2), made by `make layout`
(2026-12-24). M1 and M2 share one diffusion stack, M4 and AI1's follower sit in isolated p-wells over
deep n-well, and Cin's units lie at the RF_IN edge with their bottom plates on M1's gate. The script
also draws needa_lna_open, the same stage with the followers' gates on ports of their own, which the
loop bench opens.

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
 PD, TEST, G1, G0, ALC, CLK ─► needa_ctrl (sky130_fd_sc_hd cells) ─► en, en_g0, en_g1, det_en, sel_a, sel_out,
                               ▲ dec                            cmp_en, az, flr, strobe
 ro (needa_det) ─► needa_cmp (auto-zeroed, clocked; LVL) ─┘
```

Pins of the top subcircuit `needa` (cells/needa.spice): `rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss`.
One block a file in `cells/`; the logic is `rtl/needa_ctrl.sv`. The top is the logic around
needa_analog, which holds every other block. needa_amp is the same top with the logic specialised to
ALC low (build/ctrl/needa_ctrl_amp.spice), for the benches that hold ALC and CLK low, since the search's
flops make a whole-circuit transient several times dearer. The level and pd benches hold needa. The
level mode's comparator, cells/needa_cmp.spice, also has its own bench (`cmp`); what is left of the
level mode is in signoff/pending level_mode.

## Results

The figures below come from `.ci/run` on a clean clone of commit ccfecf0 with an empty HOME,
2026-12-25 (`make test`: pytest, then `signoff run` on each configuration; 78 min 1 s on 8 cores,
475.4 CPU core-minutes, on a host about twice as slow as in the run of df482ba: the level bench's
middle case at tt took 10.3 CPU minutes, run beside three others, against 5.1). `.ci/run` of 46beafc,
whose logic netlists are byte-identical and whose logic bench shares the tester procedure in one task,
read every row the same, with the lock compared (75 min 35 s, 470.3 core-minutes). The commit after
it changes only README. All three configurations end
in **SIGNOFF PASS**: signoff/needa.toml (every row of the specification, the project's own rows and
five planted faults, all caught),
signoff/needa_core.toml and signoff/needa_lna.toml (each block's DRC, LVS, extraction and its own
row; the core's planted layout fault).

The source column says where a figure comes from. "Extracted": the whole circuit with needa_core and
needa_lna simulated from their extracted layouts (capacitance only; Magic's netlists with each
transistor's fingers merged, `make extract`) and the other blocks as schematics with junction areas
and estimated wire loads. The loop bench opens the drawn input stage's own extraction. "Model": the
Verilog-A model fitted at that corner. "Routed logic": needa_ctrl routed by the stock OpenROAD flow.
Corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V,
-40 C). Mismatch samples use fixed seeds. (signoff prints "met on the schematic" for every row, also
where a block was extracted.) The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every
figure with its conditions, the curves and the crossings.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst | source |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, code 3 | >= 10 dB | 14.8 | 14.8 | 13.5 | 16.8 | 13.5 | extracted |
| S21, 30 mismatch samples | >= 10 dB | 13.4 to 15.4 |  |  |  | 13.4 | extracted |
| gain step, code 0 to 3 | >= 9 dB | 12.4 | 12.9 | 12.4 | 10.9 | 10.9 | extracted |
| least step between codes | >= 0 dB | 1.75 | 1.87 | 1.93 | 1.32 | 1.32 | extracted |
| least step, 30 mismatch samples | >= 0 dB | 1.57 to 1.92 |  |  |  | 1.57 | extracted |
| worst S11, 2.40 to 2.4835 GHz | <= -9 dB | -29.7 | -16.7 | -14.3 | -12.6 | -12.6 | extracted |
| worst S11, 30 mismatch samples | <= -9 dB | -31.6 to -20.3 |  |  |  | -20.3 | extracted |
| own row: worst S11, 12 samples | <= -9 dB |  | -19.5 to -13.3 | -18.4 to -10.8 |  | -10.8 | extracted |
| wake-up to 1 dB of final, -25 dBm | <= 1000 ns | 108 | 143 | 187 | 79.7 | 187 | extracted |
| own row: output peak after PD falls, over the settled envelope | <= 1 dB | 0.54 | 0.52 | 0.44 | 0.76 | 0.76 | extracted |
| own row: output peak after PD rises, over the envelope before | <= 20 mV | 5.61 | 5.76 | 6.29 | 5.74 | 6.29 | extracted |
| power-down current (ff, 1.89 V, 85 C), CLK running at 16 MHz | <= 2 uA |  |  |  | 1.43 | 1.43 | extracted |
| test-mode gain error, codes 0 to 3 | <= 1.5 dB | 0.13 | 0.088 | 0.12 | 0.14 | 0.14 | extracted |
| test-mode gain error, 6 mismatch samples | <= 1.5 dB | 0.093 to 0.15 |  |  |  | 0.15 | extracted |
| own rows: test-mode error, tones -28 and -22 dBm | <= 1.5 dB | 0.15 | 0.13 | 0.14 | 0.15 | 0.15 | extracted |
| own row: test-mode error, 6 samples at ss_cold | <= 1.5 dB | | | 0.19 to 0.55 | | 0.55 | extracted |
| supply power, code 3 | <= 75 mW | 44.9 |  |  |  | 44.9 | extracted |
| least Rollett K, 0.1 to 10 GHz | >= 1 | 65.1 | 60.6 | 65.6 | 54.9 | 54.9 | extracted |
| greatest abs(Delta), 0.1 to 10 GHz | <= 1 | 0.76 | 0.69 | 0.67 | 0.82 | 0.82 | extracted |
| no oscillation: greatest pp, last 200 ns, six cases | <= 1 mV | 0.13 | 0.44 | 0.57 | 0.020 | 0.57 | extracted |
| input loop phase margin | >= 45 deg | 79.1 | 75.4 | 79.4 | 74.9 | 74.9 | extracted stage |
| start-up current ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | extracted |
| whole-circuit transient gain, pin to pin, code 3 | >= 10 dB | 14.6 | 13.3 | 11.5 | 19.3 | 11.5 | extracted |
| packet scenario gain, code 3 | >= 10 dB | 14.5 |  |  |  | 14.5 | extracted |
| own row: M3's headroom | >= 0.1 V | 0.36 | 0.25 | 0.12 | 0.51 | 0.12 | extracted |
| own row: loop margin at ss_cold, 1.89 V | >= 45 deg |  |  | 68.3 |  | 68.3 | extracted stage |
| own row: S11 at ff, 85 C, 1.71 V | <= -9 dB |  |  |  | -15.8 | -15.8 | extracted |
| own row: S21 at ff, 85 C, 1.71 V | >= 10 dB |  |  |  | 11.8 | 11.8 | extracted |
| model S21 against the transistors, code 3 | <= 1 dB | 0.0068 | 0.0120 | 0.0149 | 0.0001 | 0.0149 | model against extracted |
| own row: model's S11, code 3 | <= -9 dB | -29.9 | -17.2 | -14.6 | -12.9 | -12.9 | model |
| own row: level comparator's residual offset, 10 samples | <= 2 mV | | | 0.48 to 1.02 | | 1.02 | schematic |
| own row: level comparator's decision at 1 mV overdrive | <= 10 ns | 0.93 | 1.24 | 1.49 | 0.74 | 1.49 | schematic |
| own row: level comparator's kick on the read-out | <= 1 mV | 0.24 | 0.17 | 0.23 | 0.40 | 0.40 | schematic |
| own row: level mode's wrong codes, four cases each | 0 codes | 0 | | | 0 | 0 | extracted |
| own row: level mode, ALC to the held code | <= 1.5 us | 1.41 | | | 1.41 | 1.41 | extracted |
| logic bench and reset test (Icarus) | 0 failures | 0 |  |  |  | 0 | RTL |
| logic setup slack (slow and fast, 5% derate) | >= 0 ns |  |  |  |  | 1.83 | routed logic |
| logic hold slack (slow and fast, 5% derate) | >= 0 ns |  |  |  |  | 0.101 | routed logic |
| logic router, DRC and antenna violations | 0 |  |  |  |  | 0 | routed logic |
| stretch: output 1 dB compression | >= -3 dBm | -0.89 |  |  |  | -0.89 | extracted |
| stretch: VTUNE raises S21 | >= 2 dB | 0.66 |  |  |  | 0.66 | **missed** (stretch, gates nothing) |
| stretch: VTUNE lowers S21 | >= 2 dB | 0.49 |  |  |  | 0.49 | **missed** (stretch, gates nothing) |

The transient gain is the ratio of the two pins' voltages, so it differs from S21 by the input's
residual mismatch (up to about 2 dB at ff_cold and ss_cold).

The same run also prints these figures:
- S22 at code 3 is -10.5 dB at tt and -7.88 dB at ff_cold (design target -8 dB: signoff/pending).
- The headroom margins at ss_cold are 0.07 V for each AI's VDD - x - V_dsat and 0.05 V at VTUNE = VDD.
- The model's wake-up is within 9 ns of the transistors' at every corner (193 against 187 ns at
  ss_cold).

What stands open (signoff/pending) is design targets, the stretch rows, the crossings that move the
passives against the transistors and run outside CI, parts of the level mode, and CI's CPU time. On
this machine, otherwise idle, a clean clone of 8a0f910 read 197.1 core-minutes of ngspice (201.7 for
make test), 9e83854 (the last run before the level mode) 133.1 (140.3), and 694f47e, with the level
mode, 154.7 (161.4), 78% of 8a0f910's against a target of half (df482ba, the same circuit, 164.8
(171.5); 9353601 read 215.0 (222.6) on a slower host), and above 9e83854's, which the level mode
was to stay within. ccfecf0 read 475.4 for make test on a host about twice as slow as df482ba's; a
2-core machine of that speed would not end it in 120 minutes. Its logic costs less than 9353601's:
copies of the quiet, level and ctrl_tran decks on both netlists, run side by side on that host, took
10%, 3% and 4% less CPU time (doc/failures.md 87). Its quiet bench (45.4), testmode (36.6) and the level bench (35.6, eight
searches of about 4.5 minutes) are most of it; quiet's six PD-release runs a corner at the locked 5 ps step cannot be
shortened without easing that row (doc/failures.md 56, 57 and 84).

## Model

model/needa.va is a behavioural model of the RF path in Verilog-A (OpenVAF), fitted at each corner from
block runs of the transistors by the model bench; its structure, its fit and its figures are in
[doc/datasheet.md](doc/datasheet.md#behavioural-model), and the records made with it (output power to
saturation, gain against VTUNE, a packet's envelope, the level mode's output against LVL) in [doc/model_records.md](doc/model_records.md).

## Logic

needa_ctrl goes through the kit's stock OpenROAD flow (flow/, the flow bench); the whole-circuit benches
simulate the cells of that flow's synthesis. The level and pd benches hold the whole netlist (the top
needa); every other bench holds ALC and CLK low and runs needa_ctrl_amp (the top needa_amp), the
synthesised netlist with every cell that ALC and CLK low hold constant taken out (logic/amp_netlist.py),
which the logic bench proves equal to the whole netlist under that constraint. How it is constrained, what the routed netlist adds and its
slack are in [doc/datasheet.md](doc/datasheet.md#logic-and-its-flow).

## Commands

- `make sim` -- the main job: builds the logic's transistor netlist, draws the core
  (build/gds/needa_core.gds) and runs `signoff run` on each configuration in signoff/: needa.toml
  (every bench at every corner, mismatch samples, planted faults) and needa_core.toml (the core's DRC,
  LVS, extraction and its own row), the latter alongside the former.
- `make test` -- the tests, as CI runs them: `pytest` on measure/, logic/, model/ and flow/, then `make sim`.
- `make ctrl` -- the logic's transistor netlists from the flow's synthesis (build/ctrl/needa_ctrl.spice, and
  needa_ctrl_amp.spice with the cells that ALC and CLK low hold constant taken out; generated).
- `make flow` -- the logic through the stock OpenROAD flow, timed at the slow and fast corners (build/flow).
- `make bench B=sparam C=tt` -- one bench at one corner while designing (`signoff sim`).
- `make layout` -- the GDS of the core (layout/needa_core.py) and of the input stage and its opened copy
  for the loop bench (layout/needa_lna.py); `klayout -zz -rd cell=needa_core -r layout/plot_layout.py`
  (or cell=needa_lna) redraws doc/needa_core_layout.png (or doc/needa_lna_layout.png).
- `make extract` -- the drawn blocks' extracted netlists as the whole-circuit benches simulate them:
  Magic's (`signoff extract`), with each transistor's fingers merged into one device by
  layout/merge_fingers.py (build/extracted/*_nf.spice, generated).
- `make blocks` -- the block benches (benches/blocks/blocks.toml) at every corner, outside CI.
- `make crossings` -- each block's shortest bench and the whole-circuit sparam, stab, loop, wake and
  testmode benches at the eight crossings of benches/crossings/crossings.toml, outside CI, four runs
  at a time (`XJOBS=N`; `XBENCHES="..."` reruns some benches); writes doc/crossings.md, which names
  the commit each bench ran on.
- `make deps` -- the Python packages that measure/ and the tests import (a prerequisite of the others).
- `make level-corners` -- the level rows at ss_hot and ss_cold, over four fixed-seed samples at
  ss_cold and with ALC at its latest phase against CLK (benches/level_corners/level_corners.toml),
  and at fast, -40 C, 1.89 V, passives high, outside CI (about 2.5 CPU hours); logs in
  build/level_corners.
- `make testmode-contacts` -- the testmode bench at ss_cold with 1 milliohm supply contacts, outside CI.
- `make plots RUN=FOLDER LABEL="..."` -- the datasheet's PNGs redrawn by doc/plots.py from a signoff run's spec
  folder (build/signoff/needa/spec after `make sim`).
- `make model` -- checks that the Verilog-A model compiles with OpenVAF (build/model/needa.osdi). The model
  bench, `make model-records` and the model's test each compile their own copy in their run folder.
- `make model-records` -- the model bench at tt, then the model alone: doc/model_records.md and its plots.
  It also fits the level mode at every corner (model bench and testmode runs) and records the model's
  output level against LVL. With `REUSE=1` it takes the transistor runs already in build/model_records
  and lists each with the time it was written.

`.ci/run` installs what the project uses and runs `make test`, then prints signoff/pending, its wall
time and the CPU minutes of everything make test ran (the ngspice runs are nearly all of it).

## Sign-off

The project needs `signoff`, the sign-off tool on this machine's PATH (`signoff help`). It judges the
benches against the specification's limits, which signoff/needa.limits.toml holds unchanged. Its last
line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, each with its reason. All three configurations of this design
end in `SIGNOFF PASS` (Results); signoff/pending holds design targets, stretch rows, checks that run
outside CI, CI's CPU time against its target and the parts of the level mode not built yet; none of
them is a row that signoff fails.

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
