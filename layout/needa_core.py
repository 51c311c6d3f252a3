# needa_core layout
import os
import klayout.db as db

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
TRACK_GAP = 0.4

L = {"nwell": (64, 20), "dnw": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
     "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
     "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
     "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
     "polyres": (66, 13), "bound": (235, 4), "m2lbl": (69, 5), "m2pin": (69, 16)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("needa_core")
LI_ = {k: ly.layer(*v) for k, v in L.items()}


# um to database units (nm), snapped to the 5 nm grid
def g(v):
    return int(round(v * 200.0)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(LI_[layer]).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space, enc):
    """fill a region with square cuts, centred, at least enc inside"""
    x1, y1, x2, y2 = x1 + enc, y1 + enc, x2 - enc, y2 - enc
    nx = max(1, int((x2 - x1 + space) // (size + space) + 1e-9))
    ny = max(1, int((y2 - y1 + space) // (size + space) + 1e-9))
    ox = g(x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2) * 0.001
    oy = g(y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2) * 0.001
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(layer, x, y, x + size, y + size)


def sq(layer, x, y, h):
    x, y = g(x) * 0.001, g(y) * 0.001
    box(layer, x - h, y - h, x + h, y + h)


# via stacks at one point: each cut with its landing pads
def v1(x, y):
    sq("via", x, y, 0.075); sq("m1", x, y, 0.16); sq("m2", x, y, 0.16)


def v2(x, y):
    sq("via2", x, y, 0.1); sq("m2", x, y, 0.185); sq("m3", x, y, 0.185)


def v3(x, y):
    sq("via3", x, y, 0.1); sq("m3", x, y, 0.25); sq("m4", x, y, 0.165)


def mc(x, y):
    sq("mcon", x, y, 0.085); sq("li", x, y, 0.165); sq("m1", x, y, 0.16)


# channel
TRACK_Y = {}
yc = 0.0
for net, w in TRACKS:
    TRACK_Y[net] = (yc - w, yc)      # tracks go downwards from y = 0
    yc -= w + TRACK_GAP
CH_TOP, CH_BOT = 0.0, yc + TRACK_GAP
ROW_A = CH_TOP + 1.5                 # lowest edge of row A's rings
ROW_B = CH_BOT - 3.0                 # highest edge of row B's devices
STUBS = []                           # (net, layer, x1, x2, y1, y2) for the track extents and the check
LANDINGS = []                        # met3 pads of met4 stubs in the channel
TVIAS = {}                           # via2 x on each track
LAND3 = []                           # every met3 end on a track: (net, x1, x2, y)


def stub(net, x, y, w=0.37, layer="m3"):
    """drop (row A, met3) or lift (row B, met4) a terminal at (x, y) onto its track"""
    t0, t1 = TRACK_Y[net]
    yt = (t0 + t1) / 2
    x, y = g(x) * 0.001, g(y) * 0.001
    n = max(1, int((w - 0.17) // 0.4))
    xs = [x - (n - 1) * 0.2 + 0.4 * i for i in range(n)]
    # a via near one already on this track (the same net's other stub) is left to that one
    xt = [xx for xx in xs if all(abs(xx - v) > 0.45 for v in TVIAS.setdefault(net, []))]
    TVIAS[net].extend(xt)
    x1, x2 = x - w / 2, x + w / 2
    if layer == "m3":
        box("m3", x1, min(y, yt) - 0.185, x2, max(y, yt) + 0.185)
        for xx in xs:
            v2(xx, y)
        for xx in xt:
            v2(xx, yt)
        box("m2", xs[0] - 0.185, y - 0.185, xs[-1] + 0.185, y + 0.185)
        LAND3.append((net, x1, x2, yt))
    else:
        box("m4", x1, min(y, yt) - 0.165, x2, max(y, yt) + 0.165)
        for xx in xs:
            v3(xx, yt)
            LANDINGS.append((net, xx - 0.25, xx + 0.25, yt - 0.25, yt + 0.25))
        for xx in xt:
            v2(xx, yt)
        LAND3.append((net, xs[0] - 0.25, xs[-1] + 0.25, yt))
        box("m3", xs[0] - 0.25, yt - 0.25, xs[-1] + 0.25, yt + 0.25)
    STUBS.append((net, layer, x1, x2, min(y, yt), max(y, yt)))


# MOS in a guard ring (row A)
SD = 0.37           # source/drain strip between gates


def ring(x1, y1, x2, y2, kind, wide=0.41):
    """tap ring whose inner edge is the box; kind 'p' (ptap, psdm) or 'n' (ntap, nsdm)"""
    imp = "psdm" if kind == "p" else "nsdm"
    for (a, b, c, d) in ((x1 - wide, y1 - wide, x2 + wide, y1), (x1 - wide, y2, x2 + wide, y2 + wide),
                         (x1 - wide, y1, x1, y2), (x2, y1, x2 + wide, y2)):
        box("tap", a, b, c, d); box("li", a, b, c, d)
        box(imp, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        cuts("licon", a, b, c, d, 0.17, 0.33, 0.12)
    return (x1 - wide / 2, y1 - wide / 2, x2 + wide / 2, y2 + wide / 2)   # ring centre line


def mos(name, x0, nets, stubs=None, dnw=False):
    """draw MOS `name` with its diffusion's left edge at x0 in row A; nets = (d, g, s, b).
    Returns the right edge of what it drew."""
    typ, wf, lg, nf = MOS[name]
    d, gn, s, b = nets
    pitch = SD + lg
    xe = x0 + nf * pitch + SD
    margin = 2.1 + 1.43 + 0.5 if dnw else 0.0
    y0 = ROW_A + margin + 0.41 + 1.6 + (0.18 if typ == "p" else 0)
    imp = "nsdm" if typ == "n" else "psdm"
    box("diff", x0, y0, xe, y0 + wf)
    box(imp, x0 - 0.125, y0 - 0.125, xe + 0.125, y0 + wf + 0.125)
    xs = [x0 + SD / 2 + i * pitch for i in range(nf + 1)]
    for i in range(nf):
        gx = x0 + SD + i * pitch
        box("poly", gx, y0 - 0.13, gx + lg, y0 + wf + 0.55)
    # gate bar and its contact on the left
    box("poly", x0 - 0.85, y0 + wf + 0.25, x0 + SD + (nf - 1) * pitch + lg, y0 + wf + 0.55)
    box("poly", x0 - 0.85, y0 + wf + 0.15, x0 - 0.35, y0 + wf + 0.65)
    gxc, gyc = x0 - 0.6, y0 + wf + 0.4
    sq("licon", gxc, gyc, 0.085); sq("npc", gxc, gyc, 0.185); sq("li", gxc, gyc, 0.165)
    sq("mcon", gxc, gyc, 0.085); v1(gxc, gyc)
    # strips: licon, li, mcon, met1; drains (odd) rise to the D bar, sources fall to the S bar
    nl_ = max(1, int((wf - 0.12 + 0.17) // 0.34))
    ly0 = y0 + (wf - (nl_ * 0.17 + (nl_ - 1) * 0.17)) / 2
    nm = max(1, int((wf - 0.2 + 0.19) // 0.36))
    my0 = y0 + (wf - (nm * 0.17 + (nm - 1) * 0.19)) / 2
    dbar, sbar = y0 + wf + 1.05, y0 - 1.05
    for i, x in enumerate(xs):
        for j in range(nl_):
            sq("licon", x, ly0 + 0.085 + j * 0.34, 0.085)
        box("li", x - 0.085, min(ly0 - 0.08, my0), x + 0.085, max(ly0 + nl_ * 0.34 - 0.17 + 0.08, my0 + nm * 0.36 - 0.19))
        for j in range(nm):
            sq("mcon", x, my0 + 0.085 + j * 0.36, 0.085)
        if i % 2:
            box("m1", x - 0.145, y0, x + 0.145, y0 + wf + 1.25); v1(x, dbar)
        else:
            box("m1", x - 0.145, y0 - 1.25, x + 0.145, y0 + wf); v1(x, sbar)
    dx = [x for i, x in enumerate(xs) if i % 2]
    sx = [x for i, x in enumerate(xs) if not i % 2]
    # ring, S bar to the ring's right side when the body is the source
    rx1, ry1, rx2, ry2 = x0 - 1.25, y0 - 1.6, xe + 0.55, y0 + wf + 1.6
    rc = ring(rx1, ry1, rx2, ry2, "p" if typ == "n" else "n")
    box("m2", min(dx) - 0.16, dbar - 0.2, max(dx) + 0.16, dbar + 0.2)
    if b == s:
        mc(rc[2], sbar); v1(rc[2], sbar)
    box("m2", min(sx) - 0.16, sbar - 0.2, rc[2] + 0.185, sbar + 0.2)
    right = rx2 + 0.41
    if typ == "p":
        box("nwell", rx1 - 0.41 - 0.18, ry1 - 0.41 - 0.18, rx2 + 0.41 + 0.18, ry2 + 0.41 + 0.18)
        right += 0.18
    # stubs: gate at its pad, drain over the D bar's middle, source at the ring side (small) or
    # over the S bar
    st = {"g": (gxc, 0.37), "d": ((min(dx) + max(dx)) / 2, 0.37), "s": (rc[2], 0.37)}
    if stubs:
        st.update(stubs)
    stub(gn, st["g"][0], gyc, st["g"][1])
    stub(d, st["d"][0], dbar, st["d"][1])
    stub(s, st["s"][0], sbar, st["s"][1])
    if b != s:   # body on the ring's left side, its own stub
        mc(rc[0], sbar); v1(rc[0], sbar); stub(b, rc[0], sbar)
    if dnw:
        # isolated p-well: deep n-well under the ring, n-well ring (0.4 out, 1.03 in) tied to vdd
        e = 2.1
        dx1, dy1, dx2, dy2 = rx1 - 0.41 - e, ry1 - 0.41 - e, rx2 + 0.41 + e, ry2 + 0.41 + e
        box("dnw", dx1, dy1, dx2, dy2)
        for (a, bb, c, dd) in ((dx1 - 0.5, dy1 - 0.5, dx2 + 0.5, dy1 + 1.1), (dx1 - 0.5, dy2 - 1.1, dx2 + 0.5, dy2 + 0.5),
                               (dx1 - 0.5, dy1 - 0.5, dx1 + 1.1, dy2 + 0.5), (dx2 - 1.1, dy1 - 0.5, dx2 + 0.5, dy2 + 0.5)):
            box("nwell", a, bb, c, dd)
        nr = ring(dx1 + 0.5, dy1 + 0.5, dx2 - 0.5, dy2 - 0.5, "n", 0.41)
        mc(nr[0], nr[1] + 0.6); v1(nr[0], nr[1] + 0.6); stub("vdd", nr[0], nr[1] + 0.6)
        right = dx2 + 0.5
    return right


# the gain array: common centroid, one met2 bus a gate, n3 as a met2 plate
def gain_array(x0):
    wf, lg, pitch = GAIN_WF, GAIN_L, SD + GAIN_L
    fingers = [gn for gn in GAIN_ORDER for _ in range(GAIN_HALF)]
    nf = len(fingers)
    y0 = ROW_A + 0.41 + 1.4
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


# row B: resistors and MIM units
RES_SLOTS = {0.35: [0.0], 1.41: [-0.355, 0.355], 5.73: [-2.485 + 0.71 * k for k in range(8)]}


def res(x, w, l, top_net, bot_net, dx=0.45):
    """res_high_po of width w and length l, centred at x, its upper end 3 um under row B's top"""
    yc_ = g(ROW_B - 2.3 - l / 2) * 0.001
    x = g(x) * 0.001
    hw = w / 2
    box("poly", x - hw, yc_ - l / 2 - 2.08, x + hw, yc_ + l / 2 + 2.08)
    box("polyres", x - hw, yc_ - l / 2, x + hw, yc_ + l / 2)
    box("npc", x - hw - 0.095, yc_ - l / 2 - 2.175, x + hw + 0.095, yc_ + l / 2 + 2.175)
    box("psdm", x - hw - 0.11, yc_ - l / 2 - 2.19, x + hw + 0.11, yc_ + l / 2 + 2.19)
    rw = max(hw + 0.2, 0.635)
    box("rpm", x - rw, yc_ - l / 2 - 2.28, x + rw, yc_ + l / 2 + 2.28)
    ends = {}
    for sgn, net in ((1, top_net), (-1, bot_net)):
        y1, y2 = sorted((yc_ + sgn * l / 2, yc_ + sgn * (l / 2 + 2.0)))
        for sx in RES_SLOTS[w]:
            box("licon", x + sx - 0.095, y1, x + sx + 0.095, y2)
        a, b = sorted((yc_ + sgn * (l / 2), yc_ + sgn * (l / 2 + 2.08)))
        box("li", x - hw, a, x + hw, b)
        a, b = sorted((yc_ + sgn * (l / 2 - 0.055), yc_ + sgn * (l / 2 + 2.05)))
        mw = hw - 0.05 if w > 0.4 else 0.145
        box("m1", x - mw, a, x + mw, b)
        cuts("mcon", x - mw, a + 0.03, x + mw, b - 0.03, 0.17, 0.19, 0.03)
        ends[sgn] = (a, b)
    # terminals: met1 tabs out to the side, stacked up to met4
    out = {}
    for sgn, net, side in ((1, top_net, -1), (-1, bot_net, 1)):
        a, b = ends[sgn]
        ty = (a + b) / 2
        tx = x + side * max(hw + 0.45, dx)
        box("m1", min(x, tx) - 0.16, ty - 0.16, max(x, tx) + 0.16, ty + 0.16)
        out[sgn] = (tx, ty)
    return out


def lift(net, x, y, w=0.37):
    """met1 at (x, y) up to met4 and its track"""
    x, y = g(x) * 0.001, g(y) * 0.001
    n = max(1, int((w - 0.17) // 0.4))
    xs = [x - (n - 1) * 0.2 + 0.4 * i for i in range(n)]
    for xx in xs:
        v1(xx, y); v2(xx, y); v3(xx, y)
    for lay in ("m1", "m2", "m3"):
        box(lay, xs[0] - 0.25, y - 0.25, xs[-1] + 0.25, y + 0.25)
    stub(net, x, y, w, "m4")


def mim_row(x0, caps, cols=None):
    """MIM units side by side on one met3 bottom plate; caps = [(side, top net)], top edges aligned.
    Returns the right edge and each unit's box."""
    ytop = ROW_B - 2.5
    boxes = []
    x = x0 + 0.5
    for i, (side, net) in enumerate(caps):
        r = 0 if cols is None else i // cols
        c = i if cols is None else i % cols
        if cols is not None:
            x = x0 + 0.5 + c * (side + 1.2)
        yt = ytop - r * (side + 1.2)
        bx = (x, yt - side, x + side, yt)
        boxes.append((bx, net))
        box("capm", *bx)
        box("m4", bx[0] + 0.2, bx[1] + 0.2, bx[2] - 0.2, bx[3] - 0.2)
        cuts("via3", bx[0] + 0.2, bx[1] + 0.2, bx[2] - 0.2, bx[3] - 0.2, 0.2, 0.4, 0.1)
        if cols is None:
            x += side + 1.2
    x1 = min(b[0][0] for b in boxes) - 0.5
    x2 = max(b[0][2] for b in boxes) + 0.5
    y1 = min(b[0][1] for b in boxes) - 0.5
    box("m3", x1, y1, x2, ytop + 2.0)       # one bottom plate, 2 um more towards the channel
    return x2, boxes, (x1, y1, x2, ytop + 2.0)


# placement
# One horizontal channel of met2 tracks, one net a track. Row A above it: the MOS devices in guard
# rings, dropped to their tracks on met3 stubs. Row B below it: resistors and MIM units, lifted on
# met4 stubs, so the two rows' stubs never meet. The RF nets get wide tracks and stubs.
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

# tracks, port labels
for net, (t0, t1) in TRACK_Y.items():
    xs = [s[2] for s in STUBS if s[0] == net] + [s[3] for s in STUBS if s[0] == net]
    x1 = min(xs + [0.0]) - 0.3
    x2 = max(xs + [2.0]) + 0.3
    box("m2", x1, t0, x2, t1)
    if net in PORTS:
        box("m2pin", x1, t0, x1 + 0.5, t1)
        top.shapes(LI_["m2lbl"]).insert(db.Text(net, db.Trans(g(x1 + 0.25), g((t0 + t1) / 2))))
for net in TRACK_Y:
    ends = sorted((a, b) for n_, a, b, yy in LAND3 if n_ == net)
    yt = sum(TRACK_Y[net]) / 2
    for (a1, b1), (a2, b2) in zip(ends, ends[1:]):
        if a2 - b1 < 0.35:
            box("m3", b1 - 0.1, yt - 0.25, a2 + 0.1, yt + 0.25)
bb = top.bbox()
top.shapes(LI_["bound"]).insert(bb)

# check: a row A stub (met3) never meets a row B landing (met3) of another net
bad = 0
for net, lay, x1, x2, y1, y2 in STUBS:
    if lay != "m3":
        continue
    for n2_, a1, a2, b1, b2 in LANDINGS:
        if n2_ != net and x1 - 0.35 < a2 and a1 < x2 + 0.3 and y1 - 0.5 < b2 and b1 < y2 + 0.5:
            print(f"clash: {net} stub at x {x1:.2f}..{x2:.2f} with {n2_} landing at {a1:.2f}")
            bad += 1
# write the GDS
print("needa_core: writing build/gds/needa_core.gds", flush=True)
os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/needa_core.gds")
w_um, h_um = bb.width() * ly.dbu, bb.height() * ly.dbu
print(f"needa_core: {w_um:.1f} x {h_um:.1f} um = {w_um * h_um:.0f} um2, {bad} clashes")
