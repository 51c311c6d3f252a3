# Design failures

This page keeps each failure met while building NEEDA, with its cause and its fix. Unless a note names
another run, its figures come from `signoff sim signoff/needa.toml BENCH --corner C` or from the block
benches of benches/blocks/blocks.toml, on the schematic, 2026-12-23. You find the review findings in
doc/design_review.rst and the design as it stands in doc/datasheet.md.

## RF chain

1. **Input stage pinned at the rail.** First cut: the follower's sink sat on M1's gate so that its
   current would cross R_F and lower n1. n1 went to 1.78 V, M1's gate to 0.62 V, S11 -4.8 dB (LNA
   alone, tt). Cause: a current flowing down through R_F puts M1's gate *below* the follower's source,
   so n1 = V_gs1 + V_gs4 + I R_F: the shift went the wrong way. Fix: a PMOS source (MPu) on M1's gate
   pushes current *up* through R_F into the follower's sink: n1 = V_gs1 + V_gs4 - I_u R_F (1.10 V at tt).
2. **Thresholds higher than planned.** nfet_01v8 at L = 0.15 um reads V_t 0.71 V and pfet_01v8 0.70 V
   at tt; pfet_01v8 at L = 0.5 um reads 0.98 V (device sweep at tt). With V_gs near 0.8 V the planned
   n1 = V_gs1 + V_gs4 came to 1.55 V at tt (R1). Fix: the level shift above; PMOS mirrors at
   L = 0.18 to 0.2 um; the AI's two NMOS at about 8 uA/um.
3. **Poly resistor ends.** R_g drawn as 0.35 x 0.7 um of res_high_po was meant as 650 ohm and reads
   1.66 kohm: each end of a 0.35 um strip adds about 480 ohm (resistor sweep: 348 ohm/square plus
   about 960 ohm of ends at 0.35 um; 325 ohm/square plus 73 ohm at 5.73 um). Fix: every resistor is
   sized from that sweep; low values use 5.73 um strips.
4. **M3 short of current.** At L = 0.15 um the 60:1 PMOS mirror into n1 gave 2.2 mA at tt and 0.9 mA at
   ss_cold instead of 3 mA (channel-length modulation: 0.35 V of V_sd against the diode's 1.15 V), so
   A1 fell and S11 read -6.7 dB at ss_cold (R_in 100 ohm). Fix: L = 0.18 um, W = 300 um, and a larger
   level shift (0.45 V) to give M3 more V_sd: S11 -10.5 dB at ss_cold.
5. **Input loop's phase margin 30 deg with the input open** (loop bench, tt; R4). Cause: AI1 resonates
   with n1's capacitance near 2 GHz, and above it the loop's phase falls by about 80 deg within an
   octave while |T| is still above 0 dB (T = 7 dB at 2 GHz). Attempts: R_C 100 to 200 ohm (31 deg);
   C_F 30 fF, the most R4 allows (37 deg, kept); MPu or M3 narrower (32 and 36 deg); R_g 1.66 to 1.31
   kohm (39 deg); an input pole, C_g = 0.53 pF on M1's gate, with R_F 220 to 180 ohm and R_g 510 ohm
   (49.6 deg at tt, but 40.8 at ss_cold in the first clean-clone CI run, and a larger C_g broke S11
   there). Fix: the AIs at 0.5 mA a side instead of 0.25 (both transconductors twice as wide at the same
   density, so the headroom holds): L falls from 6.6 to 3.6 nH and AI1's resonance with n1 moves to about
   4 GHz, above the loop's crossover; then C_g 0.43 pF, R_C 130 ohm and R_F 164 ohm restore S11. Loop
   bench: 60.8 deg at tt and 51.7 at ss_cold; S21 falls from 17.4 to 15.5 dB at tt.
6. **Gain step 8.4 dB at ff_cold** with the planned 0.7-unit base (R7): the erosion took 6 dB of the
   ideal 14.5 dB. Fix: a 0.5-unit base (ideal 16.9 dB): 10.7 dB at ff_cold, 12.9 dB at tt.
7. **n3 still settling 250 ns after PD release** (quiet bench, tt, code 3: 84 mV peak-to-peak in the
   window). Cause: the output groups' gate bias, 20 kohm against 2.2 pF plus a weak 1 um pass switch,
   settles with a 50 ns time constant, and n3 repeats it with a gain of 10. Fix: 5 kohm and 4 um pass
   switches: 0.2 mV in the window, and wake-up from 153 ns to 67 ns.
8. **n3 settling for microseconds at the slow corners** (quiet bench: 35.7 mV at ss_cold, 2.0 mV at
   ss_hot, code 3; full `signoff run`). Cause: the groups' bias lines passed the replica diode's 0.9 V
   through NMOS switches whose gate saw at most VDD: at ss_cold and 1.71 V they had under 0.8 V of V_gs
   against a 0.85 V threshold, so the gate lines charged through hundreds of kilohms. Fix: no switch at
   mid-rail: each group has its own replica diode, fed 50 uA by a PMOS mirror through a PMOS switch near
   vdd, and clamped to vss when off: 0.04 mV at ss_cold (code 3, VTUNE = VDD).

## Benches and tools

9. **Quiet bench too slow with breakpoints.** A bench-only PWL source putting a breakpoint every 5 ps
   in the window took 3.5 minutes a case: ngspice shortens the step after each breakpoint. Fix: a
   5 ps maximum step over the whole 500 ns run.
10. **`save` hid the supply.** In the quiet deck `save` before `op` left no v(vdd) for
   `set vddval = $&v(vdd)` ("vddval equals what?"). Fix: `op` first, then `save`.
11. **The loop bench's halves were not in the run.** signoff brings the cells a deck names; a deck that
   names only needa_lna's halves got "unknown subckt". Fix: [[cell]] entries for the halves in
   signoff/needa.toml.
12. **`wrs2p` writes nothing without `let Rbase = 50`**, and ngspice still exits 0. Fix: every
   S-parameter deck sets Rbase; measure.sparam and measure.stab fail on a missing file.

13. **Two sign-off runs raced in one folder.** A clean-clone CI run was stopped with `pkill -f` on its
   folder's path; the signoff process, whose command line does not name the folder, lived on, and the
   next run in a fresh clone at the same path shared its build folder (two quiet runs a corner). Fix:
   CI trials run in their own session (`setsid`) and are stopped by process group.

## Measurement code (measure/)

14. **Phase margin from the wrapped phase** turned -200 deg into +20 deg. Fix: unwrap from the lowest
   frequency; past -180 the margin reads negative.
15. **A latching loop read a margin of 48 deg**: with positive feedback and |T| > 1 at DC the angle at
   the crossing says nothing. Fix: T beyond -1 on the negative real axis at the lowest frequency reads
   -180.
16. **A swapped probe reads a false 180** (T near -1/2, no crossing). Fix: the convention is written in
   measure.loop's docstring, and a '#' line prints T at the lowest frequency.
17. **An unweighted tone fit was biased by ngspice's uneven steps.** Fix: each sample weighted by its
   time share (trapezoid rule).
18. **Four wrdata columns are ambiguous** (two vectors with repeated time, or three with one). Fix: the
   reader checks the repeated time columns and refuses a look-alike.
19. **Reading 320k-row files took about 1 s** line by line. Fix: numpy's loadtxt, with the line-by-line
   parse kept only to name a bad line.

## Bias, mux and detector

20. **Bias start-up stuck at ss_cold** (core at 1.6 uA, vgp = vgn = 0.6 V). Cause: the start-up tied vgp
   to vgn, and at 1.71 V and -40 C V_tn + |V_tp| is about VDD. Fix: the start-up pulls vgp to vss only.
21. **Bias mirror outputs at 39 uA instead of 50.** Cause: 20 um single devices against 4 um references
   fall in other model width bins. Fix: outputs built of fingers of the reference width (nf).
22. **it_ai flat above VTUNE = 1.78 V at ff_cold.** Cause: the fold current (8 uA) was below the largest
   NMOS current at 1.89 V. Fix: fold raised to 15 uA with a 2/1 cascode.
23. **Mux off-state pin load 16.7 fF at the cap-high corners** (limit 15 fF) with a 2.7 um MIM unit. Fix:
   a 2.5 um unit: 14.7 fF at worst.
24. **Detector first cut read 5.5 mV** for a 14.2 mV tone (target 10 mV). Fix: replica ratio 0.8 to 0.9,
   R_L 55 to 133 kohm, detector width 13.5 to 20 um.
25. **BSIM fatal (Pclm negative)** on a 0.42/20 um pfet pull-up in one ss_cold deck. Fix: 0.42/8 um.

26. **The test-mode estimate failed on every code (err_db = 99)** in the whole circuit (testmode bench,
   tt). Cause: the detector's first cut put the tone on the device whose current R_L carries, so the
   reading fell as the tone rose, and R_in - R_off was negative. The tester's formula holds for either
   sign, but measure.testmode, as the datasheet's procedure expects, takes a reading that rises. Fix:
   the tone now drives the device in the PMOS mirror's diode branch, so the reading rises (11.2 mV for
   a 14.2 mV tone at the detector, block bench det_law, tt); err_db 0.16 dB at tt.

## Logic

27. **Yosys `check -assert` failed** ("used but has no driver" on all ten outputs). Cause: the kit cells
   had no pin directions loaded, and `insbuf` ran before `opt_clean`. Fix: `read_liberty -lib`, and
   `opt_clean -purge` before `insbuf`.
28. **Gate-level bench failed 48 checks where the RTL passed.** Cause: the bench dropped PD and TEST in the
   same step, a recovery race that the RTL and the gates resolve differently. Fix: the bench moves TEST
   first and releases PD 1 ns later, as the tester procedure does.
29. **The logic deck lost its `meas` results** after `linearize`, which switches to a new plot. Fix:
   print them before.
30. **Static current read 351 nA at ss_cold** 12 ns after an edge, while the 0.5 pF lines still moved.
   Fix: measured 60 ns after the last edge: 0.6 to 0.9 nA.

## Corners and crossings

Figures from `signoff sim benches/crossings/crossings.toml BENCH --corner C` on the schematic,
2026-12-23 (corners named as in that file: x_ff_hot_hi is fast, 1.89 V, 85 C, passives high).

31. **S11 -6.0 dB at fast, 85 C, passives high** (-8.3 dB at 1.71 V; the first cut's four corners all
   passed). The input admittance was 9 mS in parallel with 0.7 pF against 0.42 pF at tt. Cause: the
   follower M4 carried only 0.47 mA there (1.94 mA at tt). Its current was the difference between one
   sink, mirrored from ib_sf, and the level-shift current of MPu, mirrored from ib_lna. The
   constant-gm current grows at 85 C and with fast transistors, so the level shift I_u R_F grew to
   0.59 V and pushed the sink into triode (s4 at 0.20 V against a V_dsat of 0.21 V). Fix: the sink is
   split. M4 has its own sink of 2.5 mA from ib_sf, and MPu's current is returned by a copy of itself
   (MPk into MNk, mirrored into MNsu). MPu went from 2.75 to 2.4 mA, so the shift is 0.36 V at tt, and
   the sinks are twice as wide. S11 is now -9.7 dB at x_ff_hot_hi.
32. **Input loop's phase margin 43.9 deg at slow, -40 C, 1.89 V** (limit 45; loop bench, open input,
   VTUNE = 0). Cause: the most loop gain of any crossing, with AI1's resonance at its lowest (VTUNE = 0).
   Attempts: R_C 130 to 160 ohm (43.3 deg) and to 100 ohm (44.1 deg, and S21 0.5 dB lower); M4 wider
   (46.1 deg, S11 -8.9 dB at ss_cold); C_g 0.43 to 0.51 pF (47.9 deg, S11 -9.1 dB at ss_cold). Fix:
   C_g 0.58 pF with R_F 164 to 150 ohm, which gives back the S11 that C_g costs. Result: 47.5 deg there,
   S11 at most -9.3 dB (ss_cold) over every corner and crossing.
33. **AI headroom below zero with slow transistors and passives low** (VDD - x - V_dsat of MPb: -0.03 V
   at 85 C and -0.02 V at -40 C, both at 1.71 V; 0.047 V at ss_cold). The constant-gm current is
   highest with the passives low, and x = V_gs,c + V_gs,f. Attempt: MPb (and its diode) twice as wide.
   This gained 0.035 to 0.05 V, but C_x grew, AI1's inductance rose, and the input loop's margin fell
   to 41.4 deg at slow, -40 C, 1.89 V. The change was not kept, and the target stays open in
   signoff/pending.

## Detector and test mode (review V1)

34. **Input reading 2.6 mV at fast, 85 C, 1.71 V; RF-off reading 175 to 740 mV over six tt samples.**
   Cause: the square-law pair hung on the tap directly. A gate large enough to match loaded the tap
   (k_a 0.30 to 0.55), and a small one mismatched by about ten times the reading, so the reading could
   not be both large and inside the rails. Attempts: a larger pair with a transimpedance read-out and no
   RF gain (about 4 mV in the whole circuit; det_law, tt); RF gain of about 3 ahead of a 4/0.6 pair
   with an OTA read-out (26.5 mV at tt, but code 0 at ss_cold read 3.3 dB off, as note 35 explains).
   Fix: a small RF pre-amplifier (M_A, 10/0.15) on the tap drives a 20/0.5 detector pair and its
   replica, and an op-amp with R_F holds the pair's nodes still, so the reading's slope is R_F whatever
   the RF-off level. Path a's shunt unit is gone, so k_a is about 0.6. Results (testmode, schematic,
   `signoff sim`): R_in - R_off is 39.6 mV at tt, 48.6 mV at ff_cold and 24.2 mV at ss_hot. err_db is
   0.14 dB at tt, 0.32 dB at ff_cold and 0.42 dB at ss_hot.
35. **Code 0 at ss_cold read no estimate (err_db 99)** with the first short timeline (TEST at 0.35 us,
   R_off at 0.95 to 1.05 us). Cause: after TEST rises, the read-out slews the meter's 10 pF up from
   0 V and overshoots to 1.06 V. At ss_cold it settles only 1.1 us after the edge, so R_off read 915 mV
   against a settled 854 mV, above R_in. Fix: R_off 1.0 us after TEST rises, and R_out0 600 ns after
   the second rise. The README's tester procedure gives these waits. A code step needs 400 ns at ss_cold:
   at 250 ns one of six mismatch samples read code 2 2.7 dB low while the gate lines still settled.
   The timeline is 4.4 us (5.3 us in the first cut).

## Layout (needa_core)

36. **Magic's DRC flagged R_L (P+poly.1a)**: 5.73 x 0.5 um is the kit's least length, and once written
   to GDS and read back, the contacts leave 0.34 um of body. Fix: R_L is 0.52 um long in the schematic
   and the script (29.5 against 28.4 ohm of body). KLayout's deck passed it either way.
37. **Benches lost their probes on the extracted core.** sparam and stab read V_dsat of core devices,
   which the extracted netlist renames, and quiet read its inner nets by their schematic names. Fix:
   the core's inner nets are read by their extracted names (xai2_xgm_x). V_dsat comes from bench
   replicas of the same devices at the same terminal voltages, driven by B-sources that only read
   the circuit.
38. **First drawing failed KLayout's DRC** (via and contact sizes 5 nm off from rounding, overlapping
   via landings of one net, met3 pads under 0.24 um2, mcons without li). Fix: centres snapped to the
   5 nm grid, one via per spot on a track, 0.5 um met3 pads, and li over every mcon.

39. **No-oscillation row missed at ss_cold with the core extracted** (quiet bench, `.ci/run` of 45c2330:
   1.43 mV against the 1 mV limit, code 3 with RF_IN open; 0.77 mV with 50-ohm ports; 0.64 mV on the
   schematic core before the layout). It is no oscillation. n3 is still settling after the PD release,
   1.31 mV peak-to-peak from 300 to 400 ns and 0.12 mV from 400 to 500 ns. The extracted core's wiring
   (about 1.4 pF) slows the output stage's bias settling, and wake-up went from 136 to 159 ns there.
   Fix (ae7ee4d): G1's replica carries 100 uA, twice G0's at the same density, so G1's gate line
   charges through its 5 kohm as fast as G0's after a wake. The quiet bench at ss_cold then reads
   0.43 mV at worst over its six cases (`signoff sim signoff/needa.toml quiet --corner ss_cold`, core
   extracted, 2026-12-23); n3's peak-to-peak in the last 200 ns fell from 0.77 to 0.11 mV with 50-ohm
   ports (probe bench at ss_cold).

## Test-mode read-out and CI time

40. **CI took 46 to 52 minutes** (`.ci/run` of 45c2330: 52 min 21 s; of ae7ee4d: 2795 s), against 30.
   Cause: most of it is the 24 testmode runs (4.4 us each) and the quiet runs, and the extracted core
   made every run about 1.7 times slower: Magic writes one transistor a finger (131 fingers in the core
   against 26 devices). Fix: `make extract` writes Magic's netlist with each device's fingers merged
   (layout/merge_fingers.py: w summed, nf = fingers, junctions summed on their nets, every capacitor
   kept), and ngspice solves with KLU. A copy of the testmode run deck at tt (eb83cd3's cells), cut to
   0.6 us and run by hand three at a time, took 74 s as extracted, 53 s merged and 44 s merged with KLU;
   rf_out's amplitude moved 0.024 dB (2026-12-23). With the
   3.6 us testmode timeline (note 41) and the core's configuration run alongside, `.ci/run` on a clean
   clone of 855e8bd took 26 min 14 s.
41. **The read-out restarted at every TEST edge** (test_gain_mismatch_ss_cold: 1.53 dB in one of six
   ss_cold samples, `.ci/run` of 45c2330). Cause, from the det_en block bench (det_en low for 50 ns
   after 1 us on; cells of ae7ee4d, schematic): turned off, vref, g and o1 collapse, and at the next enable M_D's gate is kicked up
   through C_C2, o1 falls to 0 V, the op-amp winds up and ATEST overshoots to 1.6 V. At ss_cold the
   reading came within 0.1 mV of final 0.63 us after the second rise and 0.79 us after the first
   (0.38 and 0.46 us at tt; the read-out slews the meter's 10 pF at about 2.4 V/us at ss_cold).
   Attempts, in copies of that bench at ss_cold, each the time to within 0.1 mV after the second rise:
   MPL five times wider, 0.58 us; also the pd and vbp clamps taken out, 0.61 us; also every clamp but
   x's, 0.66 us; also R_G2 a quarter, 0.54 us. Fix: the detector keeps its own enable den, which
   follows det_en up at once and falls about 150 ns after it (R_DL, C_DL and two inverters), so the
   50 ns TEST-low pulse leaves it biased and the reading never leaves 0.1 mV of final; and MPL is five
   times wider (about 230 uA), so after the first rise the reading is within 0.1 mV in 0.48 us at
   ss_cold and 0.35 to 0.40 us at the other corners (det_en, `signoff sim benches/blocks/blocks.toml
   det_en`, 9811ddd, schematic, 2026-12-23). pd_current rose from 0.97 to 1.10 uA (ff, 85 C; `.ci/run` of
   eb83cd3 and 855e8bd), the detector being the only change between them. The cause, found later (note 45): the
   off-state leakage of MI2P and MPR, the short-channel PMOS devices of the delayed enable (0.080 and
   0.043 uA in the operating point with PD high, ff, 85 C), not MPL (0.6 pA). The testmode timeline is 3.6 us: R_off 600 ns after TEST rises, R_out0 400 ns
   after the second rise. In test mode the detector draws 0.41 mA at tt (0.23 mA before); the
   architecture's first-cut figure is 0.2 mA.

## Verilog-A model and its fit

42. **The wake-up fit read half the transistors' wake-up time** (t_delay 22 ns and tau_wake 3 ns at
   tt, so the model settled in 29 ns against the transistors' 53.5 ns; first run of the model bench,
   `signoff sim signoff/needa.toml model --corner tt`, 2026-12-23). Cause: about 25 ns after PD falls,
   while the bias starts, the output envelope has a glitch of about 2 ns that reaches 1.02 times its
   final value, and the fit took its range and its starting point from the first crossings of 10% and
   of the final value. Fix: model/fit.py fits from the last point below 10% of final to the first point
   at final after it (t_delay 38.7 ns, tau_wake 7.0 ns, 54.1 ns in the model at tt), and
   tests/test_model_fit.py plants such a glitch.
43. **The transistors' 1 dB compression point was interpolated across 14 dB at ss_cold** (levels -30,
   -16, -12, -9, -6 and -3 dBm; op1db -4.0 dBm). Cause: the gain at -16 dBm was already 1.2 dB below its
   small-signal value at ss_cold, while at tt and ff_cold it rises by 1.5 to 1.8 dB there before it falls.
   Fix: nine levels, 3 dB apart from -24 dBm, with -30 dBm for the small-signal gain.

## Logic flow

44. **det_en and det_en_b left the routed logic with slew and capacitance violations** (3.76 ns against
   1.51 ns, and 0.50 pF on a buf_2 against 0.20 pF, at the slow corner; the first flow run, by hand,
   2026-12-23). Cause: TEST also gates them, so the flow counts both nets in TEST's clock network, and
   its repair leaves clock nets alone. A `set_sense -stop_propagation` at the gates changed the timing
   but not the repair. Fix: flow/drive_clock_outputs.tcl gives their port buffers the buf_8 that the
   repair gives the other outputs, after the flow's own repair (0 violations at both corners, c5e8e96).
45. **pd_current rose from 1.10 to 1.60 uA with the flow's cells** (ff, 85 C, mean over 1.8 to 2.0 us;
   `signoff sim signoff/needa.toml pd --corner ff_cold --at temp=85`, 3e7dbb5, 2026-12-23). Cause: n1
   had no power-down clamp. After PD rose it floated at about 0.5 V, and the followers on it (M4 and
   needa_buf's M_b) drew a sub-threshold current that decayed over 2 to 4 us: M4 fed MNsu, whose gate uk
   decays on MNk alone, and charged g1 through R_F until M1 pulled n1 down. Where n1 was left depended on
   how the clamps raced at the PD edge: en_b from buf_4 rises about 0.4 ns sooner than from buf_2, left n1
   27 mV lower, and the tail ended about 0.4 us later, across the measuring window (with en_b's driver
   alone swapped the figures trade places, 1.11 and 1.58 uA; copies of the pd run deck with a 0 V source
   in each block's supply). Both cell sets settle to 0.68 uA in the operating point with PD high: the
   detector's PMOS leakage 0.63 uA (MPEN 0.47 uA) and the input stage 0.04 uA. Fix: a 1/0.15 NMOS from n1
   to vss gated by en_b in needa_lna_amp (XMNcn1). In copies of the run decks it read 0.80 uA with either
   cell set, and wake-up 82.96 ns at ss_cold and 46.33 ns at ff_cold (83.28 and 46.61 ns without it).

## CI time

46. **`.ci/run` took 38 min 21 s** (clean clone of 4c730e0, 2026-12-23; the aim is 30 min). Cause: the
   model bench (about 60 s a corner) and its planted fault (four more model runs after the spec
   check, about 160 s), the flow bench (about 70 s), and testmode runs about 12% slower with the flow's
   cells (about 5.6 min against 5.0 at tt); two helper runs shared the machine for the first 20 min.
   Testmode's 24 runs are about 60% of the simulation. Fix: testmode's step is at most 25 ps (16 a
   period) in place of 20 ps: copies of the run decks at tt, ss_cold and ff_cold read every err figure
   within 0.004 dB of the 20 ps runs (err_db 0.1006, 0.0628, 0.1746 dB against 0.1015, 0.0658, 0.1773)
   in a fifth less time (263 s against about 330 s at tt); 30 ps, run at tt only, took 236 s and moved
   err_code3_db by 0.004 dB. The model bench reads compression over 15 to 30 ns and wake-up from a 240 ns run
   (op1db within 0.03 dB and wake-up within 0.1 ns of the longer runs at every corner).
47. **`.ci/run` took 31 min 1 s on the same circuit that had taken 29 min 3 s** (clean clones of 3cbfc71
   and 4cc6f51, 2026-12-23). Cause: the machine ran the same runs 10 to 15% slower (quiet 15.8 against
   13.6 minutes a corner, testmode 4.8 against 4.6), and the simulation (218 core-minutes) left no
   margin on 8 cores. Fix: testmode's step is at most 30 ps. Copies of the run decks of 3cbfc71 at
   tt, ss_cold, ff_cold and ss_cold sample 3 read err_db 0.1006, 0.0628, 0.1712 and 0.0623 dB against
   0.1012, 0.0638, 0.1743 and 0.0598 dB at 25 ps (at most 0.0031 dB apart), in about 210 s a run with
   four at a time. `.ci/run` of d74adfe then took 24 min 9 s, both configurations SIGNOFF PASS.

## Input stage drawn

48. **needa_lna's first drawing failed LVS** (`signoff extract signoff/needa_lna.toml needa_lna`,
   2026-12-24). Three causes. The M1/M2 stack's two gate contacts sat at one x, so M2's vcas stub
   ran through M1's g1 via landing and shorted the two gates. The diffusion between M1's and M2's
   gates was left uncontacted, which made 20 separate m1d nodes against the schematic's one. C_F's
   bottom-plate via sat under its top-plate stub. Fix: M1's gate contact at the right end of its
   lower bar and M2's at the left end of its upper bar, the shared strips contacted and joined in
   met2 under the drain bar, and C_F's two stubs 2.4 um apart. The script's clash check also named
   R_cas's rc landing on AI1's pa stub, which moved 2 um to the right.
49. **The extracted input stage misses S11 and the input loop's margin at the slow corners**
   (`signoff sim signoff/needa.toml sparam|loop --corner C --samples 0`, branch lna, 2026-12-24,
   device sizes of 8a0f910). S11 reads -10.08 dB at tt, -5.91 dB at ss_hot and -4.41 dB at ss_cold,
   against -12.7 and -9.06 dB on the schematic at tt and ss_cold. The input loop's margin reads 51.1 deg at
   tt and 39.6 deg at slow, -40 C, 1.89 V, against 63.6 and 47.2 deg on the schematic. Cause: the
   drawn stage's wiring, against estimates of 8 fF on n1, 5 fF on g1 and 2 fF on s4. Magic gives
   about 130 fF on n1 (53 fF from M3's drain strips beside its source strips, 35 fF from the stack's
   drain strips beside M2's sources, 17 fF to s4). It gives 180 fF on g1 (140 fF from Cin's bottom
   plates to the substrate, 36 fF to vdd), 90 fF on pa and 130 fF on s4. Narrower n1 stubs took
   11 fF off n1. The schematic with these loads as lumped capacitors to vss reads S11 -5.93 dB at
   ss_cold (-7.86 dB with g1's alone, -6.83 dB with those of n1, pa and s4 alone, -9.21 dB with
   none), so most of the loss is the loads and not a drawing fault. C_g smaller by g1's new load (17 to 14.2 um a side) gave -11.67 dB at tt but 46.4 deg of
   margin there, so it was not kept. The input match and the loop must be sized with these loads.
   The fingers' own metal on n1 is most of the load and does not shrink with routing. Fix: note 50.
50. **The input match rested on the phase of the loop gain** (extracted stage, 9ee9d14: S11
   -4.41 dB at ss_cold, and -6.47 to -2.66 dB over 12 samples there; `signoff sim
   signoff/needa.toml sparam --corner ss_cold --samples 12`). At 2.45 GHz the forward gain A from
   M1's gate to the follower's source reads 1.85 at -97 deg at ss_cold, beyond the loop's crossover.
   The feedback (1 + A)/R_F then gives only about 4.7 mS of conductance and -11 mS of susceptance,
   while C_g, M1, MPu's drain and Cin's bottom plates put about +21 mS on g1. The conductance follows
   the loop gain, which falls at the slow corners and with a low bias current. Fix: C_g in series
   with R_lag (102 ohm) to vss. At 2.45 GHz the branch is a conductance of about 9 mS that no loop
   gain sets, and with the input open the loop divides R_F against R_lag above the branch's zero, so
   it crosses 0 dB with little lag. Attempts, extracted: C_g 0.58 pF gave S11 -10.2 dB at ss_cold
   and 52.3 deg at slow, -40 C, 1.89 V; 0.97 pF gave -12.4 dB and 61.7 deg. R_F 330 ohm (MPu and MNsu
   halved) with R_lag 51 ohm and 2.9 pF let the branch take over: R_in fell to 28 to 40 ohm, g1's
   capacitance was no longer tuned out, and S11 read -8.6 dB at ff_cold. R_F stays at 150 ohm, since
   the quadrature part of its current cancels most of g1's capacitance.
51. **S21 10.8 dB at fast, 85 C, 1.71 V, passives low, once the input was matched** (12.5 dB with the
   plain C_g, whose mismatch left more voltage on M1's gate; target 11.8 dB). Fix: R_C 130 to
   266 ohm, which the loop's new margin allows, raises A1 at 2.45 GHz. S21 reads 12.0 dB there and
   the input loop's margin at least 68.2 deg. C_g grew from 1.9 to 2.9 pF (two 27 um units) to win
   back S11 at ss_cold (-13.5 to -14.3 dB), and R_lag is 0.52 um long, as R_L is (note 36).
52. **The planted fault on M4's body was no longer caught.** With M4's body on vss instead of its
   source, S11 reads -13.1 dB at ss_cold (limit -9 dB), S21 falls by 1.4 dB and M3's headroom margin
   by 0.08 V, since the input resistance no longer rests on the loop gain alone. The design keeps its
   margin. Fix: the fault stays, aimed at M3's headroom, which review R1 names and which it still
   breaks (own row m3_headroom, at least 0.1 V: 0.045 V at ss_cold against 0.124 V without it), and a
   second fault of the input stage, R_lag drawn from the 0.35 um strip
   (tests/faults/lna_lag_strip_0p35.patch), fails s11 (-6.07 dB at ss_cold).

## PD edges (review W2)

53. **RF_OUT swung -0.74 V as PD fell and +0.23 V as it rose** (wake bench at tt, 17 dB above the
   settled -25 dBm envelope of 0.104 V, near 125 ns with PD falling at 100 ns; a copy of the wake deck
   with PD rising again at 700 ns, signoff sim at 8a0f910). Cause: at PD falling, the input stage's n1
   overshot to VDD for about 10 ns as its PMOS source started before M1, the buffer carried that to
   n2 (0.9 V), and the coupling capacitors lifted the output groups' gates to 1.0 to 1.4 V, so n3 fell
   from VDD to 0.13 V in a few nanoseconds. At PD rising, every enable and clamp switched at once and n3
   rose 0.9 V in about 2 ns. Cout passes such steps into the 50-ohm load. A ramp only on the bias line
   would not have slowed the turn-off, since the gain groups' lines were clamped by the logic's
   en_g0 and en_g1 at once. Fix: needa_bias ramps the output stage's reference ib_out by steering it
   from a dump along a 1 pF ramp, starting after the input stage has settled, and gives hold while the
   ramp is up; the logic keeps en and the gain groups on while hold is high, so the output current
   ramps down before anything else turns off (datasheet, "Output ramp at the PD edges").
54. **The first ramp missed the quiet row at ss_cold** (quiet bench, n3 34 mV peak-to-peak at code 3 and
   1.3 mV at code 0 in the window 300 to 500 ns after PD fell; signoff sim at 9959404). Three causes,
   each found on a copy of the bench with the code-3 case alone and the gate lines probed. First, the
   ramp charged from 0 V at 10 uA (5.8 V/us at ss_cold) and reached its steering window 125 ns after
   the bias started. A quarter of the pair's dump current now charges it as well below the window,
   which it then reaches about 40 ns after the bias starts (wake-up at ss_cold 260 to 181 ns; n3
   1.96 mV). Second, the ramp's charging PMOS took its gate from vgp: as the ramp neared VDD it entered
   triode, and its gate charge moved vgp by about 0.1 mV, which the beta multiplier took about 40 ns
   to restore, so every line drifted through the window. It now takes its gate from a local diode fed
   by a copy of MN1. Third, the gain groups now start about 80 ns after PD falls instead of 15 ns, and
   G1's gate, behind 5 kohm and 2.4 pF, was still 0.4 mV from final at 300 ns. The gate resistors are
   now 2.5 kohm (drawn core redrawn): n3 0.13 mV peak-to-peak in that case, and 2.09 mV with the
   local diode but 5 kohm.
55. **With RF_OUT open, n3 still moved 1.29 mV 300 ns after PD fell at ss_cold** (quiet bench, case
   RF_OUT open; 0.91 mV at ss_hot; every other case at most 0.53 mV; signoff sim at 282eea5). Cause:
   with the pin open, Cout and the pin's 5 kohm DC return (49 ns) settle the step that n3 takes as the
   output current ramps up, and that step now ends about 180 ns after the edge at ss_cold instead of
   about 60 ns. Fix: the DC return is 2.5 kohm (25 ns), which costs about 0.05 dB of S21 into 50 ohm. The quiet
   bench at ss_cold then read at most 0.59 mV (RF_OUT open; signoff sim at d60c0be).

## CI time (review W3)

56. **The simulations took about 550 core-minutes on a slower machine of this kind** (`.ci/run` of
   8a0f910; on the machine of this note the same clean-clone run read 225.7 core-minutes of ngspice
   over 132 runs, 230.3 for all of make test: testmode 111.3 over 24 runs, quiet 71.8 over 4, wake 9.5,
   model 9.0, scenario 8.8, system 8.7, startup 2.9, the rest under 2 each). A 2-core machine would
   exceed the 120-minute limit. Causes: about 45% of the transistors in every whole-circuit run were the
   logic's kit cells, whose wide devices the kit's SPICE writes as one transistor a finger, and the
   transients stepped at 20 to 30 ps where the tone fit needs at most 51 ps. Fix:
   - make ctrl merges each kit cell's parallel fingers into one device (layout/merge_fingers.py
     --no-junctions, per subcircuit): 76 fingers into 42 devices, a quarter less time a step, and RF_OUT
     within 0.14 mV of the unmerged cells over the first 400 ns of the wake deck at tt;
   - testmode steps at most 50 ps: err_db 0.184 against 0.171 dB at 30 ps at ff_cold and 0.097
     against 0.101 dB at tt (copies of the run decks); a copy of the circuit with the output tap's
     C_b2 one unit short reads err_db 1.842 dB at 50 ps and 1.826 dB at 30 ps at tt, so the bench
     still fails it (`signoff sim signoff/needa.toml testmode --corner tt --at tone_dbm=-25`);
   - system and scenario step at most 40 ps: system gain 14.76 against 14.93 dB at 20 ps at tt, and
     at code 0 (a case that must fail) 2.58 against 2.73 dB;
   - startup steps at most 5 ns: every ratio within 1e-4 of the 2 ns run at tt.
   quiet keeps its six cases of 500 ns at 5 ps: over the runs of 8a0f910 its nodes still moved up to
   1.9 mV in a 200 ns window that starts at 250 ns at ss_hot, so a shorter run would have failed a
   quiet circuit, and its window was not moved. The 40 ps step reads the transient gain 0.31 dB under a
   20 ps run at ss_cold; a copy without the bias start-up (MN_ST removed) reads startup's ratio 9e-10
   at both 5 and 2 ns. The same deck took 40.1 s of CPU with other simulations on the machine and
   36.9 s alone (29.2 and 23.9 s with the merged cells), so CPU time read under load runs up to a
   fifth high. Result: clean-clone `.ci/run` on one 8-core machine, ngspice timed by a wrapper on PATH outside the project: 8a0f910 read 225.7 core-minutes over 132 runs (230.3 for make test, 55 min 25 s), 0a5b5c0 reads 106.3 over 164 runs (111.4 for make test, 16 min 21 s), 47% and 48%, and a second clean-clone run of the same circuit at 24d9070 read 116.9 (122.9, 18 min 4 s), 52%; testmode 111.3 to 44.8, quiet 71.8 to 40.9. The run of 8a0f910 shared the machine with other simulations, which made the same deck take up to a fifth more CPU time, so the cut against an idle run of 8a0f910 may be nearer 55 to 60%; that rerun was not made (signoff/pending).
57. **CI's CPU time is 64% of 8a0f910's, not half** (clean-clone `.ci/run` on one 8-core machine, the
   machine otherwise idle, ngspice timed by a wrapper on PATH outside the project, 2026-12-24:
   8a0f910 read 197.1 core-minutes of ngspice over 132 runs, 201.7 for make test, 28 min 28 s;
   0a10ccd read 125.3 over 164 runs, 131.3 for make test, 19 min 38 s). By bench, 0a10ccd: quiet
   50.0 (4 runs), testmode 48.4 (24), wake 7.9, model 7.5, scenario 3.5, system 3.4, the rest under
   1.5 each. The same benches read 106.3 core-minutes at 0a5b5c0 with a longer testmode, so CPU time
   on this machine also moves by about a fifth from run to run. Causes and attempts:
   - testmode: the run ends at R_out3 (3.26 us; path b's RF-off reading, which no row read, dropped),
     and TEST's return and each code step wait 300 ns instead of 400 (gate lines now settle through
     2.5 kohm): 2.86 us in place of 3.6. The error reads 0.05 to 0.22 dB over the 6 ss_cold samples
     (0.08 to 0.18 at 400 ns) and the copy with C_b2 one unit short still fails, 1.838 dB at tt
     (`signoff sim signoff/needa.toml testmode --corner tt --samples 0` on a copy). A larger step
     ceiling costs more: 100 and 200 ps took 124 and 125 s against 106 s at 50 ps at tt (fewer points,
     more Newton iterations each), and the tone fit refuses steps over 51 ps.
   - quiet, a shorter run: over the last 200 ns from 250 ns, code 3 at ss_cold moves 5.5 mV with RF_OUT open (3.5 mV
     with 50-ohm ports), from 300 ns 0.60 mV (quiet bench at ss_hot and ss_cold, 0a10ccd's circuit):
     the output ramp of review W2 settles until about 300 ns after PD falls, so the run stays 500 ns.
   - quiet, the 5 ps step only in the window: ngspice 45 keeps one step ceiling for a whole transient
     (tmax; no option sets it, and resume keeps it). Breakpoints every 5 ps would force a backward-Euler
     step after each, which damps a 10 GHz mode by about e^-20 over the window, against the row's
     trapezoidal integration. Stitching two runs with .ic and uic fails too: the kit's BSIM4 instances
     have 715 internal body nodes (#body, #dbody, #sbody) that .ic can't set, so they would restart
     at 0 V.
   What stands: quiet (six PD-release runs of 500 ns a corner at the locked 5 ps step) and testmode
   (24 runs, every row, corner, sample and case kept) take about four fifths of the time. Halving the
   total needs a faster settling after PD falls (a shorter quiet run) or fewer devices a step; it
   stays open in signoff/pending.

## Level comparator

The figures of these notes come from `signoff sim signoff/needa.toml cmp --corner tt --samples 0`
(benches/cmp.sp), 2026-12-24, with the circuit as it stood at each step.

58. **The comparator drew 121 uA with en low and 57 uA while it ran.** Cause: the SR stage's first NOR
   had its upper PMOS gate on its own output q instead of on qb, so q sat at 0.37 V against its NMOS
   whenever it was low. Fix: the gate on qb; the comparator now draws 24 uA while it runs (10 uA of it
   the bias line) and 8 nA with en low.
59. **Strobe kickback of 5.3 mV on the read-out.** Cause: each latch edge moved the pre-amplifier's
   outputs by about half a volt, and the pair's C_gd passed it to p, which moves ro through C_1. Fix:
   cascodes with their gates on vdd above the pair: 0.6 mV, then 0.26 mV with note 60's C_O.
60. **2.5 mV of hysteresis between the upward and downward sweeps.** Cause: at each latch reset om and op
   overshot VDD by up to 0.34 V, so the auto-zero switches' PMOS halves conducted from them into n and p
   with the sign of the last decision, and the stored offset drifted with the input's history. Fix:
   about 50 fF (5 x 5 um MIM) on each output: the overshoot is gone and the trip points of the two
   sweeps agree within one 0.25 mV step at tt.
61. **A residual offset of 2.5 mV after the auto-zero.** Cause: the reference plate's reset switch opened
   with az, while n was still held by its slow-edged auto-zero switch; its charge moved the plate by
   24 mV and n took a share of it. Fix: that switch opens on azs, after p and n are held: 0.12 mV.
62. **The auto-zero's end kicked the read-out by 3 mV.** Cause: az's 200 ps edge on the auto-zero
   switches' gates; two slow inverters (0.42/2) in its place still kicked 2 mV, through the channel
   charge of the first one's NMOS, which pulled az_b to -0.37 V. Fix: az and its complement from minimum
   inverters through 100 kohm into about 40 fF (edges of about 5 ns): 0.26 mV.
63. **The residual offset reached 2 to 3 mV over 10 samples at ss_cold** (two samples past the sweep's
   ends). Cause: the latch's own offset, with a 4/0.5 input pair and 2/0.15 cross-coupled pairs, over the
   pre-amplifier's gain of about 10. Fix: an 8/1 input pair and 4/0.5 cross-coupled pairs: 0.37 to
   1.38 mV over the same samples, and decisions in 1.0 to 1.3 ns there (0.13 to 1.13 mV once the mux
   lost the two clamps of note 64, which changed the samples' draws). The larger input pair loaded
   om and op, so with strobes 50 ns apart the pre-amplifier had not settled from the bench's far value
   when the next strobe came (1.25 mV between the two sweeps' trip points). The bench now strobes at
   16 MHz, the radio's clock, and sets each value 12 ns after a strobe, 50 ns before the next: one
   0.25 mV step between the sweeps.
64. **Mid-node clamps on the mux's open path cost the test-mode estimate 0.05 dB.** A first cut of the
   two-path mux grounded each open path's middle node (sel_a_b, sel_out_b), so that an open path would
   leave y quieter during the auto-zero. The testmode bench at tt then read 0.158 dB against 0.104 dB
   without them (-25 dBm tone; the output readings fell by about 1.2 mV). Fix: no clamps; both open
   paths still isolate y by two off switches each.

## Level-mode logic (not joined yet)

65. **The first cut of the search logic slowed a whole-circuit transient many times over.** The logic
   of the level mode as synthesized by the stock flow (25 flops, 114 kit cells with a clock gate at
   CLK, an arming latch and a tie cell; 0 failures in the logic bench on the RTL and on the gates;
   routed at 16 MHz with 2.45 ns setup and 0.106 ns hold slack) was put in place of today's logic in a
   copy of the wake deck at tt, with ALC, CLK and dec held low: the run had taken over 17 minutes when
   it was stopped, against 128 s of CPU for the same deck with today's logic (13 kit cells). Its block
   bench, benches/blocks/ctrl_tran.sp, stops with "Timestep too small" at 120 ns once CLK runs (KLU,
   Gear and a PWL clock stop there too). Every whole-circuit bench carries the logic, so the level
   mode was not joined to the top: the comparator, the detector's read-out port and the mux's
   separate path-a select are in, with the comparator's inputs waiting (signoff/pending level_mode).
   Two causes, found on copies of the decks. The cost is the transistor count: the 114 cells expand
   to 1348 transistors (732 in the 26 flops) against 82 in today's logic and 147 in the rest of the
   circuit, and every kit transistor carries its body network (rbodymod = 1), switching or not. Run
   to 200 ns, both wake copies take 10014 time points and about 30,100 iterations with none
   rejected, at 4.4 ms an iteration against 0.40 ms (190.7 s against 17.7 s of CPU), so about 11
   times the whole run; within 1.5 times needs a logic of about 200 transistors, some 8 flops. A
   binary phase register in place of the synthesis's one-hot (19 flops, 1210 transistors) takes a
   tenth off, far from enough. ctrl_tran's stop is ngspice's: with CLK's edges at an odd 10 ps
   against the 20 ps print step (high time 31.05 ns), a time point lands one rounding unit short of
   a breakpoint and the next step is under the least allowed; the kit clock gate alone stops the
   same way, and edges on the step grid (high time 31.1 ns) run ctrl_tran to its end with no wrong
   level. Next: a search logic of a few flops, or a partition that keeps it out of the RF runs
   without simulating a circuit other than the chip.
66. **One LVL does not hold the output level over the corners.** A fit of the detector's read-out rise
   against the output tone's peak, rise = k_d A^2, to the testmode bench's output readings at -25,
   -10 and -4 dBm at each corner (`signoff sim signoff/needa.toml testmode --corner C --samples 0 --at
   tone_dbm=-25,-10,-4`, core and input stage extracted, worst fit error 4.3%, 2026-12-24) gives k_d = 5.92, 3.03, 3.82 and 10.05 /V
   at tt, ss_hot, ss_cold and ff_cold. An LVL compared with the absolute rise then holds RF_OUT only
   within about 5.2 dB over the corners (LVL for -12 dBm out: 37, 19, 24 and 63 mV), more than the
   4.5 dB gain spread the level mode is meant to remove. Cause: the detector's gain rests on M_D's
   square-law curvature and R_F, which move with the corner; the auto-zero removes the offset only.
   The plan needs a ratio (the output tap's reading against the input tap's at the same code, as
   the test mode's estimate is) or a detector gain held by a replica; not yet designed.
67. **The ten-flop search still mapped to 830 transistors** (`make ctrl`, ABC's speed script, fingers
   merged), against about 200 that failure note 65 asked for. Cause: the ten dfrtp flops alone are 280
   (28 devices each after merging), the arming latch and the clock gate 40, and the phase decode,
   next-state and output logic the rest. ABC's area script (ABC_AREA) took it to 694, the stock flow's
   adder map left out (note 68) to 660, and the count anchored at the top of its range (done at all
   ones, so the no-carrier jump and the done decode are cheap) to 644. Fix: the whole-circuit benches
   that hold ALC and CLK low run needa_ctrl_amp instead, the same netlist with every cell those two
   hold constant taken out (logic/amp_netlist.py, 120 transistors against today's 82; note 70), proven
   equal to the full netlist under that constraint by the logic bench (a Yosys miter, sat -tempinduct).
   Only the level and pd benches need the full netlist.
68. **The flow stopped at "the figures can't be read"** (`make flow`: one unannotated driver,
   `_128_/SUM`, at both corners). Cause: the stock flow maps the phase counter's increment to the kit's
   half adders with its adder map, whatever DONT_USE_CELLS says, and one SUM pin drove nothing, so the
   SPEF has no net for it. Fix: ADDER_MAP_FILE left empty in flow/config.mk, so ABC maps the increment
   to plain gates (10 transistors fewer too).
69. **The strobe reached only 1.62 V 8.7 ns after its edge** (ctrl_tran at tt, 3 wrong levels against
   the 90% threshold at 1.8 V). Cause: a nor2_2's two series PMOS charge the 0.5 pF strobe line with a
   time constant of about 3 ns. Fix: nor2_4: 0 wrong levels. The logic bench also failed three
   aborted searches ("flr moved during a decision"): its check took a clear that ends the search, flr
   and the strobe together for a move of flr under a running decision; it now counts a move only
   while the comparator stays enabled 1 ns later.
70. **The testmode bench stopped at 0.34 ns with 'Timestep too small', trouble with node vss**, once
   the top ran the amplify-mode netlist (`signoff sim signoff/needa.toml testmode --corner tt`, and a
   3 ns copy; the wake and model benches, with VSS on the ideal ground, ran). Cause: the kit tie cell
   is a poly resistor of a few ohms, and the ties on the output ports that the top leaves unconnected
   (cmp_en, cmp_en_b, az, flr, strobe) hung those lines on the 0.2 ohm supply contacts through 5 ohm
   alone; with the same ties at 1 kohm, or with the full netlist, the copy ran, and 10 fF on each line
   did not help. Fix: a cell that drives an output port stays in needa_ctrl_amp, its constant inputs
   tied (120 transistors in place of 102). Yosys's equiv_make then failed an internal assertion on
   the new netlist, so the proof is a miter with clocks, latches and clears as sampled logic
   (clk2fflogic), proven by sat -tempinduct; a flipped tie or the TEST flop's clock taken from TEST
   instead of its inverse fails it.


## Level mode joined to the top

The figures of these notes come from `signoff sim signoff/needa.toml level --corner tt --samples 0 --at
case=N` (benches/level.sp), 2026-12-24, with a stand-in for the level logic: the 19-flop search logic
of failure note 65's second attempt under the new port list (1210 transistors).

71. **The search's first strobe saw the read-out 15 mV low.** With no carrier the rise at the floor
   strobe read -14.9 mV, and at LVL = 10 mV with a -25 dBm tone the floor strobe read 23.4 mV against
   38.5 mV at the G1 strobe, both at code 2. Cause: y had no DC path while both mux paths were open.
   The detector's turn-on coupled it up through C_C1, and closing path b after the auto-zero stepped
   it back to 0 V, so the read-out swung by about half a volt and had not settled 190 ns later, at
   the floor strobe. Fix: a third 43 kohm res_high_po from y to VSS in needa_mux, which both paths
   see, so the tap ratio holds. The two strobes at code 2 then read 36.23 and 36.43 mV, and the
   no-carrier rise -0.003 mV. The test-mode error at tt moved from 0.104 to 0.130 dB (0.088 to
   0.126 dB with the tone at -28 dBm), the code-0 reading being the one that moved
   (`signoff sim signoff/needa.toml testmode --corner tt --samples 0`).
72. **An `.if` on a deck parameter to pick the logic netlist stopped every run.** The top first chose
   needa_ctrl or needa_ctrl_amp with `.if (ctrl_full == 1)`. A small deck ran, but with the kit's
   models ngspice stopped with "Undefined parameter [crdlm5]" and about forty more of the kit's
   parameters. The likely cause is that ngspice evaluates the global parameters for the `.if`
   before the kit's model files have defined theirs. Fix: two top subcircuits, needa (the full logic) and needa_amp (the logic
   specialised to ALC low), around one needa_analog that holds everything else. Each deck
   instantiates the one it needs.
73. **At ff_cold every search with a carrier held a wrong code.** The level bench at ff_cold read, at
   the bottom of the range (LVL 10 mV), a rise of 123 mV at code 2 and 67 mV at the trial code 1, and
   held code 1 where 0 was due; in the middle (50 mV), 123 mV at code 2 and still kept G1 (code 2);
   at the top (200 mV, -18 dBm), 606 mV at code 2 and 336 mV at code 1, and held code 1. Each wrong
   decision had 50 to 140 mV of overdrive; the floor strobes and the no-carrier search were right, and
   every search at tt was right (`signoff sim signoff/needa.toml level --corner ff_cold --samples 0
   --at case=N`). The comparator's own bench at ff_cold still reads 0.14 mV of offset and a 0.70 ns
   decision, but it sweeps only a few millivolts about its trip point. Cause, from a copy of the
   bottom case's deck that saved the comparator's nodes: the stored offset moves at every strobe.
   The pre-amplifier's inputs read p - n = +102 mV at the floor strobe, +27 mV at the G1 strobe with
   the read-out unchanged, and -22 mV at the G0 strobe where +50 mV was due. At each strobe's end the
   latch's reset kicks om and op above VDD, by 0.67 V at ff_cold with a saturated pre-amplifier
   (op 2.56 V, om 2.32 V), and the auto-zero switches' PMOS halves, gates at VDD, then conduct from
   them into n and p, which is note 60's hysteresis at full overdrive. C_O holds it near the trip
   point only. Not mended yet: the outputs need a clamp or the switches another gate drive, and the
   cmp bench needs a case with large overdrive. The rises at ff_cold also show the detector's gain
   (note 66): a -25 dBm tone at code 2 gives 123 mV against 36 mV at tt.
74. **The comparator's stored offset moved at each strobe when saturated (note 73), mended.** The same
   search at ff_cold with the search logic of rtl/needa_ctrl.sv in place of the stand-in still held
   code 1 in the middle of the range (rise 67 mV at the trial code 1 against LVL 50 mV; `signoff sim
   signoff/needa.toml level --corner ff_cold --samples 0 --at case=1`, 2026-12-24). Cause as in note
   73. Three attempts, each on the level bench at ff_cold and the cmp bench at ss_cold over its 10
   samples: C_O 150 fF in place of 50 fF held the codes but slowed the pre-amplifier, so the cmp
   bench's alternating sweep read 1.38 mV of offset at ss_cold and three samples gave no trip point;
   a 32 fF capacitor from strobe to each output (C_N), whose falling edge pushes the outputs down as
   the latch's reset pushes them up, held every code at ff_cold but took the offset over samples to
   1.92 mV; C_N of 13 fF (2.5 x 2.5 um) holds the codes at ff_cold with the offset over the samples at
   0.48 to 1.02 mV (1.13 mV before) and the decision at 1.49 ns. The cmp bench still sweeps only
   +-10 mV about the trip point, so the level bench at ff_cold is what shows this fault.
75. **ngspice's bypass does not buy back the logic's cost.** With `.option bypass=1` a copy of the wake
   deck at tt to 200 ns took 16.4 s of CPU against 21.7 s with today's 13-cell logic, and 149 s
   against 174 s with the 1210-transistor stand-in; with today's logic RF_OUT moved by up to 19 mV of
   its 82 mV peak. Cause, from `rusage all` on copies to 150 ns: the time is the devices' load, 8.8 s of
   12.5 s with today's logic and 81.6 s of 115.6 s with the stand-in, over the same 7514 time points
   and about 22,600 iterations, about 2 us a kit transistor an iteration; bypass skips little of it
   and moves the answer. Fix: the search logic in 10 flops (644 transistors, note 67), and
   needa_ctrl_amp in the benches that hold ALC and CLK low. A level-bench search with a carrier
   then costs 377 to 385 s of CPU (tt and ff_cold, middle of the range).

83. **`.ci/run` on a clean clone of c9b3a61 timed out, so the level mode did not land on main.** With an
   empty HOME on the 8-core machine, 2026-12-24 22:20 to after 23:20 UTC: every level search was
   right (level_code 0 in all eight runs at tt and ff_cold, codes 0, 2, 2, 0 at tt and 0 at ff_cold),
   but four of the testmode bench's six fixed-seed samples at ss_cold ran past the bench's 30-minute
   limit (two that ended took 535 and 688 s of CPU, against about 105 s at 9e83854), so the run
   cannot end SIGNOFF PASS. The ngspice runs summed 252.9 core-minutes by then (quiet 82.6 against
   48.2, testmode 78.3 of 20 runs against 43.5 of 24, level 37.2, wake 14.8 against 9.0, pd 8.9
   against 1.3), about twice 9e83854's 133.1, which a 2-core machine would not finish in 120 minutes.
   Causes known: every whole-circuit bench now carries the comparator (about 50 transistors) and
   needa_ctrl_amp's 120 transistors in place of 82, about 1.4 times the devices; the pd bench carries
   the whole logic with CLK running. Cause not found: why the ss_cold samples of testmode slowed
   three to six times where the nominal runs slowed 1.5 to 1.9 times. Next: find what the samples
   step on (a mismatch sample of the comparator or the mux's new 43 kohm on y, with cmp_en low), and
   take the comparator's and the logic's cost out of the benches that never use them.
84. **Newton took about 40 iterations a time step in testmode's mismatch samples at ss_cold.** A copy
    of sample 1's deck (commit a1b1d5a, run by hand 2026-12-25) took 127 014 iterations for 3320 time steps in its first 30 ns,
    with PD high and nothing moving, and 322 052 for 8326 in 90 ns; the nominal deck took 5810 for 621
    in 30 ns. Copies run from 90 ns to 1 us: taking out the mux's 43 kohm on y, three groups of
    needa_ctrl_amp's gates, the comparator's pre-amplifier, its SR stage or its tail left it slow;
    taking out the latch, or its cross-coupled pairs, brought it near the nominal count. The count
    moved tenfold between near-equal netlists: with the latch's output reset PMOS 2, 4 and 8 um wide,
    5861, 19 983 and 62 538 iterations in 30 ns, and 1e15 ohm to ground on the SR stage's four nodes
    alone gave 4499. So no single node stood out; the likely cause is nodes of the idle comparator and
    logic held only by sub-threshold and junction currents of fA to pA at -40 C, where Newton's
    steps were chaotic. Fix: `.option rshunt=1e15` in the fixture (1.7 fA
    at VDD): 1216 iterations for those 30 ns; the whole samples take 87 to 98 s of CPU
    (`signoff sim signoff/needa.toml testmode --corner ss_cold --samples 6`, 694f47e, 2026-12-25),
    and the nominal figures at ss_cold match the run without it to 5 digits (err_db 0.124571 dB).

85. **With the level mode, CI's CPU time is above the last run before it.** `.ci/run` on a clean
    clone of 694f47e with an empty HOME, 2026-12-25: SIGNOFF PASS on all three configurations, 26 min
    25 s on 8 cores, 161.4 core-minutes for make test (154.7 of them ngspice: quiet 45.4, testmode
    36.6, level 35.6, wake 7.5, model 7.5, pd 5.9, cmp 5.9), against 140.3 (133.1) for 9e83854, the
    bound the level mode was given. Cause: the level bench's eight searches (about 4.5 minutes each,
    the full logic's 644 transistors loaded at every iteration, note 75) and the pd bench's full logic
    with CLK running (5.9 against 1.3). Attempts: the search in 10 flops (note 67); needa_ctrl_amp in
    every bench that holds ALC low, and bypass, which moved RF_OUT and was not kept (note 75); the
    fixture's node shunt (note 84), which took testmode from 78.3 to 36.6 and quiet from 82.6 to 45.4
    core-minutes against c9b3a61's run. The level rows at ss_hot, ss_cold, over samples at ss_cold and
    at fast, -40 C, 1.89 V, passives high, run outside CI (`make level-corners`) for the same reason.
    df482ba, the same circuit, read 171.5 (164.8), and 9353601 222.6 (215.0) on a host that ran about
    1.5 times slower (the level bench's middle case at tt: 8.0 CPU minutes against 5.1).

86. **With ALC at its latest phase against CLK the search took 1.5004 us at ss_cold** (own row at
    most 1.5 us), and 1.5000 and 1.4998 us at tt and ff_cold (level bench, middle case, ALC 0.9 ns after
    the CLK rising edge at 135.1 ns, `signoff sim signoff/needa.toml level --corner tt,ss_cold,ff_cold
    --at t_alc=136n --at case=1`, 2026-12-25). Cause: the search is 23 clocks after the first CLK edge
    that samples ALC high, and ALC just after an edge waits a whole clock for it: 24 clocks are 1.5 us
    before the gates' delays. CI's runs put ALC 35 ns before an edge (1.47 us). Fix: the auto-zero
    in 8 clocks in place of 9. In the runs with 9 the read-out moved at most 0.036 mV in the auto-zero's
    last clock (`.ci/run` of df482ba at tt and ff_cold, `make level-corners` of 826f0c6 at ss_cold); with 8 the same runs read 1.411 us (ALC at 100 ns) and 1.438 us
    (at 136 ns), the same codes, and rises within 0.17 mV of the runs with 9. The level bench takes
    t_alc, ctrl_tran's checks move a clock earlier (0 wrong of 285, ALC to the held code 1432 ns at tt),
    and the model's n_az and its test's windows follow.

## Level mode in the model

76. **The model's first search kept no state.** A counter and latches written with `@(cross(...))`
    compile under OpenVAF, but in ngspice a probe model whose event was to switch a conductance on at a
    crossing had it on from time 0, before the crossing (a probe deck with a 2 us ramp, 2026-12-24).
    Cause: the compiled model runs the event's body at every evaluation, and keeps no variable from one
    time step to the next. Fix: every state of the search is a `ddt()` node. The CLK count is a master
    that takes n + 1 while CLK is low and a count that takes the master while CLK is high, and each
    strobe is a sample that tracks its input until its count and holds after it, with a leak of about
    0.3 s.
77. **The detector's rail fitted 11.5% off at ff_cold.** With a soft knee (p = 4 in
    y / (1 + (y/rail)^p)^(1/p)), the ff_cold read-outs at -28 to -10 dBm fitted k_d 10.14 /V and a
    1.01 V rail with a worst error of 11.5% (`python3 -m model.readouts --fit`). Cause: the read-out
    clips hard at 0.935 V of rise (1.876 V, 14 mV under VDD) and is square-law right up to it. At
    -16 dBm, code 2 reads 0.889 V where the soft knee gives 0.77 V. Fix: p = 20, a near-hard clip, which
    gives 10.06 /V, 0.939 V and a worst error of 2.8%.
78. **At tt no read-out reached the rail at -10 dBm.** The loudest, code 3 at 0.368 V peak, rose 0.795 V
    to 1.698 V, 2% under k_d A^2 (testmode at tt, `--at tone_dbm=-16,-10`). Cause: the output
    stage compresses before the read-out clips at tt. A rail fitted to these points depends on the
    knee alone (0.81 to 1.42 V for p = 40 to 4). Fix: the fit requires its loudest reading to reach 0.9
    of the rail, and the records read the detector at -25, -10 and -4 dBm. At -10 dBm every code reads
    2 to 3% under the square law of the quieter tones, code 0 too (0.097 V peak). This was not traced
    and stays in the fit's error.
79. **The first search test saw no carrier.** It read code 0 for every LVL, with output peaks of 5 mV
    where 10 mV had been meant. Cause: the test's arithmetic. Y21 drives 50 ohm in parallel with the
    model's 50 ohm (25 ohm) from half the source's EMF, so the rise at code 2 came to 0.9 mV, under
    the 3 mV floor. Fix: a 0.4 V EMF, so that the peaks are 50 to 200 mV.
80. **The detector's fit at ss_cold came out at k_d 10.06 /V and a 0.162 V rail, 164% off its
    read-outs**, and the first records took it. Cause: at -10 and -4 dBm, code 0's reading sat 271
    and 413 mV over R_off, above code 1's. Code 0 is read 300 ns after the input's reading, which at
    those tones drives the read-out far up, and at ss_cold it had not come back. The -25 dBm
    readings alone give 3.9 /V. Fix: the records take code 0 at -25 dBm only, and the fit fails when
    a reading is more than 10% off its law.
81. **Two searches of the model at ff_cold kept G0 where its own equations dropped it** (model
    records, -25 dBm, LVL 60 and 150 mV). Cause: the model's rise read 7.6% under k_d A^2. Its
    detector low-passed 2 v^2, whose ripple at 2 f0 the 20 ps steps averaged low (0.6% low at 5 ps).
    Fix: the detector takes A^2 = v^2 + (dv/dt / w0)^2, which holds no ripple for a tone at f0, and
    reads 1.2% low at 20 ps.
82. **The model's strobes sampled at CLK's rising edge, and a PD or TEST release with ALC high started
    a search.** The search logic strobes the comparator at CLK's fall in the strobe's count and takes
    the decision at the next rise, and only an ALC rise seen with PD and TEST low starts a search.
    Cause: the model's first search was written before those two rules were fixed. Fix: a half count
    (the count plus its next value) holds each sample from CLK's fall, and an arming state, set while
    ALC is low and cleared by PD or TEST, gates the search; with it clear the level mode holds code 0.
    The model's test moves LVL 16 ns before and 14 ns after the G0 strobe, which the first model read
    alike (`python3 -m pytest tests/test_model_fit.py -k search`, 2026-12-24).

## Mode logic in simulation

87. **The logic's RTL held its outputs unknown with PD high and ALC low from power-up** (issue 19). With
    PD high and every other input known and low from time zero, CLK running, the RTL gave cmp_en, az,
    flr, sel_a, sel_out and strobe unknown in power-down, det_en too after PD fell, sel_a and sel_out
    in both TEST-high periods, and its first search an unknown code; the netlist gave each one known.
    The logic bench's unit 2, which runs that case and a first search, counted 426 failed checks on
    the RTL and none on the netlist (`make logic-gates`, commit 8aeea35, 2026-12-25). Cause: every flop
    was an always_ff whose clear acts on an edge (`negedge level_ok`, `posedge pd`); a clear held from
    time zero gives none, so the flops kept X until ALC first rose and beyond. The bench's reset case
    powered up with PD unknown, whose step to 1 gave that edge. Fix: every flop is the kit's
    sky130_fd_sc_hd__dfrtp_2, instanced in the RTL as the arming latch and the clock gate are; its
    model clears at RESET_B's level, as the netlist's flops did. The synthesis maps the gates around
    them anew: 94 cells and 664 transistors (96 and 676 before), needa_ctrl_amp 33 and 128 (34 and
    140). `make flow`: setup slack 1.83 ns (slow), hold 0.101 ns (fast), no violation. ctrl_tran at
    tt, ss_hot, ss_cold and ff_cold: 0 wrong levels of 285 and ALC to the held code 1432.7 to 1434.5
    ns, within 1.1 ns of the netlist before; `make level-corners`: every search right, level_time 1.41
    us and 1.438 us with ALC late (commit 90e4a6d, 2026-12-25). `.ci/run` on a clean clone of ccfecf0
    with an empty HOME: SIGNOFF PASS on all three configurations (43 of 43 rows, 5 of 5 faults), 78 min
    1 s and 475.4 core-minutes on a host about twice as slow as df482ba's. Copies of benches on the old
    and the new netlist, run side by side on that host (`signoff sim`, or ngspice on signoff's deck
    with needa_ctrl_amp swapped, 2026-12-25): quiet's first case to 150 ns at tt 128.4 against 143.4 s
    of CPU (63 633 against 63 898 iterations), level's middle case at tt 618 against 636 s, ctrl_tran
    at tt 82.6 against 85.9 s, so CI's CPU time is not worsened. The same copies moved three figures,
    all inside their limits, with only the logic's netlist changed between them: the power-down
    current 1.43 against 1.35 uA (pd, ff, 1.89 V, 85 C), the test-mode error at ss_hot 0.088 against
    0.074 dB (at code 0) and its -28 dBm run 0.127 against 0.092 dB; which of the new cells moves
    each was not traced. The mismatch samples, whose draws follow the netlist, are other draws (S11
    over 12 samples at ss_cold -10.8 dB at worst against -12.1 dB).
88. **The quiet row's figures in the README and the datasheet were one case's, not the row's.** They
    gave 0.017, 0.099, 0.11 and 0.0018 mV (tt, ss_hot, ss_cold, ff_cold), the figures of the bench's
    last case (code 3, VTUNE at VDD), where the row takes the worst of six. The case with RF_IN open
    is the worst at every corner: 0.13, 0.44, 0.57 and 0.020 mV (`.ci/run` of ccfecf0). On 9353601's
    circuit (commit 9f8a1e1) the same case reads 0.567 mV at ss_cold (`signoff sim signoff/needa.toml
    quiet --corner ss_cold`, stopped in the case after it, its file read by measure.quiet, 2026-12-25), so
    the fall from 0.60 to 0.11 mV that the datasheet gave to the node shunt of note 84 did not
    happen. Cause: the tables took one case's figure for the row's worst. Fix: both tables give the
    worst of the six cases, and the datasheet row names them.
