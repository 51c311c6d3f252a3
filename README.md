# NEEDA

NEEDA is a 2.45 GHz transmit pre-driver and 4-step variable-gain amplifier for a microcontroller's
low-power radio, on SKY130 (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1), 1.71 to 1.89 V, -40 to
85 C. It drives a power amplifier's 50-ohm input with at least 10 dB of gain and no spiral inductor:
each gain stage is shunt-peaked by a gyrator-C active inductor (two transconductors and a series gate
resistor, tuned by VTUNE). It wakes from power-down in well under a microsecond, and a tester can read
its gain from DC readings of the ATEST pin while it applies one tone.

This is a first cut: every block is transistors (schematic, with junction areas and estimated wire
loads), the whole circuit works in every bench, and the core is not drawn yet. What is not met or not
built stands in [signoff/pending](signoff/pending).

## Block diagram

```
 VTUNE ─► needa_bias ══ reference currents to every block (all off, start-up too, with PD high)
 RF_IN ─┬─► needa_lna ──n1──► needa_buf ──n2──► needa_out ──n3── Cout ─┬─ RF_OUT
        │   Cin, M1/M2 cascode,  source        base 0.5 + G0 1 +      │
        │   M3, follower M4 + R_F follower     G1 2 units, R_D, R_L,  │
        │   feedback, AI1 load   └──────── needa_core (to be drawn) ──┘│
        │                                          AI2 on pk           │
        └─ C_a1/C_a2 ─ya─► needa_mux ◄─yb─ C_b1/C_b2 ──────────────────┘
                               │ y
                            needa_det ─► ATEST
 PD, TEST, G1, G0 ─► needa_ctrl (sky130_fd_sc_hd cells) ─► en, en_g0, en_g1, det_en, sel_out (+ complements)
```

Pins of the top subcircuit `needa` (cells/needa.spice): `rf_in rf_out pd g1 g0 test vtune atest vdd vss`.
One block a file in `cells/`; the logic is `rtl/needa_ctrl.sv`.

## Results

RESULTS_TABLE

## Commands

- `make sim` -- the main job: builds the logic's transistor netlist and runs `signoff run` on each
  configuration in signoff/ (every bench at every corner, mismatch samples, planted faults).
- `make test` -- the tests, as CI runs them: `pytest` on measure/ and logic/, then `make sim`.
- `make bench B=sparam C=tt` -- one bench at one corner while designing (`signoff sim`).
- `make blocks` -- the block benches (benches/blocks/blocks.toml) at every corner, outside CI.

`.ci/run` installs what the project uses and runs `make test`, then prints signoff/pending and its
wall time.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine's PATH (`signoff help`). It judges the
benches against the specification's limits, which signoff/needa.limits.toml holds unchanged. Its last
line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, each with its reason; that is where this first cut stands.

## Tester procedure (test mode)

TEST high connects the detector to a capacitive tap of RF_IN (first TEST-high period after PD falls)
or of RF_OUT (second period, and alternating after that). The tap ratio is k = C_b1/C_a1 = 0.25, a
ratio of equal MIM units (needa_mux). The procedure, with a -25 dBm tone at 2.45 GHz from a DC-blocked
50-ohm source:

1. PD high, then low (the pulse resets the read order, R10); G1:G0 = 00, and hold code 0 through steps
   2 to 5.
2. TEST high: the detector reads RF_IN.
3. Tone off: read R_off.
4. Tone on: read R_in.
5. TEST low, then high: the detector reads the output tap. Read R_out at code 0,
6. then set each further code and read R_out for it.

Gain estimate = 10 log10((R_out - R_off)/(R_in - R_off)) - 20 log10(k). Holding code 0 through the
RF-off, input and first output readings keeps the supply current, and so the drop in the chip's ground
path, the same for the three readings that the least estimate (code 0) is made of. The testmode bench
runs this procedure with 0.2 ohm of contact resistance in each supply path.

## Files

`cells/` blocks (SPICE), `rtl/` and `tb/` the logic and its Icarus bench, `logic/` its mapping to
sky130_fd_sc_hd and the logic command bench, `benches/` the whole-circuit decks (benches/blocks/ the
block benches), `measure/` the measurement code (numpy, scipy, scikit-rf) with its tests in `tests/`,
`signoff/` the configuration, the locked limits and the pending list, `docs/` failures and the review
table, `Makefile`, `.ci/run`.
