* Output stage with gain groups

.subckt needa_out in n3 pk en en_b en_g0 en_g0_b en_g1 en_g1_b ib vdd vss
* bias: replica diodes at the units' 25 uA/um, one a group
* base group: its gate line is the ib line itself, which needa_bias clamps in power-down
XMNr ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* G0 and G1: each its own replica diode, fed from a PMOS mirror of ib through a PMOS switch near vdd
* and clamped to vss when off. A pass switch at the diode's 0.9 V had under 0.8 V of V_gs at ss_cold
* and left the gate lines settling for microseconds
XMNm pr ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPr pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPrc pr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 s1 pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 b1 en_g0_b s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNr1 b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 b1 en_g0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G1 drives twice G0's gate load, so its replica gets 100 uA at the same density and its line charges
* as fast as G0's after a wake. At 50 uA it lagged 0.3 V 90 ns after PD fell at ss_cold
XMP2 s2 pr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMS2 b2 en_g1_b s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMNr2 b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMC2 b2 en_g1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* base group: 0.5 unit (65 um), 0.5 pF coupling, 2.5 kohm bias
* A unit is 130 um at 25 uA/um, 3.25 mA. A 0.7-unit base left an 8.4 dB step at ff_cold.
* 2.5 kohm: the output ramp starts about 80 ns after PD falls, and G1's gate must then settle within
* 1 mV by 300 ns at ss_cold; 5 kohm left 2 mV on n3 there. It costs about 0.1 dB more than 5 kohm
XC0 g0 in sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XR0 ib g0 vss sky130_fd_pr__res_high_po_0p35 l=1.55
XM0 n3 g0 vss vss sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=5 ad=11.31 as=11.31 pd=79.74 ps=79.74
* G0 group: 1 unit, 1 pF
XC1 g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR1 b1 g1 vss sky130_fd_pr__res_high_po_0p35 l=1.55
XM1 n3 g1 vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5
* G1 group: 2 units, each its own 1 pF, repeated rather than multiplied
XC2a g2 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2b g2 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR2 b2 g2 vss sky130_fd_pr__res_high_po_0p35 l=1.55
XM2a n3 g2 vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5
XM2b n3 g2 vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5
* R_D: six parallel strips of 480 ohm = 80 ohm, 2 mA each at code 3
XRDa vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDb vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDc vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDd vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDe vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRDf vdd n3 vss sky130_fd_pr__res_high_po_5p73 l=7.2
* shunt peaking: R_L and C_C to AI2 on pk resonate n3 near 2.45 GHz and set the output match with R_D
* R_L 100 ohm, 0.52 um long: 0.5 um fails Magic's P+poly.1a once drawn. C_C 3.9 pF, four units
XRL n3 nl vss sky130_fd_pr__res_high_po_5p73 l=0.52
XCCa nl pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCb nl pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCc nl pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCd nl pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends needa_out
