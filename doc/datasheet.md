# NEEDA datasheet

NEEDA is a 2.45 GHz transmit pre-driver and 4-step variable-gain amplifier for the low-power radio
of a microcontroller. It drives the 50-ohm input of a power amplifier with 15 dB of gain at the
typical corner and at least 10 dB at every corner, without a spiral inductor. Each gain stage is
shunt-peaked by a gyrator-C active inductor instead. It wakes from power-down in under 200 ns, at code 3
with no pulse at its output, and a tester can read its gain from DC readings of the ATEST pin while it applies one tone.

NEEDA is built on SKY130 from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, for 1.71 to 1.89 V
and -40 to 85 C. You instantiate the subcircuit `needa` of cells/needa.spice. Its core (interstage
buffer, output stage and the output's active inductor) is drawn and simulated from its extracted
layout. The other blocks are schematics with junction areas and estimated wire loads.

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

The RF path has three stages after the topology of Reja, Moez and Filanovsky ("An Area-Efficient
Multistage 3.0- to 8.5-GHz CMOS UWB LNA Using Tunable Active Inductors", section II). The input stage
sets the input match, the buffer isolates it from the output stage, and the output stage sets the gain
code and the output match.

## How it works

The figures in this section are design figures: operating points and block benches on the schematic
that set each size while the blocks were designed (2026-12-23). They are not tied to one named run, and
they come from the schematic unless a sentence says extracted. doc/failures.md names the runs of the
sizes that failed, and the tables under Electrical characteristics give the sign-off figures, each with
its run and source.

### Active inductor (needa_ai, AI1 and AI2)

The port p looks into AC ground as an inductor. M_c (common source, gate on p) turns v(p) into a
current that charges the capacitance C_x of its drain node x. The follower M_f drives p back from x
through the series gate resistor R_g. The admittance at p is

    Y(p) = gm_f + gm_c gm_f / (jw C_x),   so  L = C_x / (gm_c gm_f) + R_g C_gs,f / gm_f,  R_parallel = 1/gm_f

R_g raises L and Q (Elahi and Nabavi, "A UWB LNA with interference rejection using enhanced-Q active
inductor", section 2). It lags M_f's gate, which adds a negative resistance that cancels the loss at
x. Too much of it turns Re(Z) negative above the band, so R_g is 510 ohm. With 1.66 kohm, L was 9 nH
and Q was 5, but AI1's resonance with n1 then took the input loop's phase margin to 30 degrees with
the input open. VTUNE sets the current of M_f, the feedback transconductor, and so gm_f and L.

Each side carries 0.5 mA at VTUNE mid-scale (0.25 to 0.75 mA over VTUNE). Both NMOS run at about
8 uA/um, and M_f sits in an isolated p-well over deep n-well with its body tied to its source, which
saves about 0.18 V of threshold. The node x sits at V_gs,c + V_gs,f and must stay below VDD less the
V_dsat of the PMOS source MPb. This headroom is the design's thinnest margin (see the table of
printed figures). In power-down both bias lines are clamped to their rails and a small switch pulls
M_f's gate to VSS.

The block bench benches/blocks/ai_z.sp (schematic, 50 uA lines, 2026-12-23) gives L = 3.6 nH, Q = 2.7,
a self-resonance of 7.8 GHz and Re(Z) of at least 9.8 ohm from 0.1 to 30 GHz at tt. Over the corners L
is 2.0 to 4.3 nH, Q 1.9 to 2.9 and the self-resonance at least 7.0 GHz. One cell serves both
inductors. The AI is written as two halves (needa_ai_gm and needa_ai_fol), so that the loop bench can
open its own loop at M_f's gate.

### Input stage (needa_lna)

The input stage is a cascode common source (M1, M2) with a PMOS current source M3 on its output n1,
resistive shunt feedback from n1 through the follower M4 and R_F (150 ohm, with C_F of 30 fF across
it) to M1's gate g1, and a load of R_C (266 ohm) in series with C_C (3.9 pF) and AI1. M1 carries
3 mA at 15 uA/um (gm about 35 mS at tt).

The input admittance at g1 is (1 + A)/R_F plus g1's own capacitance and a lag-lead branch, where A is
the forward gain from g1 to the follower's source. At 2.45 GHz A lags by about 90 degrees (2.27 at
-84 degrees at tt, 1.78 at -103 degrees at ss_cold), so the feedback gives a conductance that follows the loop gain and an
inductive part that cancels most of g1's capacitance (M1, the level-shift source MPu and Cin's
bottom plates, about 0.6 pF). The lag-lead branch, R_lag (102 ohm) in series with C_g (2.9 pF) from
g1 to VSS, adds about 9.4 + j2 mS at tt that no loop gain sets, so the input resistance moves less
over corners, temperature and mismatch. With RF_IN open, the loop divides R_F against R_lag above the
branch's zero (about 0.55 GHz) and crosses 0 dB with little lag. The input loop's phase margin reads
79.0, 75.3, 79.3 and 74.9 degrees at tt, ss_hot, ss_cold and ff_cold, and at least 68.2 degrees at
the crossings (at slow, -40 C, 1.89 V; `signoff sim ... loop`, stage extracted, 2026-12-24). Cin is 9.7 pF (ten 22 x 22 um MIM units, -j6.7 ohm
at 2.45 GHz) with its bottom plates on g1, and a 5 kohm res_high_po returns the pin to VSS, so a
DC-blocked source leaves no floating node (0.1 dB of S11). The top carries an estimate of 35 fF on
RF_IN for the pad and its route (a 50 x 50 um metal5 pad and 100 um of 5 um metal5), which every
bench sees until the top is drawn.

With the stage extracted, the worst S11 from 2.40 to 2.4835 GHz reads -29.7 dB at tt, -16.7 dB at
ss_hot, -14.3 dB at ss_cold and -12.6 dB at ff_cold, and -17.4 to -14.0 dB over 12 fixed-seed
samples at ss_cold (-18.8 to -16.4 dB at ss_hot; -19.2 to -12.7 and -20.0 to -15.3 dB in `.ci/run` of
9e83854, whose mux and bias gained devices, so the samples' draws moved). S21 reads 14.8, 14.8, 13.5 and 16.8 dB at the
same corners (`.ci/run` of 0a5b5c0, 2026-12-24). A matched input leaves
half of the source's voltage on g1, so S21 is lower than with the old, unmatched input at the slow
corners.

MPu pushes 2.4 mA up from M1's gate through R_F into the follower's sink, so M1's gate sits 0.36 V
above the follower's source. n1 is then V_gs1 + V_gs4 - I_u R_F (1.22 V at tt, 1.43 V at ss_cold)
instead of V_gs1 + V_gs4, which left M3 no headroom at ss_cold. M4 sits in an isolated p-well over
deep n-well with its body tied to its source. M3 is 0.18 um long, not 0.15, for output resistance and
mirror accuracy. At 0.15 um it gave 2.2 mA at tt and 0.9 mA at ss_cold instead of 3 mA, and S11
failed there. The cascode gate tracks M2's V_gs and leaves M1 0.19 to 0.25 V of V_ds over the corners.

M4 has its own 2.5 mA sink from the ib_sf line, and MPu's current is returned by a copy of itself.
When M4's current was the difference of two mirrors from different lines, it fell to 0.47 mA at fast,
85 C and S11 read -6.0 dB there. The stage is written as two halves (needa_lna_amp and needa_lna_fb)
with AI1 beside them, so that the loop bench can open the loop at n1.

In power-down a small NMOS (XMNcn1) holds n1 at VSS. Without it n1 floated at about 0.5 V, and the
followers on it (M4 and the buffer's M_b) drew a sub-threshold current that took 2 to 4 us to die away:
the power-down current read 1.10 to 1.60 uA at 2 us, depending on the logic's edges, and reads 0.80 uA
with the clamp (doc/failures.md 45). It settles to about 0.7 uA, most of it the detector's PMOS leakage.

### Interstage buffer (needa_buf)

A source follower M_b (3 mA at 15 uA/um, gm about 36 mS) isolates n1, AI1's peaked load, from the
output stage's gate capacitance (about 0.4 pF at code 3). Its gain with that load is about -1.5 dB at
2.45 GHz, and 1/gm against 0.4 pF puts its pole well above 5 GHz. M_b sits in an isolated p-well with
its body tied to its source, because body effect would cost 0.18 V of threshold and lower the gain to
0.72. Its output sits near 0.35 V, which only the coupling capacitors see.

### Output stage (needa_out)

Three groups of common-source fingers share the drain n3: the base group of 0.5 unit is on whenever
the chip is on, G0 adds 1 unit and G1 adds 2 units. A unit is 130 um at 25 uA/um (3.25 mA, gm about
32 mS), and code 3 draws 11.4 mA. The ideal step from code 0 to code 3 is 20 log(3.5/0.5) = 16.9 dB.
Output conductance, the code-dependent V_ds on n3 and the smaller gate capacitance of the off groups
take some of it. A 0.7-unit base left only 8.4 dB at ff_cold, so the base is 0.5 unit.

Each group has its own MIM coupling capacitor from the buffer and its own 2.5 kohm gate-bias resistor
to a replica diode line. The line carries the replica current when the group is enabled and sits at
VSS when it is not. Because the output ramp (see below) starts the gate lines about 80 ns after PD
falls, each gate must settle fast. With 5 kohm, G1's gate was still 0.4 mV from final 300 ns after PD
fell at ss_cold, which moved n3 by 2 mV. At 2.5 kohm the gate settles to within 0.1 mV by then, and
costs about 0.1 dB of gain more than 5 kohm against the gate's 650 ohm at 2.45 GHz. G1 drives twice G0's gate load, so its replica gets 100 uA, twice G0's at the same density,
and its line charges as fast as G0's after a wake. Each replica is fed by a PMOS mirror through a PMOS
switch near VDD. A pass switch at the diode's 0.9 V had under 0.8 V of V_gs at ss_cold and left the
gate lines settling for microseconds.

R_D (six parallel res_high_po strips, 80 ohm) feeds n3 from VDD. The shunt-peaking branch R_L
(100 ohm) and C_C (3.9 pF) runs from n3 to pk, where AI2 sits. It resonates n3's capacitance near
2.45 GHz and, with R_D, sets the output match. Cout (9.7 pF, ten MIM units) couples n3 to RF_OUT, and
a 2.5 kohm res_high_po returns RF_OUT to VSS.

### Drawn core (needa_core)

needa_core holds the buffer, the output stage and AI2 on pk. It is the block that is drawn
(layout/needa_core.py), and every whole-circuit bench simulates it from its extracted netlist. Cout
stays in the top. AI2 is needa_ai_drawn, the AI without its estimated wire load on x, since the
extraction gives that load instead.

### Bias (needa_bias)

A constant-gm beta multiplier sets every current. MN1 (one unit) and MN2 (K = 4 units, repeated for
matching) with R_B (about 10 kohm of res_high_po) in MN2's source give gm(MN1) = 2 (1 - 1/sqrt(K)) / R_B
= 1/R_B in strong inversion. Every consumer's NMOS mirror device at the same current density then has
a gm that tracks 1/R_B, and the stage gains track ratios of res_high_po. The core branch carries about
10 uA at tt.

Each line is a mirror output of 50 uA at tt. ib_sf, ib_buf, ib_out and ib_det are sourced into an NMOS
diode in their consumer. ib_lna, ib_ai1 and ib_ai2 are sunk from a PMOS diode in their consumer.
it_ai1 and it_ai2 are sourced and follow VTUNE. Each consumer mirrors its line locally.

VTUNE drives only gates. It sets it_ai from 0.5 to 1.5 times its mid-scale value over 0 V to VDD.
Because the PMOS threshold is about 1.0 V, no single device can read VTUNE over the whole range. A
PMOS with a source resistor reads the lower part, an NMOS with a source resistor reads the upper part,
and their soft edges meet near 0.6 to 0.8 V. The NMOS current is folded up through a PMOS cascode and
mirrored back into the summing node with the sign that adds it.

The start-up is on only while the chip is enabled. A weak pull-up (0.42/8 um, under 1 uA) lifts a
node that pulls the PMOS gate line low until the core conducts, and a copy of MN1 then holds that node
at VSS. The start-up does not tie the two gate lines together, because at ss_cold V_tn + |V_tp| is
about VDD and such a short has no start state. In power-down every gate line and every bias line is
clamped to its rail, so every branch of the chip is off.

### Output ramp at the PD edges (needa_bias, needa_ctrl)

In power-down n3 sits at VDD, and at code 3 it runs about 0.9 V lower. If the output current switched
at once, n3 would step by that much through Cout into the power amplifier's 50-ohm input. The input
stage also overshoots as it starts: n1 reaches VDD for a few nanoseconds, and the buffer and the
coupling capacitors carry that to the output groups' gates. Without the ramp, RF_OUT read -0.74 V
about 25 ns after PD fell at tt, 17 dB above the settled -25 dBm envelope, and +0.23 V as PD rose.

The output stage's current therefore starts only after the input stage and buffer have settled, and
then rises along a ramp. After PD rises, it falls along the same ramp before anything else turns off.
The ramp is a 1 pF MIM capacitor in needa_bias. While PD is low, a 10 uA copy of the core current
charges it at about 10 V/us at tt. A quarter of the steering pair's dump current helps below the
steering window, so that the ramp reaches the window about 40 ns after the bias starts. While PD is
high, a 10 uA sink discharges it. A differential pair of 6/1 um with a 50 uA tail compares the ramp
with 0.6 VDD from a resistor divider. It steers its tail from the dump into a PMOS mirror that sources
ib_out, and all 50 uA reach ib_out 0.25 V above balance. The base group follows ib_out, and G0 and G1
follow it through their replica mirrors, whose lines charge at 50 and 100 uA. n3 thus moves over
about 50 ns at tt and 80 ns at ss_cold, and Cout passes only a few millivolts. The charging source
takes its gate from a local diode rather than from the core's vgp, so that its entry into triode at the
top of the ramp does not disturb the other lines.

A skewed inverter on the ramp gives hold, high above about 0.6 V. That is below the level at which the
pair's on side carries any current. needa_bias clamps ib_out while hold is low. The logic keeps en
(bias, input stage, buffer and the active inductors) high while PD is low or hold is high, and enables
the gain groups only while hold is high. So no enable switches while the output stage conducts. After
PD rises, the chip powers down when the ramp has come down, about 130 ns later at tt and 210 ns at
ss_cold. The logic's sel_out is cleared at once, since PD itself resets its flop. A PD-high pulse
shorter than that lets the output current dip and recover, and the chip stays on.

### Test taps (needa_mux)

Two capacitive dividers of equal total capacitance tap the pins. Path a reads RF_IN through
C_a1 = 4 units. Path b reads RF_OUT through C_b1 = 1 unit over C_b2 = 3 units. The unit is a
2.5 x 2.5 um MIM capacitor (about 14 fF), and every capacitor is built of repeated units, so area and
perimeter scale together and the ratio holds at every corner. Both paths see the same switches and
detector load C_y, so the parasitics at y cancel in the tap ratio

    k = C_b1 / C_a1 = 1/4 = 0.25   (-12.04 dB)

Path a has no shunt unit, so the detector gets the most of RF_IN's tone (k_a about 0.6 with its load).
ya and yb return to VSS through about 43 kohm of res_high_po each, so the taps sit at 0 V whatever a
pin's DC. Each path passes through two series NMOS switches of 1/0.15 um (gates det_en and sel_a
for a, det_en and sel_out for b). In test mode the logic closes one path while det_en is high. With
both selects low, y sees neither tap, which the level search's auto-zero uses, and y itself returns
to VSS through a third 43 kohm, so closing a path after the auto-zero does not step it. The off-state load on each pin is at most 15 fF (12.7 fF at worst
over the crossings, block bench mux_tap).

### Detector (needa_det)

The tap is a weak source. A detector hung on it directly must be small, and a small pair mismatches
by about ten times the input reading. A small RF pre-amplifier M_A (10/0.15 um, gm about 1.4 mS)
therefore loads the tap lightly and drives a large, well-matched detector pair M_D and M_X
(20/0.5 um, pair sigma about 1.9 mV) through C_C2 from about 2 kohm. M_D's mean current rises by
(1/4) I''(V) A^2 for a tone of peak A at its gate. M_X is its replica with no tone.

An op-amp with the transimpedance R_F (about 360 kohm) holds o1 at vref = VDD/3 and reads the
difference of the two currents:

    v(ATEST) = vref (1 + R_F/R_S) + R_F (I_D - I_X)

The reading's slope is R_F alone, whatever the RF-off level that mismatch sets, as long as the output
stays within about 0.15 V and VDD - 0.2 V. With R_S the RF-off reading is VDD/2 against the chip's
own rails, so a supply current step through equal contacts in VDD and VSS leaves ATEST where it was.
C_F across R_F gives the reading a 30 ns low-pass, and 3 kohm isolates the tester's 10 pF from the
loop. The output stage carries about 230 uA, so it slews the meter's 10 pF fast enough to settle the
first reading within 0.5 us of TEST rising.

The detector keeps its own enable, den. It follows det_en up at once and falls about 150 ns after it
(an RC of about 400 kohm and 0.5 pF and two inverters), so the tester's 50 ns TEST-low pulse between
the input and output readings leaves the detector biased and only the mux moves. With den low every
node is clamped, the detector draws no current and ATEST is undriven.

### Level comparator (needa_cmp)

needa_cmp is the clocked comparator of the level mode. In the top it reads the detector's read-out ro
against LVL, takes its bias from needa_bias's ib_cmp line and its strobe, auto-zero and floor select
from the logic.

Two 200 fF MIM capacitors sample the detector's read-out ro and a reference plate. During the
auto-zero (az high, both mux paths open) each pre-amplifier input is tied to the output that it
inverts, so the capacitors store the RF-off read-out and the pre-amplifier's offset; the plate then
moves from VSS to LVL, or to a built-in floor of about 5 mV with flr high, so the pre-amplifier sees
the read-out's rise less the reference. The pre-amplifier is an 8/0.5 um NMOS pair with cascodes and
100 kohm loads; a StrongARM latch on strobe's rising edge and a NOR SR stage hold dec until the next
strobe. The auto-zero switches' gates move through 100 kohm into 40 fF (edges of about 5 ns), which
keeps the kick on the read-out under 1 mV. It draws about 19 to 27 uA while a search runs, and
nanoamperes with en low.

The cmp bench (needa_bias, needa_mux with both paths open, needa_det and the comparator, strobe at
16 MHz) sweeps LVL after one auto-zero in both directions and reads the trip point, the decision
time at 1 mV overdrive and the kick on ro. The residual offset reads 0.17 to 0.35 mV at the corners
and 0.48 to 1.02 mV over 10 samples at ss_cold (own row, at most 2 mV), the decision 0.74 to 1.49 ns
(at most 10 ns) and the kick at most 0.40 mV at ff_cold (at most 1 mV) (`.ci/run` of ccfecf0;
schematic, as none of these blocks is drawn). At
ff_cold, where the kick has least margin, 10 fixed-seed samples read a kick of 0.60 to 0.73 mV and an
offset of 0.11 to 0.64 mV (`signoff sim signoff/needa.toml cmp --corner ff_cold --samples 10`,
2026-12-24). Its trip point holds within 0.35 mV for read-out rises up to
0.5 V at ss_cold, but drifts by 1.5 mV at 0.4 V and 2.5 mV at 0.5 V at ff_cold, so the level range
should stop near 0.3 V of rise.

### Logic (needa_ctrl)

The logic is rtl/needa_ctrl.sv, mapped by Yosys to sky130_fd_sc_hd cells and simulated from the kit's
SPICE. It gives en = !PD or hold, en_g0 = G0 and hold, en_g1 = G1 and hold, det_en = TEST and !PD,
run_b = PD (the direction of the output ramp), and sel_out, which toggles on each falling edge of TEST
and is cleared while PD is high. hold comes from needa_bias (see the output ramp above). It draws only
leakage while CLK is stopped.

The level mode's search is in the same logic: ALC's rising edge, seen with
PD and TEST low, starts it on the radio's CLK, which reaches the flops only through the kit clock gate
at the pin. The search uses ten flops (the TEST toggle, two for ALC's synchroniser, a 5-bit phase count
and the found code), an arming latch and the clock gate. The comparator's strobe is high in the low half
of the floor, G1 and G0 clocks, and dec is taken at the next rising edge of CLK. A PD or TEST release
with ALC high starts no search and holds code 0 until ALC falls.

| phase | clocks (16 MHz) | outputs |
|---|---|---|
| synchroniser | 2 | code 0 |
| auto-zero | N_az = 8 | det_en, cmp_en, az, code 2, both mux paths open |
| first look | N_first = 3 | sel_out, flr, code 2 |
| floor strobe | 1 | strobe; no carrier (dec low) ends the search at code 0 |
| gap, G1 strobe | 2 | strobe; G1 kept if dec is low |
| G0 trial | N_step = 5 | G0 on |
| G0 strobe | 1 | strobe; G0 kept if dec is low, then the code holds and CLK stops |

ALC to the held code takes at most 23 clocks (1433 ns in ctrl_tran at tt, schematic, ALC with CLK high,
`signoff sim benches/blocks/blocks.toml ctrl_tran --corner tt`, 90e4a6d, 2026-12-25). With ALC low and CLK
running, the clock gate draws about 0.32 uA at tt (2.2 nA with CLK stopped).

## Pins

| pin | direction | type | range and notes |
|---|---|---|---|
| RF_IN | input | RF, 50 ohm | AC-coupled inside (9.7 pF), with a 5 kohm DC return to VSS. Input 1 dB compression at -14.7 dBm (tt, run 0a5b5c0) |
| RF_OUT | output | RF, 50 ohm | AC-coupled inside (9.7 pF), with a 2.5 kohm DC return to VSS. Drives a 50-ohm load |
| PD | input | CMOS, VDD domain | high for power-down, low to amplify |
| G1, G0 | input | CMOS, VDD domain | gain code G1:G0, 0 to 3 |
| TEST | input | CMOS, VDD domain | high to let the detector read a tap (see Modes) |
| VTUNE | input | analog, gates only | 0 V to VDD. Every figure here is taken at mid-scale, VDD/2 |
| ALC | input | CMOS, VDD domain | its rising edge starts a level search, high holds the found code (see Level mode) |
| CLK | input | CMOS, VDD domain | the radio's 16 MHz clock. It is gated at the pin by ALC, so it may run in every mode |
| LVL | input | analog, gates only | the wanted rise of the detector's read-out, 10 to 200 mV (see Level mode). Hold it low when you do not use the level mode |
| ATEST | output | analog DC, through 3 kohm | driven with TEST high and PD low, undriven otherwise. The RF-off reading is near VDD/2. Load it with a meter of 1 Mohm and 10 pF |
| VDD | supply | | 1.71 to 1.89 V |
| VSS | ground | | |

The SPICE order of the subcircuit's ports is `rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss`.

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| VTUNE | 0 | VDD/2 | VDD | V |
| carrier | 2.40 | 2.45 | 2.4835 | GHz |
| source and load impedance | | 50 | | ohm |
| digital inputs, through | | 100 ohm, 200 ps edges | | |
| supply connection | | VDD and VSS each within 0.2 ohm of a low-impedance source, with no series inductance (decouple both at the block) | | |

Inductance in an undecoupled supply lead, such as a bond wire, makes the amplifier oscillate,
because its three stages share VDD and VSS. The IP holds no decoupling of its own.

## Modes

| PD | TEST | ALC | mode |
|---|---|---|---|
| 1 | x | x | power-down. The output current ramps down first (about 130 ns at tt, 210 ns at ss_cold). Then every bias branch and the start-up are off, the gate lines are clamped to a rail and ATEST is undriven. sel_out and the search are cleared at once, and CLK is gated off |
| 0 | 0 | 0 | amplify at the code G1:G0. The output groups' gate lines settle within about 130 ns of a change |
| 0 | 1 | x | amplify and detect. The mux reads RF_IN in the first TEST-high period after PD falls, the output tap in the second, and alternates after that. ALC is ignored |
| 0 | 0 | 1 | level mode. A search starts on ALC's rising edge only, and the found code holds until ALC falls (see Level mode) |

After a power-up with PD low, or after a stray TEST edge, the read order is unknown. Start every test
with a PD-high pulse.

## Level mode

With PD and TEST low, a rising edge of ALC starts a search for the highest code whose output keeps the
detector's read-out rise at or below LVL. The detector turns on with both taps open, and the comparator
stores the RF-off read-out and its own offset. The mux then takes the output tap at code 2. A strobe
against a built-in floor of about 5 mV checks for a carrier, and a search that finds none ends at
code 0. Two strobes against LVL then decide G1 at code 2 and G0 at the trial code. The detector turns
off and the code holds until ALC falls. The search takes about 1.4 us of CLK at 16 MHz. G1 and G0 are
ignored while the found code holds.

LVL is the rise of the read-out over its RF-off value, not an absolute voltage. Its range is 10 to
200 mV. Below it the comparator's residual offset (at most 2 mV) is a large part of a code step, and
above it the comparator's trip point drifts at ff_cold. The level bench runs one search at each of the
following points of the range.

| case | LVL | tone at RF_IN | expected behaviour |
|---|---|---|---|
| bottom | 10 mV | -25 dBm | the highest code whose rise is at most 10 mV, usually code 0 or 1 |
| middle | 50 mV | -25 dBm | about code 2 at tt |
| top | 200 mV | -18 dBm | about code 2 at tt |
| no carrier | 50 mV | off | code 0 |

The read-out's rise per volt squared of output peak differs over the corners, so one LVL holds RF_OUT
only within about 5 dB over the corners (see Open items). For an absolute level, calibrate LVL per part
with the test mode: with a tone of known peak A_in at RF_IN, the tester's input-tap reading R_in - R_off
gives the detector's gain through the same switches and detector, and the output tap passes k = 0.25
of what the input tap passes (Test taps), so LVL = (R_in - R_off) (k A_out / A_in)^2 for a wanted
output peak A_out, as the tester's gain estimate uses the same ratio. What stays is the gain's drift with temperature (3.82 /V at ss_cold against 3.03 /V at
ss_hot, about 1 dB of output). No bench runs this calibration yet.

Found code and output power into 50 ohm (dBm) for each case, with its run (the whole circuit with the core and input stage extracted, the other blocks as schematics). Every search held the
code that the comparator's own read-outs called for (level_code 0), and ALC to the held code read
1.41 us in every search with a carrier (0.91 us with none) in CI's runs at tt and ff_cold.

| corner | bottom, 10 mV | middle, 50 mV | top, 200 mV | no carrier | run |
|---|---|---|---|---|---|
| tt | 0, -23.0 | 2, -12.3 | 2, -5.6 | 0 | `.ci/run` of ccfecf0 |
| ff_cold | 0, -19.0 | 0, -19.0 | 0, -11.9 | 0 | `.ci/run` of ccfecf0 |
| ss_hot | 1, -15.7 | 3, -10.7 | 3, -4.3 | 0 | `make level-corners`, 90e4a6d |
| ss_cold | 1, -17.3 | 3, -12.4 | 3, -6.3 | 0 | `make level-corners`, 90e4a6d |
| ss_cold, 4 samples | 0 to 2, -24.4 to -15.2 | 3, -15.0 to -12.0 | 3, -8.9 to -5.9 | 0 | `make level-corners`, 90e4a6d |
| fast, -40 C, 1.89 V, passives high | 0, -17.3 | 0, -17.3 | 0, -11.4 | 0 | `make level-corners`, 90e4a6d |

The outside-CI runs are of 2026-12-25 at 90e4a6d, whose circuit is that of ccfecf0. ALC at its latest phase (0.9 ns after a CLK edge) took 1.438 us there at ss_cold, middle case. With one LVL the
output spreads by about 8 dB over the corners (middle case: -19.0 dBm at ff_cold, -10.7 dBm at
ss_hot), since the detector's conversion gain spreads about threefold and the codes move in steps of
1.3 to 7.6 dB; calibrate LVL per part as above.

ALC to the held code is a count of CLK: 22 clocks after the first CLK rising edge that samples ALC high,
1.41 us in the level bench (ALC 35 ns before that edge) and 1.44 us with ALC 0.9 ns after an edge, its
latest phase (level bench, middle case, tt, ss_cold and ff_cold, `--at t_alc=136n`, 9353601, 2026-12-25;
1.438 us again at ss_cold at 90e4a6d). With
an auto-zero of 9 clocks the latest phase took 1.5004 us at ss_cold (doc/failures.md 86).

## Figures and their runs

Unless a figure names another run, it comes from `.ci/run` on a clean clone of commit ccfecf0 (the
level mode, with every flop of the logic the kit's dfrtp_2) with an empty HOME, 2026-12-25 (78 min 1
s on 8 cores, 475.4 CPU core-minutes on a host about twice as slow as in the run of df482ba: the
level bench's middle case at tt took 10.3 CPU minutes, run beside three others, against 5.1) (`make test`, that is pytest
and then `signoff run` on each configuration in signoff/). The mismatch samples' draws follow the
whole netlist, the logic's too, so they differ from earlier runs'. The quiet row gives the worst of
its six cases at each corner, which is the case with RF_IN open (doc/failures.md 88). The source column of each table says
whether a figure comes from the schematic, from the extracted circuit (the drawn core and the drawn
input stage extracted with their capacitance, the other blocks as schematics) or from the model. The
corners are these.

| corner | process | VDD | temperature | res_high_po and MIM |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_hot | slow | 1.71 V | 85 C | high |
| ss_cold | slow | 1.71 V | -40 C | high |
| ff_cold | fast | 1.89 V | -40 C | low |

Mismatch samples use fixed seeds, at tt unless a row names another corner. The crossings of the
operating ranges (for example fast, 85 C, 1.71 V with the passives low) run outside CI with `make
crossings`, and doc/crossings.md holds their tables with the commit of each bench.

## Electrical characteristics

These are at VTUNE mid-scale, code 3, with a 50-ohm source and load, unless a row says otherwise.

| parameter | conditions | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|---|
| S21 (dB) | 2.45 GHz | 14.8 | 14.8 | 13.5 | 16.8 | at least 10 | extracted |
| S21 over 30 mismatch samples (dB) | tt | 13.4 to 15.4 | | | | at least 10 | extracted |
| S21 at code 0, 1, 2 (dB) | 2.45 GHz | 2.38, 9.99, 13.1 | | | | | extracted |
| gain step, code 0 to 3 (dB) | 2.45 GHz | 12.4 | 12.9 | 12.4 | 10.9 | at least 9 | extracted |
| least step between codes (dB) | 2.45 GHz | 1.75 | 1.87 | 1.93 | 1.32 | above 0 | extracted |
| least step, 30 mismatch samples (dB) | tt | 1.57 to 1.92 | | | | above 0 | extracted |
| worst S11 (dB) | 2.40 to 2.4835 GHz | -29.7 | -16.7 | -14.3 | -12.6 | at most -9 | extracted |
| worst S11, mismatch samples (dB) | 30 at tt, 12 at ss_hot and ss_cold | -31.6 to -20.3 | -19.5 to -13.3 | -18.4 to -10.8 | | at most -9 | extracted |
| S22 (dB) | 2.45 GHz | -10.5 | -10.5 | -10.3 | -7.88 | -8 (design target) | extracted |
| output 1 dB compression (dBm) | 2.45 GHz | -0.89 | | | | at least -3 (stretch) | extracted |
| wake-up (ns) | PD falls to the output envelope within 1 dB of final, -25 dBm | 108 | 143 | 187 | 79.7 | at most 1000 | extracted |
| output peak after PD falls (dB) | greatest abs(v(RF_OUT)) until settled, over the settled envelope, -25 dBm | 0.54 | 0.52 | 0.44 | 0.76 | at most 1 (own row) | extracted |
| output peak after PD rises (mV) | greatest abs(v(RF_OUT)) less the envelope before the edge, -25 dBm | 5.61 | 5.76 | 6.29 | 5.74 | at most 20 (own row) | extracted |
| supply power (mW) | -25 dBm tone, whole circuit with its logic | 44.9 | | | | at most 75 | extracted |
| power-down current (uA) | ff, 1.89 V, 85 C, after amplifying with the tone on, CLK running at 16 MHz | | | | 1.43 | at most 2 | extracted |
| least Rollett K | 0.1 to 10 GHz, codes 0 to 3, VTUNE 0 and VDD, ideal supply | 65.1 | 60.6 | 65.6 | 54.9 | at least 1 | extracted |
| greatest abs(Delta) | as K, ideal supply | 0.76 | 0.69 | 0.67 | 0.82 | at most 1 | extracted |
| greatest swing of any probed node (mV) | last 200 ns of a PD release, no tone, worst of six cases (codes 0 and 3, VTUNE 0 and VDD, RF_IN or RF_OUT open) | 0.13 | 0.44 | 0.57 | 0.020 | at most 1 | extracted |
| input loop phase margin (deg) | 50-ohm and open input, VTUNE 0 and VDD | 79.1 | 75.4 | 79.4 | 74.9 | at least 45 | extracted stage |
| start-up current ratio | supply ramp and PD release against a forced start | 1.00 | 1.00 | 1.00 | 1.00 | 0.95 to 1.05 | extracted |
| transient gain (dB) | pin to pin, whole circuit with its logic, PD release, -25 dBm | 14.6 | 13.3 | 11.5 | 19.3 | at least 10 | extracted (1) |
| packet scenario gain (dB) | wake, codes 0 to 3, test mode, power-down | 14.5 | | | | at least 10 | extracted |
| test-mode gain error (dB) | worst of codes 0 to 3, -25 dBm, 0.2 ohm contacts | 0.13 | 0.088 | 0.12 | 0.14 | at most 1.5 | extracted |
| test-mode gain error at code 0 (dB) | as above | 0.13 | 0.088 | 0.093 | 0.14 | at most 1.5 | extracted |
| test-mode gain error (dB) | tone at -28 or -22 dBm, worst over the corners | | | 0.14 (-28 dBm) | 0.15 (-22 dBm) | at most 1.5 | extracted |
| test-mode gain error, 6 mismatch samples (dB) | tt | 0.093 to 0.15 | | | | at most 1.5 | extracted |
| test-mode gain error, 6 mismatch samples (dB) | ss_cold | | | 0.19 to 0.55 | | at most 1.5 | extracted |
| S21 rise from VTUNE mid-scale to 0 V (dB) | 2.45 GHz | 0.66 | | | | at least 2 (stretch, missed) | extracted |
| S21 fall from VTUNE mid-scale to VDD (dB) | 2.45 GHz | 0.49 | | | | at least 2 (stretch, missed) | extracted |

(1) The transient gain is the ratio of the voltages at the two pins, so it moves from S21 by the
input's residual mismatch: 20 log abs(1 + S11) is up to about 1.9 dB at S11 -12.6 dB. The bench steps
at most 40 ps, which reads 0.17 dB (tt) and 0.31 dB (ss_cold) under a 20 ps run (doc/failures.md 56).

The same run prints these margins. You need not check them, but they show where the design is
thinnest. M3's margin is also an own row (m3_headroom, at least 0.1 V).

| printed figure (V) | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|
| VDD - n1 - V_dsat of M3 | 0.36 | 0.25 | 0.12 | 0.51 | extracted |
| VDD - x - V_dsat of each AI's PMOS source | 0.22 | 0.10 | 0.07 | 0.35 | extracted |
| the same at VTUNE = VDD (stab bench) | 0.20 | 0.07 | 0.05 | 0.33 | extracted |
| n3 - V_dsat of the output fingers - 0.224 V (the -3 dBm swing) | 0.56 | 0.38 | 0.75 | 0.63 | extracted |

### At the crossings

Three crossings are rows of CI of their own (run 0a5b5c0).

| parameter | crossing | figure | limit | source |
|---|---|---|---|---|
| worst S11 (dB) | fast, 85 C, 1.71 V | -15.8 | at most -9 | extracted |
| S21 (dB) | fast, 85 C, 1.71 V | 11.8 | at least 10 | extracted |
| input loop phase margin (deg) | slow, -40 C, 1.89 V | 68.3 | at least 45 | extracted stage |

`make crossings` last ran every whole-circuit bench that judges S-parameters, stability, the loop,
wake-up and the test mode, and each block bench, at eight crossings that also move the passives
against the transistors, on commit 0df3b0c (doc/crossings.md), before the input stage was drawn and
before the output ramp. Every limit held there. On the drawn input stage with its lag-lead branch,
the sparam and loop benches were rerun at the eight crossings (`signoff sim
benches/crossings/crossings.toml sparam|loop --samples 0`, 2026-12-24, before the output ramp): S11 at
most -15.8 dB, S21 at least 11.96 dB and the input loop's margin at least 68.2 degrees. The wake, stab,
testmode and block benches were not rerun at the crossings on the final design (signoff/pending).

### Curves

![S21 against frequency at each code](needa_s21.png)

*S21 at each code and corner, run 0a5b5c0 (sparam bench, extracted core).*

![S11 against frequency at each code](needa_s11.png)

*S11 at each code and corner, run 0a5b5c0 (sparam bench, extracted core). The shaded band is 2.40 to
2.4835 GHz.*

![S22 against frequency at each code](needa_s22.png)

*S22 at each code and corner, run 0a5b5c0 (sparam bench, extracted core).*

![S21 at 2.45 GHz against the gain code](needa_gain_code.png)

*Gain against code at each corner and over 30 mismatch samples at tt, run 0a5b5c0 (sparam bench,
extracted core).*

![Wake-up waveform and envelope](needa_wake.png)

*RF_OUT at tt and the output envelope at each corner after PD falls at 100 ns (left) and rises again
at 1000 ns (right), with a -25 dBm tone at code 3. Run: `signoff sim signoff/needa.toml wake --corner C
--samples 0` at each corner, commit d60c0be, 2026-12-24 (extracted core; envelope by
measure/envelope.py, peaks by measure/edges.py). The legend gives each corner's wake-up time and the
figures of the rows pd_fall_pulse and pd_rise_pulse. At ff_cold the settled waveform's own crest, from
its harmonics, reads 0.37 dB and 5.5 mV of those figures.*

![Test-mode gain error](needa_testmode.png)

*Test-mode gain error at each code and corner, run 0a10ccd (testmode bench, extracted core).*

![Rollett K and abs(Delta)](needa_stab.png)

*Least K and greatest abs(Delta) over codes 0 to 3 and both VTUNE ends, at each corner, run 0a5b5c0
(stab bench, extracted core, ideal supply). The rows judge 0.1 to 10 GHz, and the shaded part is printed only.*

`make plots RUN=FOLDER LABEL="..."` redraws these PNGs with doc/plots.py from a signoff run's spec
folder (build/signoff/needa/spec after `make sim`).

## What each active inductor adds to S21

To see what each inductor adds, its port was AC-grounded with 10 nF in a copy of the sparam bench.
This leaves R_C and C_C of its stage to AC ground. The table gives S21 at 2.45 GHz, code 3. The runs
were `signoff sim` of that copy at each corner, commit f05009c (the circuit of c607990), extracted
core, 2026-12-23.

| S21 (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| as built (run c607990) | 15.05 | 15.81 | 15.52 | 16.32 |
| AI1's port AC-grounded | 13.51 | 13.72 | 12.37 | 15.81 |
| AI2's port AC-grounded | 14.04 | 14.72 | 14.33 | 15.74 |
| gain from AI1 | 1.54 | 2.10 | 3.15 | 0.52 |
| gain from AI2 | 1.01 | 1.09 | 1.19 | 0.58 |

The peaking works, but it is weak, and this is why VTUNE moves S21 by less than 2 dB. AI1 also
helps the input match. Without it, the worst S11 at ss_cold is -6.3 dB instead of -9.07 dB (both
from the runs of f05009c and c607990). AI2 helps the output match. Without it, S22 at ff_cold is
-6.7 dB instead of -7.85 dB.

## Tester procedure (test mode)

With TEST high the detector reads a capacitive tap of RF_IN (the first TEST-high period after PD
falls) or of RF_OUT (the second period, and alternating after that). You read the chip's gain at each
code from DC readings of ATEST.

Use these conditions:
- a 2.45 GHz tone of -25 dBm available power, within 3 dB, from a DC-blocked 50-ohm source,
- a 50-ohm load on RF_OUT,
- a meter of 1 Mohm and 10 pF on ATEST, each reading the mean over 100 ns,
- the tap ratio k = C_b1/C_a1 = 0.25.

Wait before each reading. Take it at least 600 ns after TEST first rises, because the read-out
slews the meter's capacitance up from 0 V. Take it 250 ns after the tone starts, 300 ns after TEST
rises again and 300 ns after a code change. Keep TEST low for at most 50 ns in step 5. The detector
holds its own enable for about 150 ns after TEST falls, so a short pulse leaves it biased and only
the mux moves. After a longer TEST-low time it starts again from cold, and the output readings then
need the 600 ns of step 2.

1. Set PD high, then low. The pulse resets the read order. Set G1:G0 = 00, and hold code 0 through
   steps 2 to 5.
2. Set TEST high. The detector reads RF_IN.
3. With the tone off, read R_off.
4. With the tone on, read R_in.
5. Set TEST low, then high. The detector reads the output tap. Read R_out at code 0.
6. Set each further code and read R_out for it.

The gain estimate at each code is

    G = 10 log10((R_out - R_off) / (R_in - R_off)) - 20 log10(k)

Holding code 0 through R_off, R_in and the first R_out keeps the supply current the same for the
three readings that the least estimate (code 0) is made of, and so the drop in the chip's ground path.

In test mode the detector draws about 0.41 mA at tt (0.27 to 0.45 mA over the corners and
crossings). In run 0a5b5c0 the RF-off reading is 857 to 941 mV over the corners, and R_in is 20 to
32 mV above it. The testmode bench runs this procedure with 0.2 ohm of contact resistance in each
supply path. The error it reads is in the table above and in the test-mode plot.

## Layout

![needa_core layout](needa_core_layout.png)

*needa_core as drawn by layout/needa_core.py (`make layout`), pictured by layout/plot_layout.py,
2026-12-23.*

The drawn core (needa_buf, needa_out and AI2) is 207.5 x 109.2 um, 22,649 um2, as signoff reports it
(needa_core.area_um2 of signoff/needa_core.toml). It passes DRC and LVS. Its gain fingers (base 0.5,
G0 1 and G1 2 units, drawn as seven half units, G1 G0 G1 base G1 G0 G1) are interdigitated in common
centroid with a dummy finger at each end. The followers (the buffer's M_b and AI2's M_f) sit in
isolated p-wells over deep n-well with their bodies tied to their sources.

![needa_lna layout](needa_lna_layout.png)

*needa_lna as drawn by layout/needa_lna.py (`make layout`), pictured by layout/plot_layout.py,
2026-12-24.*

The drawn input stage (needa_lna with AI1) is 257.2 x 112.5 um, 28,922 um2 (needa_lna.area_um2 of
`signoff run signoff/needa_lna.toml`, 2026-12-24). It passes DRC and LVS, and its extraction holds
1,956 fF of wiring. M1 and M2 share one diffusion, with M1's gates joined below it, M2's above, and the
strips between them joined in metal 2. Each mirror's diode sits beside its output device. M4 and
AI1's M_f sit in isolated p-wells over deep n-well with their bodies tied to their sources. Cin's ten
units sit at the RF_IN edge with their bottom plates on g1, and C_g's two units beside them, with
R_lag, have their bottom plates on VSS. The script also draws needa_lna_open, the
same stage with the gates of M4 and AI1's M_f on their own pins, so that the loop bench opens the
drawn stage's loops. The other blocks are not drawn yet, so the chip's total area is not given here.

## Behavioural model

model/needa.va is a behavioural model of the RF path in Verilog-A, compiled by OpenVAF (`make model`
writes build/model/needa.osdi; ngspice loads it with `pre_osdi` and instantiates it as an N device).
Its ports are those of the top with the level mode's pins:
`rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss`. The test mode's readings are not
modelled. ATEST is undriven, and TEST high only keeps a search from running. The RF path is a
unilateral two-port, and the level mode is a detector, a comparator and the search that the CLK count
steps. Every state is a continuous ddt() node, because OpenVAF keeps no state between time steps:

| part | model | fitted from |
|---|---|---|
| input port | R_in in parallel with C_in | S11 at code 3, 2.3 to 2.6 GHz |
| output port | R_out and C_out per code | S22 per code |
| gain | Y21 per code, magnitude and phase at 2.45 GHz, through a first-order all-pass and a second-order band-pass shared by the codes | S21 per code, with the fitted ports |
| code | smooth weights of V(G1) and V(G0), no events | |
| VTUNE | factor quadratic in dB and in phase over 0 to VDD | S21 at VTUNE = 0, VDD/2 and VDD, code 3 |
| compression | I_sat tanh(i/I_sat) on the output current | output 1 dB point, code 3 (nine levels, -30 to -3 dBm) |
| wake-up | a delay t_delay, then one lag tau_wake, after PD falls; PD high mutes the output | envelope of the output after PD falls, -25 dBm tone |
| supply | current per code, and in power-down | operating points, and the wake run before PD falls |
| detector | the read-out's rise over its auto-zeroed value, k_d A^2 for an output tone of peak A, clipped at a rail (y / (1 + (y/rail)^20)^(1/20)), through a 30 ns low-pass | R_outK - R_off of the testmode bench at -25, -10 and -4 dBm against the output tone's peak |
| comparator | the rise sampled at a strobe against LVL (plus an offset v_os), or against the floor v_floor (3 mV) | not fitted: v_os = 0 |
| search | CLK count after ALC rises with PD and TEST low: n_sync, then the auto-zero n_az, code 2 for n_first, the floor strobe, the G1 strobe, G0 set for n_step, the G0 strobe, then the held code. Each strobe samples at CLK's falling edge, and the code takes its decision at the next rising edge | not fitted: the counts are parameters (n_sync 2, n_az 8, n_first 3, n_step 5) |

Power-down mutes the output current only. The port admittances keep their active values. The model
does not follow the output ramp after PD rises: it mutes with the same lag as at the wake-up. Its
wake-up fits the ramp as a longer delay: t_delay 85.2 ns and tau_wake 13.6 ns at tt, 115 ns to 1 dB
against the transistors' 110 ns (model bench at tt, commit d60c0be, 2026-12-24).

The model bench (`python3 -m model.bench`, the command bench `model` in signoff/needa.toml) runs at each
corner from the same cells as the other benches, with needa_core extracted. It simulates the
transistors (S-parameters per code and at the VTUNE ends, the power sweep, the wake transient), fits
the model (model/fit.py, tested by tests/test_model_fit.py), simulates the compiled model in the same
fixture and prints `s21_err_db` (the row model_s21), the model's S21, S11 and S22, the errors at each
code, and every fitted parameter. Its parameter file is needa_model.json and needa_model.inc in its run
folder. The figures below come from the model bench in `.ci/run` of 0a5b5c0 (2026-12-24), about 90 s
a corner on one core.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| abs(S21 model - S21 transistors), 2.45 GHz, code 3 (dB) | 0.0068 | 0.0120 | 0.0149 | 0.0001 | at most 1 (model_s21) |
| worst of the same over 2.40 to 2.4835 GHz (dB) | 0.011 | 0.018 | 0.022 | 0.004 | |
| model S21, code 3 (dB) | 14.79 | 14.77 | 13.45 | 16.84 | |
| model S11, code 3 (dB) | -29.9 | -17.2 | -14.6 | -12.9 | at most -9 (own row model_s11) |
| fitted input resistance R_in (ohm) | 49.1 | 64.5 | 69.1 | 31.7 | |
| output 1 dB point of the transistors, code 3 (dBm) | -0.77 | -2.81 | -6.52 | 2.05 | |
| wake-up: t_delay, tau_wake (ns) | 84.8, 13.7 | 112.7, 17.7 | 150.4, 21.1 | 61.5, 11.7 | |
| wake-up to 1 dB, transistors and model (ns) | 109.3, 115.1 | 143.5, 152.1 | 188.3, 197.2 | 81.1, 87.4 | |

The wake-up delay now holds the output ramp's start (about 40 to 90 ns after PD falls), and the model
mutes its output with a lag at PD rising rather than following the ramp down.

The own row model_s11 holds the model that the records use to the specification's S11 limit. Its
planted fault, tests/faults/lna_feedback_strip_2p85.patch, draws R_F from the 2.85 um strip (298 ohm in
place of 150): with the stage extracted, the model's S11 then reads -7.30 dB at ss_hot and the
transistors' -7.27 dB (`signoff sim signoff/needa.toml model --corner ss_hot`, 2026-12-24), so
signoff's fault check sees the row fail.

`make model-records` makes the records that are too long for CI with the model alone, from one model
bench run at tt: output power against input power to saturation at every code, gain against VTUNE, and
a packet's envelope through the wake-up and a code change ([model_records.md](model_records.md)).

### Level mode in the model

The search runs in counts n of CLK's rising edges after ALC rises with PD and TEST low. Counts 0
to n_sync - 1 stand for ALC's synchroniser, and the next n_az counts for the auto-zero, in which the
detector reads no tap. From n = 11 the code is 2 and the output tap is read. Each strobe samples the rise at
CLK's falling edge within its count, and the code takes the decision at the next rising edge, half a
clock later:

| count n (default counts) | strobe at CLK's fall | code from the rising edge |
|---|---|---|
| 0 to 1 | | G1:G0 (synchroniser) |
| 2 to 10 | | G1:G0 (auto-zero, no tap) |
| 11 to 14 | floor, in n = 14 | 2 |
| 15 | G1, in n = 15 | 2, or 0 when the rise at n = 14 was at or under the floor |
| 16 to 21 | G0, in n = 21 | G1 as decided, G0 set |
| 22 on | | G1 and G0 as decided, detector off |

G1 stays set if the rise is at most LVL, and G0 likewise. The held code comes 21 CLK periods after
the first rising edge that follows ALC's rise, 1.31 to 1.38 us after it at 16 MHz. PD high, TEST high
or ALC low clears the count. With ALC low the code is G1:G0. A search starts only at an ALC rise seen
with PD and TEST low: after PD or TEST falls with ALC already high, the model holds code 0 until ALC
falls. The code changes at once in the model, while the transistors take about 300 ns.

The detector's k_d and rail are fitted at each corner to the testmode bench's read-outs of the
transistors (`signoff sim signoff/needa.toml testmode --corner C --samples 0 --at tone_dbm=-25,-10,-4`,
needa_core and needa_lna extracted, the other blocks as schematics). The fits in the table below and
in the model records come from the runs of these commands and of the model bench that were made on
2026-12-24 between 16:15 and 16:43 UTC on the circuit of commit 0a10ccd, and that
`make model-records REUSE=1` took again at commit 244d24d. The circuit here differs from 0a10ccd
only in the bias's ib_cmp branch and in the names of the detector's and mux's ports. A testmode run
of this circuit at tt, -25 dBm (2026-12-24) read the same read-outs within 0.01 mV (R_out3 954.84 mV
against 954.83 mV). `python3 -m model.readouts` turns testmode run folders into
a read-out file (CSV, `code,a_out_v,rise_v`: the code, the output tone's peak and the read-out's rise
over its RF-off value), and `--fit` fits any such files together, a level run's strobe read-outs
too. Code 0 is read at -25 dBm only, because at louder tones its reading has not recovered from the
input's.

| figure (fits to the transistors' read-outs, and the model's law) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| k_d (1/V) | 5.92 | 3.03 | 3.82 | 10.05 |
| rail of the rise (V) | 0.884 | not reached | 0.328, a knee | 0.937 |
| loudest rise read (V) | 0.885 | 0.413 | 0.303 | 0.935 |
| worst fit error (%) | 3.0 | 2.4 | 4.3 | 1.1 |
| LVL for -12 dBm at RF_OUT, the model's k_d A^2 (mV) | 37 | 19 | 24 | 63 |

The read-out clips at tt and ff_cold. At the slow corners the output stage compresses before it does,
and at ss_cold the rail is the knee that fits the loudest reading's 1.1% shortfall. k_d spreads by a
factor of 3.3 over the corners, so one LVL holds RF_OUT within 5.2 dB over them. That is more than the
spread of the gain that the level mode is meant to remove.

`make model-records` also fits the detector at every corner and runs the compiled model's search
for LVL from 2 to 800 mV at -25 and -15 dBm into RF_IN there. The held codes and output levels are
the model's alone, with the fits above; no transistor run of the level mode exists yet. In the records
at 244d24d every search holds the code that the model's equations give, or lies within the model's
2% accuracy of a threshold (one case, ff_cold at 150 mV), and every search without a carrier ends at
code 0.

![model output level against LVL](model_level.png)

## Logic and its flow

needa_ctrl (rtl/needa_ctrl.sv) is mapped to sky130_fd_sc_hd cells by the synthesis step of the kit's
stock OpenROAD flow, configured by flow/config.mk and constrained by flow/needa_ctrl.sdc. `make ctrl`
runs that step alone (a few seconds) and converts its netlist into the transistor subcircuit that the
whole-circuit benches simulate. The flow bench (`make flow`, or `sh flow/flow.sh`) takes the same
synthesis through placement, clock tree and routing to a GDS, checks it with the flow's KLayout DRC,
and times the routed design with its extracted parasitics at the slow corner (ss, 1.60 V, 100 C) and at
the fast corner (ff, 1.95 V, -40 C), each loaded alone with a 5% derate. Both corners use the flow's
one extraction of the wires (no separate minimum and maximum RC); the wire loads are small beside the
0.5 pF on each output. Input and output budgets count from the TEST pin, as a tester sees them, not
from the clock's arrival at the flop.

The constraints treat TEST as a 20 ns clock, since it comes from a tester pin and the procedure's
shortest phase is 50 ns. PD is the flop's asynchronous clear, and its release is timed for recovery
and removal. Inputs and outputs each get a 4 ns budget, and every output drives 0.5 pF. Note that TEST
also gates det_en and det_en_b, so the flow counts their nets in TEST's clock network and leaves them
unrepaired; flow/drive_clock_outputs.tcl gives their port buffers the drive of the other outputs.

| cells | synthesis (`make ctrl`, simulated) | routed (flow bench) |
|---|---|---|
| logic | 3 nor2b_4, 3 nand2b_4, 3 inv_2, 1 buf_4, 1 dfrtp_2 | 3 nor2b_4, 3 nand2b_4, 3 inv_2, 1 dfrtp_4 |
| port buffers | none | 10 buf_8 (outputs, one of them replacing buf_4), 3 buf_2 (pd, g1, g0) |
| clock tree and hold | none | 6 clkbuf_4, 1 clkbuf_2 (hold) |
| physical only | none | 30 tapvpwrvgnd_1, 283 fill cells |

The whole-circuit benches simulate the synthesised netlist. The routed one adds the port buffers that
the Liberty limits call for at 0.5 pF (a _2 or _4 cell is characterised to only about 0.13 to 0.26 pF at
the slow corner), the clock tree, a hold buffer, and taps and fill, which carry no signal. Its Liberty
leakage at ff, 1.95 V, 100 C is about 0.26 uA, against about 0.09 uA for the synthesised cells, and the
power-down current figure does not include the difference.

The flow bench in `.ci/run` of d74adfe (2026-12-23; 71 s on 2 cores in `signoff sim` of c5e8e96, the same
figures) read these:

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 2.52 | 4.53 | 2.52 |
| hold slack (ns) | 0.690 | 0.106 | 0.106 |
| router DRC, KLayout DRC, antenna and unrouted-net violations | | | 0 |
| Liberty slew and capacitance violations | 0 | 0 | 0 |

The cells table and these figures are those of the logic before the level mode's search. With the search
in (CLK a 62.5 ns clock, dec taken half a clock after the strobe with a 15 ns budget for the comparator),
`make flow` of 90e4a6d (2026-12-25) read setup slack 1.83 ns (slow) and 4.24 ns (fast), hold slack
0.71 ns and 0.10 ns, and no violation; the worst setup path is still TEST to the G1 group's enable
(en_g1_b), and CLK's own paths have over 15 ns of slack. The synthesis is 94 cells, 664 transistors
with fingers merged (`make ctrl`), and its amplify-mode copy needa_ctrl_amp, which the benches that
hold ALC and CLK low run, is 33 cells and 128 transistors.

## Open items

These are listed in signoff/pending, where their runs are named. Every row of the specification is
met; what stands open is a design target, a stretch row, a check that runs outside CI, CI's CPU
time, or the parts of the level mode that are not built yet.

- The crossings with the passives moved against the transistors run only outside CI
  (`make crossings`). Every limit held there on commit 0df3b0c. On the drawn input stage, the sparam
  and loop benches were rerun there and hold; the wake, stab, testmode and block benches have not
  been rerun there on the final design, with its output ramp.
- Design targets that are missed, though no limit is: S21 is 11.96 dB at fast, 85 C, 1.71 V with the
  passives low (target 13 dB). Each AI's headroom is 0.047 V at ss_cold with VTUNE at VDD and
  slightly negative at slow, 85 C, 1.71 V with the passives low (target 0.1 V). AI1's own loop reads
  48.8 degrees at ff_cold with VTUNE at VDD (target 50). The AI's Q is 1.66 to 1.92 at the slow, cold
  corners (target 2). S22 is -7.88 dB at ff_cold (target -8 dB).
- S21 over 12 mismatch samples at ss_cold read 9.54 to 15.43 dB before the output ramp was merged.
  The low sample draws 13.1 mA from the supply against 16.7 mA nominal, so the bias reference's spread
  sets it. No row holds S21 samples away from tt, where 30 samples read 13.5 to 15.8 dB.
- The VTUNE stretch rows are missed (0.66 and 0.49 dB against 2 dB), because the peaking is weak.
- The detector's square law is off by up to 3.34 dB at the top of its 3 to 50 mV range at the fast,
  cold crossings, where the read-out reaches its upper rail. The tester's readings stay inside the
  range, and the test-mode error stays at most 0.26 dB.
- The detector draws 0.41 mA in test mode at tt against a first-cut figure of 0.2 mA.
- The level mode runs on the top, checked in CI by the level bench at tt and ff_cold; at ss_hot,
  ss_cold, over four samples at ss_cold and at fast, -40 C, 1.89 V with the passives high it runs
  outside CI (`make level-corners`), every search right. The detector's conversion gain spreads from
  3.03 to 10.05 /V over the corners, so one LVL holds the output only within about 8 dB with the code
  steps (doc/failures.md 66); the per-part calibration through the test mode is not run by any bench.
- CI's CPU time is 78% of the plan's reference run (8a0f910) on one machine, against a target of
  half, and above the last run before the level mode (161.4 against 140.3 core-minutes for make test;
  doc/failures.md 57 and 85). On a host about twice as slow, `.ci/run` of ccfecf0 read 475.4
  core-minutes, which a 2-core machine of that speed would not end in 120 minutes.
- The output peak after PD falls reads 0.76 dB at ff_cold against the own row's 1 dB. Part of it is
  the settled waveform's crest from its harmonics, and the rest is n3's fall through Cout while the
  gain groups' lines charge, which is fastest at ff_cold. A slower ramp would cost the quiet row's
  margin at ss_cold (0.57 mV against 1 mV, with RF_IN open), since the ramp's speed follows the bias current at every
  corner.
