* needa_out -- common-source output stage with binary-weighted gain groups and shunt peaking
*
* Three groups of common-source fingers share the drain n3: base 0.5 unit (always on with en), G0 1 unit,
* G1 2 units. R7 planned a 0.7 base (ideal step 20 log(3.7/0.7) = 14.5 dB); the erosion by g_ds, the
* code-dependent V_ds on n3 and the off groups' smaller gate capacitance took 6 dB at ff_cold, leaving
* 8.4 dB, so the base is 0.5 unit: ideal step 20 log(3.5/0.5) = 16.9 dB (doc/failures.md).
* A unit is 130 um at 25 uA/um: 3.25 mA, gm about 32 mS; code 3 draws 11.4 mA, gm about 110 mS.
* Each group has its own MIM coupling cap from `in` and its own gate-bias resistor (5 kohm) to a replica
* diode line that carries 50 uA when the group is enabled and sits at vss when not; with the diode's
* 1.3 kohm, R*C is at most 14 ns, so a gate line settles to 0.1 mV (1 mV on n3) within about 130 ns of
* a wake or a code change. 5 kohm against the gate's 650 ohm at 2.45 GHz costs under 0.1 dB.
* Load: R_D (six parallel res_high_po strips, 80 ohm) feeds n3 from vdd; the shunt-peaking branch R_L and
* C_C from n3 to pk, where AI2 sits (in needa_core), resonates n3's capacitance near 2.45 GHz and, with
* R_D, sets the output match (S22 target -8 dB).
* Bias: ib sourced by needa_bias into the replica diode MNr (50 uA, 2 um: the same 25 uA/um as the units),
* copied to the G0 and G1 replica diodes; 0.2 mA in all.
* Ports: in n3 pk en en_b en_g0 en_g0_b en_g1 en_g1_b ib vdd vss
.subckt needa_out in n3 pk en en_b en_g0 en_g0_b en_g1 en_g1_b ib vdd vss
* --- bias: replica diodes at the units' 25 uA/um, one a group
* base group: its gate line is the ib line itself (the diode MNr), which needa_bias clamps to vss in
* power-down, so it needs no switch
XMNr ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* G0 and G1: each its own replica diode (MNr1, MNr2) fed 50 uA from a PMOS mirror of ib (MNm -> MPr ->
* MP1, MP2) through a PMOS switch near vdd (MS1, MS2, on with en_gK_b low); off, the diode line is clamped
* to vss (MC1, MC2). A pass switch at the diode's 0.9 V (the first cut) had under 0.8 V of V_gs at ss_cold
* and 1.71 V, was nearly off, and left the gate lines settling for microseconds (doc/failures.md).
XMNm pr ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPr pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPrc pr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 s1 pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 b1 en_g0_b s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNr1 b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 b1 en_g0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G1 drives twice G0's gate load, so its replica gets twice the current at the same density: its gate
* line then charges as fast as G0's after a wake (at 50 uA it still lagged 0.3 V 90 ns after PD fell at
* ss_cold, and n3 carried the tail into the no-oscillation window)
XMP2 s2 pr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMS2 b2 en_g1_b s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMNr2 b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMC2 b2 en_g1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- base group: 0.5 unit (65 um), coupling 0.5 pF (15.6 x 15.6 um, top plate on the gate), 5 kohm bias
XC0 g0 in sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR0 ib g0 vss sky130_fd_pr__res_high_po_0p35 l=4.06
XM0 n3 g0 vss vss sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=5 ad=11.31 as=11.31 pd=79.74 ps=79.74
* --- G0 group: 1 unit (130 um), 1 pF (22 x 22 um)
XC1 g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR1 b1 g1 vss sky130_fd_pr__res_high_po_0p35 l=4.06
XM1 n3 g1 vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5
* --- G1 group: 2 units, each with its own 1 pF cap, the same gate line (repeated, not multiplied)
XC2a g2 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2b g2 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR2 b2 g2 vss sky130_fd_pr__res_high_po_0p35 l=4.06
XM2a n3 g2 vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5
XM2b n3 g2 vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5
* --- R_D: six parallel 5.73 x 7.2 um res_high_po strips of 480 ohm = 80 ohm (2 mA each at code 3)
XRDa vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDb vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDc vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDd vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDe vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDf vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
* --- shunt-peaking branch: R_L 100 ohm (5.73 x 0.52 um: 0.5 fails Magic's P+poly.1a once drawn), C_C 3.9 pF (four 22 x 22 um units) to pk (AI2)
XRL n3 nl vss sky130_fd_pr__res_high_po_5p73 l=0.52
XCCa nl pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCb nl pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCc nl pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCd nl pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends needa_out
