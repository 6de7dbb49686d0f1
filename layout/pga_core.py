import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pga_core")
LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(name, x, y, mirror=False, rotation=0, **params):
    cell = pcell(name, **params)
    return top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, x1, x2, y, width=0.4):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.4):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def via(bottom, upper, x, y, columns=1, rows=1):
    place("via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for metal in metals[metals.index(bottom) + 1:metals.index(upper)]:
        rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXTS[layer])).insert(db.DText(text, x, y))


def ptap(x1, y1, x2, y2):
    place("ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")


def ring(x1, y1, x2, y2, width=0.78):
    ptap(x1, y1, x2, y1 + width)
    ptap(x1, y2 - width, x2, y2)
    ptap(x1, y1 + width, x1 + width, y2 - width)
    ptap(x2 - width, y1 + width, x2, y2 - width)
    inner = width - 0.1
    rect("Metal1", x1 + 0.1, y1 + 0.1, x1 + inner, y2 - 0.1)
    rect("Metal1", x2 - 0.1, y1 + 0.1, x2 - inner, y2 - 0.1)
    rect("Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y1 + inner)
    rect("Metal1", x1 + 0.1, y2 - 0.1, x2 - 0.1, y2 - inner)


def mos_row(kind, w, l, ng, x, y0, sign, units, buses, gates, gap=0.5):
    """Units (gate, drain, source) drawn outward from y0, drains on the odd stripes.
    Buses and gates give each net a layer and a distance from y0 (and a width and rows of stripe vias)."""
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    end = x + len(units) * (width + gap) - gap
    used = set()
    for index, (gate, drain, source) in enumerate(units):
        left = x + index * (width + gap)
        place(kind, left, y0, mirror=sign < 0, w=f"{w}u", l=f"{l}u", ng=ng)
        first, last = left + 0.34, left + 0.34 + (ng - 1) * pitch + l
        rect("GatPoly", first, y0 + sign * (finger + 0.18), last, y0 + sign * (finger + 0.62))
        for finger_index in range(ng):
            centre = first + finger_index * pitch + l / 2
            rect("Cont", centre - 0.08, y0 + sign * (finger + 0.32), centre + 0.08, y0 + sign * (finger + 0.48))
        rect("Metal1", first, y0 + sign * (finger + 0.25), last, y0 + sign * (finger + 0.55))
        layer, distance = gates[gate][:2]
        if layer != "Metal1":
            stub = (first + last) / 2
            vwire("Metal1", stub, y0 + sign * (finger + 0.4), y0 + sign * distance, 0.3)
            via("Metal1", layer, stub, y0 + sign * distance)
        for stripe in range(ng + 1):
            net = drain if stripe % 2 else source
            rows = buses[net][3] if len(buses[net]) > 3 else 1
            via("Metal1", buses[net][0], left + 0.15 + stripe * pitch, y0 + sign * buses[net][1], rows=rows)
        used |= {(gate, gates[gate]), (drain, buses[drain]), (source, buses[source])}
    for net, (layer, distance, *size) in used:
        if layer == "Metal1":
            hwire(layer, x + 0.34, end - 0.34, y0 + sign * (finger + 0.4), 0.3)
        else:
            hwire(layer, x - 0.3, end + 0.3, y0 + sign * distance, size[0] if size else 0.4)
    return end


GRID = 0.005


def check_order(block, upper, lower, sides, per_side, drawn, palindromes=True):
    """Common-centroid order of a matched block, which LVS can't see because it merges each side's devices.

    drawn holds (side, instance) as placed, so the centroids are those of the layout, not of the strings."""
    problems = []
    if len(upper) != len(lower):
        problems.append(f"rows of {len(upper)} and {len(lower)} columns")
    for column, pair in enumerate(zip(upper, lower)):
        if pair not in (sides, sides[::-1], ("D", "D")):
            problems.append(f"column {column} holds {pair[0]} over {pair[1]}")
    for name, row in (("upper", upper), ("lower", lower)):
        active = row.strip("D")
        if "D" in active or palindromes and active != active[::-1]:
            problems.append(f"{name} row {active} is no palindrome of active devices")
    centroids = {}
    for side in sides:
        centres = [instance.dbbox().center() for drawn_side, instance in drawn if drawn_side == side]
        if len(centres) != per_side:
            problems.append(f"{len(centres)} instances on side {side}")
        if centres:
            centroids[side] = (sum(point.x for point in centres) / len(centres),
                               sum(point.y for point in centres) / len(centres))
    if len(centroids) == 2:
        (ax, ay), (bx, by) = centroids[sides[0]], centroids[sides[1]]
        if abs(ax - bx) > GRID or abs(ay - by) > GRID:
            problems.append(f"centroid of {sides[0]} at ({ax:.3f}, {ay:.3f}) um and of {sides[1]} at "
                            f"({bx:.3f}, {by:.3f}) um")
    if problems:
        sys.exit(f"pga_core: {block} order broken: " + ", ".join(problems))
    shown = [f"{side} ({round(x, 3) + 0.0:.3f}, {round(y, 3) + 0.0:.3f})" for side, (x, y) in centroids.items()]
    print(f"pga_core: {block} centroids {', '.join(shown)} um")


# input pair, lower row mirrored about y = 0; A is the cp side (base inn), B the cn side
NPN_PITCH = 6.7
ROW = 3.33
upper = "DABBAABBAD"
lower = "DBAABBAABD"
collector = {("A", 1): 5.53, ("B", 1): 7.93, ("B", -1): -5.53, ("A", -1): -7.93}
base = {"A": 0.9, "B": -0.9}
pair = []
for column, sides in enumerate(zip(upper, lower)):
    x = column * NPN_PITCH
    for side, sign in zip(sides, (1, -1)):
        pair.append((side, place("npn13G2", x, sign * ROW, mirror=sign < 0, Nx=1)))
        if side == "D":
            rect("Metal1", x - 0.975, sign * (ROW - 1.26), x + 0.975, sign * (ROW + 1.25))
            hwire("Metal1", x, x - 4.4 if column == 0 else x + 4.4, sign * ROW, 0.6)
            continue

        # collector
        track = collector[(side, sign)]
        via("Metal1", "Metal2", x, sign * (ROW + 1.13))
        vwire("Metal2", x, sign * (ROW + 1.13), track, 0.29)
        via("Metal2", "Metal3", x, track)

        # emitter
        via("Metal2", "Metal3", x, sign * ROW)

        # base; the two long stubs of a column sit apart
        target = base[side]
        near = (target > 0) == (sign > 0)
        stub = x if near else x - 0.5 * sign
        vwire("Metal1", stub, sign * (ROW - 1.14), target, 0.3)
        via("Metal1", "Metal2", stub, target)

check_order("pair", upper, lower, ("A", "B"), 8, pair)

last = (len(upper) - 2) * NPN_PITCH
for sign in (1, -1):
    hwire("Metal3", -1.0, last + 0.45, sign * ROW, 0.6)
for y in collector.values():
    hwire("Metal3", NPN_PITCH - 0.3, last + 0.3, y)
for y in base.values():
    hwire("Metal2", -8.0, last + 0.5, y)

# tail
vwire("Metal3", -1.0, -ROW - 0.3, ROW + 0.3, 0.6)
hwire("Metal3", -8.0, -1.0, 0, 0.6)

pair_right = (len(upper) - 1) * NPN_PITCH + 3.35
ring(-3.35 - 1.38, -9.3, pair_right + 1.38, 9.3)

# collector joins; every track runs past both verticals so that each side crosses the other twice
CP_X, CN_X, CP_Y = pair_right + 2.35, pair_right + 3.35, 9.85
for y in collector.values():
    hwire("Metal3", last, CN_X + 0.3, y)
for x, y in ((CP_X, collector[("A", 1)]), (CP_X, collector[("A", -1)]), (CN_X, collector[("B", 1)]),
             (CN_X, collector[("B", -1)])):
    via("Metal3", "Metal4", x, y, rows=2)
vwire("Metal4", CP_X, collector[("A", -1)], CP_Y)
vwire("Metal4", CN_X, -CP_Y, collector[("B", 1)])

# loads: rn1 rp2 over rp1 rn2, dummies at the ends; P is the cp side, N the cn side
LOAD_PITCH = 3.2
LOAD_INNER = 1.6
load_upper = "DNPD"
load_lower = "DPND"
load_x = [CN_X + 1.2 + index * LOAD_PITCH for index in range(len(load_upper))]
loads = []
for index, x in enumerate(load_x):
    for sign, row in ((1, load_upper), (-1, load_lower)):
        loads.append((row[index], place("rppd", x, sign * LOAD_INNER, mirror=sign < 0, w="2u", l="4.65u", b=0)))
    if load_upper[index] == "D":
        vwire("Metal1", x + 1.0, -LOAD_INNER - 4.93, LOAD_INNER + 4.93, 0.6)
        hwire("Metal1", x + 1.0, pair_right + 0.6 if index == 0 else x + 4.0, 0, 0.6)
# the loads' cross quad is no palindrome, and its centroids alone hold it
check_order("load", load_upper, load_lower, ("P", "N"), 2, loads, palindromes=False)
head = LOAD_INNER - 0.28
tip = LOAD_INNER + 4.93
left, right = load_x[1] + 1.0, load_x[2] + 1.0

# the load current crosses every via of this path, so each is an array on a head widened for two rows
HEAD_IN, TIP_OUT = head - 0.24, tip + 0.16
for x in (left, right):
    for sign in (1, -1):
        rect("Metal1", x - 0.98, sign * (head + 0.15), x + 0.98, sign * (HEAD_IN - 0.31))
        rect("Metal1", x - 0.98, sign * (tip - 0.15), x + 0.98, sign * (TIP_OUT + 0.31))

# loadn and loadp across the diagonals, each through the same four via levels
for sign, offset in ((1, -0.5), (-1, 0.5)):
    via("Metal1", "Metal2", left, sign * HEAD_IN, columns=4, rows=2)
    vwire("Metal2", left, sign * HEAD_IN, sign * 0.3, 0.3)
    hwire("Metal2", left, right + offset, sign * 0.3, 0.3)
    via("Metal2", "Metal3", right + offset, sign * 0.3, columns=3)
    vwire("Metal3", right + offset, sign * 0.3, -sign * HEAD_IN, 0.3)
    hwire("Metal3", right + offset, right, -sign * HEAD_IN, 0.6)
    via("Metal1", "Metal3", right, -sign * HEAD_IN, columns=4, rows=2)

# vload, cp and cn on the outer ends
vwire("Metal3", left, -TIP_OUT, TIP_OUT, 0.8)
for sign in (1, -1):
    via("Metal1", "Metal3", left, sign * TIP_OUT, columns=4, rows=2)
via("Metal1", "Metal4", right, TIP_OUT, columns=4, rows=2)
vwire("Metal4", right, TIP_OUT, CP_Y)
via("Metal1", "Metal4", right, -TIP_OUT, columns=4, rows=2)
vwire("Metal4", right, -TIP_OUT, -CP_Y)

# followers
FOLLOWER_X = load_x[3] + 2.2 + 2.6 + 3.35
FOLLOWER_Y = 4.0
ptap(load_x[3] + 2.8, -12.61, load_x[3] + 3.58, 7.5)
emitter = FOLLOWER_X + 0.925
for sign in (1, -1):
    place("npn13G2", FOLLOWER_X, sign * FOLLOWER_Y, mirror=sign > 0, Nx=2)
    vwire("Metal1", emitter, sign * (FOLLOWER_Y + 1.14), sign * (FOLLOWER_Y + 1.8), 0.5)
    via("Metal1", "Metal4", emitter, sign * (FOLLOWER_Y + 1.7))
    vwire("Metal4", emitter, sign * (FOLLOWER_Y + 1.7), sign * CP_Y)
vwire("Metal1", emitter, -FOLLOWER_Y + 1.02, FOLLOWER_Y - 1.02, 1.5)

# common-mode sense
SENSE_LEFT = FOLLOWER_X - 2.0
for sign in (1, -1):
    place("rhigh", SENSE_LEFT + 10.0, sign * CP_Y - 0.25, rotation=1, w="0.5u", l="10u", b=0)
    via("Metal1", "Metal4", SENSE_LEFT - 0.28, sign * CP_Y)
    via("Metal1", "Metal2", SENSE_LEFT + 10.28, sign * CP_Y)
SENSE_X = SENSE_LEFT + 10.28
vwire("Metal2", SENSE_X, -CP_Y, CP_Y, 0.3)
for sign in (1, -1):
    hwire("Metal4", CP_X - 0.2, emitter + 0.2, sign * CP_Y)

# output sinks, pnnp over nppn
SINK_INNER = 1.4
out_track = {("p", 1): FOLLOWER_Y, ("n", 1): 6.3, ("n", -1): FOLLOWER_Y, ("p", -1): 6.3}
sink_x = SENSE_X + 3.0
for sign, order in ((1, "pnnp"), (-1, "nppn")):
    buses = {"vss": ("Metal2", 0.8, 0.6), "outp": ("Metal3", out_track[("p", sign)] - SINK_INNER),
             "outn": ("Metal3", out_track[("n", sign)] - SINK_INNER)}
    units = [("nb_fol", "out" + side, "vss") for side in order]
    sink_end = mos_row("nmosHV", 48, 1, 6, sink_x, sign * SINK_INNER, sign, units, buses, {"nb_fol": ("Metal1", 0)})
ptap(sink_x, -0.39, sink_end, 0.39)
for x in (sink_x - 0.5, sink_end + 0.5):
    vwire("Metal2", x, -SINK_INNER - 1.1, SINK_INNER + 1.1, 0.6)
    hwire("Metal2", x, sink_x + 0.3 if x < sink_x else sink_end - 0.3, 0, 0.6)

# outputs
OUTP_X, OUTN_X = sink_x - 2.4, sink_x - 1.5
for sign in (1, -1):
    via("Metal2", "Metal3", emitter, sign * FOLLOWER_Y, columns=4, rows=2)
    hwire("Metal3", emitter, sink_x, sign * FOLLOWER_Y, 0.6)
    hwire("Metal3", OUTP_X if sign < 0 else OUTN_X, sink_x, sign * 6.3)
via("Metal3", "Metal4", OUTP_X, FOLLOWER_Y)
via("Metal3", "Metal4", OUTP_X, -6.3)
vwire("Metal4", OUTP_X, -6.3, FOLLOWER_Y)
via("Metal3", "Metal4", OUTN_X, -FOLLOWER_Y)
via("Metal3", "Metal4", OUTN_X, 6.3)
vwire("Metal4", OUTN_X, -FOLLOWER_Y, 6.3)

# error amplifier: bias row, input pair, mirror and moff
AMP_X = sink_end + 2.5
bias = {"vss": ("Metal2", 0.8, 0.6, 2), "amptail": ("Metal3", 2.0), "ref": ("Metal3", 3.2)}
nb_buf = {"nb_buf": ("Metal1", 0)}
x = mos_row("nmosHV", 4, 1, 1, AMP_X, -7.0, -1, [("nb_buf", "ref", "vss")], bias, nb_buf) + 0.5
x = mos_row("nmosHV", 32, 1, 8, x, -7.0, -1, [("nb_buf", "amptail", "vss")], bias, nb_buf) + 0.5
AMP_END = mos_row("nmosHV", 4, 1, 1, x, -7.0, -1, [("nb_buf", "ref", "vss")], bias, nb_buf)
hwire("Metal1", AMP_X + 0.34, AMP_END - 0.34, -11.4, 0.3)
hwire("Metal3", AMP_X - 0.3, AMP_END + 0.3, -10.2)
a, b = ("sense", "mir", "amptail"), ("ref", "gate", "amptail")
mos_row("nmosHV", 8, 1, 2, AMP_X, -6.0, 1, [a, b, b, a],
        {"amptail": ("Metal2", 0.8), "mir": ("Metal3", 2.0), "gate": ("Metal3", 3.2)},
        {"sense": ("Metal2", 5.3), "ref": ("Metal2", 6.1)})
a, b = ("mir", "mir", "avdd"), ("mir", "gate", "avdd")
x = mos_row("pmosHV", 8, 1, 2, AMP_X, 7.0, -1, [a, b, b, a],
            {"avdd": ("Metal2", 0.8), "mir": ("Metal3", 2.0), "gate": ("Metal3", 3.2)}, {"mir": ("Metal1", 0)},
            gap=0.3)
MOFF_X = x + 0.3
MOFF_END = mos_row("pmosHV", 2, 0.45, 1, MOFF_X, 7.0, -1, [("pdhb", "gate", "avdd")],
                   {"avdd": ("Metal2", 0.8), "gate": ("Metal4", 1.5)}, {"pdhb": ("Metal2", 3.3)})
hwire("Metal3", x, MOFF_END + 0.3, 7.0 - 3.2)
via("Metal3", "Metal4", MOFF_END + 0.1, 7.0 - 3.2)
vwire("Metal4", MOFF_END + 0.1, 7.0 - 3.2, 7.0 - 1.5)
ntap_top = 7.0 + 0.9
place("ntap1", AMP_X, ntap_top, w=f"{MOFF_END - AMP_X:.2f}u", l="1u")
rect("NWell", AMP_X - 0.62, 7.0 - 4.62, MOFF_END + 0.62, ntap_top + 1.24)

# error amplifier joins
JOIN_LEFT = AMP_X - 0.8
hwire("Metal3", JOIN_LEFT - 0.2, AMP_X + 2.0, -9.0)
hwire("Metal2", JOIN_LEFT - 0.2, AMP_X, -5.2)
via("Metal2", "Metal3", JOIN_LEFT, -5.2)
vwire("Metal3", JOIN_LEFT, -9.0, -5.2)
for y, layer in ((-4.0, "Metal3"), (5.0, "Metal3"), (2.6, "Metal1")):
    hwire(layer, JOIN_LEFT - 0.2, AMP_X + 0.4, y, 0.4 if layer != "Metal1" else 0.3)
    via(layer, "Metal4", JOIN_LEFT, y)
vwire("Metal4", JOIN_LEFT, -4.0, 5.0)
REF_X, GATE_X = AMP_END + 0.8, AMP_END + 1.8
hwire("Metal3", AMP_END, REF_X + 0.2, -10.2)
hwire("Metal2", AMP_X + 13.7, REF_X + 0.2, 0.1)
via("Metal3", "Metal4", REF_X, -10.2)
via("Metal2", "Metal4", REF_X, 0.1)
for y in (-2.8, 3.8):
    hwire("Metal3", AMP_X + 13.7, GATE_X + 0.2, y)
    via("Metal3", "Metal4", GATE_X, y)
vwire("Metal4", GATE_X, -2.8, 3.8)

# sense
hwire("Metal3", SENSE_X, JOIN_LEFT + 0.5, -0.7)
via("Metal2", "Metal3", SENSE_X, -0.7)
hwire("Metal2", JOIN_LEFT + 0.3, AMP_X, -0.7)
via("Metal2", "Metal3", JOIN_LEFT + 0.5, -0.7)

# nb_fol, the sinks' own gate line, out to the bottom edge
NB_X = sink_x - 0.5
for sign in (1, -1):
    hwire("Metal1", NB_X - 0.2, sink_x + 0.5, sign * (SINK_INNER + 8.4), 0.3)
    via("Metal1", "Metal4", NB_X, sign * (SINK_INNER + 8.4))
vwire("Metal4", NB_X, -18.2, SINK_INNER + 8.4)

# nb_buf
hwire("Metal3", NB_X + 0.5, AMP_X + 0.8, -11.4)
via("Metal1", "Metal3", AMP_X + 0.8, -11.4)

# substrate ties
SPINE = -13.0
rect("Metal1", pair_right + 0.55, SPINE, pair_right + 1.25, -8.7)
rect("Metal1", load_x[3] + 2.9, SPINE - 0.3, load_x[3] + 3.48, SPINE + 1.0)
rect("Metal1", pair_right + 0.55, SPINE - 0.3, CP_X - 0.8, SPINE + 0.3)
vwire("Metal2", sink_x - 1.3, SPINE, -SINK_INNER - 0.8, 0.6)
hwire("Metal2", sink_x - 1.3, sink_x, -SINK_INNER - 0.8, 0.6)
vwire("Metal2", AMP_END + 0.5, SPINE, -7.8)
hwire("Metal2", AMP_END - 0.2, AMP_END + 0.7, -7.8, 0.6)
via("Metal1", "Metal2", AMP_END + 0.5, SPINE)

# avdd strap along the top edge from the error amplifier to the pass device, whose end holds the pin
# metal and vias are sized by the DC current densities of the kit's tech LEF: 1 mA/um on Metal1, 2 mA/um on
# Metal2 to Metal5, and 0.4 for each of Via1 to Via4, taken as mA a cut
AVDD_STRAP, AVDD_TOP = 14.2, 17.2

# feed regulator: mfeed, then mrep and mcg interleaved
# the feed device's drain is a port of its own, so that a testbench can break the loop there
REG_X = AMP_END + 6.0
FEED_END = mos_row("pmosHV", 96, 0.45, 12, REG_X, 1.5, 1, [("fg", "feed_drain", "avdd")],
                   {"avdd": ("Metal2", 7.0, 1.2, 2), "feed_drain": ("Metal3", 2.0, 1.0, 2)}, {"fg": ("Metal2", 9.3)})
REP_X = FEED_END + 0.9
replica, follower = ("rg", "rg", "rs"), ("rg", "fg", "feed")
REP_END = mos_row("pmosHV", 32, 0.5, 4, REP_X, 1.5, 1, [replica, follower, replica] * 2,
                  {"feed": ("Metal3", 2.0), "rs": ("Metal2", 3.2), "rg": ("Metal3", 4.4), "fg": ("Metal3", 5.6)},
                  {"rg": ("Metal1", 0)}, gap=0.3)
RG_X = REP_END + 0.6
hwire("Metal1", REP_END - 0.5, RG_X + 0.2, 9.9, 0.3)
via("Metal1", "Metal4", RG_X, 9.9)
hwire("Metal3", REP_END, RG_X + 0.2, 5.9)
via("Metal3", "Metal4", RG_X, 5.9)
vwire("Metal4", RG_X, -3.5, 9.9)
hwire("Metal2", FEED_END, FEED_END + 0.7, 10.8)
via("Metal2", "Metal3", FEED_END + 0.5, 10.8)
vwire("Metal3", FEED_END + 0.5, 7.1, 10.8)
place("ntap1", REG_X, 11.6, w=f"{REP_END - REG_X:.2f}u", l="1u")
via("Metal1", "Metal5", REG_X + 1.0, 12.1)

# feed regulator: bias units
sink_unit, feed_unit = ("nb_buf", "rg", "vss"), ("nb_buf", "fg", "vss")
BIAS_END = mos_row("nmosHV", 16, 1, 4, REG_X, -1.5, -1, [sink_unit, feed_unit, sink_unit],
                   {"vss": ("Metal2", 0.8), "rg": ("Metal3", 2.0), "fg": ("Metal3", 3.2)}, {"nb_buf": ("Metal1", 0)})
ptap(CP_X - 1.0, SPINE - 0.39, BIAS_END, SPINE + 0.39)
vwire("Metal2", REG_X - 0.9, SPINE, -2.3)
hwire("Metal2", REG_X - 1.1, REG_X, -2.3)
via("Metal1", "Metal2", REG_X - 0.9, SPINE)
via("Metal1", "Metal3", REG_X + 0.5, -5.9)
vwire("Metal3", REG_X + 0.5, -11.9, -5.9)
hwire("Metal3", AMP_END - 1.0, REG_X + 0.5, -11.9)
vwire("Metal3", AMP_END - 1.0, -11.9, -11.4)
via("Metal1", "Metal3", AMP_END - 1.0, -11.4)
FG_X = REP_END + 1.35
hwire("Metal3", BIAS_END, FG_X + 0.2, -4.7)
hwire("Metal3", REP_END, FG_X + 0.2, 7.1)
for y in (-4.7, 7.1):
    via("Metal3", "Metal4", FG_X, y)
vwire("Metal4", FG_X, -4.7, AVDD_TOP)
hwire("Metal3", BIAS_END, RG_X + 0.2, -3.5)
via("Metal3", "Metal4", RG_X, -3.5)

# feed regulator: power-down switches
SWITCH_X = BIAS_END + 2.5
switches = []
for index, (drain, source, source_layer) in enumerate((("fg", "avdd", "Metal2"), ("rg", "avdd", "Metal2"),
                                                       ("feed", "vtop", "Metal4"))):
    x = SWITCH_X + index * 3.4
    mos_row("pmosHV", 2, 0.45, 1, x, -1.5, -1, [("pdhb", drain, source)],
            {drain: ("Metal3", 1.3), source: (source_layer, 0.4)}, {"pdhb": ("Metal2", 3.3)})
    switches.append(x)
SWITCH_END = switches[-1] + 1.13
hwire("Metal2", SWITCH_X, SWITCH_END, -4.8)
via("Metal3", "Metal4", switches[0] + 0.98, -2.8)
vwire("Metal4", switches[0] + 0.98, -4.7, -2.8)
via("Metal3", "Metal4", switches[0] + 0.98, -4.7)
vwire("Metal3", switches[1] + 0.98, -3.5, -2.8, 0.3)
via("Metal3", "Metal5", switches[2] + 0.98, -2.8)
place("ntap1", SWITCH_X + 0.7, -0.6, w=f"{SWITCH_END - SWITCH_X - 1.4:.2f}u", l="1u")
hwire("Metal2", switches[0], switches[1] + 1.13, -1.9)
vwire("Metal2", switches[1] + 0.15, -1.9, -0.1, 0.3)
via("Metal1", "Metal2", switches[1] + 0.15, -0.1)
AVDD_X = SWITCH_END + 0.9
hwire("Metal1", SWITCH_END - 1.2, AVDD_X + 0.2, -0.1, 0.5)
via("Metal1", "Metal4", AVDD_X, -0.1)
vwire("Metal4", AVDD_X, -0.1, AVDD_STRAP + 0.4)
via("Metal4", "Metal5", AVDD_X, AVDD_STRAP + 0.4)
rect("NWell", REG_X - 0.62, 0.38, REP_END + 0.62, 12.84)
rect("NWell", SWITCH_X - 0.62, -4.12, SWITCH_END + 0.62, 0.88)

# pdhb from the switches to moff
PDHB_X = AMP_END + 3.2
hwire("Metal2", SWITCH_X - 0.8, SWITCH_X, -4.8)
vwire("Metal2", SWITCH_X - 0.6, -5.6, -4.8)
via("Metal2", "Metal4", SWITCH_X - 0.6, -5.6)
vwire("Metal4", SWITCH_X - 0.6, -7.5, -5.6)
hwire("Metal4", PDHB_X, SWITCH_X - 0.6, -7.5)
vwire("Metal4", PDHB_X, -7.5, 7.0 - 3.3)
via("Metal2", "Metal4", PDHB_X, 7.0 - 3.3)
hwire("Metal2", MOFF_END, PDHB_X, 7.0 - 3.3)

# replica resistor
RREP_X = RG_X + 1.4
place("rppd", RREP_X, -11.75, w="2u", l="23.5u", b=0)
hwire("Metal2", REP_END, RREP_X + 1.2, 4.7)
vwire("Metal2", RREP_X + 1.0, 4.7, 12.03)
via("Metal1", "Metal2", RREP_X + 1.0, 12.03)

# feed capacitor, fg on the top plate
CFEED_X = RREP_X + 5.0
place("cmim", CFEED_X, -12.9, w="25.8u", l="25.8u")
via("Metal3", "Metal5", REP_END - 1.0, 7.1)
vwire("Metal5", REP_END - 1.0, 7.1, 8.0, 0.62)
place("via_stack", REP_END - 1.0, 8.0, b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
rect("TopMetal1", REP_END - 1.82, 7.18, CFEED_X + 2.0, 8.82)

# follower collectors along the axis, past the feed device's drain to mcg and the capacitor
via("Metal1", "Metal5", emitter, 0, columns=3, rows=8)
rect("Metal5", emitter - 0.6, -2.0, CFEED_X, 2.0)
rect("Metal5", REP_X, -3.0, CFEED_X, 3.9)
for index in range(4):
    via("Metal3", "Metal5", REP_X + 2.0 + index * 6.0, 3.5, columns=3)

# feed device: drain and source to Metal5 through via arrays
rect("Metal5", REG_X - 0.3, 2.6, FEED_END + 0.3, 4.4)
rect("Metal5", REG_X - 0.3, 7.4, FEED_END + 0.3, AVDD_STRAP)
for index in range(4):
    via("Metal3", "Metal5", REG_X + 1.0 + index * 2.6, 3.5, columns=3, rows=2)
    via("Metal2", "Metal5", REG_X + 1.0 + index * 2.6, 8.5, columns=3, rows=2)

# vtop
VTOP_Y = -13.8
PASS_X = CFEED_X + 28.5
vwire("Metal4", switches[2] + 0.15, VTOP_Y, -1.9)
via("Metal1", "Metal4", RREP_X + 1.0, -12.03)
vwire("Metal4", RREP_X + 1.0, VTOP_Y, -12.03)
hwire("Metal4", switches[2] + 0.15, PASS_X + 1.2, VTOP_Y)
vwire("Metal4", PASS_X + 1.0, VTOP_Y, -1.85)

# pass device in two mirrored halves
for sign in (1, -1):
    PASS_END = mos_row("pmosHV", 240, 0.45, 24, PASS_X, sign * 0.35, sign, [("gate", "vtop", "avdd")],
                       {"vtop": ("Metal3", 1.5, 1.0, 2), "avdd": ("Metal2", 6.0, 1.0, 2)}, {"gate": ("Metal2", 11.3)})
    place("ntap1", PASS_X, sign * 12.5 - 0.5, w=f"{PASS_END - PASS_X:.2f}u", l="1u")
    via("Metal1", "Metal4", PASS_X - 0.8, sign * 12.5)
    hwire("Metal1", PASS_X - 1.0, PASS_X + 0.5, sign * 12.5)
    hwire("Metal2", PASS_X - 1.0, PASS_X, sign * 6.35, 1.0)
    via("Metal2", "Metal4", PASS_X - 0.8, sign * 6.35)
    hwire("Metal2", PASS_END, PASS_END + 1.4, sign * 11.65)
    via("Metal2", "Metal4", PASS_END + 1.2, sign * 11.65)
rect("NWell", PASS_X - 1.4, -13.74, PASS_END + 0.62, 13.74)
vwire("Metal4", PASS_X - 0.8, -12.5, 13.5)
GATE_Y = -14.6
vwire("Metal4", PASS_END + 1.2, GATE_Y, 11.65)
vwire("Metal4", GATE_X, GATE_Y, -2.8)
hwire("Metal4", GATE_X, PASS_END + 1.2, GATE_Y)

# miller capacitor and zero resistor
CAP_X = PASS_END + 5.0
place("cmim", CAP_X, -15.0, w="30u", l="30u")
via("Metal2", "Metal5", PASS_END + 1.2, 11.65)
vwire("Metal5", PASS_END + 1.2, 11.65, 13.6, 0.62)
place("via_stack", PASS_END + 1.2, 13.6, b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
rect("TopMetal1", PASS_END + 0.38, 12.78, CAP_X + 2.0, 14.42)
place("rppd", PASS_END + 2.3, -3.0, w="1u", l="6u", b=0)
via("Metal1", "Metal5", PASS_END + 2.8, 3.28)
rect("Metal5", PASS_END - 0.5, 2.0, PASS_END + 3.1, 3.6)
via("Metal1", "Metal5", PASS_END + 2.8, -3.28)
rect("Metal5", PASS_END + 2.5, -3.6, CAP_X, -3.0)
rect("Metal5", PASS_X, -2.6, PASS_END, 2.6)
for index in range(6):
    for sign in (1, -1):
        via("Metal3", "Metal5", PASS_X + 1.0 + index * 3.6, sign * 1.85, columns=2, rows=2)

# pass device sources up to the avdd strap, the lower half past the vtop plate on the left
PASS_STRAP_X = CFEED_X + 27.0
rect("Metal5", PASS_STRAP_X, 4.4, PASS_END, AVDD_TOP)
rect("Metal5", PASS_STRAP_X, -8.4, PASS_END, -4.4)
rect("Metal5", PASS_STRAP_X, -8.4, PASS_STRAP_X + 1.2, 4.4)
for index in range(5):
    for sign in (1, -1):
        via("Metal2", "Metal5", PASS_X + 2.6 + index * 3.6, sign * 6.35, columns=3, rows=2)

# reference resistor, its top a Kelvin tap at the pass device's source so that the strap's drop stays out of the
# pass device's headroom
REF_Y = 12.25
place("rppd", REF_X - 0.28, REF_Y - 0.25, rotation=1, w="0.5u", l="61.1u", b=0)
ref_left = REF_X - 0.28 - 61.1 - 0.28
via("Metal1", "Metal4", REF_X, REF_Y)
vwire("Metal4", REF_X, -10.2, REF_Y)
AVDD_Y = 13.6
via("Metal1", "Metal3", ref_left, REF_Y)
vwire("Metal3", ref_left, REF_Y, AVDD_Y)
hwire("Metal3", ref_left, PASS_X - 0.6, AVDD_Y)
via("Metal3", "Metal4", PASS_X - 0.8, AVDD_Y)
via("Metal1", "Metal3", AMP_X + 1.0, 8.4)
vwire("Metal3", AMP_X + 1.0, 8.4, 12.9)
via("Metal3", "Metal5", AMP_X + 1.0, 12.9)
vwire("Metal5", AMP_X + 1.0, 12.9, AVDD_STRAP, 0.62)
vwire("Metal2", AMP_X + 1.0, 6.2, 8.4)
rect("Metal5", AMP_X, AVDD_STRAP, PASS_END, AVDD_TOP)

# vss strap along the bottom edge, fed from the sinks' and bias units' buses; the pin sits at the bias units so
# that the sinks' current passes no bias unit's source, and the substrate spine joins the strap only there so
# that no sink current returns along the spine
rect("Metal5", sink_x - 2.5, -18.2, REG_X + 0.5, -15.2)
for x in (sink_x - 1.3, sink_end + 0.5, AMP_END + 0.5, REG_X - 0.9):
    vwire("Metal2", x, -17.0, SPINE, 0.6)
    via("Metal2", "Metal5", x, -16.4, columns=2, rows=4)
vwire("Metal2", sink_end + 0.5, SPINE, -SINK_INNER - 1.1, 0.6)

# ports
label("Metal2", "inn", -7.8, base["A"])
label("Metal2", "inp", -7.8, base["B"])
label("Metal3", "tail", -7.8, 0)
label("Metal5", "vss", AMP_END + 0.5, -16.7)
label("Metal4", "cp", CP_X, 0)
label("Metal4", "cn", CN_X, 0)
label("Metal3", "vload", left, 0)
label("Metal3", "outp", sink_end - 0.2, FOLLOWER_Y)
label("Metal3", "outn", sink_end - 0.2, -FOLLOWER_Y)
label("Metal3", "nb_buf", NB_X + 1.0, -11.4)
label("Metal4", "nb_fol", NB_X, -17.9)
label("Metal4", "fg", FG_X, AVDD_TOP - 0.3)
label("Metal5", "feed", REG_X + 0.5, 0)
label("Metal5", "feed_drain", REG_X + 0.5, 3.5)
label("Metal2", "pdhb", MOFF_END, 7.0 - 3.3)
label("Metal5", "avdd", PASS_END - 1.0, AVDD_TOP - 1.5)
label("Metal5", "vtop", PASS_X + 1.0, 0)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pga_core.gds")
