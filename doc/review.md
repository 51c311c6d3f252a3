# Design review: the project's table

The findings of the plan's review (R1 to R10) and of the second review (S1), each with the run that
shows it and its result. Every figure is from the schematic, made by `.ci/run` on a clean clone of
commit ed808f9 on 2026-12-23 (`signoff run signoff/needa.toml`, all four corners; mismatch at tt),
unless the row names another run. Corners: tt, ss_hot, ss_cold, ff_cold.

| id | finding | what the design does | run that shows it | result |
|---|---|---|---|---|
| R1 | headroom at ss_cold, 1.71 V: n1 = V_gs1 + V_gs4 leaves M3 no V_sd; each AI's x runs out the same way | followers (M4, buffer, each AI's M_f) body-tied in an isolated p-well; a 0.45 V level shift across R_F (MPu pushes current up through it: n1 = V_gs1 + V_gs4 - I_u R_F); M3 at L = 0.18 um | sparam prints hr_m3_v, hr_ai1_v, hr_ai2_v, hr_n3_v; stab prints hr_ai*_vtmax_v (VTUNE = VDD) | all positive at every corner; least: M3 0.18 V, AIs 0.07 V (0.05 V at VTUNE = VDD) at ss_cold, n3 0.33 V at ss_hot. The AI margin is thin |
| R2 | test mode: tap without DC path, switch charge, tap ratio moving with the cap corner, budget at exactly 1.5 dB | matched dividers of five equal MIM units a side (k = C_b1/C_a1 = 0.25), 43 kohm res_high_po returns on ya and yb, detector AC-coupled with its own bias and a replica branch | testmode at every corner and 6 mismatch samples; prints each path's RF-off reading | err_db at most 1.11 dB (ss_cold, code 1), 0.74 dB over mismatch; RF-off readings of paths a and b within 5 mV. The input reading changes only 5.8 mV at tt (target 10 mV, pending det_input_reading) |
| R3 | the start-up injects into the clamped core for the whole power-down | start-up gated by en, off in power-down, silent once the core runs | pd (entered from the amplifying state with the tone on); startup | 0.22 uA at ff_cold, 85 C (limit 2 uA); start-up ratios 1.000 at every corner |
| R4 | S11 carries (1+T) C_F and Cin's reactance; C_F for the open-input margin breaks S11 | C_F 30 fF, Cin 10 pF bottom plate on the pin; the open-input margin from AI1's resonance kept above the crossover (AIs at 0.5 mA) and an input pole (C_g 0.43 pF), with R_F 164 ohm | sparam s11_max_db at every corner; loop pm_deg with the input open | S11 at most -10.2 dB (ss_hot), -12.3 dB over mismatch; phase margin at least 51.7 deg (ss_cold), 60.8 at tt. The first cut's 40.8 deg at ss_cold and its attempts are in doc/failures.md |
| R5 | each AI's own loop can turn Re(Z) negative above the band; AC K cannot see inner modes | R_g 510 ohm, AIs at 0.5 mA; each AI written as two halves so its loop can be opened; quiet with trapezoidal steps of 5 ps and each RF pin open; K printed to 30 GHz | quiet at every corner (six cases); loop prints pm_ai*_deg; stab prints k_min_30g; block bench ai_z prints Re(Z) to 30 GHz | quiet at most 0.53 mV (ss_hot); AI loop margins 46 to 54 deg; K to 30 GHz at least 15.3; Re(Z) of the AI at least 6.7 ohm to 30 GHz (ai_z, all corners) |
| R6 | RF_IN held at 0 V only by a DC-coupled source | path a behind C_a1 with its own 43 kohm return; detector AC-coupled | testmode with a DC-blocked 50-ohm source (100 pF) | the procedure works at every corner (R2's figures) |
| R7 | the gain step erodes to 8.5 to 9.8 dB | base 0.5 unit (the planned 0.7 gave 8.4 dB at ff_cold); each group its own replica diode | sparam step_db, min_step_db at every corner and over 30 mismatch samples | step at least 10.9 dB (ff_cold), least step between codes 1.34 dB; over mismatch 1.55 dB |
| R8 | ports did not close: AI2 had no node, Cin and Cout in two places | needa_out exposes pk; needa_core holds AI2 on pk; Cin only in needa_lna, Cout only in the top | cells/needa.spice and cells/needa_core.spice; sparam at tt | the netlists follow the block diagram in README.md; S21 15.5 dB at tt |
| R9 | CI near 28 minutes of simulation before flow, DRC, LVS and fits | codes in one sparam run, codes and VTUNE ends in one stab run, the testmode procedure in one run per corner, 5 ps steps only in quiet | `.ci/run` prints its wall time | 22 min 21 s on 8 cores, of which quiet (about 10 min a corner, the corners in parallel) is the longest run |
| R10 | read order lost after power-up with PD low or a stray TEST edge | the procedure starts with a PD-high pulse; sel_out cleared while PD is high | Icarus case R10 in tb/needa_ctrl_tb.sv (logic bench); scenario (supply ramp with PD low, then the procedure) | logic failures 0; scenario gain 15.3 dB at tt |
| S1 | second review, case 1: the RF-off reading's gain code was not fixed, so the drop in the chip's ground path between code 3 and code 0 could swamp the least (code 0) reading | the procedure holds code 0 through R_off, R_in and R_out0 (README, tester procedure); the testmode bench has 0.2 ohm in each of the VDD and VSS paths | testmode at every corner; the project's own row test_gain_code0_ground | code-0 error at most 0.08 dB (ss_cold); codes 1 to 3 at most 1.11 dB, which the contacts cause: with 1 milliohm contacts the same procedure reads at most 0.19 dB at ss_cold (`make testmode-contacts`, the testmode bench at rcontact = 1 milliohm) |

S1 held for the plan: the plan's procedure named no code for the RF-off reading, and its bench had no
supply or ground resistance.
