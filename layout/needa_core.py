# needa_core layout
import drawing as d
from drawing import SD, box, cuts, sq, v1, v3, ring, stub, mos, res, lift, mim_row

# device sizes, as in cells/needa_buf.spice, needa_out.spice, needa_ai.spice
# name: (type, finger width, L, fingers); a size change in a cell is one edit here
MOS = {
    # needa_buf
    "Mb":    ("n", 10.0, 0.15, 20),   # w=200 follower, isolated p-well
    "MNs":   ("n", 10.0, 0.30, 12),   # w=120 sink
    "MNd":   ("n", 2.0, 0.30, 1),     # w=2 mirror diode
    # needa_out bias
    "MNr":   ("n", 2.0, 0.15, 1),
    "MNm":   ("n", 2.0, 0.15, 1),
    "MNr1":  ("n", 2.0, 0.15, 1),
    "MC1":   ("n", 1.0, 0.15, 1),
    "MNr2":  ("n", 2.0, 0.15, 2),    # w=4: G1's 100 uA at the units' density
    "MC2":   ("n", 1.0, 0.15, 1),
    "MPr":   ("p", 4.0, 0.50, 1),
    "MPrc":  ("p", 1.0, 0.15, 1),
    "MP1":   ("p", 4.0, 0.50, 1),
    "MS1":   ("p", 2.0, 0.15, 1),
    "MP2":   ("p", 4.0, 0.50, 2),     # w=8
    "MS2":   ("p", 2.0, 0.15, 2),     # w=4
    # needa_ai (AI2)
    "MPd":   ("p", 4.0, 0.20, 2),     # w=8
    "MPb":   ("p", 4.0, 0.20, 20),    # w=80
    "MNdai": ("n", 2.0, 0.30, 1),
    "MNt":   ("n", 2.0, 0.30, 10),    # w=20
    "Mc":    ("n", 10.0, 0.15, 6),    # w=60
    "MNcl":  ("n", 0.42, 0.15, 1),
    "Mf":    ("n", 10.0, 0.15, 6),    # w=60 follower, isolated p-well
}
# output-stage gain fingers: finger width, L, fingers a half unit; half units in common centroid
# (G1 G0 G1 base G1 G0 G1: base 0.5, G0 1, G1 2 units), one dummy finger at each end
GAIN_WF, GAIN_L, GAIN_HALF = 13.0, 0.15, 5
GAIN_ORDER = ["g2", "g1", "g2", "g0", "g2", "g1", "g2"]
# res_high_po: (width 0p35/1p41/5p73 in um, length)
RES = {"R0": (0.35, 1.55), "R1": (0.35, 1.55), "R2": (0.35, 1.55), "RD": (5.73, 7.2),
       "RL": (5.73, 0.52), "Rg": (1.41, 1.0)}
RD_STRIPS = 6
# cap_mim_m3_1 units: side in um
CAP = {"C0": 15.6, "C1": 22.0, "C2a": 22.0, "C2b": 22.0, "CC": 22.0}
CC_UNITS = 4

# channel tracks, top to bottom: (net, width)
TRACKS = [("vss", 2.0), ("in", 1.0), ("ib_buf", 0.5), ("pr", 0.5), ("en", 0.5), ("en_g0", 0.5),
          ("en_g0_b", 0.5), ("en_g1", 0.5), ("en_g1_b", 0.5), ("s1", 0.5), ("s2", 0.5),
          ("ib_ai", 0.5), ("it_ai", 0.5), ("en_b", 0.5), ("ib_out", 0.5), ("b1", 0.5), ("b2", 0.5),
          ("vdd", 2.0), ("n2", 2.5), ("g0", 0.6), ("g1", 0.6), ("g2", 0.6), ("n3", 3.0), ("x", 1.0),
          ("gf", 0.6), ("pk", 2.5), ("nl", 1.5)]
PORTS = "in n3 en en_b en_g0 en_g0_b en_g1 en_g1_b ib_buf ib_out ib_ai it_ai vdd vss".split()

# the gain array: common centroid, one met2 bus a gate, n3 as a met2 plate
def gain_array(x0):
    wf, lg, pitch = GAIN_WF, GAIN_L, SD + GAIN_L
    fingers = [gn for gn in GAIN_ORDER for _ in range(GAIN_HALF)]
    nf = len(fingers)
    y0 = d.ROW_A + 0.41 + 1.4
    # dummy islands (vss | dummy | vss) at both ends, 0.3 from the main diffusion
    isl = SD * 2 + lg
    xl = x0 + 2.5                       # left island
    xm = xl + isl + 0.3                 # main diffusion
    xme = xm + nf * pitch + SD
    xr = xme + 0.3
    xre = xr + isl
    gates = []                          # (x of gate, net)
    strips = []                         # (x, is drain)
    for (a, nfx, nets) in ((xl, 1, ["dmy"]), (xm, nf, fingers), (xr, 1, ["dmy"])):
        e = a + nfx * pitch + SD
        box("diff", a, y0, e, y0 + wf)
        for i in range(nfx + 1):
            strips.append((a + SD / 2 + i * pitch, nets[0] != "dmy" and i % 2 == 1))
        for i in range(nfx):
            gates.append((a + SD + i * pitch, nets[i]))
    box("nsdm", xl - 0.125, y0 - 0.125, xre + 0.125, y0 + wf + 0.125)
    nl_ = int((wf - 0.12 + 0.17) // 0.34)
    ly0 = y0 + (wf - (nl_ * 0.34 - 0.17)) / 2
    nm = int((wf - 0.2 + 0.19) // 0.36)
    my0 = y0 + (wf - (nm * 0.36 - 0.19)) / 2
    sbar = (y0 - 1.81, y0 - 1.4)        # met1 over the ring's lower side
    for x, isd in strips:
        for j in range(nl_):
            sq("licon", x, ly0 + 0.085 + j * 0.34, 0.085)
        box("li", x - 0.085, min(ly0 - 0.08, my0), x + 0.085, max(ly0 + nl_ * 0.34 - 0.17 + 0.08, my0 + nm * 0.36 - 0.19))
        for j in range(nm):
            sq("mcon", x, my0 + 0.085 + j * 0.36, 0.085)
        if isd:
            box("m1", x - 0.145, y0, x + 0.145, y0 + wf)
            for j in range(int((wf - 0.6) // 0.6)):
                sq("via", x, y0 + 0.4 + j * 0.6, 0.075)
        else:
            box("m1", x - 0.145, sbar[0], x + 0.145, y0 + wf)
    # n3 plate over the fingers
    box("m2", xm, y0, xme, y0 + wf)
    # gate heads, one met1 riser a finger to its bus
    bus_of = {"g2": 0, "g1": 1, "g0": 2, "dmy": 3}
    by = lambda k: y0 + wf + 1.0 + 0.7 * k
    hy = y0 + wf + 0.415
    for gx, net in gates:
        cx = gx + lg / 2
        box("poly", gx, y0 - 0.13, gx + lg, y0 + wf + 0.25)
        box("poly", cx - 0.135, y0 + wf + 0.25, cx + 0.135, y0 + wf + 0.58)
        sq("licon", cx, hy, 0.085)
        box("li", cx - 0.085, hy - 0.175, cx + 0.085, hy + 0.175)
        sq("mcon", cx, hy, 0.085)
        yb = by(bus_of[net])
        box("m1", cx - 0.145, hy - 0.145, cx + 0.145, yb + 0.2)
        sq("via", cx, yb, 0.075)
    box("npc", xl, hy - 0.185, xre, hy + 0.185)
    # ring: room for two stubs on the left (dmy, g0) and three on the right (vss, g1, g2)
    rx1, ry1, rx2, ry2 = x0, y0 - 1.4, xre + 3.3, by(3) + 0.7
    rc = ring(rx1, ry1, rx2, ry2, "p")
    box("m1", rx1 - 0.41, sbar[0], rx2 + 0.41, sbar[1])
    cuts("mcon", rx1 - 0.41, sbar[0], rx2 + 0.41, sbar[1], 0.17, 0.19, 0.06)
    stx = {"dmy": x0 + 0.6, "g0": x0 + 1.5, "g1": xre + 1.8, "g2": xre + 2.7}
    for net, k in bus_of.items():
        xs = [gx + lg / 2 for gx, n in gates if n == net] + [stx[net]]
        box("m2", min(xs) - 0.16, by(k) - 0.2, max(xs) + 0.16, by(k) + 0.2)
        stub("vss" if net == "dmy" else net, stx[net], by(k))
    v1(xre + 0.9, (sbar[0] + sbar[1]) / 2)
    stub("vss", xre + 0.9, (sbar[0] + sbar[1]) / 2, 0.37)
    # n3: one wide stub over the middle of the plate
    stub("n3", (xm + xme) / 2, y0 + wf / 2, xme - xm - 1.0)
    return rx2 + 0.41


# placement
# One horizontal channel of met2 tracks, one net a track. Row A above it: the MOS devices in guard
# rings, dropped to their tracks on met3 stubs. Row B below it: resistors and MIM units, lifted on
# met4 stubs, so the two rows' stubs never meet. The RF nets get wide tracks and stubs.
d.start("needa_core", TRACKS, MOS)
GAP = 1.2
x = 0.0
x = mos("Mb", x + 5.0, ("vdd", "in", "n2", "n2"), dnw=True,
        stubs={"d": (8.0, 3.0), "s": (13.0, 3.0)}) + GAP
# Mb: source bar is n2; a wide n2 drop near the middle of the S bar, vdd (drain) further right
x = mos("MNs", x + 1.7, ("n2", "ib_buf", "vss", "vss"), stubs={"d": (x + 1.7 + 4.2, 3.0)}) + GAP
x = mos("MNd", x + 1.7, ("ib_buf", "ib_buf", "vss", "vss")) + GAP
x = mos("MNr", x + 1.7, ("ib_out", "ib_out", "vss", "vss")) + GAP
x = mos("MNm", x + 1.7, ("pr", "ib_out", "vss", "vss")) + GAP
# 0.94 um after MNr1 and MC1 (not GAP): MNr2's second finger then leaves the array and the
# channel landings where they were
x = mos("MNr1", x + 1.7, ("b1", "b1", "vss", "vss")) + 0.94
x = mos("MC1", x + 1.7, ("b1", "en_g0_b", "vss", "vss")) + 0.94
x = mos("MNr2", x + 1.7, ("b2", "b2", "vss", "vss")) + GAP
x = mos("MC2", x + 1.7, ("b2", "en_g1_b", "vss", "vss")) + GAP
XARR = x
x = gain_array(x) + GAP
x = mos("MPr", x + 1.9, ("pr", "pr", "vdd", "vdd")) + 1.5
x = mos("MPrc", x + 1.9, ("pr", "en", "vdd", "vdd")) + 1.5
x = mos("MP1", x + 1.9, ("s1", "pr", "vdd", "vdd")) + 1.5
x = mos("MS1", x + 1.9 + 0.5, ("b1", "en_g0_b", "s1", "vdd")) + 1.5
x = mos("MP2", x + 1.9, ("s2", "pr", "vdd", "vdd")) + 1.5
x = mos("MS2", x + 1.9 + 0.5, ("b2", "en_g1_b", "s2", "vdd")) + 1.5
x = mos("MPd", x + 1.9, ("ib_ai", "ib_ai", "vdd", "vdd")) + 1.5
x = mos("MPb", x + 1.9, ("x", "ib_ai", "vdd", "vdd"), stubs={"d": (x + 1.9 + 3.0, 1.5)}) + GAP
x = mos("MNdai", x + 1.7, ("it_ai", "it_ai", "vss", "vss")) + GAP
x = mos("MNt", x + 1.7, ("pk", "it_ai", "vss", "vss"), stubs={"d": (x + 1.7 + 3.5, 1.5)}) + GAP
x = mos("Mc", x + 1.7, ("x", "pk", "vss", "vss"), stubs={"d": (x + 1.7 + 1.8, 1.2)}) + GAP
x = mos("MNcl", x + 1.7, ("gf", "en_b", "vss", "vss")) + GAP
x = mos("Mf", x + 5.0, ("vdd", "gf", "pk", "pk"), dnw=True,
        stubs={"d": (x + 5.0 + 1.8, 1.2)})
XEND_A = x
print(f"needa_core: row A placed, {XEND_A:.1f} um", flush=True)

# row B: the coupling caps (bottom plate n2), the gate resistors, R_D and R_L, C_C, R_g
xb = 2.0
xb, inbox, inplate = mim_row(xb, [(CAP["C0"], "g0"), (CAP["C1"], "g1"), (CAP["C2a"], "g2"), (CAP["C2b"], "g2")])
box("m4", inbox[2][0][2] - 0.2, inbox[2][0][1] + 0.2, inbox[3][0][0] + 0.2, inbox[2][0][3] - 0.2)  # C2a-C2b tops
for bx, net in inbox:
    stub(net, bx[0] + 2.0, bx[3] - 0.2, 1.2, "m4")
for k, off in ((0, 6.0), (1, 6.0), (2, 6.0)):   # n2: wide via3 rows on the plate's edge, on met4
    xx = inbox[k][0][2] - off
    for i in range(8):
        v3(xx - 1.4 + 0.4 * i, inplate[3] - 0.6)
    stub("n2", xx, inplate[3] - 0.6, 3.2, "m4")
xb += 6.5
for nm, (net_t, net_b) in (("R0", ("g0", "ib_out")), ("R1", ("g1", "b1")), ("R2", ("g2", "b2"))):
    w, l = RES[nm]
    t = res(xb + 1.0, w, l, net_t, net_b)
    lift(net_t, *t[1]); lift(net_b, *t[-1])
    xb += 3.0
xb += 1.0
# R_D: six strips, n3 at the upper ends, vdd at the lower ends, joined in met1
w, l = RES["RD"]
rd = []
for k in range(RD_STRIPS):
    rd.append(res(xb + 3.1 + k * 7.4, w, l, "n3", "vdd", dx=0.0))
for sgn, net in ((1, "n3"), (-1, "vdd")):
    ty = rd[0][sgn][1]
    box("m1", xb + 0.2, ty - 0.8, xb + 3.1 + (RD_STRIPS - 1) * 7.4 + 3.0, ty + 0.8)
for k in range(RD_STRIPS):
    lift("n3", xb + 3.1 + k * 7.4 - 1.0, rd[0][1][1], 1.5)
lift("vdd", xb + 3.1 + 3.7, rd[0][-1][1], 1.5)
xb += 3.1 + (RD_STRIPS - 1) * 7.4 + 3.0 + 2.0
w, l = RES["RL"]
t = res(xb + 3.1, w, l, "n3", "nl", dx=0.0)
lift("n3", xb + 2.0, t[1][1], 1.5); lift("nl", xb + 4.2, t[-1][1], 1.5)
xb += 6.2 + 1.0
w, l = RES["Rg"]           # R_g beside R_L, under AI2's M_c: x and gf stay short
t = res(xb + 1.0, w, l, "x", "gf")
lift("x", *t[1]); lift("gf", *t[-1])
xb += 3.0 + 1.0
xb, ccbox, ccplate = mim_row(xb, [(CAP["CC"], "nl")] * CC_UNITS, cols=2)
box("m4", ccbox[0][0][0] + 0.2, ccbox[2][0][1] + 0.2, ccbox[3][0][2] - 0.2, ccbox[0][0][3] - 0.2)
stub("nl", ccbox[0][0][0] + 3.0, ccbox[0][0][3] - 0.2, 4.0, "m4")
for k in range(2):
    xx = ccbox[k][0][0] + 14.0
    for i in range(8):
        v3(xx - 1.4 + 0.4 * i, ccplate[3] - 0.6)
    stub("pk", xx, ccplate[3] - 0.6, 3.2, "m4")
XEND = max(XEND_A, xb)
print(f"needa_core: row B placed, {xb:.1f} um", flush=True)

bad, w_um, h_um = d.finish("needa_core", PORTS)
print(f"needa_core: {w_um:.1f} x {h_um:.1f} um = {w_um * h_um:.0f} um2, {bad} clashes")
