# Drawing primitives for the NEEDA blocks
#
# One block a run: start() opens a cell with its channel of met2 tracks, one net a track. Row A above
# the channel holds the MOS devices in guard rings, dropped to their tracks on met3 stubs; row B below
# it holds resistors and MIM units, lifted on met4 stubs, so the two rows' stubs never meet.
import os
import klayout.db as db

L = {"nwell": (64, 20), "dnw": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
     "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
     "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
     "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
     "polyres": (66, 13), "bound": (235, 4), "m2lbl": (69, 5), "m2pin": (69, 16)}
SD = 0.37           # source/drain strip between gates
TRACK_GAP = 0.4
RES_SLOTS = {0.35: [0.0], 1.41: [-0.355, 0.355], 2.85: [-1.065 + 0.71 * k for k in range(4)],
             5.73: [-2.485 + 0.71 * k for k in range(8)]}

# state of the block being drawn, set by start()
ly = top = LI_ = None
MOS = {}
TRACK_Y = {}
STUBS = []          # (net, layer, x1, x2, y1, y2) for the track extents and the check
LANDINGS = []       # met3 pads of met4 stubs in the channel
TVIAS = {}          # via2 x on each track
LAND3 = []          # every met3 end on a track: (net, x1, x2, y)
CH_TOP = CH_BOT = ROW_A = ROW_B = 0.0


def start(name, tracks, mos_table):
    """open cell `name`; tracks = [(net, width)] top to bottom, mos_table = {name: (type, wf, L, nf)}"""
    global ly, top, LI_, MOS, TRACK_Y, STUBS, LANDINGS, TVIAS, LAND3, CH_TOP, CH_BOT, ROW_A, ROW_B
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    LI_ = {k: ly.layer(*v) for k, v in L.items()}
    MOS = mos_table
    TRACK_Y, STUBS, LANDINGS, TVIAS, LAND3 = {}, [], [], {}, []
    yc = 0.0
    for net, w in tracks:
        TRACK_Y[net] = (yc - w, yc)      # tracks go downwards from y = 0
        yc -= w + TRACK_GAP
    CH_TOP, CH_BOT = 0.0, yc + TRACK_GAP
    ROW_A = CH_TOP + 1.5                 # lowest edge of row A's rings
    ROW_B = CH_BOT - 3.0                 # highest edge of row B's devices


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


def ring(x1, y1, x2, y2, kind, wide=0.41):
    """tap ring whose inner edge is the box; kind 'p' (ptap, psdm) or 'n' (ntap, nsdm)"""
    imp = "psdm" if kind == "p" else "nsdm"
    for (a, b, c, d) in ((x1 - wide, y1 - wide, x2 + wide, y1), (x1 - wide, y2, x2 + wide, y2 + wide),
                         (x1 - wide, y1, x1, y2), (x2, y1, x2 + wide, y2)):
        box("tap", a, b, c, d); box("li", a, b, c, d)
        box(imp, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        cuts("licon", a, b, c, d, 0.17, 0.33, 0.12)
    return (x1 - wide / 2, y1 - wide / 2, x2 + wide / 2, y2 + wide / 2)   # ring centre line


def strips(xs, y0, wf):
    """licon, li and mcon columns on the source/drain strips at xs of a diffusion y0..y0 + wf"""
    nl_ = max(1, int((wf - 0.12 + 0.17) // 0.34))
    ly0 = y0 + (wf - (nl_ * 0.17 + (nl_ - 1) * 0.17)) / 2
    nm = max(1, int((wf - 0.2 + 0.19) // 0.36))
    my0 = y0 + (wf - (nm * 0.17 + (nm - 1) * 0.19)) / 2
    for x in xs:
        for j in range(nl_):
            sq("licon", x, ly0 + 0.085 + j * 0.34, 0.085)
        box("li", x - 0.085, min(ly0 - 0.08, my0), x + 0.085, max(ly0 + nl_ * 0.34 - 0.17 + 0.08, my0 + nm * 0.36 - 0.19))
        for j in range(nm):
            sq("mcon", x, my0 + 0.085 + j * 0.36, 0.085)


def gate_contact(x, y):
    """poly pad at (x, y) up to met2"""
    box("poly", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sq("licon", x, y, 0.085); sq("npc", x, y, 0.185); sq("li", x, y, 0.165)
    sq("mcon", x, y, 0.085); v1(x, y)


def isolate(rx1, ry1, rx2, ry2):
    """isolated p-well around a p ring (outer edge given): deep n-well, n-well ring tied to vdd.
    Returns the right edge."""
    e = 2.1
    dx1, dy1, dx2, dy2 = rx1 - 0.41 - e, ry1 - 0.41 - e, rx2 + 0.41 + e, ry2 + 0.41 + e
    box("dnw", dx1, dy1, dx2, dy2)
    for (a, bb, c, dd) in ((dx1 - 0.5, dy1 - 0.5, dx2 + 0.5, dy1 + 1.1), (dx1 - 0.5, dy2 - 1.1, dx2 + 0.5, dy2 + 0.5),
                           (dx1 - 0.5, dy1 - 0.5, dx1 + 1.1, dy2 + 0.5), (dx2 - 1.1, dy1 - 0.5, dx2 + 0.5, dy2 + 0.5)):
        box("nwell", a, bb, c, dd)
    nr = ring(dx1 + 0.5, dy1 + 0.5, dx2 - 0.5, dy2 - 0.5, "n", 0.41)
    mc(nr[0], nr[1] + 0.6); v1(nr[0], nr[1] + 0.6); stub("vdd", nr[0], nr[1] + 0.6)
    return dx2 + 0.5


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
    strips(xs, y0, wf)
    dbar, sbar = y0 + wf + 1.05, y0 - 1.05
    for i, x in enumerate(xs):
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
        right = isolate(rx1, ry1, rx2, ry2)
    return right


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


def finish(name, ports):
    """draw the tracks over their stubs' extent, label the ports, check the stubs, write the GDS.
    Returns the number of clashes and the bounding box in um."""
    for net, (t0, t1) in TRACK_Y.items():
        xs = [s[2] for s in STUBS if s[0] == net] + [s[3] for s in STUBS if s[0] == net]
        if not xs and net not in ports:
            continue
        x1 = min(xs + [0.0]) - 0.3
        x2 = max(xs + [2.0]) + 0.3
        box("m2", x1, t0, x2, t1)
        if net in ports:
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
    print(f"{name}: writing build/gds/{name}.gds", flush=True)
    os.makedirs("build/gds", exist_ok=True)
    ly.write(f"build/gds/{name}.gds")
    return bad, bb.width() * ly.dbu, bb.height() * ly.dbu
