Design review
=============

You find here every fault found in NEEDA's plan and in reviews of the design, with its failing case,
its severity, the fix (or the reason for none) and the run that shows it. R1 to R10 are the plan's
review, S1 the second review of the plan, V1 to V9 the review of the first cut and of the later design,
L1 to L5 the review of the plan for the level mode and the drawn RF path, W1 to W4 the review of
the signed-off design of commit 8a0f910, and U1 and U2 faults filed after the level mode landed. Figures are from the schematic unless a row says extracted. Rows R1 to R10 and S1 quote the clean-clone `.ci/run` of
commit ed808f9 (2026-12-23) and were not rerun since, except where a V row gives newer figures. Rows
V1 to V9 name their own runs: `signoff sim CONFIG BENCH --corner C` and `make crossings`
(benches/crossings/crossings.toml, results in doc/crossings.md), 2026-12-23. Rows L1 to L5 and W1
to W4 quote the clean-clone `.ci/run` named in each, or `signoff sim` runs of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run that shows it, and its result
   * - R1
     - headroom at ss_cold, 1.71 V: n1 = V_gs1 + V_gs4 leaves M3 no V_sd; each AI's x runs out the same way
     - high
     - followers (M4, buffer, each AI's M_f) body-tied in an isolated p-well; a 0.45 V level shift across R_F (MPu pushes current up through it: n1 = V_gs1 + V_gs4 - I_u R_F); M3 at L = 0.18 um
     - sparam prints hr_m3_v, hr_ai1_v, hr_ai2_v, hr_n3_v; stab prints hr_ai*_vtmax_v (VTUNE = VDD): all positive at every corner; least: M3 0.18 V, AIs 0.07 V (0.05 V at VTUNE = VDD) at ss_cold, n3 0.33 V at ss_hot. The AI margin is thin
   * - R2
     - test mode: tap without DC path, switch charge, tap ratio moving with the cap corner, budget at exactly 1.5 dB
     - high
     - matched dividers of five equal MIM units a side (k = C_b1/C_a1 = 0.25), 43 kohm res_high_po returns on ya and yb, detector AC-coupled with its own bias and a replica branch
     - testmode at every corner and 6 mismatch samples; prints each path's RF-off reading: err_db at most 1.11 dB (ss_cold, code 1), 0.74 dB over mismatch; RF-off readings of paths a and b within 5 mV. The input reading changed only 5.8 mV at tt (target 10 mV); V1 gives the detector that replaced it
   * - R3
     - the start-up injects into the clamped core for the whole power-down
     - medium
     - start-up gated by en, off in power-down, silent once the core runs
     - pd (entered from the amplifying state with the tone on); startup: 0.22 uA at ff_cold, 85 C (limit 2 uA); start-up ratios 1.000 at every corner
   * - R4
     - S11 carries (1+T) C_F and Cin's reactance; C_F for the open-input margin breaks S11
     - high
     - C_F 30 fF, Cin 10 pF bottom plate on the pin; the open-input margin from AI1's resonance kept above the crossover (AIs at 0.5 mA) and an input pole (C_g 0.43 pF), with R_F 164 ohm
     - sparam s11_max_db at every corner; loop pm_deg with the input open: S11 at most -10.2 dB (ss_hot), -12.3 dB over mismatch; phase margin at least 51.7 deg (ss_cold), 60.8 at tt. The first cut's 40.8 deg at ss_cold and its attempts are in doc/failures.md
   * - R5
     - each AI's own loop can turn Re(Z) negative above the band; AC K cannot see inner modes
     - high
     - R_g 510 ohm, AIs at 0.5 mA; each AI written as two halves so its loop can be opened; quiet with trapezoidal steps of 5 ps and each RF pin open; K printed to 30 GHz
     - quiet at every corner (six cases); loop prints pm_ai*_deg; stab prints k_min_30g; block bench ai_z prints Re(Z) to 30 GHz: quiet at most 0.53 mV (ss_hot); AI loop margins 46 to 54 deg; K to 30 GHz at least 15.3; Re(Z) of the AI at least 6.7 ohm to 30 GHz (ai_z, all corners)
   * - R6
     - RF_IN held at 0 V only by a DC-coupled source
     - medium
     - path a behind C_a1 with its own 43 kohm return; detector AC-coupled
     - testmode with a DC-blocked 50-ohm source (100 pF): the procedure works at every corner (R2's figures)
   * - R7
     - the gain step erodes to 8.5 to 9.8 dB
     - high
     - base 0.5 unit (the planned 0.7 gave 8.4 dB at ff_cold); each group its own replica diode
     - sparam step_db, min_step_db at every corner and over 30 mismatch samples: step at least 10.9 dB (ff_cold), least step between codes 1.34 dB; over mismatch 1.55 dB
   * - R8
     - ports did not close: AI2 had no node, Cin and Cout in two places
     - high
     - needa_out exposes pk; needa_core holds AI2 on pk; Cin only in needa_lna, Cout only in the top
     - cells/needa.spice and cells/needa_core.spice; sparam at tt: the netlists follow the block diagram in README.md; S21 15.5 dB at tt
   * - R9
     - CI near 28 minutes of simulation before flow, DRC, LVS and fits
     - medium
     - codes in one sparam run, codes and VTUNE ends in one stab run, the testmode procedure in one run per corner, 5 ps steps only in quiet; the core simulated with its fingers merged and ngspice's KLU solver; a 3.6 us testmode timeline at steps of at most 30 ps; the model bench's compression and wake runs cut to what their figures need; the core's configuration run alongside (doc/failures.md 40, 41, 46, 47)
     - `.ci/run` prints its wall time: 24 min 9 s on 8 cores on a clean clone of d74adfe with an empty HOME, model bench, flow bench and their fault included (29 min 3 s and 31 min 1 s for 4cc6f51 and 3cbfc71 at 25 ps, 38 min 21 s for 4c730e0 at 20 ps with a longer model bench and other runs on the machine; 26 min 14 s for 855e8bd without the model and the flow); the 24 testmode runs took about 4.6 minutes each at 25 ps and the quiet runs 13.6 to 15.8 minutes a corner
   * - R10
     - read order lost after power-up with PD low or a stray TEST edge
     - high
     - the procedure starts with a PD-high pulse; sel_out cleared while PD is high
     - Icarus case R10 in tb/needa_ctrl_tb.sv (logic bench); scenario (supply ramp with PD low, then the procedure): logic failures 0; scenario gain 15.3 dB at tt
   * - S1
     - second review, case 1: the RF-off reading's gain code was not fixed, so the drop in the chip's ground path between code 3 and code 0 could swamp the least (code 0) reading
     - high
     - the procedure holds code 0 through R_off, R_in and R_out0 (README, tester procedure); the testmode bench has 0.2 ohm in each of the VDD and VSS paths
     - testmode at every corner; the project's own row test_gain_code0_ground: code-0 error at most 0.08 dB (ss_cold); codes 1 to 3 at most 1.11 dB, which the contacts cause: with 1 milliohm contacts the same procedure reads at most 0.19 dB at ss_cold (`make testmode-contacts`, the testmode bench at rcontact = 1 milliohm)
   * - V1
     - the detector's input reading changed only 2.6 mV at fast, 85 C, 1.71 V (10 mV at ss_cold), so a code step's 0.65 mV of contact drop and a tone 3 dB off -25 dBm moved the estimate by up to 3.1 dB; its RF-off reading spread 175 to 740 mV over six tt samples and the error grew with it
     - high
     - a small RF pre-amplifier on the tap drives a 20/0.5 detector pair and its replica; an op-amp with R_F holds the pair's nodes still, so the reading's slope is R_F whatever the RF-off level; path a's shunt unit removed (k_a about 0.6). The detector keeps its own enable, which outlasts the tester's 50 ns TEST-low pulse, and its output stage slews the meter five times faster, so the readings settle 600 ns after TEST first rises and 400 ns after the second rise (doc/failures.md 34, 35, 41). Own rows test_gain_tone_low and test_gain_tone_high (-28 and -22 dBm, 0.2 ohm contacts) at every corner
     - testmode, every row (`signoff sim signoff/needa.toml testmode`, commit 9811ddd, core extracted): err_db at -25 dBm 0.11 (tt), 0.08 (ss_hot), 0.07 (ss_cold), 0.18 dB (ff_cold); at most 0.21 dB with the tone at -28 or -22 dBm; 0.08 to 0.14 dB over 6 tt samples: inside the 0.75 dB design target. `make crossings` (9811ddd): at most 0.26 dB over the eight crossings. Input reading R_in - R_off (same run): 39.6 mV at tt, 46.6 mV at ff_cold, 24.1 mV at ss_hot, 33.7 mV at ss_cold (target 20 mV)
   * - V2
     - mismatch ran at tt only, where the test mode has most margin
     - medium
     - own row test_gain_mismatch_ss_cold: six fixed-seed samples at ss_cold
     - testmode with 6 samples at ss_cold (`signoff sim signoff/needa.toml testmode`, 9811ddd, core extracted): 0.05 to 0.11 dB. Before the detector kept its own enable it read up to 1.53 dB (`.ci/run` of 45c2330) and 1.38 dB (`.ci/run` of eb83cd3), with the error in the R_off and R_out0 readings as the read-out restarted
   * - V3
     - S11 -8.1 dB at fast, 85 C, 1.71 V, passives high (-6.0 dB at 1.89 V); S21 11.1 dB at fast, 85 C, 1.71 V, passives low
     - high
     - the cause was the input follower M4 starved to 0.47 mA: its current was the difference of two mirrors from different lines, and the level shift pushed its sink into triode at 85 C. M4 now has its own 2.5 mA sink, MPu's current is returned by a copy of itself, the shift is 0.36 V; R_F 150 ohm and C_g 0.58 pF restore S11 and the loop margin (doc/failures.md 31, 32)
     - `make crossings` (doc/crossings.md, commit c74020d, core extracted): S11 at most -9.53 dB over every crossing (x_ff_hot_lv_hi), -9.84 dB at fast, 85 C, 1.89 V, passives high; S21 at least 11.8 dB (fast, 85 C, 1.71 V, passives low). Own rows s11_fast_hot_low_supply and s21_fast_hot_low_supply keep that crossing in CI (-12.96 and 11.8 dB, `.ci/run` of 855e8bd). The margin targets (S21 13 dB, S11 -10 dB) are not met there: signoff/pending
   * - V4
     - Cin, Cout (70 x 70 um) and both C_C (44 x 44 um) exceeded the kit's largest MIM device
     - high
     - every MIM is at most 22 x 22 um, repeated units as drawn: Cin and Cout ten units, each C_C four
     - sparam at tt on the schematic after the change: S21 15.38 dB (15.5 before), S11 -13.16 dB (-13.0); the core's LVS matches (signoff/needa_core.toml)
   * - V5
     - RF_IN had no DC path behind a DC-blocked source: the testmode bench's operating point fell back to a transient one
     - medium
     - 5 kohm res_high_po DC returns on RF_IN (needa_lna) and RF_OUT (top), 1% of the 50-ohm port
     - testmode at tt: signoff no longer notes a transient operating point
   * - V6
     - each AI's headroom 0.05 V at ss_cold with VTUNE at VDD and below zero with the passives low; input loop's margin 51.7 deg
     - medium
     - loop: C_g 0.58 pF (V3). AI headroom: a PMOS source twice as wide gained 0.04 V but took the loop margin to 41.4 deg, so it was not kept (doc/failures.md 33)
     - loop at every corner and crossing (schematic core halves): least 47.1 deg at slow, -40 C, 1.89 V (own row loop_pm_slow_cold_high_supply, `.ci/run` of 855e8bd; 47.1 deg at that crossing, `make crossings`, c74020d), target 50 missed; AI headroom 0.047 V at ss_cold with VTUNE at VDD (`.ci/run` of 855e8bd) and -0.030 V at slow, 85 C, 1.71 V, passives low (stab, `make crossings`, c74020d), target 0.1 V missed (signoff/pending)
   * - V7
     - the review table sat in docs/review.md
     - low
     - this file, doc/design_review.rst; docs/ is now doc/
     - the file
   * - V8
     - `make sim` and `make test` needed .ci/run's pip step first
     - low
     - `make deps` (a prerequisite of pytest, sim and bench) installs numpy, scipy, scikit-rf, pytest and matplotlib when one is missing; .ci/run calls only make
     - `make bench` on this machine before the packages were installed failed on skrf; after `make deps` it ran (2026-12-23)
   * - V9
     - n1 had no power-down clamp: after PD rose it floated at about 0.5 V, the followers on it drew a sub-threshold tail for 2 to 4 us, and the power-down current at 2 us moved from 1.10 to 1.60 uA when the logic's cells changed (faster en_b edge)
     - medium
     - a 1/0.15 NMOS from n1 to VSS gated by en_b in needa_lna_amp (doc/failures.md 45)
     - pd at ff, 85 C: 0.80 uA with either set of logic cells (copies of the pd run deck, 2026-12-23) and 0.80 uA in `.ci/run` of d74adfe; about 0.7 uA settled, 0.63 uA of it the detector's PMOS leakage; wake-up 83.0 ns at ss_cold (83.3 before), S11 at ss_cold -9.06 dB (-9.07 before)
   * - L1
     - level mode: a cleared search flop still spends about 0.041 pJ a clock edge, so eight flops on the radio's 16 MHz clock would add about 3.2 uA to the power-down current (limit 2 uA)
     - high
     - the kit clock gate dlclkp at the CLK pin, enabled by ALC and an arming latch that PD and TEST clear, ahead of every flop of the search; it also stops CLK once the code holds (doc/failures.md 67)
     - ctrl_tran at tt: the logic draws 317 nA with ALC low and CLK running at 16 MHz, 2.2 nA with CLK stopped: the gate's own clock input (`signoff sim benches/blocks/blocks.toml ctrl_tran --corner tt` and a copy with CLK held, 2026-12-24).
   * - L2
     - Cin's bottom plates (metal3, about 4840 um2) on RF_IN: the kit's MIM model has no plate-to-substrate term, so no S11 figure carried about 60 fF on the pin
     - high
     - Cin turned over: top plates on RF_IN, bottom plates on g1, where their capacitance adds to g1's load. The drawn stage carries them in its extraction (Magic: about 140 fF to the substrate on g1, more than the 60 fF estimate), and the top carries a 35 fF estimate of RF_IN's pad and route (doc/failures.md 49, 50)
     - sparam with the input stage extracted, every corner: S11 -29.7 dB (tt), -16.7 (ss_hot), -14.3 (ss_cold), -12.6 (ff_cold); model_s11 met and both input-stage faults caught (`.ci/run` of 0a5b5c0)
   * - L3
     - level mode: LVL as an absolute voltage; each part's RF-off read-out is its own, and 17 mV of shift picks the wrong code at ff_cold
     - high
     - planned: an auto-zero phase with both mux paths open, LVL as the wanted rise over the RF-off read-out, rows with LVL from the datasheet. Built: the auto-zeroed comparator needa_cmp, the detector's read-out port, the mux's separate path-a select, the search logic in the top and the level bench (doc/failures.md 65, 67 to 75). Open: the auto-zero removes the read-out's offset but not the spread of the detector's gain, 3.03 to 10.05 /V over the corners, so one LVL holds the output only within about 8 dB with the code steps (doc/failures.md 66); the datasheet gives a per-part calibration through the test mode, which no bench runs
     - cmp bench: residual offset 0.17 to 0.35 mV at the corners and 0.48 to 1.02 mV over 10 samples at ss_cold (own row cmp_offset, at most 2 mV); decision 0.74 to 1.49 ns at 1 mV overdrive; kickback on the read-out at most 0.40 mV (ff_cold) (`.ci/run` of 9353601, 2026-12-25). Level bench, LVL from the datasheet's table: no wrong code at tt and ff_cold (own row level_code, `.ci/run` of 9353601), nor at ss_hot, ss_cold and in 16 searches over 4 fixed-seed samples at ss_cold (`make level-corners`, 2026-12-25)
   * - L4
     - level mode: a target above the read-out's rail or inside the comparator's offset, and a search with no carrier, return a wrong code
     - medium
     - searches on ALC's rising edge only, a no-carrier floor of about 5 mV (5.12 to 5.44 mV over the corners, selected by flr) that ends at code 0, LVL's range 10 to 200 mV in the datasheet
     - level bench at tt: bottom (10 mV) code 0, middle (50 mV) code 2, top (200 mV, -18 dBm tone) code 2, no carrier code 0; at ff_cold code 0 in all four; none wrong, 1.41 us from ALC to the held code (0.91 us with no carrier; 1.44 us with ALC at its latest phase against CLK, doc/failures.md 86) (`.ci/run` of 9353601, 2026-12-25; the wrong codes at ff_cold of doc/failures.md 73 and 74 mended by C_N). At fast, -40 C, 1.89 V with the passives high, code 0 in all four, none wrong (`make level-corners`, 2026-12-25)
   * - L5
     - CI time with the input stage extracted and the level mode's runs
     - medium
     - the input stage simulated with its fingers merged, as the core; the CI cost cut of W3
     - `.ci/run` of the input stage drawn (the level mode not built): 16 min 21 s on 8 cores; 111.4 CPU core-minutes for make test, 106.3 of them ngspice over 164 runs (`.ci/run` of 0a5b5c0, clean clone, empty HOME; ngspice's share timed by a wrapper on PATH outside the project). With the level mode: 26 min 25 s, 161.4 core-minutes, 154.7 of them ngspice, the level bench 35.6 (`.ci/run` of 694f47e, 2026-12-25; 9353601 read 222.6 on a host about 1.5 times slower); the level rows away from tt and ff_cold run outside CI (doc/failures.md 85, signoff/pending level_mode)
   * - W1
     - S11 over mismatch at the slow corners: 12 samples read -10.47 to -6.01 dB at ss_cold (5 over -9 dB) and -10.35 to -8.77 dB at ss_hot; 62.6 - j39.1 ohm at ss_cold. With the input stage drawn, S11 read -4.41 dB at ss_cold on the old sizes
     - high
     - the conductance at M1's gate came from the loop, (1 + A)/R_F, with A beyond the loop's crossover at 2.45 GHz (1.85 at -97 deg at ss_cold), so it fell with the loop gain at the slow corners and in low-current samples. C_g now has R_lag (102 ohm) in series: at 2.45 GHz the branch is a conductance of about 9 mS that no loop gain sets, and with the input open the loop crosses 0 dB with little lag; C_g 2.9 pF, R_C 266 ohm (doc/failures.md 50, 51). Own rows s11_mismatch_ss_cold and s11_mismatch_ss_hot (12 samples each) and m3_headroom
     - sparam at every corner and over the samples, input stage extracted: S11 -14.3 dB at ss_cold and -12.6 dB at ff_cold; 12 samples -17.4 to -14.0 dB at ss_cold and -18.8 to -16.4 dB at ss_hot; 30 at tt -32.5 to -23.9 dB; input loop margin at least 74.9 deg at the corners and 68.3 deg at ss_cold, 1.89 V; m3_headroom 0.124 V at ss_cold (`.ci/run` of 0a5b5c0). At the eight crossings (`signoff sim`, 2026-12-24, before the output ramp): S11 at most -15.8 dB, loop margin at least 68.2 deg
   * - W2
     - a pulse into the PA at every PD edge: RF_OUT reached -0.74 V at tt about 25 ns after PD fell (17 dB above the settled envelope) and +0.23 V as PD rose
     - high
     - the output stage's current ramps at both PD edges: needa_bias steers ib_out along a 1 pF ramp that starts once the input stage has settled, and gives hold while the ramp is up; the logic keeps en and the gain groups on while hold is high, so the output current ramps down before anything else turns off. Gate-bias resistors 2.5 kohm, RF_OUT's DC return 2.5 kohm (doc/failures.md 53 to 55). Own rows pd_fall_pulse and pd_rise_pulse, every corner; the datasheet shows both edges
     - wake (PD falls at 100 ns and rises at 1 us, -25 dBm tone): over the settled envelope after PD falls 0.51, 0.50, 0.44 and 0.73 dB (tt, ss_hot, ss_cold, ff_cold; limit 1 dB), after PD rises 5.6 to 6.3 mV (limit 20 mV); 17.06 dB and 128 mV at tt before the fix (a copy of the bench at 8a0f910). Wake-up 81 to 188 ns, power-down current 0.88 uA, quiet at most 0.60 mV (`.ci/run` of 0a5b5c0)
   * - W3
     - CI cost: about 550 core-minutes of simulation on a slower machine (testmode 287, quiet 176); a 2-core machine would exceed the 120-minute limit
     - medium
     - the logic's kit cells simulated with their parallel fingers merged (a quarter less time a step, RF_OUT within 0.2 mV); testmode's step at most 50 ps (the tone fit's least), system and scenario at 40 ps, startup at 5 ns, each shown to catch a failing copy (doc/failures.md 56). quiet keeps its 5 ps steps and its window: its runs still settle until about 250 ns after PD falls at ss_hot, so its six cases were not cut. testmode's procedure shortened to 2.86 us: it ends at R_out3, and TEST's return and each code step wait 300 ns (doc/failures.md 57). .ci/run prints the CPU minutes of make test
     - clean-clone `.ci/run` on one 8-core machine, ngspice timed by a wrapper on PATH outside the project: 8a0f910 read 225.7 core-minutes over 132 runs (230.3 for make test, 55 min 25 s), 0a5b5c0 reads 106.3 over 164 runs (111.4 for make test, 16 min 21 s), 47% and 48%, and 24d9070, the same circuit, 116.9 (122.9, 18 min 4 s), 52%; testmode 111.3 to 44.8, quiet 71.8 to 40.9. The run of 8a0f910 shared the machine with other simulations, which made the same deck take up to a fifth more CPU time (doc/failures.md 56), so the cut against an idle run of 8a0f910 may be nearer 55 to 60%. Idle reruns on one machine, 2026-12-24: 8a0f910 197.1 core-minutes (201.7 for make test, 28 min 28 s), 0a10ccd 125.3 (131.3, 19 min 38 s), 64%: the half is missed and stays open (signoff/pending ci_cpu_half); quiet's 500 ns at 5 ps can't be cut without easing its row (doc/failures.md 57)
   * - W4
     - the review table lacked L1 to L5 and W1 to W4
     - low
     - this table
     - the file
   * - U1
     - RTL outputs unknown with PD high and ALC low, known, from power-up; the netlist's known
     - low
     - every flop the kit's dfrtp_2, which clears at its level
     - logic bench's unit 2: 426 failures, then 0 (doc/failures.md 87)
   * - U2
     - datasheet: no supply connection (inductive leads oscillate), K on an ideal supply unsaid, no-pulse wake claimed beyond code 3
     - medium
     - Operating conditions row; "ideal supply" on K and abs(Delta); claim at code 3
     - documents only

S1 held for the plan: the plan's procedure named no code for the RF-off reading, and its bench had no
supply or ground resistance.

Seen and kept
-------------

With each AI's port AC-grounded, S21 falls 1.5 dB (AI1) and 0.5 dB (AI2) at tt, so the peaking works
but is weak. A rerun with 10 nF from each port to ground in a copy of the sparam bench (`signoff sim`,
commit f05009c, which has the circuit of c607990, core extracted, 2026-12-23) reads 1.54 dB (AI1) and
1.01 dB (AI2) at tt, and up to 3.15 dB for AI1 at ss_cold. doc/datasheet.md gives every corner. This is the root of the missed VTUNE stretch rows. RF_OUT swings -0.37 V about 30 ns after
PD falls at ss_cold, before the tone builds.
