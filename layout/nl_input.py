# nl_input layout: the input stage of nesbit-ladder, drawn from the kit's
# PCells (library SG13_dev) one at a time, with straight metal drawn here.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/nl_input.py -rd out=build/gds/nl_input.gds
#
# Floorplan (architecture, Drawing the input stage), top to bottom: rhigh
# of the PMOS sources; PMOS sources (MPSX/MPSY interdigitated) in one n-well
# with the PMOS cascodes, replicas and CMFB loads; the input pair MN1X/MN1Y
# as a common centroid in two rows (ABBA over BAAB, dummies at both ends);
# Rin (ABBA) and Rf (ABBA x 5) of both sides, each group between dummies of
# its own length, the gate stoppers, and the CMFB sense resistors between
# rhigh dummies of their own size; NMOS cascodes, replicas and the
# CMFB pair (a small common centroid); NMOS sinks (interdigitated) and tail;
# rhigh of the NMOS sinks and tail. MIM capacitors in a column at the right
# edge. Taps: ptap1 / ntap1 strips along every transistor row.
#
# Wiring: every transistor row joins the fingers of each source/drain net by
# a Metal2 bus over the row and its gates by a poly strap under a Metal1 bar;
# every resistor row joins its heads by Metal1 legs to Metal2 buses beside
# the row. From each bus one straight Metal3 stub runs up or down into the
# channel next to the row, onto that net's Metal4 rail; the rails of one net
# in several channels meet on one Metal5 link at the right. The capacitors
# reach the links by TopMetal1 straps.
import os
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [pdk, pdk + "/pycell4klayout-api/source/python"]
import pya                # noqa: E402
OUT = globals().get("out", "build/gds/nl_input.gds")   # klayout -rd out=...
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# ---------------------------------------------------------------------------
# Sizes, as in cells/nl_input.spice (um). A resize is one line here.
#   MOS: (pcell, w, l, ng, m, d, g, s); w is the total of the ng fingers.
#   resistors: (pcell, w, l, b, m, a, b-node); capacitors: (w, l, top, bottom)
# ---------------------------------------------------------------------------
MOS = {
    "MN1X":  ("nmos", 1000, 2,   40, 1,  "fn",   "g1x", "tl"),
    "MN1Y":  ("nmos", 1000, 2,   40, 1,  "fp",   "g1y", "tl"),
    "MNT":   ("nmos", 4,    2,   1,  50, "tl",   "ibn", "stl"),
    "MPSX":  ("pmos", 8,    2,   1,  30, "fn",   "ibp", "spx"),
    "MPSY":  ("pmos", 8,    2,   1,  30, "fp",   "ibp", "spy"),
    "MPCFX": ("pmos", 40,   2,   1,  1,  "fn",   "vcf", "vdd"),
    "MPCFY": ("pmos", 40,   2,   1,  1,  "fp",   "vcf", "vdd"),
    "MPCX":  ("pmos", 20,   0.5, 1,  7,  "outn", "vpc", "fn"),
    "MPCY":  ("pmos", 20,   0.5, 1,  7,  "outp", "vpc", "fp"),
    "MNCX":  ("nmos", 8,    0.5, 1,  7,  "outn", "vnc", "dnx"),
    "MNCY":  ("nmos", 8,    0.5, 1,  7,  "outp", "vnc", "dny"),
    "MNSX":  ("nmos", 4,    2,   1,  7,  "dnx",  "ibn", "snx"),
    "MNSY":  ("nmos", 4,    2,   1,  7,  "dny",  "ibn", "sny"),
    "MPB2":  ("pmos", 20,   0.5, 1,  1,  "vpc",  "vpc", "spb"),
    "MNB1":  ("nmos", 16,   2,   1,  1,  "vpc",  "vnl", "vss"),
    "MNL":   ("nmos", 16,   2,   1,  1,  "vnl",  "vnl", "vss"),
    "MPL":   ("pmos", 8,    2,   1,  1,  "vnl",  "ibp", "spl"),
    "MNB2":  ("nmos", 8,    0.5, 1,  1,  "vnc",  "vnc", "snb"),
    "MPB1":  ("pmos", 8,    2,   1,  1,  "vnc",  "ibp", "spb1"),
    "MC1":   ("nmos", 20,   1,   1,  1,  "dc1",  "cmg", "tc"),
    "MC2":   ("nmos", 20,   1,   1,  1,  "vcf",  "vcm", "tc"),
    "MNCT":  ("nmos", 4,    2,   1,  4,  "tc",   "ibn", "stc"),
    "MPD1":  ("pmos", 40,   2,   1,  1,  "dc1",  "dc1", "vdd"),
    "MPD2":  ("pmos", 40,   2,   1,  1,  "vcf",  "vcf", "vdd"),
}
RES = {
    "RINP": ("rppd",  2,   46.2, 0, 1,  "inp",  "gx"),
    "RINN": ("rppd",  2,   46.2, 0, 1,  "inn",  "gy"),
    "RFP":  ("rppd",  2,   60,   9, 1,  "outn", "gx"),
    "RFN":  ("rppd",  2,   60,   9, 1,  "outp", "gy"),
    "RGX":  ("rppd",  4,   1,    0, 1,  "gx",   "g1x"),
    "RGY":  ("rppd",  4,   1,    0, 1,  "gy",   "g1y"),
    "RCG":  ("rppd",  2,   1,    0, 1,  "cms",  "cmg"),
    "RNT":  ("rhigh", 1,   35,   0, 50, "stl",  "vss"),
    "RPSX": ("rhigh", 1,   35,   0, 30, "vdd",  "spx"),
    "RPSY": ("rhigh", 1,   35,   0, 30, "vdd",  "spy"),
    "RNSX": ("rhigh", 1,   35,   0, 7,  "snx",  "vss"),
    "RNSY": ("rhigh", 1,   35,   0, 7,  "sny",  "vss"),
    "RPB":  ("rhigh", 1,   75,   0, 1,  "vdd",  "spb"),
    "RPL":  ("rhigh", 1,   35,   0, 1,  "vdd",  "spl"),
    "RNB":  ("rhigh", 1,   84,   0, 1,  "snb",  "vss"),
    "RPB1": ("rhigh", 1,   35,   0, 1,  "vdd",  "spb1"),
    "RSX":  ("rhigh", 0.5, 68,   9, 1,  "outp", "cms"),
    "RSY":  ("rhigh", 0.5, 68,   9, 1,  "outn", "cms"),
    "RNCT": ("rhigh", 1,   35,   0, 4,  "stc",  "vss"),
}
CAP = {
    "CFP1": (12,  12,  "outn", "gx"),
    "CFP2": (12,  12,  "gx",   "outn"),
    "CFN1": (12,  12,  "outp", "gy"),
    "CFN2": (12,  12,  "gy",   "outp"),
    "CSX1": (5.8, 5.8, "outp", "cms"),
    "CSX2": (5.8, 5.8, "cms",  "outp"),
    "CSY1": (5.8, 5.8, "outn", "cms"),
    "CSY2": (5.8, 5.8, "cms",  "outn"),
    "COX":  (36,  36,  "outp", "vss"),
    "COY":  (36,  36,  "outn", "vss"),
}
PORTS = "vdd vss inp inn outp outn vcm ibn ibp gx gy g1x g1y cms cmg".split()
# Nets whose wiring capacitance moves the input loop's phase margin: their
# rails and links get a quiet net or an empty track on each side.
SENSITIVE = "g1x g1y gx gy outp outn fn fp cms cmg".split()

# How each device is cut for the floorplan: fingers per PCell (MOS) or
# straight segments in series (resistors longer than their row).
FINGERS = {"MN1X": 10, "MN1Y": 10, "MNT": 25, "MPSX": 6, "MPSY": 6,
           "MPCFX": 5, "MPCFY": 5, "MPCX": 7, "MPCY": 7, "MNCX": 7,
           "MNCY": 7, "MNSX": 1, "MNSY": 1, "MPB2": 1, "MNB1": 2, "MNL": 2,
           "MNB2": 1, "MPL": 1, "MPB1": 1, "MC1": 1, "MC2": 1, "MNCT": 4,
           "MPD1": 5, "MPD2": 5}
# single devices cut into equal fingers (MC1/MC2: two of w/2 each, ABBA)
SPLIT_W = {"MNB1": 2, "MNL": 2, "MC1": 2, "MC2": 2, "MPCFX": 5, "MPCFY": 5, "MPD1": 5, "MPD2": 5}
SEGMENTS = {"RINP": 2, "RINN": 2, "RFP": 10, "RFN": 10, "RPB": 3, "RNB": 3}

# ---------------------------------------------------------------------------
# Layers and rules used by the drawing (um)
# ---------------------------------------------------------------------------
ly = pya.Layout()
ly.dbu = 0.001
LAY = {n: ly.layer(*ld) for n, ld in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0),
    "m1": (8, 0), "m1t": (8, 25), "m2": (10, 0), "v1": (19, 0),
    "m3": (30, 0), "v2": (29, 0), "m4": (50, 0), "v3": (49, 0),
    "m5": (67, 0), "v4": (66, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "extb": (111, 0)}.items()}
VIA = 0.19            # Via1..Via4 side
PAD = 0.40            # metal pad around a single via (area >= 0.144 um2)
BUS = 0.40            # Metal2 bus and Metal4 rail width
STUB = 0.30           # Metal3 stub width
PITCH = 1.0           # bus and rail pitch
GAP = 1.0             # gap between PCells in a row
LINKW, LINKP = 0.8, 2.0   # Metal5 links: width, pitch
TMW = 2.0             # TopMetal1 strap width

top = ly.create_cell("nl_input")


def pcell(name, **p):
    return ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in p.items()})


def um(v):
    return ("%.3fu" % v).rstrip("0").rstrip(".") if "." in "%.3f" % v else "%gu" % v


def res_equiv_l(kind, w, l, b, n):
    """Length of each of n straight segments in series with the resistance
    of one PCell (w, l, b): the kit model's leff = (b+1) l + (2 w / 1.85 + 0.18) b
    with a head of rz / w at each end (rppd 35, rhigh 80 Ohm um)."""
    rsh, rz, dw = {"rppd": (260.0, 35.0, 0.006), "rhigh": (1360.0, 80.0, -0.04)}[kind]
    weff = w + dw
    leff = (b + 1) * l + (2 / 1.85 * weff + 0.18) * b
    r = rsh * leff / weff + 2 * rz / w
    return round(((r / n) - 2 * rz / w) * weff / rsh, 2)


# ---------------------------------------------------------------------------
# Shapes are kept per row ("band") in the row's own frame and per net, so
# that a check here finds two nets touching before DRC and LVS do.
# ---------------------------------------------------------------------------
class Band:
    def __init__(self, name, nwell=False):
        self.name, self.nwell = name, nwell
        self.shapes = []      # (layer, net, x1, y1, x2, y2)
        self.insts = []       # (cell, x, y, rot)
        self.stubs = []       # (net, x, y, "up"|"down")
        self.labels = {}      # net -> (x, y) on Metal1
        self.x = 0.0
        self.y = 0.0          # set when the bands are stacked
        self.ylo, self.yhi = 0.0, 0.0

    def box(self, layer, net, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(v / 0.005) * 0.005 for v in (x1, y1, x2, y2))
        self.shapes.append((layer, net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        self.ylo, self.yhi = min(self.ylo, y1, y2), max(self.yhi, y1, y2)

    def via(self, layer, net, x, y, lo, hi):
        x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
        h = VIA / 2
        self.box(layer, net, x - h, y - h, x + h, y + h)
        for m in (lo, hi):
            self.box(m, net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def label(self, net, x, y):
        self.labels.setdefault(net, (x, y))


def m1_boxes(cell, layer="m1"):
    r = pya.Region(cell.begin_shapes_rec(LAY[layer])).merged()
    return [p.bbox().to_dtype(ly.dbu) for p in r.each()]


def place(band, cell, x, y, rot=0):
    band.insts.append((cell, x, y, rot))
    bb = cell.dbbox().transformed(pya.DTrans(rot, False, x, y))
    band.ylo, band.yhi = min(band.ylo, bb.bottom), max(band.yhi, bb.top)
    return bb


# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
def mos_items(name, parts=None):
    """PCell pieces of one device: list of (pcell, wf, l, ng, d, g, s)."""
    kind, w, l, ng, m, d, g, s = MOS[name]
    wf = w / ng / SPLIT_W.get(name, 1)
    total = ng * m * SPLIT_W.get(name, 1)
    per = FINGERS[name]
    assert total % per == 0, name
    return [(kind, wf, l, per, d, g, s, name)] * (total // per)


def dummy(kind, wf, l, ng=1):
    rail = "vdd" if kind == "pmos" else "vss"
    return (kind, wf, l, ng, rail, rail, rail, "dummy")


def mos_row(band, clusters, up=(), x0=0.0):
    """clusters: lists of PCell pieces; the pieces of one cluster abut at GAP
    and share their buses. Nets in `up` leave upwards, the rest downwards;
    gates always leave upwards."""
    x = x0
    for items in clusters:
        strips, gates = [], []
        for (kind, wf, l, ng, d, g, s, tag) in items:
            c = pcell(kind, w=um(wf * ng), l=um(l), ng=ng)
            bb = place(band, c, x - c.dbbox().left, 0)
            dx = x - c.dbbox().left
            st = sorted((b.moved(dx, 0) for b in m1_boxes(c)), key=lambda b: b.left)
            assert len(st) == ng + 1, (tag, len(st))
            for i, b in enumerate(st):
                net = s if i % 2 == 0 else d
                strips.append((net, b))
                band.box("m1", net, b.left, b.bottom, b.right, b.top)
            pl = sorted((b.moved(dx, 0) for b in m1_boxes(c, "poly")), key=lambda b: b.left)
            gates.append((g, pl))
            x = bb.right + GAP
        draw_gates(band, gates)
        draw_buses(band, strips, up)
        band.cluster_right = x
    return x


def draw_gates(band, gates):
    """Poly strap over each PCell's fingers, contacts, and one Metal1 bar per
    run of PCells with the same gate net; one stub up from each bar."""
    runs = []
    for g, pl in gates:
        ytop = max(b.top for b in pl)
        x1, x2 = pl[0].left, pl[-1].right
        band.box("poly", g, x1, ytop - 0.08, x2, ytop + 0.42)
        for b in pl:
            cx = b.center().x
            band.box("cont", g, cx - 0.08, ytop + 0.12, cx + 0.08, ytop + 0.28)
        if runs and runs[-1][0] == g and abs(runs[-1][3] - ytop) < 1e-6:
            runs[-1][2] = x2
            runs[-1][4].extend(b.center().x for b in pl)
        else:
            runs.append([g, x1, x2, ytop, [b.center().x for b in pl]])
    band.gate_runs = getattr(band, "gate_runs", []) + runs
    for g, x1, x2, ytop, xs in runs:
        band.box("m1", g, x1, ytop + 0.07, x2, ytop + 0.47)
        band.label(g, (x1 + x2) / 2, ytop + 0.27)


def draw_buses(band, strips, up):
    """One Metal2 bus per source/drain net over the row (levels from the
    bottom, PITCH apart), a via on every strip of that net, and one stub."""
    nets = []
    for net, _ in strips:
        if net not in nets:
            nets.append(net)
    hmin = min(b.height() for _, b in strips)
    ybot = min(b.bottom for _, b in strips)
    assert len(nets) == 1 or (hmin - 1.0) / (len(nets) - 1) >= 0.8, (band.name, nets, hmin)
    # sources low, drains high: keep the given order (first net lowest)
    for k, net in enumerate(nets):
        y = ybot + 0.5 + k * (hmin - 1.0) / max(1, len(nets) - 1) if len(nets) > 1 else ybot + hmin / 2
        xs = [b.center().x for n, b in strips if n == net]
        for cx in xs:
            band.via("v1", net, cx, y, "m1", "m2")
        band.box("m2", net, xs[0] - BUS / 2, y - BUS / 2, xs[-1] + BUS / 2, y + BUS / 2)
        band.label(net, xs[0], y)
        band.stubs.append((net, xs[len(xs) // 2], y, "up" if net in up else "down"))


# ---------------------------------------------------------------------------
# Resistor rows: unit PCells side by side, all the same orientation
# ---------------------------------------------------------------------------
def res_items(name):
    kind, w, l, b, m, a, bn = RES[name]
    n = SEGMENTS.get(name, 1)
    if n == 1:
        return [(kind, w, l, b, a, bn, name)] * m
    ls = res_equiv_l(kind, w, l, b, n)
    nodes = [a] + ["%s_%d" % (name.lower(), i) for i in range(1, n)] + [bn]
    # alternate the ends so that neighbouring segments share a head side
    out = []
    for i in range(n):
        ta, tb = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
        out.append((kind, w, ls, 0, ta, tb, name))
    return out


def res_dummy(kind, w, l, b=0):
    return (kind, w, l, b, "vss", "vss", "dummy")


def res_row(band, items, pitch_gap=1.0, x0=0.0):
    """items: (pcell, w, l, b, top-net, bottom-net, tag). Straight PCells
    (b even) have a head at each end; the top heads join on buses above
    the row (leaving up), the bottom heads on buses below (leaving down).
    A serpentine with b odd has both heads at the bottom (left, right)."""
    x = x0
    heads = {"top": [], "bot": []}
    for (kind, w, l, b, ta, tb, tag) in items:
        c = pcell(kind, w=um(w), l=um(l), b=b)
        dx = x - c.dbbox().left
        bb = place(band, c, dx, 0)
        hs = sorted((h.moved(dx, 0) for h in m1_boxes(c)), key=lambda h: (h.bottom, h.left))
        assert len(hs) == 2, tag
        if b % 2 == 0:
            pair = (("bot", tb, hs[0]), ("top", ta, hs[1]))
        else:
            pair = (("bot", ta, hs[0]), ("bot", tb, hs[1]))
        for side, net, h in pair:
            heads[side].append((net, h))
            band.box("m1", net, h.left, h.bottom, h.right, h.top)
        # Magic needs EXTBlock over rppd and rhigh, and nSD over rhigh: the
        # kit's KLayout PCells draw both (a wider nSD than the PCell's pSD
        # breaks Rhi.b), so the script only checks that they are there
        for lay in ("extb",) + (("nsd",) if kind == "rhigh" else ()):
            assert not pya.Region(c.begin_shapes_rec(LAY[lay])).is_empty(), (tag, lay)
        x = bb.right + pitch_gap
    for side, hl in heads.items():
        if not hl:
            continue
        sign = 1 if side == "top" else -1
        edge = max(h.top for _, h in hl) if side == "top" else min(h.bottom for _, h in hl)
        nets = []
        for net, _ in hl:
            if net not in nets:
                nets.append(net)
        # interval colouring: nets whose heads do not overlap share a level
        levels = []
        for net in nets:
            xs = [h.center().x for n, h in hl if n == net]
            lo, hi = min(xs) - 1.0, max(xs) + 1.0
            for k, lev in enumerate(levels):
                if all(hi < a or lo > b for a, b in lev):
                    lev.append((lo, hi))
                    break
            else:
                k = len(levels)
                levels.append([(lo, hi)])
            y = edge + sign * (0.8 + k * PITCH)
            for net2, h in hl:
                if net2 != net:
                    continue
                cx = h.center().x
                y0 = h.center().y
                band.box("m1", net, cx - 0.15, min(y0, y), cx + 0.15, max(y0, y))
                band.via("v1", net, cx, y, "m1", "m2")
            band.box("m2", net, min(xs) - BUS / 2, y - BUS / 2, max(xs) + BUS / 2, y + BUS / 2)
            band.label(net, xs[0], h.center().y)
            band.stubs.append((net, xs[len(xs) // 2], y, "up" if side == "top" else "down"))
    return x


def tap_strip(band, kind, x1, x2, y, net, side):
    """A ptap1/ntap1 strip 1 um high along a row (rotated PCell), with a
    stub leaving on `side` at the strip's right end."""
    length = round(x2 - x1, 1)
    c = pcell(kind, w="1u", l=um(length))
    # R90: (x, y) -> (-y, x); the strip then runs along x
    place(band, c, x1 + length, y, 1)
    m1 = [b.transformed(pya.DTrans(1, False, x1 + length, y)) for b in m1_boxes(c)][0]
    band.box("m1", net, m1.left, m1.bottom, m1.right, m1.top)
    cx = m1.right - 0.5
    band.via("v1", net, cx, m1.center().y, "m1", "m2")
    band.stubs.append((net, cx, m1.center().y, side))
    return m1


# ---------------------------------------------------------------------------
# The floorplan
# ---------------------------------------------------------------------------
def interleave(a, b, pattern):
    out, ia, ib = [], iter(a), iter(b)
    for p in pattern:
        out.append(next(ia) if p == "A" else next(ib))
    return out


bands = []

# 1. rhigh of the PMOS sources and the vpc/vnc replicas: vdd on top
b1 = Band("rhigh_p")
px = res_items("RPSX")
py = res_items("RPSY")
items = [res_dummy("rhigh", 1, 35)] + res_items("RPB1") + res_items("RPL") + \
    interleave(px, py, "ABBA" * (len(px) // 2)) + res_items("RPB") + [res_dummy("rhigh", 1, 35)]
res_row(b1, items)
bands.append(b1)

# 2. PMOS sources, interdigitated, with MPB1 and MPL (the replicas' ibp
#    copies); ntap strip on top
b2 = Band("pmos_src", nwell=True)
sx, sy = mos_items("MPSX"), mos_items("MPSY")
mos_row(b2, [[dummy("pmos", 8, 2)] + interleave(sx, sy, "ABABABABAB") + [dummy("pmos", 8, 2)],
             mos_items("MPB1") + mos_items("MPL")],
        up=("spx", "spy", "spb1", "spl", "vdd"))
bands.append(b2)

# 3. PMOS cascodes, CMFB share, replica and CMFB loads
b3 = Band("pmos_casc", nwell=True)
mos_row(b3, [mos_items("MPCX") + mos_items("MPCY"),
             mos_items("MPB2"),
             mos_items("MPCFX") + mos_items("MPCFY"),
             mos_items("MPD1") + mos_items("MPD2")],
        up=("fn", "fp", "vdd"))
bands.append(b3)

# 4, 5. input pair, common centroid: ABBA over BAAB, dummies at both ends
ax, ay = mos_items("MN1X"), mos_items("MN1Y")
b4 = Band("pair_a")
mos_row(b4, [[dummy("nmos", 25, 2, 2)] + [ax[0], ay[0], ay[1], ax[1]] + [dummy("nmos", 25, 2, 2)]],
        up=("fn", "fp"))
bands.append(b4)
b5 = Band("pair_b")
mos_row(b5, [[dummy("nmos", 25, 2, 2)] + [ay[2], ax[2], ax[3], ay[3]] + [dummy("nmos", 25, 2, 2)]],
        up=("tl",))
bands.append(b5)

# 6. Rin (ABBA) and Rf (ABBA x 5) of both sides, each group between dummies
#    of its own length; gate stoppers; CMFB sense resistors between dummies
b6 = Band("rppd")
ip, in_ = res_items("RINP"), res_items("RINN")
li = ip[0][2]
xr = res_row(b6, [res_dummy("rppd", 2, li)] + interleave(ip, in_, "ABBA") + [res_dummy("rppd", 2, li)])
fp_, fn_ = res_items("RFP"), res_items("RFN")
lf = fp_[0][2]
xr = res_row(b6, [res_dummy("rppd", 2, lf)] + interleave(fp_, fn_, "ABBA" * 5) + [res_dummy("rppd", 2, lf)],
             x0=xr + 2)
xr = res_row(b6, res_items("RGX") + res_items("RGY") + res_items("RCG"), x0=xr + 2)
ds = res_dummy(*RES["RSX"][:4])
res_row(b6, [ds] + res_items("RSX") + res_items("RSY") + [ds], x0=xr + 2)
bands.append(b6)

# 7. NMOS cascodes, the vnc replica, the vpc replica's sink and its local
#    mirror (MNB1 beside MNL), and the CMFB pair (ABBA, dummies)
b7 = Band("nmos_casc")
c1, c2 = mos_items("MC1"), mos_items("MC2")
mos_row(b7, [mos_items("MNCX") + mos_items("MNCY"),
             mos_items("MNB2"),
             mos_items("MNB1") + mos_items("MNL"),
             [dummy("nmos", 10, 1)] + [c1[0], c2[0], c2[1], c1[1]] + [dummy("nmos", 10, 1)]],
        up=("outn", "outp", "vnc", "vnl", "dc1", "vcf"))
bands.append(b7)

# 8. NMOS sinks (interdigitated), tail and CMFB tail
b8 = Band("nmos_sink")
mos_row(b8, [[dummy("nmos", 4, 2)], interleave(mos_items("MNSX"), mos_items("MNSY"), "AB" * 7),
             [dummy("nmos", 4, 2)],
             mos_items("MNT"),
             mos_items("MNCT")],
        up=("dnx", "dny", "tl", "tc"))
bands.append(b8)

# 9. rhigh of the NMOS sinks, tail, replicas: vss at the bottom
b9 = Band("rhigh_n")
nx, ny = res_items("RNSX"), res_items("RNSY")
items = [res_dummy("rhigh", 1, 35)] + interleave(nx, ny, "AB" * 7) + res_items("RNT") + \
    res_items("RNCT") + res_items("RNB") + [res_dummy("rhigh", 1, 35)]
res_row(b9, items)
bands.append(b9)

# ---------------------------------------------------------------------------
# Gate stubs, taps, wells
# ---------------------------------------------------------------------------
def gate_stubs(band):
    ups = [(n, x) for n, x, y, d in band.stubs if d == "up"]
    for g, x1, x2, ytop, xs in band.gate_runs:
        yb = ytop + 0.27
        same = [x for n, x in ups if n == g and x1 - 0.2 <= x <= x2 + 0.2]
        if same:   # an up stub of the same net crosses the bar: join there
            band.box("m1", g, min(x1, same[0]), ytop + 0.07, max(x2, same[0]), ytop + 0.47)
            band.via("v1", g, same[0], yb, "m1", "m2")
            band.via("v2", g, same[0], yb, "m2", "m3")
            continue
        others = [x for n, x in ups if n != g]
        best = max(xs, key=lambda cx: min([abs(cx - o) for o in others] + [99]))
        band.via("v1", g, best, yb, "m1", "m2")
        band.stubs.append((g, best, yb, "up"))


NTAP_BANDS = {"pmos_src": ("top",), "pmos_casc": ("top", "bot")}
PTAP_BANDS = {"pair_a": ("top", "bot"), "pair_b": ("bot",), "nmos_casc": ("top", "bot"),
              "nmos_sink": ("bot",)}
for b in bands:
    if hasattr(b, "gate_runs"):
        gate_stubs(b)
    sides = NTAP_BANDS.get(b.name) or PTAP_BANDS.get(b.name) or ()
    kind, net = ("ntap1", "vdd") if b.name in NTAP_BANDS else ("ptap1", "vss")
    x1 = min(s[2] for s in b.shapes) - 1.0
    x2 = max(s[4] for s in b.shapes) + 3.0
    lo, hi = b.ylo, b.yhi
    if "top" in sides:
        tap_strip(b, kind, x1, x2, hi + 0.8, net, "up")
    if "bot" in sides:
        tap_strip(b, kind, x1, x2, lo - 1.8, net, "down")

# ---------------------------------------------------------------------------
# Channels and rails; stack the bands from the bottom up
# ---------------------------------------------------------------------------
cap_nets = {n for c in CAP.values() for n in c[2:]}
count = {}
for b in bands:
    for s in b.stubs:
        count[s[0]] = count.get(s[0], 0) + 1
need = {n for n, k in count.items() if k > 1 or n in PORTS or n in cap_nets}
for b in bands:
    b.stubs = [s for s in b.stubs if s[0] in need]

def spread(nets):
    """Order tracks so that no two sensitive nets are neighbours: quiet nets
    between them where there are enough, else an empty track (None)."""
    sens = [n for n in nets if n in SENSITIVE]
    quiet = [n for n in nets if n not in SENSITIVE]
    out = []
    for n in sens:
        if out and out[-1] in SENSITIVE:
            out.append(quiet.pop(0) if quiet else None)
        out.append(n)
    return out + quiet


nb = len(bands)
chan = []   # channel k lies above band k (k = nb: below the last band)
for k in range(nb + 1):
    upper = [] if k == 0 else spread(sorted({s[0] for s in bands[k - 1].stubs if s[3] == "down"}))
    lower = [] if k == nb else spread(sorted({s[0] for s in bands[k].stubs if s[3] == "up"}))
    chan.append((upper, lower))

y = 0.0
chan_y = [None] * (nb + 1)
for k in range(nb, -1, -1):
    upper, lower = chan[k]
    h = (len(upper) + len(lower)) * PITCH + 2.0
    chan_y[k] = (y, y + h)
    y += h
    if k > 0:
        b = bands[k - 1]
        b.y = y - b.ylo
        y += b.yhi - b.ylo

rails = {}   # (k, net, half) -> [y, xmin, xmax]
for k, (upper, lower) in enumerate(chan):
    y0, y1 = chan_y[k]
    for i, n in enumerate(lower):
        if n:
            rails[(k, n, "lo")] = [y0 + 1.0 + i * PITCH, 1e9, -1e9]
    for i, n in enumerate(upper):
        if n:
            rails[(k, n, "up")] = [y1 - 1.0 - i * PITCH, 1e9, -1e9]

W = Band("wires")   # shapes in absolute coordinates
for k, b in enumerate(bands):
    for net, x, yl, d in b.stubs:
        ya = b.y + yl
        r = rails[(k, net, "lo")] if d == "up" else rails[(k + 1, net, "up")]
        W.via("v2", net, x, ya, "m2", "m3")
        W.box("m3", net, x - STUB / 2, min(ya, r[0]) - 0.2, x + STUB / 2, max(ya, r[0]) + 0.2)
        W.via("v3", net, x, r[0], "m3", "m4")
        r[1], r[2] = min(r[1], x), max(r[2], x)

# links: nets on more than one rail, or on a capacitor
per_net = {}
for (k, n, h), r in rails.items():
    per_net.setdefault(n, []).append(r)
order = spread(sorted(n for n in per_net if len(per_net[n]) > 1 or n in cap_nets))
linked = [n for n in order if n]
# the links and the capacitors sit right of the narrow middle rows (from the
# PMOS cascodes to the NMOS cascodes); the wide rows pass under the links
NARROW = ("pmos_casc", "pair_a", "pair_b", "rppd", "nmos_casc")
mid = [b for b in bands if b.name in NARROW]
xl0 = max(max(s[4] for s in b.shapes) for b in mid) + 6.0
xlink = {n: xl0 + i * LINKP for i, n in enumerate(order) if n}
for (k, n, h), r in rails.items():
    if n in xlink:
        r[1], r[2] = min(r[1], xlink[n]), max(r[2], xlink[n])
        W.via("v4", n, xlink[n], r[0], "m4", "m5")
    W.box("m4", n, r[1] - 0.3, r[0] - BUS / 2, r[2] + 0.3, r[0] + BUS / 2)
link_span = {n: [min(r[0] for r in per_net[n]), max(r[0] for r in per_net[n])] for n in linked}

# ---------------------------------------------------------------------------
# MIM capacitors: one column at the right edge, TopMetal1 straps to links
# ---------------------------------------------------------------------------
def tv1(band, net, x, y):
    band.box("tv1", net, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    band.box("m5", net, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    band.box("tm1", net, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


xc = xl0 + len(order) * LINKP + 6.0
yc = max(b.y + b.yhi for b in mid)
ystop = min(b.y + b.ylo for b in mid)
for name in ("COX", "CFP1", "CFP2", "CSX1", "CSX2", "CSY1", "CSY2", "CFN1", "CFN2", "COY"):
    w, l, tnet, bnet = CAP[name]
    c = pcell("cmim", w=um(w), l=um(l))
    bb = c.dbbox()
    yb = yc - bb.height()
    W.insts.append((c, xc - bb.left, yb - bb.bottom, 0))
    mim = pya.DBox(xc - bb.left, yb - bb.bottom, xc - bb.left + w, yb - bb.bottom + l)
    # top plate: strap from the plate's TopMetal1 to the link
    ys = mim.center().y
    W.box("tm1", tnet, xlink[tnet] - 1.0, ys - TMW / 2, mim.left + 1.0, ys + TMW / 2)
    tv1(W, tnet, xlink[tnet], ys)
    # bottom plate: Metal5 tab below the plate, TopVia1, strap to the link
    yt = yb - 2.5
    W.box("m5", bnet, xc + 0.2, yt - 1.0, xc + 2.2, yb + 0.6)
    tv1(W, bnet, xc + 1.2, yt)
    W.box("tm1", bnet, xlink[bnet] - 1.0, yt - TMW / 2, xc + 2.2, yt + TMW / 2)
    tv1(W, bnet, xlink[bnet], yt)
    for n, yy in ((tnet, ys), (bnet, yt)):
        link_span[n] = [min(link_span.get(n, [yy, yy])[0], yy), max(link_span.get(n, [yy, yy])[1], yy)]
    yc = yt - 1.0 - 3.0
    assert yc > ystop, "the capacitor column is taller than the middle rows"
for n in linked:
    lo, hi = link_span[n]
    W.box("m5", n, xlink[n] - LINKW / 2, lo - 0.5, xlink[n] + LINKW / 2, hi + 0.5)

# ---------------------------------------------------------------------------
# N-well over the PMOS rows; write everything; label the ports
# ---------------------------------------------------------------------------
nw = [b for b in bands if b.nwell]
if nw:
    x1 = min(min(s[2] for s in b.shapes) for b in nw) - 1.5
    x2 = max(max(s[4] for s in b.shapes) for b in nw) + 1.5
    W.box("nwell", "vdd", x1, min(b.y + b.ylo for b in nw) - 0.5, x2, max(b.y + b.yhi for b in nw) + 0.5)

allshapes = []
for b in bands + [W]:
    dy = b.y if b is not W else 0.0
    for cell, x, yy, rot in b.insts:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, x, yy + dy)))
    for (layer, net, x1, y1, x2, y2) in b.shapes:
        top.shapes(LAY[layer]).insert(pya.DBox(x1, y1 + dy, x2, y2 + dy))
        allshapes.append((layer, net, pya.DBox(x1, y1 + dy, x2, y2 + dy)))
for net in PORTS:
    for b in bands:
        if net in b.labels:
            x, yy = b.labels[net]
            top.shapes(LAY["m1t"]).insert(pya.DText(net, x, yy + b.y))
            break
    else:
        raise SystemExit("no label place for port " + net)

# ---------------------------------------------------------------------------
# A check of the drawing itself: shapes of two nets on one layer closer
# than the layer's spacing (shorts included) stop the script.
# ---------------------------------------------------------------------------
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64, "poly": 0.18}
bad = 0
for layer, space in SPACE.items():
    regs = {}
    for (l, n, bx) in allshapes:
        if l == layer and n is not None:
            regs.setdefault(n, pya.Region()).insert(bx.to_itype(ly.dbu))
    nets = sorted(regs)
    grown = {n: regs[n].merged().sized(int(space / 2 / ly.dbu) - 1) for n in nets}
    for i, a in enumerate(nets):
        for bnet in nets[i + 1:]:
            hit = grown[a] & grown[bnet]
            if not hit.is_empty():
                bad += 1
                print("too close on %s: %s / %s at %s" % (layer, a, bnet, hit.bbox().to_dtype(ly.dbu)))
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
ly.write(OUT)
for b in bands:
    print("  %-10s x %.1f..%.1f  y %.1f..%.1f" % (b.name, min(s[2] for s in b.shapes), max(s[4] for s in b.shapes), b.y + b.ylo, b.y + b.yhi))
print("nl_input: %.1f x %.1f um, %d spacing faults" % (top.dbbox().width(), top.dbbox().height(), bad))
if bad:
    sys.exit(1)
