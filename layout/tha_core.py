import os
import sys

import gdstk

# sizes in um, as in cells/tha_inbuf.spice and cells/tha_sef.spice
RT = (8.0, 1.28)    # termination rppd w, l, one a side
CT = 36.0           # centre-tap cap_cmim, square
RM = (4.0, 1.51)    # main pair degeneration rppd
RC = (2.0, 3.08)    # comp pair degeneration rppd
RL = (8.0, 2.29)    # load rppd
RB = (2.0, 2.18)    # follower base rppd
RS = (4.0, 2.0)     # damping rsil
CH = 11.5           # hold capacitor unit, square
CFF = 2.3           # feedthrough cap, square

# single-emitter npn13G2 cells a side, and hold capacitor units a side
N_MAIN, N_COMP, N_CAS = 4, 2, 4
N_QF, N_STEER = 3, 2
N_CH = 4

# matched resistors are drawn as parallel segments, interleaved A B B A;
# LVS merges them back into the schematic's one device
SEG = 2

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tha_core.gds"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "cont": (6, 0), "sal": (28, 0),
    "ext": (111, 0), "polyres": (128, 0), "heatres": (52, 0), "res": (24, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "mim": (36, 0), "vmim": (129, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]
# cut: size, space, enclosure
CUT = {"cont": (0.16, 0.20, 0.07), "v1": (0.19, 0.29, 0.05), "v2": (0.19, 0.29, 0.05),
       "v3": (0.19, 0.29, 0.05), "v4": (0.19, 0.29, 0.05), "tv1": (0.42, 0.42, 0.42),
       "vmim": (0.42, 0.84, 0.36)}
PX = 5.8            # npn pitch: neighbours share one side of the substrate ring
GAP = 0.4           # lane to lane
GRID = 0.005

lib = gdstk.Library("tha_core", unit=1e-6, precision=1e-9)
kit = {c.name: c for c in gdstk.read_gds(KIT).cells}
NPN = kit["npn13G2"]
for c in [NPN] + NPN.dependencies(True):
    lib.add(c)
top = lib.new_cell("tha_core")


def snap(v):
    return round(v / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cuts(name, x0, y0, x1, y1):
    a, sp, e = CUT[name]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = int((x1 - x0 - 2 * e + sp) / (a + sp) + 1e-6)
    ny = int((y1 - y0 - 2 * e + sp) / (a + sp) + 1e-6)
    assert nx > 0 and ny > 0, (name, x0, y0, x1, y1)
    ox = snap((x0 + x1 - nx * (a + sp) + sp) / 2)
    oy = snap((y0 + y1 - ny * (a + sp) + sp) / 2)
    for i in range(nx):
        for j in range(ny):
            box(name, ox + i * (a + sp), oy + j * (a + sp), ox + i * (a + sp) + a, oy + j * (a + sp) + a)


def stack(lo, hi, x0, y0, x1, y1):
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        box(METALS[k], x0, y0, x1, y1)
    for k in range(i, j):
        cuts(CUTS[k], x0, y0, x1, y1)


def port(layer, name, x, y):
    num = LAYER[layer][0]
    top.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), layer=num, datatype=2))
    top.add(gdstk.Label(name, (snap(x), snap(y)), layer=num, texttype=2))


# lanes: horizontal Metal3 tracks in the channels between device rows
LANE = {}


def channel(name, y, lanes):
    """lanes bottom to top as (width, net, net, ...); returns the top"""
    for width, *nets in lanes:
        # a lane with no net only widens the gap
        for net in nets:
            LANE[(name, net)] = [y, y + width, None, None]
        y += width + GAP
    return y - GAP


def reach(chan, net, x0, x1):
    lane = LANE[(chan, net)]
    lane[2] = min(x0, x1) if lane[2] is None else min(lane[2], x0, x1)
    lane[3] = max(x0, x1) if lane[3] is None else max(lane[3], x0, x1)
    return lane


def stub(layer, chan, net, x0, x1, y, vias=None):
    """a vertical stub from y into its lane, with the vias down from Metal3
    (only over vias = (x0, x1) where the stub must keep clear of others)"""
    y0, y1 = reach(chan, net, x0, x1)[:2]
    box(layer, x0, y, x1, y1 if y < y0 else y0)
    v0, v1 = vias or (x0, x1)
    stack(layer, "m3", v0, y0, v1, y1)


def vertical(x, w, net, chans, ends=()):
    """a Metal4 line joining one net's lanes in several channels"""
    ys = list(ends)
    for chan in chans:
        y0, y1 = reach(chan, net, x - w / 2, x + w / 2)[:2]
        cuts("v3", x - w / 2, y0, x + w / 2, y1)
        ys += [y0, y1]
    box("m4", x - w / 2, min(ys), x + w / 2, max(ys))


# devices
CENTRES = {}


def place(group, kind, x, y):
    CENTRES.setdefault(group, {}).setdefault(kind, []).append((x, y))


def npn(x, y, flip, mirror, nets, up, down):
    """one npn13G2 from the kit; C and E stubs go to the channel on the
    collector side, B to the other; the substrate ring is tied to gnd"""
    rot = 3.141592653589793 if mirror else 0
    top.add(gdstk.Reference(NPN, (x, y), rotation=rot, x_reflection=flip != mirror))
    s, m = (-1 if flip else 1), (-1 if mirror else 1)
    cside, bside = (up, down) if not flip else (down, up)
    c, b, e = nets
    # collector: vias up from the bar, then Metal2 beside the emitter's
    box("m1", x + m * 0.3, y + s * 1.01, x + m * 0.925, y + s * 2.7)
    cuts("v1", x + m * 0.3, y + s * 1.06, x + m * 0.925, y + s * 2.7)
    stub("m2", cside, c, x + m * 0.3, x + m * 0.925, y + s * 1.06)
    stub("m2", cside, e, x - m * 0.925, x - m * 0.3, y)
    bx = (-0.925, -0.35) if not flip else (0.35, 0.925)
    stub("m1", bside, b, x + m * bx[0], x + m * bx[1], y - s * 1.14)
    # ring ties: contacts on the sides, and on the ends clear of the stubs
    for xs in (x - 2.9, x + 2.9):
        cuts("cont", xs - 0.2, y + s * -3.05, xs + 0.2, y + s * 3.5)
        box("m1", xs - 0.2, y + s * -3.1, xs + 0.2, y + s * 3.55)
    for yy, pieces in ((3.08, ((-2.6, 2.6),)),
                       (-3.13, ((-2.6, -1.225), (-0.05, 2.6)) if not flip else ((-2.6, 0.05), (1.225, 2.6)))):
        for p0, p1 in pieces:
            cuts("cont", x + m * p0, y + s * yy, x + m * p1, y + s * (yy + 0.5))
            box("m1", x + m * (p0 - 0.5 if p0 < -2 else p0), y + s * (yy + 0.05),
                x + m * (p1 + 0.5 if p1 > 2 else p1), y + s * (yy + 0.45))


def ring_strips(xs, y0, y1):
    """gnd Metal1 across a channel, joining the rings of two rows"""
    for x in xs:
        box("m1", x - 0.2, y0, x + 0.2, y1)


def npn_rows(xs, rows, types, up_down, mirror=False):
    for (y, flip, kinds), (up, down) in zip(rows, up_down):
        for x, k in zip(xs, kinds):
            if k is None:
                continue
            npn(x, y, flip, mirror, types[k][1], up, down)
            place(types[k][0], k, x, y)


def rppd(x, y, w, l):
    """body from (x, y), w wide, l long upwards; Metal1 heads below and above"""
    box("poly", x, y - 0.43, x + w, y + l + 0.43)
    for yc in (y - 0.36, y + l + 0.2):
        box("cont", x + 0.07, yc, x + w - 0.07, yc + 0.16)
    for ym in (y - 0.43, y + l + 0.13):
        box("m1", x + 0.02, ym, x + w - 0.02, ym + 0.3)
    box("psd", x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    box("ext", x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    for layer in ("sal", "ext"):
        box(layer, x - 0.2, y, x + w + 0.2, y + l)
    for layer in ("polyres", "heatres"):
        box(layer, x, y, x + w, y + l)
    return (y - 0.43, y - 0.13), (y + l + 0.13, y + l + 0.43)


def rsil(x, y, w, l):
    box("poly", x, y - 0.35, x + w, y + l + 0.35)
    for yc in (y - 0.28, y + l + 0.12):
        box("cont", x + 0.07, yc, x + w - 0.07, yc + 0.16)
    for ym in (y - 0.33, y + l + 0.07):
        box("m1", x + 0.02, ym, x + w - 0.02, ym + 0.26)
    box("ext", x - 0.18, y - 0.53, x + w + 0.18, y + l + 0.53)
    for layer in ("polyres", "heatres", "res"):
        box(layer, x, y, x + w, y + l)
    return (y - 0.33, y - 0.07), (y + l + 0.07, y + l + 0.33)


def cmim(x, y, w, l):
    """MIM from (x, y); Metal5 bottom plate, TopMetal1 top plate at least 1.64 wide"""
    box("mim", x, y, x + w, y + l)
    box("m5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    cuts("vmim", x, y, x + w, y + l)
    i0 = min(0.08, (w - 1.64) / 2)
    j0 = min(0.08, (l - 1.64) / 2)
    box("tm1", x + i0, y + j0, x + w - i0, y + l - j0)


def interleaved(group, x0, y, w, l, names, gap=1.0, draw=rppd):
    """one row of resistor segments; names left to right; returns heads"""
    heads = {}
    x = x0
    for name in names:
        bottom, top_ = draw(x, y, w, l)
        heads.setdefault(name, []).append((x, bottom, top_))
        place(group, name, x + w / 2, y + l / 2)
        x += w + gap
    return heads


def alternate(a, b, n):
    return [a if i % 2 == 0 else b for i in range(n)]


def abba(a, b, n):
    """A B B A for n segments of each (n even)"""
    half = alternate(a, b, n)
    return half + half[::-1]


def rowpair(a, b, n):
    """A B A B over B A B A"""
    return alternate(a, b, n), alternate(b, a, n)


def clear(x0, x1, keepouts):
    """the widest part of x0..x1 outside the keep-outs"""
    parts = [(x0, x1)]
    for k0, k1 in keepouts:
        parts = [q for a, b in parts for q in ((a, min(b, k0)), (max(a, k1), b)) if q[1] - q[0] > 0]
    best = max(parts, key=lambda q: q[1] - q[0])
    assert best[1] - best[0] >= 0.35, (x0, x1)
    return best


def ring_y(flip):
    """the substrate ring's extent about a cell's origin"""
    return (-3.58, 3.13) if flip else (-3.13, 3.58)


def row_at(y, flip):
    """origin of a row whose ring starts 0.3 above y; returns origin and top"""
    lo, hi = ring_y(flip)
    yo = snap(y + 0.3 - lo)
    return yo, yo + hi + 0.3


# termination
y = 0.0
cmim(-CT / 2, y, CT, CT)
place("ct", "ct", 0, CT / 2)
y_rt = CT + 0.6 + 0.6 + 2.4
rt = {}
for sx, name in ((-1, "inp"), (1, "inn")):
    x0 = sx * (9.0 + RT[0] / 2) - RT[0] / 2
    bottom, top_ = rppd(x0, y_rt, RT[0], RT[1])
    # centre tap: the cap's top plate reaches down to the two heads
    ylo = CT + 0.6 + 0.6
    stack("m1", "tm1", x0 + 0.02, ylo, x0 + RT[0] - 0.02, bottom[1])
    box("tm1", x0 + 0.02, CT - 1.0, x0 + RT[0] - 0.02, ylo)
    rt[name] = (x0, top_)

# tails
y = top_[1] + 0.6 + 0.8
y = channel("tail", y, [(0.8, "i_comp"), (4.0, "i_main")]) + 0.6
ncomb = abba("p", "n", SEG)
rm_names = abba("mp", "mn", SEG)
rc_names = abba("cp", "cn", SEG)
nrm, nrc = len(rm_names), len(rc_names)
rw, cw = RM[0] / SEG, RC[0] / SEG
width = nrm * rw + nrc * cw + (nrm + nrc - 1) * 1.0
x0 = -width / 2
half = nrm // 2
tails = {}
tails.update(interleaved("rm", x0, y + 0.43, rw, RM[1], rm_names[:half]))
xc = x0 + half * (rw + 1.0)
for k, v in interleaved("rc", xc, y + 0.43, cw, RC[1], rc_names).items():
    tails.setdefault(k, []).extend(v)
xm = xc + nrc * (cw + 1.0)
for k, v in interleaved("rm", xm, y + 0.43, rw, RM[1], rm_names[half:]).items():
    tails.setdefault(k, []).extend(v)
y_heads = y + 0.43 + max(RM[1], RC[1]) + 0.43

# pairs and cascodes
P_TYPES = {"A": ("main", ("c1p", "inp", "e1p")), "B": ("main", ("c1n", "inn", "e1n")),
           "a": ("comp", ("c1n", "inp", "e2p")), "b": ("comp", ("c1p", "inn", "e2n"))}
K_TYPES = {"A": ("cas", ("rln", "vcas", "c1p")), "B": ("cas", ("rlp", "vcas", "c1n"))}
m1, m2 = rowpair("A", "B", N_MAIN)
c1, c2 = rowpair("a", "b", N_COMP)
p_row1 = c1[:N_COMP // 2] + m1 + c1[N_COMP // 2:]
p_row2 = c2[:N_COMP // 2] + m2 + c2[N_COMP // 2:]
k_row1, k_row2 = rowpair("A", "B", N_CAS)
px = [(i - (len(p_row1) - 1) / 2) * PX for i in range(len(p_row1))]
kx = [(i - (len(k_row1) - 1) / 2) * PX for i in range(len(k_row1))]

y = channel("pbot", y_heads + 0.4, [(0.6, "e2n"), (0.6, "e2p"), (1.5, "e1n"), (1.5, "e1p"),
                                     (1.5, "c1n"), (1.5, "c1p")])
yp2, y = row_at(y, True)
y = channel("pmid", y, [(0.6, "inn"), (0.6, "inp")])
yp1, y = row_at(y, False)
y = channel("pk", y, [(1.5, "e1p"), (1.5, "e1n"), (0.6, "e2p"), (0.6, "e2n"), (1.5, "c1p"),
                      (1.5, "c1n"), (1.5, "rlp"), (1.5, "rln")])
yk2, y = row_at(y, True)
y = channel("kmid", y, [(0.6, "vcas")])
yk1, y = row_at(y, False)
# lane order swapped against the pk channel, so each side sees the same neighbours
y = channel("ktop", y, [(1.5, "c1n"), (1.5, "c1p"), (1.5, "rln"), (1.5, "rlp")])
npn_rows(px, [(yp2, True, p_row2), (yp1, False, p_row1)], P_TYPES,
         [("pmid", "pbot"), ("pk", "pmid")])
npn_rows(kx, [(yk2, True, k_row2), (yk1, False, k_row1)], K_TYPES,
         [("kmid", "pk"), ("ktop", "kmid")])
pb = [x + d for x in px for d in (-PX / 2, PX / 2)]
kb = [x + d for x in kx for d in (-PX / 2, PX / 2)]
ring_strips(sorted(set(pb)), yp2 - 3.1, yp1 - 3.1)
ring_strips(sorted(set(kb)), yp1 + 3.55, yk2 - 3.55)
ring_strips(sorted(set(kb)), yk2 + 3.1, yk1 - 3.1)
# pair rings to the gnd spines
for yy in (yp1, yp2):
    xe = max(pb)
    for sx in (-1, 1):
        box("m1", sx * (xe - 0.2), yy - 0.6, sx * (xe + 1.3), yy + 0.6)
        stack("m1", "m5", sx * (xe + 0.3), yy - 0.6, sx * (xe + 1.3), yy + 0.6)

# tail resistor heads
for name, net, chan_net in (("mp", "e1p", "i_main"), ("mn", "e1n", "i_main"),
                            ("cp", "e2p", "i_comp"), ("cn", "e2n", "i_comp")):
    for x, bottom, top_ in tails[name]:
        w = rw if name[0] == "m" else cw
        # clear of the pair's emitter stubs above
        vias = clear(x + 0.02, x + w - 0.02, [(q - 1.225, q) for q in px])
        stub("m1", "pbot", net, x + 0.02, x + w - 0.02, top_[0], vias)
        stub("m1", "tail", chan_net, x + 0.2, x + w - 0.2, bottom[1])

# load and base resistors
y_r = y + 0.4 + 0.43
rl_names = abba("lp", "ln", SEG)
rb_names = abba("bp", "bn", SEG)
lw, bw = RL[0] / SEG, RB[0] / SEG
half = len(rl_names) // 2
width = len(rl_names) * lw + len(rb_names) * bw + (len(rl_names) + len(rb_names) - 1) * 1.0
x0 = -width / 2
loads = interleaved("rl", x0, y_r, lw, RL[1], rl_names[:half])
xb = x0 + half * (lw + 1.0)
for k, v in interleaved("rb", xb, y_r, bw, RB[1], rb_names).items():
    loads.setdefault(k, []).extend(v)
xl = xb + len(rb_names) * (bw + 1.0)
for k, v in interleaved("rl", xl, y_r, lw, RL[1], rl_names[half:]).items():
    loads.setdefault(k, []).extend(v)
y = y_r + max(RL[1], RB[1]) + 0.43 + 0.4
y_hold = channel("rtop", y, [(3.0, "vcc"), (0.6, "bp"), (0.6, "bn")])
for name, down, up in (("lp", "rlp", "vcc"), ("ln", "rln", "vcc"),
                       ("bp", "rlp", "bp"), ("bn", "rln", "bn")):
    for x, bottom, top_ in loads[name]:
        w = lw if name[0] == "l" else bw
        # clear of the cascodes' collector stubs below
        vias = clear(x + 0.02, x + w - 0.02, [(q, q + 1.225) for q in kx])
        stub("m1", "ktop", down, x + 0.02, x + w - 0.02, bottom[1], vias)
        stub("m1", "rtop", up, x + 0.2, x + w - 0.2, top_[0])

# centre column verticals
vertical(-1.25, 2.0, "c1p", ("pbot", "pk", "ktop"))
vertical(1.25, 2.0, "c1n", ("pbot", "pk", "ktop"))
vertical(-4.5, 2.0, "e1p", ("pbot", "pk"))
vertical(4.5, 2.0, "e1n", ("pbot", "pk"))
vertical(-7.0, 1.0, "e2p", ("pbot", "pk"))
vertical(7.0, 1.0, "e2n", ("pbot", "pk"))
xr = max(kb) - 1.2
vertical(-xr, 1.5, "rln", ("pk", "ktop"))
vertical(xr, 1.5, "rlp", ("pk", "ktop"))
xi = max(px) - 1.5
for sx, net in ((-1, "inp"), (1, "inn")):
    x0, top_ = rt[net]
    stack("m1", "m4", sx * xi - 0.5, top_[0], sx * xi + 0.5, top_[0] + 0.8)
    vertical(sx * xi, 1.0, net, ("pmid",), ends=(top_[0],))
    port("m4", net, sx * xi, top_[0] + 0.4)

def topvia(xc, yc, n):
    """n TopVia1 in a row, centred"""
    x0 = xc - (n * 0.84 - 0.42) / 2
    for i in range(n):
        box("tv1", x0 + i * 0.84, yc - 0.21, x0 + i * 0.84 + 0.42, yc + 0.21)


# hold capacitors: 2 x N_CH units, A B A B over B A B A, across the axis
AX = CH + 2.0
y_sef = y_hold + 0.6
yc2 = y_sef + 0.6
yc1 = yc2 + CH + 6.4
cx = [(i - (N_CH - 1) / 2) * AX for i in range(N_CH)]
h_row1, h_row2 = rowpair("hp", "hn", N_CH)
for yy in (yc1, yc2):
    box("m5", cx[0] - CH / 2 - 0.6, yy - 0.6, cx[-1] + CH / 2 + 0.6, yy + CH + 0.6)
box("m5", -1.0, yc2 + CH, 1.0, yc1)
ymid = (yc2 + CH + yc1) / 2
LANE[("hold", "hp")] = [ymid + 0.3, ymid + 1.3, None, None]
LANE[("hold", "hn")] = [ymid - 1.3, ymid - 0.3, None, None]
for i, x in enumerate(cx):
    left = x < 0
    for yy, net, row1 in ((yc1, h_row1[i], True), (yc2, h_row2[i], False)):
        cmim(x - CH / 2, yy, CH, CH)
        place("ch", net, x, yy + CH / 2)
        xt = x + (1.5 if left == row1 else -1.5)
        if row1:
            isl = (yy - 2.0, yy - 1.1)
            box("tm1", xt - 1.1, yy - 2.25, xt + 1.1, yy + 0.5)
        else:
            isl = (yy + CH + 1.1, yy + CH + 2.0)
            box("tm1", xt - 1.1, yy + CH - 0.5, xt + 1.1, yy + CH + 2.25)
        stack("m4", "m5", xt - 0.73, isl[0], xt + 0.73, isl[1])
        topvia(xt, (isl[0] + isl[1]) / 2, 2)
        vertical(xt, 1.46, net, ("hold",), ends=isl)

# supply rail and the loads' feed
y_rail = yc1 + CH + 0.6 + 2.0
x_edge = 0.0


def side(sx, h, rlo, b, i_sw):
    """one switched emitter follower with its damping resistor and CFF;
    sx = -1 draws the hp side left of the axis, +1 its mirror"""
    global x_edge
    n = N_STEER + N_QF
    x_cff = x_arr + 1.6 + CFF / 2
    x_rs = x_arr + 1.6 + CFF + 0.6 + 0.8
    x_in = x_rs + RS[0] + 1.0 + 3.35
    xs = [sx * (x_in + (n - 1 - j) * PX) for j in range(n)]
    types = {"QF": ("qf" + h, ("vcc", b, "e" + h)), "Qhc": ("qhc" + h, (b, "vcas_h", "ch" + h)),
             "Qt": ("qt" + h, ("e" + h, "ck_t", i_sw)), "Qh": ("qh" + h, ("ch" + h, "ck_h", i_sw))}
    up = ["Qhc"] * N_STEER + ["QF"] * N_QF
    low = ["Qh"] * N_STEER + [None] * (n - 2 * N_STEER) + ["Qt"] * N_STEER
    c = "s" + h
    if ("clk", "gnd_b") not in LANE:
        channel("clk", y_sef, [(0.5, "vcas_h"), (0.6, "gnd_a"), (0.3,), (0.5, "ck_h"), (0.3,), (0.6, "gnd_c"),
                               (0.3,), (0.5, "ck_t"), (0.3,), (0.6, "gnd_b")])
    yl, y = row_at(LANE[("clk", "gnd_b")][1], False)
    y = channel(c + "mid", y, [(1.5, i_sw), (1.5, "ch" + h, "e" + h), (0.8, "vcas_h", b)])
    yu, y = row_at(y, False)
    channel(c + "top", y, [(1.5, "ch" + h, "e" + h), (1.5, b, "vcc")])
    npn_rows(xs, [(yl, False, low), (yu, False, up)], types,
             [(c + "mid", "clk"), (c + "top", c + "mid")], sx > 0)
    bounds = sorted(set(x + d for x in xs for d in (-PX / 2, PX / 2)))
    ring_strips(bounds, yl + 3.55, yu - 3.1)
    for x in bounds:
        stack("m1", "m3", x - 0.2, LANE[("clk", "gnd_b")][0], x + 0.2, yl - 3.0)
    # base, steering collector and emitter joined across the rows
    vertical((xs[N_STEER - 1] + xs[N_STEER]) / 2, 1.0, b, (c + "top", c + "mid", "rtop"))
    vertical((xs[0] + xs[1]) / 2, 1.0, "ch" + h, (c + "top", c + "mid"))
    vertical((xs[-1] + xs[-2]) / 2, 1.5, "e" + h, (c + "top", c + "mid"))
    vertical(xs[0] + sx * 1.5, 0.6, "vcas_h", (c + "mid", "clk"))
    for j in range(N_STEER, n - 1):
        x = (xs[j] + xs[j + 1]) / 2
        vertical(x, 1.5, "vcc", (c + "top",), ends=(y_rail + 0.2,))
        stack("m4", "tm1", x - 0.9, y_rail + 0.2, x + 0.9, y_rail + 3.8)
    # damping resistor: the follower's emitter above, the hold lane below
    yh0, yh1 = LANE[("hold", h)][:2]
    xr0 = sx * x_rs - (RS[0] if sx < 0 else 0)
    bottom, top_ = rsil(xr0, (yh0 + yh1) / 2 + 0.2, RS[0], RS[1])
    stack("m1", "m3", xr0 + 0.02, yh0 + 0.1, xr0 + RS[0] - 0.02, yh1 - 0.1)
    reach("hold", h, xr0, xr0 + RS[0])
    xe = xr0 + RS[0] / 2
    stack("m1", "m4", xe - 0.75, top_[0], xe + 0.75, top_[0] + 0.8)
    vertical(xe, 1.5, "e" + h, (c + "top",), ends=(top_[0],))
    port("m3", h, xe, (yh0 + yh1) / 2)
    # CFF: bottom plate on the hold lane, top plate down to the opposite load
    xf = sx * x_cff
    yf = (yh0 + yh1) / 2 - CFF / 2
    cmim(xf - CFF / 2, yf, CFF, CFF)
    stack("m3", "m5", xf - CFF / 2 - 0.4, yh0, xf + CFF / 2 + 0.4, yh1)
    reach("hold", h, xf - CFF / 2 - 0.4, xf + CFF / 2 + 0.4)
    isl = (yf - 1.1 - 0.8, yf - 1.1)
    box("tm1", xf - 0.82, isl[0] - 0.3, xf + 0.82, yf + CFF / 2)
    stack("m4", "m5", xf - 0.6, isl[0], xf + 0.6, isl[1])
    topvia(xf, (isl[0] + isl[1]) / 2, 1)
    vertical(xf, 1.2, rlo, ("ktop",), ends=(isl[1],))
    # switch tail to the edge
    xo = xs[0] + sx * 3.0
    reach(c + "mid", i_sw, xs[0], xo + sx * 0.5)
    port("m3", i_sw, xo, sum(LANE[(c + "mid", i_sw)][:2]) / 2)
    x_edge = max(x_edge, abs(xs[0]) + 3.35)


x_arr = cx[-1] + CH / 2 + 0.6
# clock lines under the hold array's grounded plates, gnd between them
CLK = ["vcas_h", "gnd_a", "ck_h", "gnd_c", "ck_t", "gnd_b"]
side(-1, "hp", "rln", "bp", "i_swp")
side(1, "hn", "rlp", "bn", "i_swn")
for net in CLK:
    reach("clk", net, -x_edge, x_edge)
for net in ("ck_h", "ck_t", "vcas_h"):
    port("m3", net, -x_edge + 0.5, sum(LANE[("clk", net)][:2]) / 2)
for net in CLK[1::2]:
    y0, y1 = LANE[("clk", net)][:2]
    for x in (-10.0, 10.0):
        stack("m3", "m5", x - 0.6, y0, x + 0.6, y1)
box("tm1", -x_edge, y_rail, x_edge, y_rail + 4.0)
port("tm1", "vcc", -x_edge + 1.0, y_rail + 2.0)
vertical(0.0, 4.0, "vcc", ("rtop",), ends=(y_rail + 0.2,))
stack("m4", "tm1", -2.0, y_rail + 0.2, 2.0, y_rail + 3.8)

# gnd spines from the termination's cap up to the hold array
xg = max(pb) + 0.8
for sx in (-1, 1):
    box("m5", sx * (xg - 0.5), CT / 2, sx * (xg + 0.5), yc2)
port("m5", "gnd", 0.0, CT / 2)

# tails, cascode bias and inputs to the edge
for net, sx in (("i_main", -1), ("i_comp", 1)):
    reach("tail", net, sx * (xg + 2.0), 0)
    port("m3", net, sx * (xg + 1.5), sum(LANE[("tail", net)][:2]) / 2)
reach("kmid", "vcas", -(xg + 2.0), 0)
port("m3", "vcas", -(xg + 1.5), sum(LANE[("kmid", "vcas")][:2]) / 2)

for (chan, net), (y0, y1, x0, x1) in LANE.items():
    if x0 is not None:
        box("m3", x0, y0, x1, y1)

# matching: every matched group shares one centroid
for group, kinds in CENTRES.items():
    if len(kinds) < 2:
        continue
    cents = [tuple(round(sum(p[i] for p in pts) / len(pts), 6) for i in (0, 1)) for pts in kinds.values()]
    assert len(set(cents)) == 1, (group, kinds)
hp_units = sorted((round(-x, 6), round(y, 6)) for x, y in CENTRES["ch"]["hp"])
assert hp_units == sorted((round(x, 6), round(y, 6)) for x, y in CENTRES["ch"]["hn"]), "Ch mirror"

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
lib.write_gds(OUT)
