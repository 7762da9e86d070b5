import os
import sys

import gdstk

# sizes in um, as in cells/tha_inbuf.spice and cells/tha_sef.spice
RT = (8.0, 1.28)       # termination rppd w, l, one a side
CT = 36.0              # centre-tap cap_cmim, square
RM = (4.0, 1.60)       # main pair degeneration rppd
RC = (2.0, 3.10)       # comp pair degeneration rppd
RL = (8.0, 2.29)       # load rppd
RB = (2.0, 1.25)       # follower base rppd
RBLEED = (4.0, 11.78)  # bleed rppd into each cascode emitter
RBYPASS = (1.0, 7.2)   # bypass rppd across Q_h
RS = (4.0, 2.0)        # damping rsil
CH = 11.5              # hold capacitor unit, square
CFF = 2.3              # feedthrough cap, square
CC = 5.1               # comp emitter cap, square

# single-emitter npn13G2 cells a side, and hold capacitor units a side
N_MAIN, N_COMP, N_CAS = 16, 2, 8
N_QF, N_STEER, N_HC = 3, 2, 4
N_CH = 4

# matched resistors are drawn as parallel segments, interleaved A B B A;
# LVS merges them back into the schematic's one device
SEGMENTS = 2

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
# size, space, enclosure
CUT = {"cont": (0.16, 0.20, 0.07), "v1": (0.19, 0.29, 0.05), "v2": (0.19, 0.29, 0.05),
       "v3": (0.19, 0.29, 0.05), "v4": (0.19, 0.29, 0.05), "tv1": (0.42, 0.42, 0.42),
       "vmim": (0.42, 0.84, 0.36)}
# neighbouring npn cells share one side of their substrate rings
PITCH = 5.8
LANE_GAP = 0.4
GRID = 0.005

library = gdstk.Library("tha_core", unit=1e-6, precision=1e-9)
kit = {cell.name: cell for cell in gdstk.read_gds(KIT).cells}
NPN = kit["npn13G2"]
for cell in [NPN] + NPN.dependencies(True):
    library.add(cell)
top = library.new_cell("tha_core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cuts(name, x0, y0, x1, y1):
    size, space, enclosure = CUT[name]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = int((x1 - x0 - 2 * enclosure + space) / (size + space) + 1e-6)
    rows = int((y1 - y0 - 2 * enclosure + space) / (size + space) + 1e-6)
    assert columns > 0 and rows > 0, (name, x0, y0, x1, y1)
    x_start = snap((x0 + x1 - columns * (size + space) + space) / 2)
    y_start = snap((y0 + y1 - rows * (size + space) + space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x_start + i * (size + space), y_start + j * (size + space)
            box(name, x, y, x + size, y + size)


def topvia(x, y, count):
    """TopVia1 in a row, centred on (x, y)"""
    x0 = x - (count * 0.84 - 0.42) / 2
    for i in range(count):
        box("tv1", x0 + i * 0.84, y - 0.21, x0 + i * 0.84 + 0.42, y + 0.21)


def stack(low, high, x0, y0, x1, y1):
    i, j = METALS.index(low), METALS.index(high)
    for k in range(i, j + 1):
        box(METALS[k], x0, y0, x1, y1)
    for k in range(i, j):
        cuts(CUTS[k], x0, y0, x1, y1)


def port(layer, name, x, y):
    number = LAYER[layer][0]
    top.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)),
                            layer=number, datatype=2))
    top.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=2))


# lanes: Metal3 tracks across the channels between device rows, one net
# each, or several nets in line when their spans do not overlap
LANE = {}


def channel(name, y, lanes):
    """lanes bottom to top as (width, net, ...); one with no net is a gap"""
    for width, *nets in lanes:
        for net in nets:
            LANE[(name, net)] = [y, y + width, None, None]
        y += width + LANE_GAP
    return y - LANE_GAP


def reach(name, net, x0, x1):
    lane = LANE[(name, net)]
    lane[2] = min(x0, x1) if lane[2] is None else min(lane[2], x0, x1)
    lane[3] = max(x0, x1) if lane[3] is None else max(lane[3], x0, x1)
    return lane


def stub(layer, name, net, x0, x1, y, vias=None):
    """from y into the net's lane; the vias may keep to a narrower span"""
    y0, y1 = reach(name, net, x0, x1)[:2]
    box(layer, x0, y, x1, y1 if y < y0 else y0)
    v0, v1 = vias or (x0, x1)
    stack(layer, "m3", v0, y0, v1, y1)


def vertical(x, width, net, names, ends=()):
    """Metal4 joining one net's lanes in several channels"""
    ys = list(ends)
    for name in names:
        y0, y1 = reach(name, net, x - width / 2, x + width / 2)[:2]
        cuts("v3", x - width / 2, y0, x + width / 2, y1)
        ys += [y0, y1]
    box("m4", x - width / 2, min(ys), x + width / 2, max(ys))


CENTRES = {}


def place(group, kind, x, y):
    CENTRES.setdefault(group, {}).setdefault(kind, []).append((x, y))


def npn(x, y, flip, mirror, nets, up, down):
    """collector and emitter to the channel on the collector's side, base
    to the other"""
    turn = 3.141592653589793 if mirror else 0
    top.add(gdstk.Reference(NPN, (x, y), rotation=turn, x_reflection=flip != mirror))
    sy, sx = (-1 if flip else 1), (-1 if mirror else 1)
    collector_side, base_side = (up, down) if not flip else (down, up)
    collector, base, emitter = nets
    # collector: vias up from the bar, then Metal2 beside the emitter's
    box("m1", x + sx * 0.3, y + sy * 1.01, x + sx * 0.925, y + sy * 2.7)
    cuts("v1", x + sx * 0.3, y + sy * 1.06, x + sx * 0.925, y + sy * 2.7)
    stub("m2", collector_side, collector, x + sx * 0.3, x + sx * 0.925, y + sy * 1.06)
    stub("m2", collector_side, emitter, x - sx * 0.925, x - sx * 0.3, y)
    base_x = (-0.925, -0.35) if not flip else (0.35, 0.925)
    stub("m1", base_side, base, x + sx * base_x[0], x + sx * base_x[1], y - sy * 1.14)
    # substrate ring to gnd: sides, then ends clear of the base stub
    for x_side in (x - 2.9, x + 2.9):
        cuts("cont", x_side - 0.2, y - sy * 3.05, x_side + 0.2, y + sy * 3.5)
        box("m1", x_side - 0.2, y - sy * 3.1, x_side + 0.2, y + sy * 3.55)
    base_end = ((-2.6, -1.225), (-0.05, 2.6)) if not flip else ((-2.6, 0.05), (1.225, 2.6))
    for y_end, pieces in ((3.08, ((-2.6, 2.6),)), (-3.13, base_end)):
        for left, right in pieces:
            cuts("cont", x + sx * left, y + sy * y_end, x + sx * right, y + sy * (y_end + 0.5))
            box("m1", x + sx * (left - 0.5 if left < -2 else left), y + sy * (y_end + 0.05),
                x + sx * (right + 0.5 if right > 2 else right), y + sy * (y_end + 0.45))


def ring_strips(xs, y0, y1):
    """gnd across a channel, joining two rows' rings"""
    for x in xs:
        box("m1", x - 0.2, y0, x + 0.2, y1)


def npn_rows(xs, rows, types, channels, mirror=False):
    for (y, flip, names), (up, down) in zip(rows, channels):
        for x, name in zip(xs, names):
            if name is not None:
                npn(x, y, flip, mirror, types[name][1], up, down)
                place(types[name][0], name, x, y)


def rppd(x, y, w, l):
    """body from (x, y) upwards; returns the heads' spans"""
    box("poly", x, y - 0.43, x + w, y + l + 0.43)
    for y_cont in (y - 0.36, y + l + 0.2):
        box("cont", x + 0.07, y_cont, x + w - 0.07, y_cont + 0.16)
    for y_metal in (y - 0.43, y + l + 0.13):
        box("m1", x + 0.02, y_metal, x + w - 0.02, y_metal + 0.3)
    box("psd", x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    box("ext", x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    for layer in ("sal", "ext"):
        box(layer, x - 0.2, y, x + w + 0.2, y + l)
    for layer in ("polyres", "heatres"):
        box(layer, x, y, x + w, y + l)
    return (y - 0.43, y - 0.13), (y + l + 0.13, y + l + 0.43)


def rsil(x, y, w, l):
    box("poly", x, y - 0.35, x + w, y + l + 0.35)
    for y_cont in (y - 0.28, y + l + 0.12):
        box("cont", x + 0.07, y_cont, x + w - 0.07, y_cont + 0.16)
    for y_metal in (y - 0.33, y + l + 0.07):
        box("m1", x + 0.02, y_metal, x + w - 0.02, y_metal + 0.26)
    box("ext", x - 0.18, y - 0.53, x + w + 0.18, y + l + 0.53)
    for layer in ("polyres", "heatres", "res"):
        box(layer, x, y, x + w, y + l)
    return (y - 0.33, y - 0.07), (y + l + 0.07, y + l + 0.33)


def cmim(x, y, w, l, inset=0.08):
    """the top plate keeps TopMetal1's 1.64 um width on small caps"""
    box("mim", x, y, x + w, y + l)
    box("m5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    inset_x, inset_y = min(inset, (w - 1.64) / 2), min(inset, (l - 1.64) / 2)
    cut_x, cut_y = max(inset_x - 0.08, 0), max(inset_y - 0.08, 0)
    cuts("vmim", x + cut_x, y + cut_y, x + w - cut_x, y + l - cut_y)
    box("tm1", x + inset_x, y + inset_y, x + w - inset_x, y + l - inset_y)


def segments(group, x, y, w, l, names, gap=1.0):
    """resistor segments left to right; returns their heads by name"""
    heads = {}
    for name in names:
        bottom, top_head = rppd(x, y, w, l)
        heads.setdefault(name, []).append((x, bottom, top_head))
        place(group, name, x + w / 2, y + l / 2)
        x += w + gap
    return heads


def merge(*dicts):
    out = {}
    for d in dicts:
        for key, value in d.items():
            out.setdefault(key, []).extend(value)
    return out


def alternate(a, b, n):
    return [a if i % 2 == 0 else b for i in range(n)]


def abba(a, b, n):
    half = alternate(a, b, n)
    return half + half[::-1]


def rowpair(a, b, n):
    """A B A B over B A B A"""
    return alternate(a, b, n), alternate(b, a, n)


def clear(x0, x1, keepouts):
    """the widest part of x0..x1 outside the keep-outs"""
    parts = [(x0, x1)]
    for low, high in keepouts:
        parts = [part for a, b in parts for part in ((a, min(b, low)), (max(a, high), b))
                 if part[1] - part[0] > 0]
    best = max(parts, key=lambda part: part[1] - part[0])
    assert best[1] - best[0] >= 0.35, (x0, x1)
    return best


def row_at(y, flip):
    """origin of an npn row whose ring starts 0.3 above y, and its top"""
    low, high = (-3.58, 3.13) if flip else (-3.13, 3.58)
    origin = snap(y + 0.3 - low)
    return origin, origin + high + 0.3


# device types by letter: net triples, collector base emitter
PAIR_TYPES = {"A": ("main", ("c1p", "inp", "e1p")), "B": ("main", ("c1n", "inn", "e1n")),
              "a": ("comp", ("c1n", "inp", "e2p")), "b": ("comp", ("c1p", "inn", "e2n"))}
CASCODE_TYPES = {"A": ("cascode", ("rln", "vcas", "c1p")), "B": ("cascode", ("rlp", "vcas", "c1n"))}
main_rows = rowpair("A", "B", N_MAIN)
comp_rows = rowpair("a", "b", N_COMP)
# the comp pair in the middle of the rows: its emitters, degenerated nearly
# four times as much as the main pair's, keep short lanes
pair_rows = [main[:N_MAIN // 2] + comp + main[N_MAIN // 2:] for main, comp in zip(main_rows, comp_rows)]
cascode_rows = rowpair("A", "B", N_CAS)
pair_x = [(i - (len(pair_rows[0]) - 1) / 2) * PITCH for i in range(len(pair_rows[0]))]
cascode_x = [(i - (N_CAS - 1) / 2) * PITCH for i in range(N_CAS)]
pair_bounds = sorted(set(x + d for x in pair_x for d in (-PITCH / 2, PITCH / 2)))
cascode_bounds = sorted(set(x + d for x in cascode_x for d in (-PITCH / 2, PITCH / 2)))
# the gnd spines run at the centre-tap cap's edges and meet the pair rows
# at the cell bound there; the inputs come up inside the cap's width
x_ring = min(x for x in pair_bounds if x >= CT / 2 - 1.0)
x_spine = x_ring + 0.8
x_input = x_ring - 4.4

# termination
cmim(-CT / 2, 0.0, CT, CT)
y_tap = CT + 1.2
y_termination = y_tap + 2.4
termination = {}
for sign, net in ((-1, "inp"), (1, "inn")):
    x0 = sign * x_input - RT[0] / 2
    bottom, top_head = rppd(x0, y_termination, RT[0], RT[1])
    # centre tap: the cap's top plate reaches up under both heads
    stack("m1", "tm1", x0 + 0.02, y_tap, x0 + RT[0] - 0.02, bottom[1])
    box("tm1", x0 + 0.02, CT - 1.0, x0 + RT[0] - 0.02, y_tap)
    stack("m1", "m4", sign * x_input - 0.5, top_head[0], sign * x_input + 0.5, top_head[0] + 0.8)
    port("m4", net, sign * x_input, top_head[0] + 0.4)
    termination[net] = top_head

# tails
y = channel("tail", top_head[1] + 1.4, [(0.8, "i_comp"), (4.0, "i_main")]) + 0.6
main_names = abba("mp", "mn", SEGMENTS)
comp_names = abba("cp", "cn", SEGMENTS)
main_w, comp_w = RM[0] / SEGMENTS, RC[0] / SEGMENTS
half = len(main_names) // 2
width = 2 * half * main_w + len(comp_names) * comp_w + (2 * half + len(comp_names) - 1) * 1.0
x_comp = -width / 2 + half * (main_w + 1.0)
x_main = x_comp + len(comp_names) * (comp_w + 1.0)
tails = merge(segments("rm", -width / 2, y + 0.43, main_w, RM[1], main_names[:half]),
              segments("rc", x_comp, y + 0.43, comp_w, RC[1], comp_names),
              segments("rm", x_main, y + 0.43, main_w, RM[1], main_names[half:]))
y_heads = y + 0.43 + max(RM[1], RC[1]) + 0.43

# pairs and cascodes, each in two rows, the lower row flipped
# grounded shields keep each side's emitter and collector lanes from the
# other side's: across the pair, 35 fF of lane coupling cost 6 dB of core
# hd3 at fast_hot
y = channel("pbot", y_heads + 0.4, [(0.6, "e2n"), (0.6, "e2p"), (1.5, "e1n"), (0.5, "shield1"),
                                     (1.5, "e1p"), (0.5, "shield2"), (1.5, "c1n"), (0.5, "shield3"),
                                     (1.5, "c1p")])
y_pair_low, y = row_at(y, True)
y = channel("pmid", y, [(0.6, "inn"), (0.6, "inp")])
y_pair_high, y = row_at(y, False)
y = channel("pk", y, [(1.5, "e1p"), (0.5, "shield1"), (1.5, "e1n"), (0.6, "e2p"), (0.6, "e2n"),
                      (1.5, "c1p"), (0.5, "shield2"), (1.5, "c1n"), (1.5, "rlp"), (1.0,), (1.5, "rln")])
y_cascode_low, y = row_at(y, True)
y = channel("kmid", y, [(0.6, "vcas")])
y_cascode_high, y = row_at(y, False)
# lane order swapped against the pk channel, so each side sees the same neighbours
y = channel("ktop", y, [(1.5, "c1n"), (0.5, "shield1"), (1.5, "c1p"), (1.5, "rln"), (1.0,), (1.5, "rlp")])
npn_rows(pair_x, [(y_pair_low, True, pair_rows[1]), (y_pair_high, False, pair_rows[0])],
         PAIR_TYPES, [("pmid", "pbot"), ("pk", "pmid")])
npn_rows(cascode_x, [(y_cascode_low, True, cascode_rows[1]), (y_cascode_high, False, cascode_rows[0])],
         CASCODE_TYPES, [("kmid", "pk"), ("ktop", "kmid")])
ring_strips(pair_bounds, y_pair_low - 3.1, y_pair_high - 3.1)
ring_strips(cascode_bounds, y_pair_high + 3.55, y_cascode_low - 3.55)
ring_strips(cascode_bounds, y_cascode_low + 3.1, y_cascode_high - 3.1)
# pair rings to the gnd spines
for y_row in (y_pair_high, y_pair_low):
    for sign in (-1, 1):
        stack("m1", "m5", sign * (x_ring - 0.2), y_row - 0.6, sign * (x_ring + 0.2), y_row + 0.6)
        box("m5", sign * (x_ring - 0.2), y_row - 0.6, sign * (x_spine + 0.5), y_row + 0.6)

# tail resistor heads, their vias clear of the pair's emitter stubs
for name, net, tail in (("mp", "e1p", "i_main"), ("mn", "e1n", "i_main"),
                        ("cp", "e2p", "i_comp"), ("cn", "e2n", "i_comp")):
    w = main_w if name[0] == "m" else comp_w
    for x, bottom, top_head in tails[name]:
        vias = clear(x + 0.02, x + w - 0.02, [(q - 1.225, q) for q in pair_x])
        stub("m1", "pbot", net, x + 0.02, x + w - 0.02, top_head[0], vias)
        stub("m1", "tail", tail, x + 0.2, x + w - 0.2, bottom[1])

# load resistors, their vias clear of the cascodes' collector stubs
y_loads = y + 0.83
load_names = abba("lp", "ln", SEGMENTS)
load_w, base_w = RL[0] / SEGMENTS, RB[0] / SEGMENTS
width = len(load_names) * load_w + (len(load_names) - 1) * 1.0
loads = segments("rl", -width / 2, y_loads, load_w, RL[1], load_names)
y = y_loads + max(RL[1], RB[1]) + 0.83
# each base resistor stands under its follower, at the far end of the
# base lane, so that the long run from the centre is the load node's
y_hold = channel("rtop", y, [(0.8, "bp", "bn"), (3.0, "vcc")])
for name, down in (("lp", "rlp"), ("ln", "rln")):
    for x, bottom, top_head in loads[name]:
        vias = clear(x + 0.02, x + load_w - 0.02, [(q, q + 1.225) for q in cascode_x])
        stub("m1", "ktop", down, x + 0.02, x + load_w - 0.02, bottom[1], vias)
        stub("m1", "rtop", "vcc", x + 0.02, x + load_w - 0.02, top_head[0])

# bleed resistors beside the cascodes, A B on the left and B A on the right
bleed_w = RBLEED[0] / SEGMENTS
x_bleed = max(cascode_bounds) + 1.8
y_bleed = (LANE[("pk", "rln")][1] + LANE[("ktop", "c1n")][0] - RBLEED[1]) / 2
bleed_names = abba("gp", "gn", SEGMENTS)
half = len(bleed_names) // 2
bleeds = merge(segments("rbleed", -x_bleed - half * (bleed_w + 1.0) + 1.0, y_bleed, bleed_w, RBLEED[1],
                        bleed_names[:half]),
               segments("rbleed", x_bleed, y_bleed, bleed_w, RBLEED[1], bleed_names[half:]))
# their vias clear of the outer pair cells' collector stubs
for name, net in (("gp", "c1p"), ("gn", "c1n")):
    for x, bottom, top_head in bleeds[name]:
        vias = clear(x + 0.02, x + bleed_w - 0.02, [(q + 0.05, q + 1.175) for q in pair_x])
        stub("m1", "pk", net, x + 0.02, x + bleed_w - 0.02, bottom[1], vias)
        stub("m1", "rtop", "vcc", x + 0.02, x + bleed_w - 0.02, top_head[0])

# centre column
# the two sides' verticals apart, the comp emitters' innermost
vertical(-7.0, 2.0, "c1p", ("pbot", "pk", "ktop"))
vertical(7.0, 2.0, "c1n", ("pbot", "pk", "ktop"))
vertical(-4.0, 2.0, "e1p", ("pbot", "pk"))
vertical(4.0, 2.0, "e1n", ("pbot", "pk"))
vertical(-1.8, 1.0, "e2p", ("pbot", "pk"))
vertical(1.8, 1.0, "e2n", ("pbot", "pk"))
x_rl = max(cascode_bounds) - 1.2
vertical(-x_rl, 1.5, "rln", ("pk", "ktop"))
vertical(x_rl, 1.5, "rlp", ("pk", "ktop"))
for sign, net in ((-1, "inp"), (1, "inn")):
    vertical(sign * x_input, 1.0, net, ("pmid",), ends=(termination[net][0],))

# comp emitter caps over the pair rows: the top plate drops to an island on
# its emitter's vertical, the bottom plate runs out to its side's spine
y_mid = (y_pair_low + y_pair_high) / 2
for sign in (-1, 1):
    x = sign * 6.2
    cmim(x - CC / 2, y_mid - CC / 2, CC, CC)
    box("m5", x + sign * (CC / 2 + 0.6), y_mid - 0.5, sign * (x_spine + 0.5), y_mid + 0.5)
    x_island = sign * 1.8
    stack("m4", "m5", x_island - 0.6, y_mid - 0.4, x_island + 0.6, y_mid + 0.4)
    topvia(x_island, y_mid, 1)
    box("tm1", x_island - sign * 0.82, y_mid - 0.82, x - sign * (CC / 2 - 0.5), y_mid + 0.82)

# hold capacitors: 2 x N_CH units, A B A B over B A B A across the axis;
# each unit's top plate drops through an island to its lane in the middle
UNIT_PITCH = CH + 2.0
# the units' TopMetal1 drawn well inside the MIM: side by side, thick
# TopMetal1 plates of the two sides couple hp to hn
CH_INSET = 3.0
y_sef = y_hold + 0.6
y_units_low = y_sef + 0.6
y_units_high = y_units_low + CH + 6.4
unit_x = [(i - (N_CH - 1) / 2) * UNIT_PITCH for i in range(N_CH)]
unit_rows = rowpair("hp", "hn", N_CH)
for y_row in (y_units_high, y_units_low):
    box("m5", unit_x[0] - CH / 2 - 0.6, y_row - 0.6, unit_x[-1] + CH / 2 + 0.6, y_row + CH + 0.6)
box("m5", -1.0, y_units_low + CH, 1.0, y_units_high)
y_middle = (y_units_low + CH + y_units_high) / 2
LANE[("hold", "hp")] = [y_middle + 0.6, y_middle + 1.3, None, None]
LANE[("hold", "hn")] = [y_middle - 1.3, y_middle - 0.6, None, None]
for i, x in enumerate(unit_x):
    for y_row, net, high in ((y_units_high, unit_rows[0][i], True), (y_units_low, unit_rows[1][i], False)):
        cmim(x - CH / 2, y_row, CH, CH, CH_INSET)
        place("ch", net, x, y_row + CH / 2)
        x_tab = x + (1.5 if (x < 0) == high else -1.5)
        if high:
            island = (y_row - 2.0, y_row - 1.1)
            box("tm1", x_tab - 1.1, y_row - 2.25, x_tab + 1.1, y_row + CH_INSET + 0.5)
        else:
            island = (y_row + CH + 1.1, y_row + CH + 2.0)
            box("tm1", x_tab - 1.1, y_row + CH - CH_INSET - 0.5, x_tab + 1.1, y_row + CH + 2.25)
        stack("m4", "m5", x_tab - 0.73, island[0], x_tab + 0.73, island[1])
        topvia(x_tab, (island[0] + island[1]) / 2, 2)
        vertical(x_tab, 1.46, net, ("hold",), ends=island)

y_rail = y_units_high + CH + 2.6
x_units = unit_x[-1] + CH / 2 + 0.6
x_edge = 0.0
# clock lines under the hold array's grounded plates, gnd between them
CLOCK_LANES = [(0.5, "vcas_h"), (0.6, "gnd_a"), (0.3,), (0.5, "ck_h"), (0.3,), (0.6, "gnd_c"),
               (0.3,), (0.5, "ck_t"), (0.3,), (0.6, "gnd_b")]
channel("clk", y_sef, CLOCK_LANES)


def follower(sign, hold, load, load_other, base, i_sw):
    """one switched emitter follower with its damping resistor and CFF;
    sign -1 draws the hp side left of the axis, +1 its mirror"""
    global x_edge
    # outer to inner; the bypass resistor takes the upper row's free place
    upper = [None] + ["Qhc"] * (N_HC // 2) + ["QF"] * N_QF
    lower = ["Qh"] * N_STEER + ["Qhc"] * (N_HC // 2) + ["Qt"] * N_STEER
    columns = len(lower)
    x_cff = x_units + 1.6 + CFF / 2
    x_damp = x_units + 1.6 + CFF + 1.4
    x_inner = x_damp + RS[0] + 4.35
    xs = [sign * (x_inner + (columns - 1 - j) * PITCH) for j in range(columns)]
    emitter, steer = "e" + hold, "ch" + hold
    types = {"QF": ("qf", ("vcc", base, emitter)), "Qhc": ("qhc", (base, "vcas_h", steer)),
             "Qt": ("qt", (emitter, "ck_t", i_sw)), "Qh": ("qh", (steer, "ck_h", i_sw))}
    middle, top_lanes = "mid" + hold, "top" + hold
    y_lower, y = row_at(LANE[("clk", "gnd_b")][1], False)
    y = channel(middle, y, [(1.5, i_sw), (1.5, steer, emitter), (0.8, "vcas_h", base)])
    y_upper, y = row_at(y, False)
    channel(top_lanes, y, [(1.5, steer, emitter), (1.5, base, "vcc")])
    npn_rows(xs, [(y_lower, False, lower), (y_upper, False, upper)], types,
             [(middle, "clk"), (top_lanes, middle)], sign > 0)
    bounds = sorted(set(x + d for x in xs for d in (-PITCH / 2, PITCH / 2)))
    ring_strips(bounds, y_lower + 3.55, y_upper - 3.1)
    for x in bounds:
        stack("m1", "m3", x - 0.2, LANE[("clk", "gnd_b")][0], x + 0.2, y_lower - 3.0)
    # base, steering collector and emitter joined across the rows
    bypass, qf = upper.index(None), upper.index("QF")
    x_base = (xs[qf - 1] + xs[qf]) / 2
    vertical(x_base, 0.8, base, (top_lanes, middle, "rtop"))
    vertical((xs[0] + xs[1]) / 2, 1.0, steer, (top_lanes, middle))
    vertical((xs[-1] + xs[-2]) / 2, 1.5, emitter, (top_lanes, middle))
    vertical(xs[0] + sign * 1.5, 0.6, "vcas_h", (middle, "clk"))
    # base resistor under the base vertical
    x0 = x_base - (RB[0] + (SEGMENTS - 1) * 1.0) / 2
    for x, bottom, top_head in segments("rb", x0, y_loads, base_w, RB[1], ["rb"] * SEGMENTS)["rb"]:
        stub("m1", "ktop", load, x + 0.02, x + base_w - 0.02, bottom[1])
        stub("m1", "rtop", base, x + 0.02, x + base_w - 0.02, top_head[0])
    # collectors up to the rail
    for j in range(qf, columns - 1):
        x = (xs[j] + xs[j + 1]) / 2
        vertical(x, 1.5, "vcc", (top_lanes,), ends=(y_rail + 0.2,))
        stack("m4", "tm1", x - 0.9, y_rail + 0.2, x + 0.9, y_rail + 3.8)
    # bypass: Q_h's collector above, the tail below, its vias between the
    # stubs of the Q_h beneath. the via column keeps 0.24 um from the
    # collector stub, since that stub is wider than 0.39 um (M2.e)
    assert lower[bypass] == "Qh"
    x = xs[bypass]
    x0 = x - RBYPASS[0] / 2
    bottom, top_head = rppd(x0, y_upper + 0.225 - RBYPASS[1] / 2, *RBYPASS)
    place("bypass", "bypass", x, y_upper + 0.225)
    stubs = [sorted((x - sign * 0.06, x - sign * 1.2)), sorted((x + sign * 0.3, x + sign * 1.2))]
    vias = clear(x0 + 0.02, x0 + RBYPASS[0] - 0.02, stubs)
    stub("m1", middle, i_sw, x0 + 0.02, x0 + RBYPASS[0] - 0.02, bottom[1], vias)
    stub("m1", top_lanes, steer, x0 + 0.02, x0 + RBYPASS[0] - 0.02, top_head[0])
    # damping resistor: the follower's emitter above, the hold lane below
    y_lane = LANE[("hold", hold)][:2]
    x0 = sign * x_damp - (RS[0] if sign < 0 else 0)
    bottom, top_head = rsil(x0, sum(y_lane) / 2 + 0.2, RS[0], RS[1])
    stack("m1", "m3", x0 + 0.02, y_lane[0] + 0.1, x0 + RS[0] - 0.02, y_lane[1] - 0.1)
    reach("hold", hold, x0, x0 + RS[0])
    x = x0 + RS[0] / 2
    stack("m1", "m4", x - 0.75, top_head[0], x + 0.75, top_head[0] + 0.8)
    vertical(x, 1.5, emitter, (top_lanes,), ends=(top_head[0],))
    port("m3", hold, x, sum(y_lane) / 2)
    # CFF: bottom plate on the hold lane, top plate down to the other load
    x = sign * x_cff
    y = sum(y_lane) / 2 - CFF / 2
    cmim(x - CFF / 2, y, CFF, CFF)
    stack("m3", "m5", x - CFF / 2 - 0.4, y_lane[0], x + CFF / 2 + 0.4, y_lane[1])
    reach("hold", hold, x - CFF / 2 - 0.4, x + CFF / 2 + 0.4)
    island = (y - 1.9, y - 1.1)
    box("tm1", x - 0.82, island[0] - 0.3, x + 0.82, y + CFF / 2)
    stack("m4", "m5", x - 0.6, island[0], x + 0.6, island[1])
    topvia(x, sum(island) / 2, 1)
    vertical(x, 1.2, load_other, ("ktop",), ends=(island[1],))
    # switch tail to the edge
    x = xs[0] + sign * 3.0
    reach(middle, i_sw, xs[0], x + sign * 0.5)
    port("m3", i_sw, x, sum(LANE[(middle, i_sw)][:2]) / 2)
    x_edge = max(x_edge, abs(xs[0]) + 3.35)


follower(-1, "hp", "rlp", "rln", "bp", "i_swp")
follower(1, "hn", "rln", "rlp", "bn", "i_swn")
for _, *nets in CLOCK_LANES:
    for net in nets:
        reach("clk", net, -x_edge, x_edge)
for net in ("ck_h", "ck_t", "vcas_h"):
    port("m3", net, -x_edge + 0.5, sum(LANE[("clk", net)][:2]) / 2)
for net in ("gnd_a", "gnd_c", "gnd_b"):
    y0, y1 = LANE[("clk", net)][:2]
    for x in (-10.0, 10.0):
        stack("m3", "m5", x - 0.6, y0, x + 0.6, y1)

# supply rail and the feed of the loads and bleeds
box("tm1", -x_edge, y_rail, x_edge, y_rail + 4.0)
port("tm1", "vcc", -x_edge + 1.0, y_rail + 2.0)
vertical(0.0, 6.0, "vcc", ("rtop",), ends=(y_rail + 0.2,))
stack("m4", "tm1", -3.0, y_rail + 0.2, 3.0, y_rail + 3.8)

# gnd spines from the termination's cap up to the hold array
for sign in (-1, 1):
    box("m5", sign * (x_spine - 0.5), CT / 2, sign * (x_spine + 0.5), y_units_low)
port("m5", "gnd", 0.0, CT / 2)

# tails and cascode bias to the edge
x_vcas = x_bleed + half * (bleed_w + 1.0) + 1.5
for name, net, x in (("tail", "i_main", -x_spine - 2.0), ("tail", "i_comp", x_spine + 2.0),
                     ("kmid", "vcas", -x_vcas)):
    reach(name, net, x, 0)
    port("m3", net, x - 0.5 if x > 0 else x + 0.5, sum(LANE[(name, net)][:2]) / 2)

# shields span their channel's lanes and drop to the gnd spines
for (name, net), lane in LANE.items():
    if net.startswith("shield"):
        spans = [x for (other, n), (_, _, x0, x1) in LANE.items()
                 if other == name and not n.startswith("shield") and x0 is not None for x in (x0, x1)]
        lane[2], lane[3] = min(spans + [-x_spine - 0.5]), max(spans + [x_spine + 0.5])
        for sign in (-1, 1):
            stack("m3", "m5", sign * x_spine - 0.5, lane[0], sign * x_spine + 0.5, lane[1])

for (name, net), (y0, y1, x0, x1) in LANE.items():
    if x0 is not None:
        box("m3", x0, y0, x1, y1)
# lanes in line must not touch
spans = sorted((name, y0, x0, x1) for (name, _), (y0, _, x0, x1) in LANE.items() if x0 is not None)
for (name, y0, _, x1), (other, y1, x2, _) in zip(spans, spans[1:]):
    assert (name, y0) != (other, y1) or x2 > x1 + 0.5, (name, y0)

# every matched group shares one centroid
for group, kinds in CENTRES.items():
    if len(kinds) > 1:
        centroids = {tuple(round(sum(p[i] for p in points) / len(points), 6) for i in (0, 1))
                     for points in kinds.values()}
        assert len(centroids) == 1, (group, kinds)


def image(points, sign=1):
    return sorted((round(sign * x, 6), round(y, 6)) for x, y in points)


# and the mirror about the axis maps hp's hold units onto hn's, and each
# follower's devices onto the other's
assert image(CENTRES["ch"]["hp"], -1) == image(CENTRES["ch"]["hn"])
for group in ("qf", "qhc", "qh", "qt", "bypass", "rb"):
    points = CENTRES[group].popitem()[1]
    assert image(points, -1) == image(points), group

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
library.write_gds(OUT)
