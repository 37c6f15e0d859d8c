import os
import sys
from itertools import groupby
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Canvas, Mim, abba, db, flatten, print_measures, read_subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = [ROOT / "blocks" / f"{name}.spice" for name in ("ota1", "trim_replica", "bootstrap_switch", "dac_logic", "int1_core")]
SUBCIRCUITS = read_subcircuits(BLOCKS)
DEVICES = flatten(SUBCIRCUITS, "int1_core")
PORTS = SUBCIRCUITS["int1_core"][0]

# SIDES
# The N side is listed from the axis outward and the P side is drawn as its mirror.
PARTNERS = {n: p for p, n in (line.split() for line in """
    ota.src1 ota.src2
    ota.casp1 ota.casp2
    ota.sink1 ota.sink2
    ota.casn1 ota.casn2
    ota.ccp ota.ccn
    ota.crp ota.crn
    ota.s1bpn ota.s1bnn
    ota.s1bpp ota.s1bnp
    ota.s1tpn ota.s1tnn
    ota.s1tpp ota.s1tnp
    ota.s2bpn ota.s2bnn
    ota.s2bpp ota.s2bnp
    ota.s2tpn ota.s2tnn
    ota.s2tpp ota.s2tnp
    nrefp nrefn
    prefp prefn
    ntp1p ntp1n
    ntp2p ntp2n
    ngs1p ngs1n
    pgs1p pgs1n
    ngs2p ngs2n
    pgs2p pgs2n
    cgp cgn
    dac.na1 dac.nb1
    dac.na2 dac.nb2
    dac.pa1 dac.pb1
    dac.pa2 dac.pb2
    dac.nc dac.nd
    dac.pc dac.pd""".split("\n") if line.strip())}


def partner(name):
    if name.startswith("bootn."):
        return "bootp." + name[6:]
    return PARTNERS.get(name, name)


def mirror(item):
    if isinstance(item, str):
        return partner(item)
    return item if item[0] == "abba" else (partner(item[0]), *item[1:])


# Gate by gate, so that each net's track stays short. The boosted well's devices
# close the switch rows, so that the supply verticals pass beside the boost
# capacitors, not outside them.
BOOT = ["nswitch", "ninput", "nhold", "npass", "ncascode", "nclear", "nbottom", "nlate", "nrelease", "ndelay",
        "pdelay", "prelease", "ppass", "cdelay", "cboost", "ptop", "pcharge"]
REPLICA = ["tinvn", "tinvp", "enp1", "enp2", "enn1", "enn2", "einvn", "einvp", "gatep", "gateoff", "gaten", "diffn",
           "diffp", "chp1", "chp2", "chn1", "chn2", "chinvn", "chinvp", "emp1", "emp2", "emn1", "emn2", "chargen",
           "empty", "chargep"]

# ROWS
# From the bottom. A row holds a centred group, a half drawn on both sides of the
# axis and extras beyond each half. Every pin rises to the channel above its row.
# An item is a device, some fingers of one, or two devices interleaved ABBA with
# dummies, each in some units. The top sources take what the tail's row leaves
# of HALF_ROW and finish in the row below.
HALF_ROW = 100.0


def pitch(name):
    return DEVICES[name].l + 0.38  # the PCells' finger pitch


SOURCE_SPLIT = min(DEVICES["ota.src2"].ng,
                   int((HALF_ROW - 2.4 - DEVICES["ota.tail"].ng // 2 * pitch("ota.tail")) / pitch("ota.src2")))
ROWS = [
    dict(name="replica",
         centre=["replica." + name for name in reversed(REPLICA)] + ["replica.turn", "replica.source"],
         half=[("ota.src2", DEVICES["ota.src2"].ng - SOURCE_SPLIT)]),
    dict(name="tail",
         half=[("ota.tail", DEVICES["ota.tail"].ng // 2), ("ota.src2", SOURCE_SPLIT)]),
    dict(name="sinks",
         half=["ota.casn2", "ota.sink2", "ota.s1bnn", "ota.s1tnn", "ota.s2bnn", "ota.s2tnn", "ota.s1bnp", "ota.s1tnp",
               "ota.s2bnp", "ota.s2tnp", "ota.ccn", "ota.crn", "dac.pb1", "dac.pb2", "dac.pd", "dac.nb1", "dac.nb2",
               "dac.nd"],
         left=["replica.dio1", "replica.sink1", "replica.dio2", "replica.sink2"]),
    dict(name="pair",
         centre=[("abba", "ota.pair1", "ota.pair2", 10), ("abba", "replica.pair1", "replica.pair2", 2),
                 "replica.tail"],
         half=["ota.casp2"]),
    dict(name="switches",
         half=["ntp2n", "ntp1n", "cgn", "ngs1n", "ngs2n", "pgs1n", "pgs2n", "prefn", "nrefn"]
         + ["bootn." + name for name in BOOT]),
]

# Channel tracks: analog nets nearest the row, bias and supplies above them as a
# shield, clocks and logic furthest. Side by side, p1b put 10 fF on the CMFB's
# 50 fF plate and moved x1's common mode 70 mV. Analog risers stay short too, since
# a riser beside another one of the same device over a channel's height couples
# several fF.
SWITCHING = {"p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "q", "qb", "test", "pd",
             "refp_p_b", "refn_p", "refp_n_b", "refn_n"}
SWITCHING |= {f"xreplica_{name}" for name in ("testb", "en", "enb", "en_mid", "charge", "chargeb", "ch_mid", "empty",
                                              "em_mid")}
SWITCHING |= {net for device in DEVICES.values() if not isinstance(device, Mim)
              for net in (device.drain, device.gate, device.source) if net.startswith(("xbootp_", "xbootn_", "xdac_"))}
# The input and x2 are analog, but they keep the switching nets' distance from the plates.
AGGRESSORS = {"inp", "inn", "x2p", "x2n"}
QUIET = {"vdd", "vss", "vcm", "vcmi", "vrefp", "vrefn", "vbn_cm", "vbp_tail", "vbp_cas", "vbn_cas", "atest",
         "xreplica_gate"}
POWER = ("vdd", "vss")

# RULES AND PITCHES
GAP = 0.6
GROUP_GAPS = {("pmos", "nmos"): 1.0, ("nmos", "pmos"): 1.4, ("pmos", "pmos"): 2.6}  # ntap1 brings nBuLay
RISER, TRACK, POWER_TRACK = 0.28, 0.38, 1.2
TRACK_SPACE, LOGIC_SPACE = 1.0, 0.6  # the second between two levels of bias or of switching nets
SPINE, POWER_SPINE, SPINE_SPACE = 0.62, 2.0, 1.0
SWITCHING_SPACE = 3.0  # between the verticals of a switching net and of a plate or summing net
UNIT = DEVICES["cs1p1"].side
PITCH_X, PITCH_Y = UNIT + 1.2 + 4.01, UNIT + 1.2 + 0.61  # a strap's gap across, a wide-metal space up
GAP_CENTRE = 0.6 + (PITCH_X - UNIT - 1.2) / 2  # from a unit's edge
SKIRT, STRAP, BUS = 1.6, 2.0, 2.0
TAB = 2.6  # Cg's bottom plate leaves sideways, away from its top plate's strap

ly = db.Layout()
ly.dbu = 0.001
cells = {}
top = Canvas(ly, "int1_core", cells)


# CAPACITOR ARRAY, X
# Ten columns of four between dummy columns, centred on the axis; Cs1 shares
# the two middle columns row by row. Each entry is the (top, bottom) nets of a
# column, or of its rows in turn.
CI_P, CI_N, CS_P, CS_N = ("sump", "outp"), ("sumn", "outn"), ("topp", "csp"), ("topn", "csn")
COLUMNS = [[CI_P], [CI_N], [CI_P], [CI_N], [CS_P, CS_N], [CS_N, CS_P], [CI_N], [CI_P], [CI_N], [CI_P]]
ARRAY_ROWS = 4
TM2_BUSES, M3_BUSES = ["sump", "sumn", "topp", "topn"], ["outp", "outn", "csp", "csn"]
columns, array_rows = len(COLUMNS) + 2, ARRAY_ROWS + 2
x_array = -((columns - 1) * PITCH_X + UNIT) / 2
ring_left, ring_right = x_array - 0.6, x_array + (columns - 1) * PITCH_X + UNIT + 0.6
x_replica = ring_left - SKIRT - 2.6 - PITCH_X - UNIT


def column_x(column):
    return x_array + column * PITCH_X


strips, straps = [], []  # band obstacles: Metal4 strips and TopMetal1 straps, (x, half width)
for index, nets in enumerate(COLUMNS):
    ux, mixed = column_x(index + 1), len(nets) > 1
    strips += [(ux + (UNIT / 2 if not mixed else 2.5 + k * (UNIT - 5.0)), 0.75 if mixed else 1.0)
               for k in range(len(nets))]
    straps += [(ux - GAP_CENTRE, STRAP / 2), (ux + UNIT + GAP_CENTRE, STRAP / 2)]

# The resonator caps sit under the outer Cs1 straps, whose TopMetal1 their top plates join.
CG_X = column_x(6) + UNIT + GAP_CENTRE


# PLACEMENT

def expand(item):
    if isinstance(item, tuple) and item[0] == "abba":
        return abba(DEVICES, *item[1:])
    if isinstance(item, tuple):
        device = DEVICES[item[0]]
        return [(device._replace(w=device.w * item[1] / device.ng, ng=item[1]), False)] if item[1] else []
    return [(DEVICES[item], False)]


def group_key(entry):
    device = entry[0]
    return ("mim",) if isinstance(device, Mim) else (device.kind, device.bulk if device.kind == "pmos" else "vss")


def tall(entry):
    device = entry[0]
    return 2.8 + device.side if isinstance(device, Mim) else 2.06 + max(device.w / device.ng, 0.3)


def place(canvas, items, x, height):
    """Items left to right from x in the canvas's local coordinates, each group's top at height, so that short
    devices beside a tall one keep short risers. Returns the right edge, pins and MIMs."""
    entries = [entry for item in items for entry in expand(item)]
    pins, mims, groups, previous = [], [], [], None
    for key, members in groupby(entries, key=group_key):
        members = list(members)
        base = height - max(map(tall, members))
        if previous:
            x += GROUP_GAPS.get((previous[0], key[0]), GAP)
        start = x
        x += 0 if key[0] == "mim" else 1.4
        for device, dummy in members:
            if isinstance(device, Mim):
                if device.name in ("cgp", "cgn"):
                    assert x <= CG_X - 0.6 - device.side / 2, "the resonator cap cannot reach its strap"
                    x = CG_X - 0.6 - device.side / 2
                right, found = canvas.mim(device, x, base + 1.6)
                if device.name in ("cgp", "cgn"):
                    right, found = cg_pins(canvas, device, x, right, base)
                mims.append(tuple(sorted((canvas.x(x), canvas.x(right)))))
            else:
                x += 0.8 if device.ng == 1 else 0
                right, found = (canvas.dummy if dummy else canvas.mos)(device, x, base + 1.6)
            pins += found
            x = right + GAP
        x -= GAP
        if key[0] != "mim":
            pins.append(canvas.tie(key[0], start, x, base, key[1]))
            if key[0] == "pmos":
                canvas.cover(start, base, x, height)
        groups.append((part(members[0][0].name), (x - start) * (height - base)))
        previous = key
    return x, [(canvas.x(px), py, net, start) for px, py, net, start in pins], mims, groups


def part(name):
    return name.split(".")[0] if name.startswith(("ota.", "replica.")) else "switches"


def cg_pins(canvas, device, x, right, base):
    """Cg's top plate goes straight up to its TopMetal2 bus; the bottom plate leaves by a Metal5 tab on the outer side,
    away from that strap and from the top-plate switches."""
    y, top_y = base + 2.2 + device.side / 2, base + 2.8 + device.side
    canvas.rect("Metal5", right - 0.1, y - SPINE / 2, right + TAB, y + SPINE / 2)
    canvas.rect("Metal5", right + TAB - SPINE, y - SPINE / 2, right + TAB, top_y)
    cg_straps.append((canvas.x(x + 0.6 + device.side / 2), device.top, base + 2.6))
    return right + TAB, [(right + TAB - SPINE / 2, top_y, device.bottom, "Metal5")]


def draw_row(spec):
    """One row in a cell of its own, drawn at y = 0 about the axis."""
    canvas = Canvas(ly, "row_" + spec["name"], cells)
    centre = spec.get("centre", [])
    half = spec.get("half", [])
    sides = ((False, half + spec.get("right", [])), (True, [mirror(item) for item in half] + spec.get("left", [])))
    height = max(tall(entry) for item in centre + sides[0][1] + sides[1][1] for entry in expand(item))
    width = 0.0
    if centre:
        scratch = Canvas(ly, "scratch", cells)
        width = place(scratch, centre, 0.0, height)[0]
        ly.delete_cell(scratch.cell.cell_index())
    _, pins, mims, groups = place(canvas, centre, -width / 2, height) if centre else (0.0, [], [], [])
    extent = [-width / 2, width / 2]
    entries = [entry for item in half for entry in expand(item)]
    if not entries:
        return dict(spec, cell=canvas.cell, pins=pins, height=height, mims=mims, groups=groups, left=-width / 2,
                    right=width / 2)
    first = entries[0]
    if centre:
        last = expand(centre[-1])[-1]
        start = width / 2 + GROUP_GAPS.get((group_key(last)[0], group_key(first)[0]), GAP)
    else:
        start = max(GROUP_GAPS.get((group_key(first)[0],) * 2, GAP), 1.0) / 2
    for flip, names in sides:
        canvas.flip = flip
        edge, found, caps, drawn = place(canvas, names, start, height)
        pins, mims, groups = pins + found, mims + caps, groups + drawn
        extent.append(canvas.x(edge))
    canvas.flip = False
    return dict(spec, cell=canvas.cell, pins=pins, height=height, mims=mims, groups=groups, left=min(extent),
                right=max(extent))


cg_straps = []
rows = [draw_row(spec) for spec in ROWS]

# Every row device is drawn once with all its fingers; the array draws the units.
fingers = {}
for spec in ROWS:
    half = spec.get("half", [])
    for item in spec.get("centre", []) + half + [mirror(item) for item in half] + spec.get("left", []) + spec.get("right", []):
        for device, dummy in expand(item):
            fingers[device.name] = fingers.get(device.name, 0) + (0 if dummy else getattr(device, "ng", 1))
wrong = [name for name, device in DEVICES.items() if not name.startswith(("cs1", "ci1", "replica.cap"))
         and fingers.get(name) != getattr(device, "ng", 1)]
assert not wrong, f"drawn in part or more than once: {', '.join(wrong)}"
low_x, high_x = min(row["left"] for row in rows), max(row["right"] for row in rows)

# CHANNELS AND VERTICALS
# Nets that span channels, reach the bus band or the replica's plates run on
# Metal5 verticals over the rows, one on each side where the net has pins on both.
channel_nets = [{} for _ in rows]
for index, row in enumerate(rows):
    for px, _, net, _ in row["pins"]:
        channel_nets[index].setdefault(net, []).append(px)

mim_zones = [(x0, x1, index) for index, row in enumerate(rows) for x0, x1 in row["mims"]]
reach_band = set(TM2_BUSES + M3_BUSES)
wanted = {net for net in set().union(*channel_nets)
          if sum(net in nets for nets in channel_nets) > 1 or net in reach_band or net == "xreplica_plate"}


def channel_range(net):
    """The channels that a net's verticals pass, the bus band counting as one above the last."""
    found = [index for index, nets in enumerate(channel_nets) if net in nets]
    above = net in reach_band or net in ("xreplica_plate", "vss")
    return (0 if net in POWER else min(found)), (len(rows) if above else max(found))


def net_class(net):
    return 2 if net in SWITCHING or net in AGGRESSORS else 1 if net in QUIET else 0


def allowed(net, x, placed):
    width, (low, high) = POWER_SPINE if net in POWER else SPINE, channel_range(net)
    for x0, x1, index in mim_zones:
        if low <= index <= high and x0 - width / 2 - 1.0 < x < x1 + width / 2 + 1.0:
            return False
    if net in TM2_BUSES and any(abs(x - sx) < half + 0.95 + 1.64 for sx, half in straps):
        return False
    if net in M3_BUSES and any(abs(x - sx) < half + 0.4 + 0.5 for sx, half in strips):
        return False
    for other, ox in placed:
        other_low, other_high = channel_range(other)
        if other_high < low or high < other_low:
            continue
        space = SPINE_SPACE if {net_class(net), net_class(other)} != {0, 2} else SWITCHING_SPACE
        if abs(x - ox) < (width + (POWER_SPINE if other in POWER else SPINE)) / 2 + space:
            return False
    return True


def choose(net, preferred, placed):
    for step in range(4000):
        for x in (preferred + step * 0.05, preferred - step * 0.05):
            x = round(x / 0.05) * 0.05
            if allowed(net, x, placed):
                return x
    raise SystemExit(f"no room for a vertical of {net} near {preferred:.1f}")


bus_reach = {}  # x span of each bus net's columns
for index, nets in enumerate(COLUMNS):
    for net in {net for pair in nets for net in pair}:
        low, high = bus_reach.get(net, (column_x(index + 1), column_x(index + 1) + UNIT))
        bus_reach[net] = (min(low, column_x(index + 1)), max(high, column_x(index + 1) + UNIT))


def target(net, pins):
    """Where a vertical adds the least track to the spans it joins; of equal places, the one furthest out."""
    spans = {}
    for px, index in pins:
        low, high = spans.get(index, (px, px))
        spans[index] = (min(low, px), max(high, px))
    if net in bus_reach:
        spans["band"] = bus_reach[net]
    cost = {x: sum(max(low - x, 0.0, x - high) for low, high in spans.values()) for span in spans.values() for x in span}
    return max((x for x in cost if cost[x] <= min(cost.values()) + 0.5), key=abs)


# Analog nets choose first, supplies last at both ends of the rows.
verticals, placed = {}, []
preferred = {"xreplica_plate": [x_replica + PITCH_X / 2], "vss": [low_x + 3.0, high_x - 3.0],
             "vdd": [low_x + 6.0, high_x - 6.0]}
for net in sorted(wanted, key=lambda net: (net in POWER, net_class(net), net)):
    pins = [(px, index) for index, nets in enumerate(channel_nets) for px in nets.get(net, [])]
    sides = [side for side in ([p for p in pins if p[0] < -5.0], [p for p in pins if p[0] > 5.0])
             if len({index for _, index in side}) > 1]
    targets = preferred.get(net) or [target(net, side) for side in sides if net not in reach_band] \
        or [target(net, pins)]
    verticals[net] = []
    for x in targets:
        x = choose(net, x, placed)
        placed.append((net, x))
        verticals[net].append(x)


def connections(net, index):
    """Verticals that the net's track in channel index reaches: those within its pins' span, else the nearest."""
    xs = channel_nets[index][net]
    if net in POWER:
        return list(verticals[net])
    inside = [x for x in verticals.get(net, []) if min(xs) <= x <= max(xs)]
    if inside or net not in verticals:
        return inside
    return [min(verticals[net], key=lambda x: min(abs(x - px) for px in xs))]


links = {(net, index): connections(net, index) for index, nets in enumerate(channel_nets) for net in nets}
for net, xs in verticals.items():
    # Both verticals of a net must meet in some channel.
    if len(xs) > 1 and not any(len(links[(net, index)]) == len(xs) for index in range(len(rows))
                               if (net, index) in links):
        index = max((i for i in range(len(rows)) if (net, i) in links),
                    key=lambda i: max(channel_nets[i][net]) - min(channel_nets[i][net]))
        links[(net, index)] = list(xs)


def pack(index):
    """Tracks of one channel: by class, then left to right, sharing a level where spans leave a track space."""
    nets = channel_nets[index]
    span = {}
    for net, xs in nets.items():
        reach = xs + links[(net, index)]
        span[net] = (min(reach + [low_x]) - 1.0, max(reach + [high_x]) + 1.0) if net in POWER else \
            (min(reach) - 0.4, max(reach) + 0.4)
    levels = []
    for kind in (0, 1, 2):
        first = len(levels)
        for net in sorted((n for n in nets if net_class(n) == kind), key=lambda n: (n not in POWER, span[n][0])):
            width = POWER_TRACK if net in POWER else TRACK
            for level in levels[first:]:
                if level["width"] == width and all(span[net][0] > span[o][1] + TRACK_SPACE or
                                                   span[net][1] < span[o][0] - TRACK_SPACE for o in level["nets"]):
                    level["nets"].append(net)
                    break
            else:
                levels.append({"width": width, "nets": [net], "kind": kind})
    tracks, y = {}, 0.5
    for level, above in zip(levels, levels[1:] + [None]):
        for net in level["nets"]:
            tracks[net] = (y + level["width"] / 2, level["width"], span[net])
        y += level["width"]
        if above:
            y += LOGIC_SPACE if level["kind"] == above["kind"] != 0 else TRACK_SPACE
    return tracks, y + 0.5


# ROWS AND CHANNELS, Y
y = 0.0
for index, row in enumerate(rows):
    row["y"] = y
    top.cell.insert(db.DCellInstArray(row["cell"].cell_index(), db.DTrans(0, y)))
    tracks, height = pack(index)
    bottom = y + row["height"] + 0.5
    row["tracks"] = {net: (bottom + ty, width, span) for net, (ty, width, span) in tracks.items()}
    y = bottom + height + 0.5

# BUS BAND
# Top plates reach TopMetal2 buses, bottom plates Metal3 buses, under the array.
band_bottom = y + 0.5
bus_y = {net: band_bottom + 1.0 + 4.0 * i for i, net in enumerate(reversed(TM2_BUSES))}
bus_y |= {net: band_bottom + 1.5 + 2.0 * i for i, net in enumerate(reversed(M3_BUSES))}
band_top = max(bus_y.values()) + BUS / 2 + 1.0

# CAPACITOR ARRAY
# Columns 0 and 11, rows 0 and 5 are dummies; a skirt of Metal5 joins their plates.
y_array = band_top + 3.0 + SKIRT + 0.6


def unit(column, row_index):
    return column_x(column), y_array + row_index * PITCH_Y


ring = db.DBox(ring_left, y_array - 0.6, ring_right, y_array + (array_rows - 1) * PITCH_Y + UNIT + 0.6)
for edge in (db.DBox(ring.left - SKIRT, ring.bottom - SKIRT, ring.right + SKIRT, ring.bottom),
             db.DBox(ring.left - SKIRT, ring.top, ring.right + SKIRT, ring.top + SKIRT),
             db.DBox(ring.left - SKIRT, ring.bottom, ring.left, ring.top),
             db.DBox(ring.right, ring.bottom, ring.right + SKIRT, ring.top)):
    top.rect("Metal5", edge.left, edge.bottom, edge.right, edge.top)


def tab(cx, cy, dx, dy, start, end, half):
    """A TopMetal1 tab from start to end along (dx, dy) from the centre (cx, cy), half wide each side."""
    x0, x1 = sorted((cx + dx * start, cx + dx * end)) if dx else (cx - half, cx + half)
    y0, y1 = sorted((cy + dy * start, cy + dy * end)) if dy else (cy - half, cy + half)
    top.rect("TopMetal1", x0, y0, x1, y1)


# dummy units, top plate to the skirt
reach = UNIT / 2 + 0.6 + SKIRT / 2
for column in range(columns):
    for row_index in range(array_rows):
        ux, uy = unit(column, row_index)
        top.pcell("cmim", ux, uy, w=f"{UNIT}u", l=f"{UNIT}u")
        if column in (0, columns - 1):
            dx, dy = (-1 if column == 0 else 1), 0
        elif row_index in (0, array_rows - 1):
            dx, dy = 0, (-1 if row_index == 0 else 1)
        else:
            continue
        cx, cy = ux + UNIT / 2, uy + UNIT / 2
        tab(cx, cy, dx, dy, UNIT / 2 - 1.0, reach, 1.0)
        top.via(cx + dx * reach, cy + dy * reach, "Metal5", "TopMetal1")

# active units
# Top plates reach a TopMetal1 strap in a gap, bottom plates a Metal4 strip below the column.
strap_net, strap_top, bus_x = {}, {}, {net: [] for net in TM2_BUSES + M3_BUSES}
for index, nets in enumerate(COLUMNS):
    column = index + 1
    ux, _ = unit(column, 0)
    left_half = column <= len(COLUMNS) // 2
    mixed = len(nets) > 1
    strip_width = 1.5 if mixed else 2.0
    strip_x = {bottom: ux + (UNIT / 2 if not mixed else 2.5 + k * (UNIT - 5.0)) for k, (_, bottom) in enumerate(nets)}
    if not mixed:
        top.rect("Metal5", ux - 0.6, unit(column, 1)[1] - 0.6, ux + UNIT + 0.6, unit(column, ARRAY_ROWS)[1] + UNIT + 0.6)
    for r in range(ARRAY_ROWS):
        top_net, bottom_net = nets[r % len(nets)]
        _, uy = unit(column, r + 1)
        # Cs1's topn plates of the two shared columns meet in the middle gap.
        to_left = left_half != (top_net == "topn")
        gap_x = ux - GAP_CENTRE if to_left else ux + UNIT + GAP_CENTRE
        strap_net[gap_x] = top_net
        bus_x[top_net].append(gap_x)
        strap_top[gap_x] = max(strap_top.get(gap_x, 0), uy + UNIT / 2 + 1.0)
        tab(gap_x, uy + UNIT / 2, 1 if to_left else -1, 0, 0, abs(gap_x - ux - UNIT / 2) - UNIT / 2 + 1.0, 1.0)
        top.via(strip_x[bottom_net], uy - 0.3, "Metal4", "Metal5", width=strip_width - 0.3)
    for bottom, sx in strip_x.items():
        bus_x[bottom].append(sx)
        top.rect("Metal4", sx - strip_width / 2, bus_y[bottom] - 0.5, sx + strip_width / 2,
                 unit(column, ARRAY_ROWS)[1] - 0.1)
        top.via(sx, bus_y[bottom], "Metal3", "Metal4", width=strip_width - 0.3, height=0.5)

for gap_x, net in strap_net.items():
    top.rect("TopMetal1", gap_x - STRAP / 2, bus_y[net] - BUS / 2, gap_x + STRAP / 2, strap_top[gap_x])
    top.via(gap_x, bus_y[net], "TopMetal1", "TopMetal2")

# Cg's top plates
for x, net, y_start in cg_straps:
    y0 = rows[-1]["y"] + y_start
    top.rect("TopMetal1", x - 0.82, y0, x + 0.82, bus_y[net] + 0.82)
    top.via(x, bus_y[net], "TopMetal1", "TopMetal2")
    bus_x[net].append(x)

# band buses
for net in TM2_BUSES + M3_BUSES:
    metal, half = ("TopMetal2", BUS / 2) if net in TM2_BUSES else ("Metal3", 0.5)
    xs = bus_x[net] + verticals[net]
    top.rect(metal, min(xs) - 1.0, bus_y[net] - half, max(xs) + 1.0, bus_y[net] + half)
    for x in verticals[net]:
        if net in TM2_BUSES:
            top.via(x, bus_y[net], "Metal5", "TopMetal2", pads=["TopMetal1", "TopMetal2"])
        else:
            top.via(x, bus_y[net], "Metal3", "Metal5", pads=["Metal4"])

# REPLICA CAPACITORS
# Eight units left of the ring. Bottom plates join the skirt, top plates join by
# TopMetal1 and drop to the plate's vertical.
replica_bottom = y_array + PITCH_Y
for column in range(2):
    rx = x_replica + column * PITCH_X
    for r in range(4):
        ry = replica_bottom + r * PITCH_Y
        top.pcell("cmim", rx, ry, w=f"{UNIT}u", l=f"{UNIT}u")
        if r:
            top.rect("TopMetal1", rx + UNIT / 2 - 1.0, ry - PITCH_Y + UNIT - 1.0, rx + UNIT / 2 + 1.0, ry + 1.0)
    top.rect("Metal5", rx - 0.6, replica_bottom - 0.6, rx + UNIT + 0.6, replica_bottom + 3 * PITCH_Y + UNIT + 0.6)
top.rect("TopMetal1", x_replica + 1.0, replica_bottom + 2.0, x_replica + PITCH_X + UNIT - 1.0, replica_bottom + 4.0)
top.rect("Metal5", x_replica - 0.6, replica_bottom - 2.6, ring.left, replica_bottom - 0.6)
plate_x, plate_y = verticals["xreplica_plate"][0], replica_bottom - 6.0
top.rect("TopMetal1", plate_x - 1.0, plate_y - 1.0, plate_x + 1.0, replica_bottom + 4.0)
top.via(plate_x, plate_y, "Metal5", "TopMetal1")

# RISERS, TRACKS AND VERTICALS


def riser(x, y, start, track_y):
    if start == "Metal5":
        top.rect("Metal5", x - SPINE / 2, y, x + SPINE / 2, track_y + 0.31)
        top.via(x, track_y, "Metal4", "Metal5", pads=[])
    elif start == "TopMetal1":
        top.rect("TopMetal1", x - 0.82, y, x + 0.82, track_y + 0.82)
        top.via(x, track_y, "Metal4", "TopMetal1", pads=["Metal5"])
    else:
        if start == "gate":
            top.via(x, y, "Metal1", "Metal3", pads=["Metal2"], flat=True)
        elif start != "Metal3":
            top.via(x, y, start, "Metal3", pads=["Metal1", "Metal2"] if start == "Metal1" else [])
        top.rect("Metal3", x - RISER / 2, y - 0.15, x + RISER / 2, track_y + 0.145)
        top.via(x, track_y, "Metal3", "Metal4", pads=[])


reaches = {net: [] for net in verticals}  # y of each track or end a vertical meets
for index, row in enumerate(rows):
    for px, py, net, start in row["pins"]:
        riser(px, row["y"] + py, start, row["tracks"][net][0])
    for net, (ty, width, (x0, x1)) in row["tracks"].items():
        top.rect("Metal4", x0, ty - width / 2, x1, ty + width / 2)
        for x in links[(net, index)]:
            top.via(x, ty, "Metal4", "Metal5", pads=[])
            reaches[net].append((x, ty))

for net in TM2_BUSES + M3_BUSES:
    reaches[net] += [(x, bus_y[net]) for x in verticals[net]]
reaches["xreplica_plate"].append((plate_x, plate_y))
for x in verticals["vss"]:
    if ring.left - SKIRT <= x <= ring.right + SKIRT:
        reaches["vss"].append((x, ring.bottom - SKIRT / 2))
    elif x_replica - 0.6 <= x <= ring.left:
        reaches["vss"].append((x, replica_bottom - 1.6))

for net, points in reaches.items():
    width = POWER_SPINE if net in POWER else SPINE
    for x in verticals[net]:
        ys = [py for px, py in points if px == x]
        assert ys, f"vertical of {net} at {x:.2f} meets nothing"
        top.rect("Metal5", x - width / 2, min(ys) - 0.31, x + width / 2, max(ys) + 0.31)

# PORT LABELS
for net in PORTS:
    if net in verticals:
        x = verticals[net][0]
        top.label(net, "Metal5", x, min(py for px, py in reaches[net] if px == x))
    else:
        row = next(row for row in rows if net in row["tracks"])
        ty, _, (x0, _) = row["tracks"][net]
        top.label(net, "Metal4", x0 + 0.3, ty)

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/int1_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print_measures(top.cell)

# AREA SPLIT
# Devices by their groups' boxes, tap rows included; the array with its dummy
# ring and skirt; the replica's units by their block. Wiring is the rest:
# channels, verticals, the bus band and the spaces between.
area = {"array": (ring.width() + 2 * SKIRT) * (ring.height() + 2 * SKIRT),
        "replica": (PITCH_X + UNIT + 1.2) * (3 * PITCH_Y + UNIT + 1.2)}
for row in rows:
    for name, size in row["groups"]:
        area[name] = area.get(name, 0.0) + size
area["wiring"] = top.cell.dbbox().area() - sum(area.values())
for name in ("array", "ota", "replica", "switches", "wiring"):
    print(f"area_{name}_um2 = {area[name]:.0f}")
