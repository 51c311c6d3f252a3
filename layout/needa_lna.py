# needa_lna layout
import sys
import drawing as d
from drawing import SD, box, sq, v1, v3, ring, stub, strips, gate_contact, mos, res, lift, mim_row

# device sizes, as in cells/needa_lna.spice and needa_ai.spice (AI1)
# name: (type, finger width, L, fingers); a size change in a cell is one edit here
MOS = {
    # amplifier: M1 and M2 share one diffusion (STACK), the mirror's diode MPd beside M3
    "M1":    ("n", 10.0, 0.15, 20),   # w=200
    "M2":    ("n", 10.0, 0.15, 20),   # w=200 cascode
    "M3":    ("p", 10.0, 0.18, 30),   # w=300 source on n1
    "MPd":   ("p", 4.0, 0.18, 1),
    "MPc":   ("p", 4.0, 0.18, 1),
    "Mrc":   ("n", 3.33, 0.15, 1),
    "MNcn1": ("n", 1.0, 0.15, 1),
    # feedback: M4 in an isolated p-well, each sink beside its diode
    "M4":    ("n", 10.0, 0.15, 15),   # w=150 follower
    "MPu":   ("p", 10.0, 0.18, 21),   # w=210 level shift
    "MPk":   ("p", 4.0, 0.18, 1),
    "MNsf":  ("n", 10.0, 0.30, 20),   # w=200
    "MNsd":  ("n", 4.0, 0.30, 1),
    "MNsu":  ("n", 10.0, 0.30, 21),   # w=210
    "MNk":   ("n", 4.0, 0.30, 1),
    # AI1, as AI2 in layout/needa_core.py
    "MPdai": ("p", 4.0, 0.20, 2),     # w=8
    "MPb":   ("p", 4.0, 0.20, 20),    # w=80
    "MNdai": ("n", 2.0, 0.30, 1),
    "MNt":   ("n", 2.0, 0.30, 10),    # w=20
    "Mc":    ("n", 10.0, 0.15, 6),    # w=60
    "MNcl":  ("n", 0.42, 0.15, 1),
    "Mf":    ("n", 10.0, 0.15, 6),    # w=60 follower, isolated p-well
}
# res_high_po: (width 0p35/1p41/5p73 in um, length)
RES = {"Rin": (0.35, 4.06), "Rcas": (0.35, 4.56), "RC": (5.73, 3.4), "RF": (5.73, 1.36),
       "Rg": (1.41, 1.0), "Rlag": (5.73, 0.52)}
# cap_mim_m3_1 units: side in um
CAP = {"Cin": 22.0, "Cg": 27.0, "Ccas": 22.0, "CF": 3.8, "CC": 22.0}
CIN_UNITS, CIN_COLS, CC_UNITS, CG_UNITS = 10, 5, 4, 2

# channel tracks, top to bottom: (net, width); n1f and gff are the follower gates of the opened cell
TRACKS = [("vss", 2.0), ("vdd", 2.0), ("ib_lna", 0.5), ("ib_sf", 0.5), ("uk", 0.5), ("en_b", 0.5),
          ("en", 0.5), ("ib_ai", 0.5), ("it_ai", 0.5), ("vcas", 0.5), ("rc", 0.5), ("s4", 1.5),
          ("n1", 1.0), ("n1f", 1.0), ("x", 1.0), ("gf", 0.6), ("gff", 0.6), ("pa", 1.5), ("nc", 1.5),
          ("in", 1.5), ("g1", 1.5), ("glag", 0.5)]
PORTS = "in n1 en en_b ib_lna ib_sf ib_ai it_ai vdd vss".split()
PORTS_OPEN = "in n1 n1f gf gff en en_b ib_lna ib_sf ib_ai it_ai vdd vss".split()


def stack(x0, nets):
    """M1 and M2 in one diffusion: S G1 X G2 D G2 X G1 S ...; nets = (d, g2, x, g1, s). M2's gates join
    in a bar above with its contact on the left, M1's in a bar below with its contact on the right; the
    X strips join in met2 under the D bar. The body is the ring, on s. Returns the right edge."""
    typ, wf, lg, nf = d.MOS["M1"]
    dn, g2, xn, g1, s = nets
    y0 = d.ROW_A + 0.41 + 1.6
    xs, gates = [], []          # strip centres (kind, x) and gates (net, x)
    x = x0
    for i in range(nf):
        first, second = (g1, g2) if i % 2 == 0 else (g2, g1)
        xs.append(("s" if i % 2 == 0 else "d", x + SD / 2)); x += SD
        gates.append((first, x)); x += lg
        xs.append(("x", x + SD / 2)); x += SD
        gates.append((second, x)); x += lg
    xs.append(("s" if nf % 2 == 0 else "d", x + SD / 2)); x += SD
    xe = x
    box("diff", x0, y0, xe, y0 + wf)
    box("nsdm", x0 - 0.125, y0 - 0.125, xe + 0.125, y0 + wf + 0.125)
    # gates: M2's up to the upper bar, M1's down to the lower bar, 0.22 clear of the other bar
    for net, gx in gates:
        if net == g2:
            box("poly", gx, y0 - 0.13, gx + lg, y0 + wf + 0.65)
        else:
            box("poly", gx, y0 - 0.65, gx + lg, y0 + wf + 0.13)
    g2x = [gx for n, gx in gates if n == g2]
    g1x = [gx for n, gx in gates if n == g1]
    box("poly", x0 - 0.85, y0 + wf + 0.35, max(g2x) + lg, y0 + wf + 0.65)
    box("poly", min(g1x), y0 - 0.65, xe + 0.85, y0 - 0.35)
    gtop, gbot = (x0 - 0.6, y0 + wf + 0.5), (xe + 0.6, y0 - 0.5)
    gate_contact(*gtop); gate_contact(*gbot)
    # strips: drains rise to the D bar, X strips to the X bar, sources fall to the S bar
    strips([x for _, x in xs], y0, wf)
    dbar, xbar, sbar = y0 + wf + 1.25, y0 + wf + 0.6, y0 - 1.15
    for kind, x in xs:
        if kind == "d":
            box("m1", x - 0.145, y0, x + 0.145, y0 + wf + 1.45); v1(x, dbar)
        elif kind == "x":
            box("m1", x - 0.145, y0, x + 0.145, xbar); v1(x, xbar)
        else:
            box("m1", x - 0.145, y0 - 1.35, x + 0.145, y0 + wf); v1(x, sbar)
    dx = [x for k, x in xs if k == "d"]
    xx = [x for k, x in xs if k == "x"]
    sx = [x for k, x in xs if k == "s"]
    rx1, ry1, rx2, ry2 = x0 - 1.25, y0 - 1.7, xe + 1.55, y0 + wf + 1.8
    rc = ring(rx1, ry1, rx2, ry2, "p")
    box("m2", min(dx) - 0.16, dbar - 0.2, max(dx) + 0.16, dbar + 0.2)
    box("m2", min(xx) - 0.16, xbar - 0.2, max(xx) + 0.16, xbar + 0.2)
    mc(rc[2], sbar); v1(rc[2], sbar)
    box("m2", min(sx) - 0.16, sbar - 0.2, rc[2] + 0.185, sbar + 0.2)
    stub(g2, gtop[0], gtop[1])
    stub(g1, gbot[0], gbot[1])
    stub(dn, (min(dx) + max(dx)) / 2, dbar, 0.8)
    stub(s, rc[2], sbar)
    return rx2 + 0.41


def mc(x, y):
    d.mc(x, y)


def draw(name, opened):
    """the stage; opened: the followers' gates (M4, AI1's M_f) on their own ports n1f and gff"""
    d.start(name, TRACKS, MOS)
    n1f = "n1f" if opened else "n1"
    gff = "gff" if opened else "gf"
    GAP = 1.2
    # row A: bias and level shift, M3 with its diode, the stack, M4, the sinks, AI1
    x = 0.0
    x = mos("MPu", x + 1.9, ("g1", "ib_lna", "vdd", "vdd"), stubs={"d": (x + 1.9 + 6.0, 3.0)}) + 1.5
    x = mos("MPk", x + 1.9, ("uk", "ib_lna", "vdd", "vdd")) + 1.5
    x = mos("MPc", x + 1.9, ("vcas", "ib_lna", "vdd", "vdd")) + 1.5
    x = mos("MPd", x + 1.9, ("ib_lna", "ib_lna", "vdd", "vdd")) + 1.5
    x = mos("M3", x + 1.9, ("n1", "ib_lna", "vdd", "vdd"), stubs={"d": (x + 1.9 + 12.0, 0.8)}) + GAP
    x = stack(x + 1.7, ("n1", "vcas", "m1d", "g1", "vss")) + GAP
    x = mos("Mrc", x + 1.7, ("vcas", "vcas", "rc", "vss")) + GAP
    x = mos("MNcn1", x + 1.7, ("n1", "en_b", "vss", "vss")) + GAP
    x = mos("M4", x + 5.0, ("vdd", n1f, "s4", "s4"), dnw=True,
            stubs={"d": (x + 5.0 + 1.8, 1.2), "s": (x + 5.0 + 5.0, 3.0)}) + GAP
    x = mos("MNsd", x + 1.7, ("ib_sf", "ib_sf", "vss", "vss")) + GAP
    x = mos("MNsf", x + 1.7, ("s4", "ib_sf", "vss", "vss"), stubs={"d": (x + 1.7 + 7.0, 3.0)}) + GAP
    x = mos("MNk", x + 1.7, ("uk", "uk", "vss", "vss")) + GAP
    x = mos("MNsu", x + 1.7, ("s4", "uk", "vss", "vss"), stubs={"d": (x + 1.7 + 7.0, 3.0)}) + GAP
    x = mos("MPdai", x + 1.9, ("ib_ai", "ib_ai", "vdd", "vdd")) + 1.5
    x = mos("MPb", x + 1.9, ("x", "ib_ai", "vdd", "vdd"), stubs={"d": (x + 1.9 + 3.0, 1.5)}) + GAP
    x = mos("MNdai", x + 1.7, ("it_ai", "it_ai", "vss", "vss")) + GAP
    x = mos("MNt", x + 1.7, ("pa", "it_ai", "vss", "vss"), stubs={"d": (x + 1.7 + 3.5, 1.5)}) + GAP
    x = mos("Mc", x + 1.7, ("x", "pa", "vss", "vss"), stubs={"d": (x + 1.7 + 1.8, 1.2)}) + GAP
    x = mos("MNcl", x + 1.7, ("gf", "en_b", "vss", "vss")) + GAP
    x = mos("Mf", x + 5.0, ("vdd", gff, "pa", "pa"), dnw=True, stubs={"d": (x + 5.0 + 1.8, 1.2)})
    print(f"{name}: row A placed, {x:.1f} um", flush=True)

    # row B: Rin and Cin at the RF_IN edge (top plates on in, bottom plates on g1), C_g, R_F and C_F,
    # R_C and C_C, R_g, the cascode's filter
    xb = 0.5
    w, l = RES["Rin"]
    t = res(xb + 1.0, w, l, "in", "vss")
    lift("in", *t[1]); lift("vss", *t[-1])
    xb += 3.0
    xb, cin, cinplate = mim_row(xb, [(CAP["Cin"], "in")] * CIN_UNITS, cols=CIN_COLS)
    box("m4", cin[0][0][0] + 0.2, cin[CIN_COLS][0][1] + 0.2, cin[CIN_COLS - 1][0][2] - 0.2, cin[0][0][3] - 0.2)
    stub("in", cin[0][0][0] + 11.0, cin[0][0][3] - 0.2, 4.0, "m4")
    for k in range(CIN_COLS):            # g1: wide via3 rows on the plate's upper edge
        xx = cin[k][0][0] + (14.0 if k else 16.0)
        for i in range(8):
            v3(xx - 1.4 + 0.4 * i, cinplate[3] - 0.6)
        stub("g1", xx, cinplate[3] - 0.6, 3.2, "m4")
    xb += 1.0
    # lag-lead branch on g1: R_lag to glag, then C_g's units in one column to vss (bottom plates on vss)
    w, l = RES["Rlag"]
    t = res(xb + 3.1, w, l, "g1", "glag", dx=0.0)
    lift("g1", xb + 2.0, t[1][1], 1.5); lift("glag", xb + 4.2, t[-1][1], 1.5)
    xb += 6.2 + 1.0
    xb, cg, cgplate = mim_row(xb, [(CAP["Cg"], "glag")] * CG_UNITS, cols=1)
    box("m4", cg[0][0][0] + 0.2, cg[-1][0][1] + 0.2, cg[0][0][2] - 0.2, cg[0][0][3] - 0.2)
    stub("glag", cg[0][0][0] + 2.0, cg[0][0][3] - 0.2, 1.2, "m4")
    for i in range(6):
        v3(cg[0][0][0] + 11.0 + 0.4 * i, cgplate[3] - 0.6)
    stub("vss", cg[0][0][0] + 12.0, cgplate[3] - 0.6, 2.4, "m4")
    xb += 1.0
    # R_F and C_F between g1 and s4
    w, l = RES["RF"]
    t = res(xb + 3.1, w, l, "g1", "s4", dx=0.0)
    lift("g1", xb + 2.0, t[1][1], 1.5); lift("s4", xb + 4.2, t[-1][1], 1.5)
    xb += 6.2 + 1.0
    xb, cf, cfplate = mim_row(xb, [(CAP["CF"], "g1")])
    stub("g1", cf[0][0][0] + 0.9, cf[0][0][3] - 0.2, 0.37, "m4")
    v3(cf[0][0][0] + 3.3, cfplate[3] - 0.6)
    stub("s4", cf[0][0][0] + 3.3, cfplate[3] - 0.6, 0.37, "m4")
    xb += 1.0
    # R_C and C_C: n1 to nc to pa
    w, l = RES["RC"]
    t = res(xb + 3.1, w, l, "n1", "nc", dx=0.0)
    lift("n1", xb + 2.0, t[1][1], 1.5); lift("nc", xb + 4.2, t[-1][1], 1.5)
    xb += 6.2 + 1.0
    xb, cc, ccplate = mim_row(xb, [(CAP["CC"], "nc")] * CC_UNITS, cols=2)
    box("m4", cc[0][0][0] + 0.2, cc[2][0][1] + 0.2, cc[3][0][2] - 0.2, cc[0][0][3] - 0.2)
    stub("nc", cc[0][0][0] + 3.0, cc[0][0][3] - 0.2, 4.0, "m4")
    for k in range(2):
        xx = cc[k][0][0] + 14.0
        for i in range(8):
            v3(xx - 1.4 + 0.4 * i, ccplate[3] - 0.6)
        stub("pa", xx, ccplate[3] - 0.6, 3.2, "m4")
    # R_g under AI1's M_c
    w, l = RES["Rg"]
    xb += 1.0
    t = res(xb + 1.0, w, l, "x", "gf")
    lift("x", *t[1]); lift("gf", *t[-1])
    xb += 3.0 + 1.0
    # cascode filter: R_cas to vss, C_cas on vcas
    w, l = RES["Rcas"]
    xb += 3.0
    t = res(xb + 1.0, w, l, "rc", "vss")
    lift("rc", *t[1]); lift("vss", *t[-1])
    xb += 3.0
    xb, ccas, ccasplate = mim_row(xb, [(CAP["Ccas"], "vcas")])
    stub("vcas", ccas[0][0][0] + 2.0, ccas[0][0][3] - 0.2, 1.2, "m4")
    for i in range(8):
        v3(ccas[0][0][0] + 8.0 + 0.4 * i, ccasplate[3] - 0.6)
    stub("vss", ccas[0][0][0] + 9.4, ccasplate[3] - 0.6, 3.2, "m4")
    print(f"{name}: row B placed, {xb:.1f} um", flush=True)

    bad, w_um, h_um = d.finish(name, PORTS_OPEN if opened else PORTS)
    print(f"{name}: {w_um:.1f} x {h_um:.1f} um = {w_um * h_um:.0f} um2, {bad} clashes")
    return bad


if __name__ == "__main__":
    bad = draw("needa_lna", False) + draw("needa_lna_open", True)
    sys.exit(1 if bad else 0)
