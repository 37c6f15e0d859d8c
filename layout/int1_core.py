import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# DEVICE SIZES
# MOS: type, total w (um), l (um), fingers, drain, gate, source, bulk
MOS = {
    "tail": ("pmos", 400, 0.5, 80, "tail", "vbp_tail", "vdd", "vdd"),
    "pair1": ("pmos", 200, 0.5, 40, "foldn", "inp", "tail", "tail"),
    "pair2": ("pmos", 200, 0.5, 40, "foldp", "inn", "tail", "tail"),
    "sink1": ("nmos", 96, 1, 16, "foldp", "cmfb", "vss", "vss"),
    "sink2": ("nmos", 96, 1, 16, "foldn", "cmfb", "vss", "vss"),
    "casn1": ("nmos", 48, 0.3, 8, "outp", "vbn_cas", "foldp", "vss"),
    "casn2": ("nmos", 48, 0.3, 8, "outn", "vbn_cas", "foldn", "vss"),
    "casp1": ("pmos", 200, 0.5, 40, "outp", "vbp_cas", "srcp", "vdd"),
    "casp2": ("pmos", 200, 0.5, 40, "outn", "vbp_cas", "srcn", "vdd"),
    "src1": ("pmos", 380, 1, 76, "srcp", "vbp_tail", "vdd", "vdd"),
    "src2": ("pmos", 380, 1, 76, "srcn", "vbp_tail", "vdd", "vdd"),
    "s2bpn": ("nmos", 0.5, 0.13, 1, "crbp", "p2", "vcm", "vss"),
    "s2bpp": ("pmos", 1, 0.13, 1, "crbp", "p2b", "vcm", "vdd"),
    "s2tpn": ("nmos", 0.5, 0.13, 1, "crtp", "p2", "vbn_cm", "vss"),
    "s2tpp": ("pmos", 1, 0.13, 1, "crtp", "p2b", "vbn_cm", "vdd"),
    "s2bnn": ("nmos", 0.5, 0.13, 1, "crbn", "p2", "vcm", "vss"),
    "s2bnp": ("pmos", 1, 0.13, 1, "crbn", "p2b", "vcm", "vdd"),
    "s2tnn": ("nmos", 0.5, 0.13, 1, "crtn", "p2", "vbn_cm", "vss"),
    "s2tnp": ("pmos", 1, 0.13, 1, "crtn", "p2b", "vbn_cm", "vdd"),
    "s1bpn": ("nmos", 0.5, 0.13, 1, "crbp", "p1", "outp", "vss"),
    "s1bpp": ("pmos", 1, 0.13, 1, "crbp", "p1b", "outp", "vdd"),
    "s1tpn": ("nmos", 0.5, 0.13, 1, "crtp", "p1", "cmfb", "vss"),
    "s1tpp": ("pmos", 1, 0.13, 1, "crtp", "p1b", "cmfb", "vdd"),
    "s1bnn": ("nmos", 0.5, 0.13, 1, "crbn", "p1", "outn", "vss"),
    "s1bnp": ("pmos", 1, 0.13, 1, "crbn", "p1b", "outn", "vdd"),
    "s1tnn": ("nmos", 0.5, 0.13, 1, "crtn", "p1", "cmfb", "vss"),
    "s1tnp": ("pmos", 1, 0.13, 1, "crtn", "p1b", "cmfb", "vdd"),
    "tinvn": ("nmos", 0.3, 0.13, 1, "testb", "test", "vss", "vss"),
    "tinvp": ("pmos", 0.6, 0.13, 1, "testb", "test", "vdd", "vdd"),
    "enp1": ("pmos", 1.2, 0.13, 1, "en_mid", "testb", "vdd", "vdd"),
    "enp2": ("pmos", 1.2, 0.13, 1, "en", "pd", "en_mid", "vdd"),
    "enn1": ("nmos", 0.3, 0.13, 1, "en", "testb", "vss", "vss"),
    "enn2": ("nmos", 0.3, 0.13, 1, "en", "pd", "vss", "vss"),
    "einvn": ("nmos", 0.3, 0.13, 1, "enb", "en", "vss", "vss"),
    "einvp": ("pmos", 0.6, 0.13, 1, "enb", "en", "vdd", "vdd"),
    "gaten": ("nmos", 1, 0.13, 1, "gate", "en", "vbp_tail", "vss"),
    "gatep": ("pmos", 2, 0.13, 1, "gate", "enb", "vbp_tail", "vdd"),
    "gateoff": ("pmos", 1, 0.13, 1, "gate", "en", "vdd", "vdd"),
    "rtail": ("pmos", 40, 0.5, 8, "rtail", "gate", "vdd", "vdd"),
    "rpair1": ("pmos", 10, 0.5, 2, "drain1", "rinp", "rtail", "rtail"),
    "rpair2": ("pmos", 10, 0.5, 2, "drain2", "rinn", "rtail", "rtail"),
    "dio1": ("nmos", 10, 4, 2, "drain1", "drain1", "vss", "vss"),
    "dio2": ("nmos", 10, 4, 2, "drain2", "drain2", "vss", "vss"),
    "rsink1": ("nmos", 10, 4, 2, "diff", "drain1", "vss", "vss"),
    "rsink2": ("nmos", 10, 4, 2, "turn", "drain2", "vss", "vss"),
    "turn": ("pmos", 10, 4, 2, "turn", "turn", "vdd", "vdd"),
    "source": ("pmos", 10, 4, 2, "diff", "turn", "vdd", "vdd"),
    "diffn": ("nmos", 2, 0.13, 1, "diff", "en", "atest", "vss"),
    "diffp": ("pmos", 4, 0.13, 1, "diff", "enb", "atest", "vdd"),
    "chp1": ("pmos", 1.2, 0.13, 1, "ch_mid", "p1b", "vdd", "vdd"),
    "chp2": ("pmos", 1.2, 0.13, 1, "charge", "enb", "ch_mid", "vdd"),
    "chn1": ("nmos", 0.3, 0.13, 1, "charge", "p1b", "vss", "vss"),
    "chn2": ("nmos", 0.3, 0.13, 1, "charge", "enb", "vss", "vss"),
    "chinvn": ("nmos", 0.5, 0.13, 1, "chargeb", "charge", "vss", "vss"),
    "chinvp": ("pmos", 1, 0.13, 1, "chargeb", "charge", "vdd", "vdd"),
    "emn1": ("nmos", 0.6, 0.13, 1, "em_mid", "p2b", "vss", "vss"),
    "emn2": ("nmos", 0.6, 0.13, 1, "empty", "en", "em_mid", "vss"),
    "emp1": ("pmos", 0.6, 0.13, 1, "empty", "p2b", "vdd", "vdd"),
    "emp2": ("pmos", 0.6, 0.13, 1, "empty", "en", "vdd", "vdd"),
    "chargen": ("nmos", 4, 0.13, 1, "plate", "charge", "atest", "vss"),
    "chargep": ("pmos", 8, 0.13, 1, "plate", "chargeb", "atest", "vdd"),
    "empty": ("nmos", 4, 0.13, 1, "plate", "empty", "vss", "vss"),
}
# MIM: side (um), top plate, bottom plate
MIM = {
    "ccp": (10, "cmfb", "outp"),
    "ccn": (10, "cmfb", "outn"),
    "crp": (10, "crtp", "crbp"),
    "crn": (10, "crtn", "crbn"),
}
UNIT = 11.49  # Cs1, Ci1 and the replica's eight
CG = 2.06
PAIR_FINGERS = 2  # fingers in one interleaved unit of ota1's input pair
REPLICA_FINGERS = 1  # and of the replica's pair

# PLACEMENT
# Rows from the bottom. Consecutive PMOS with one bulk share a well and its tap, NMOS a substrate tap.


def abba(first, second, fingers):
    """Two matched devices cut into units of some fingers, interleaved ABBA, with a dummy on the bulk at each end."""
    units = MOS[first][3] // fingers
    assert units % 2 == 0 and units * fingers == MOS[first][3], f"{first} does not split into an even number of units"

    def part(name, nets=None):
        kind, w, l, ng, *pins = MOS[name]
        return (name, kind, w / units, l, fingers, *(nets or pins))

    dummy = part(first, (MOS[first][7],) * 4)
    return [dummy, *(part(name) for name in [first, second, second, first] * (units // 2)), dummy]


def mos(name):
    return (name, *MOS[name])


ROWS = [
    [mos(n) for n in ("rtail", "turn", "source", "s2bpp", "s2tpp", "s2bnp", "s2tnp", "s1bpp", "s1tpp", "s1bnp", "s1tnp",
                      "tinvp", "enp1", "enp2", "einvp", "gatep", "gateoff", "diffp", "chp1", "chp2", "chinvp", "emp1",
                      "emp2", "chargep", "s2bpn", "s2tpn", "s2bnn", "s2tnn", "s1bpn", "s1tpn", "s1bnn", "s1tnn", "tinvn",
                      "enn1", "enn2", "einvn", "gaten", "diffn", "chn1", "chn2", "chinvn", "emn1", "emn2", "chargen",
                      "empty")]
    + [(n, "mim", *MIM[n]) for n in MIM],
    [mos(n) for n in ("src1", "tail", "src2")],
    [mos("casp1"), *abba("pair1", "pair2", PAIR_FINGERS), *abba("rpair1", "rpair2", REPLICA_FINGERS), mos("casp2")]
    + [mos(n) for n in ("sink1", "casn1", "casn2", "sink2", "dio1", "rsink1", "rsink2", "dio2")],
]

# Cs1/Ci1 array: ten columns of four; Cs1 shares the two middle columns row by row.
# Each entry is the (top, bottom) nets of a column, or of the rows in turn.
CI_P, CI_N, CS_P, CS_N = ("inn", "outp"), ("inp", "outn"), ("topp", "csp"), ("topn", "csn")
COLUMNS = [[CI_P], [CI_N], [CI_P], [CI_N], [CS_P, CS_N], [CS_N, CS_P], [CI_N], [CI_P], [CI_N], [CI_P]]
ARRAY_ROWS = 4

PORTS = ("inp inn outp outn vbp_tail vbp_cas vbn_cas vbn_cm vcm p1 p1b p2 p2b vdd vss "
         "topp topn csp csn cgp cgn rinp rinn atest test pd").split()
POWER = ("vdd", "vss")

# RULES AND PITCHES
GAP, WELL_GAP = 0.6, 5.0
RISER, TRACK, POWER_TRACK, TRACK_SPACE = 0.28, 0.38, 1.2, 1.0

# Tracks of switching nets sit above the bias and supply tracks, which shield the
# analog ones below. Side by side, p1b put 10 fF on the CMFB's 50 fF plate and
# moved x1's common mode 70 mV.
SWITCHING = {"p1", "p1b", "p2", "p2b", "test", "testb", "pd", "en", "enb", "en_mid", "charge", "chargeb",
             "ch_mid", "empty", "em_mid"}
QUIET = {"vdd", "vss", "vcm", "vbn_cm", "vbp_tail", "vbp_cas", "vbn_cas", "gate", "atest"}
SPINE, POWER_SPINE, SPINE_SPACE = 0.62, 2.0, 1.0
PITCH_X, PITCH_Y = UNIT + 1.2 + 4.01, UNIT + 1.2 + 0.61  # a strap's gap across, a wide-metal space up
GAP_CENTRE = 0.6 + (PITCH_X - UNIT - 1.2) / 2  # from a unit's edge
SKIRT, STRAP, BUS = 1.6, 2.0, 2.0

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "MIM": (36, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut: name, size, space, enclosure by the metal below, by the metal above
CUTS = {"Metal1": ("Via1", 0.19, 0.22, 0.05, 0.05), "Metal2": ("Via2", 0.19, 0.22, 0.05, 0.05),
        "Metal3": ("Via3", 0.19, 0.22, 0.05, 0.05), "Metal4": ("Via4", 0.19, 0.22, 0.05, 0.05),
        "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42), "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5)}
# least pad width and height, for minimum width and area
PADS = {"Metal1": (0.32, 0.29), "Metal2": (0.29, 0.5), "Metal3": (0.29, 0.5), "Metal4": (0.29, 0.5),
        "Metal5": (0.29, 0.5), "TopMetal1": (1.64, 1.64), "TopMetal2": (2.0, 2.0)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("int1_core")
cells = {}


def layer(name):
    return ly.layer(*LAYERS[name])


def rect(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(name, metal, x, y):
    top.shapes(ly.layer(LAYERS[metal][0], 25)).insert(db.DText(name, x, y))


def pcell(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    top.insert(db.DCellInstArray(cells[key].cell_index(), db.DTrans(x, y)))
    return cells[key]


def shapes(cell, name, x, y):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((p.bbox().to_dtype(ly.dbu).moved(x, y) for p in region.each()), key=lambda b: b.left)


def cuts(name, box, size, space):
    count_x = max(1, int((box.width() - size) / (size + space) + 1e-6) + 1)
    count_y = max(1, int((box.height() - size) / (size + space) + 1e-6) + 1)
    x0 = box.center().x - ((count_x - 1) * (size + space)) / 2
    y0 = box.center().y - ((count_y - 1) * (size + space)) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high, width=0.0, height=0.0, pads=METALS, flat=False):
    """Cuts from metal low up to high over a width by height area centred on (x, y), with pads on the metals
    named in pads (the others are wires that already enclose the cuts); flat turns the pads sideways."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        name, size, space, below, above = CUTS[lower]
        w, h = max(width, size), max(height, size)
        cuts(name, db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2), size, space)
        for metal, enclosure in ((lower, below), (upper, above)):
            if metal in pads:
                least_w, least_h = PADS[metal][::-1] if flat else PADS[metal]
                pad_w, pad_h = max(w + 2 * enclosure, least_w), max(h + 2 * enclosure, least_h)
                rect(metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)


# DEVICES
# Each returns its right edge and its pins: (x, y, net, what the riser starts from).

def transistor(spec, x, y):
    _, kind, w, l, ng, drain, gate, source, _ = spec
    cell = pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    finger = w / ng
    fingers = shapes(cell, "Metal1", x, y)
    gates = shapes(cell, "GatPoly", x, y)
    top_y = y + max(finger, 0.3)

    # gate bar and strap
    centre = gates[0].center().x
    left, right = (min(gates[0].left, centre - 0.15), max(gates[0].right, centre + 0.15)) if ng == 1 \
        else (gates[0].left, gates[-1].right)
    rect("GatPoly", left, top_y + 0.16, right, top_y + 0.46)
    for g in gates:
        rect("Cont", g.center().x - 0.08, top_y + 0.23, g.center().x + 0.08, top_y + 0.39)
    if ng == 1:
        rect("Metal1", x - 0.7, top_y + 0.18, centre + 0.13, top_y + 0.44)
        return fingers[-1].right, [(x - 0.55, top_y + 0.31, gate, "gate"),
                                   (fingers[0].center().x, y + finger / 2, source, "Metal1"),
                                   (fingers[1].center().x, y + finger / 2, drain, "Metal1")]
    rect("Metal1", fingers[0].left, top_y + 0.18, fingers[-1].right, top_y + 0.44)

    # source and drain straps
    for parity, low in ((0, y + 0.3), (1, y + finger - 1.3)):
        rect("Metal2", fingers[0].center().x - 0.145, low, fingers[-1].center().x + 0.145, low + 1.0)
        for f in fingers[parity::2]:
            via(f.center().x, low + 0.5, "Metal1", "Metal2", height=0.6, pads=["Metal1"])
    return fingers[-1].right, [(fingers[0].center().x, y + 0.8, source, "Metal2"),
                               (fingers[len(fingers) // 2].center().x, y + finger - 0.8, drain, "Metal2"),
                               (fingers[-1].center().x - 0.15, top_y + 0.31, gate, "gate")]


def mim(spec, x, y):
    _, _, side, top_net, bottom_net = spec
    pcell("cmim", x + 0.6, y + 0.6, w=f"{side:g}u", l=f"{side:g}u")
    top_y = y + 0.6 + side
    return x + side + 1.2, [(x + 1.0, top_y, bottom_net, "Metal5"),
                            (x + side - 0.6, top_y - 1.5, top_net, "TopMetal1")]


# ROWS AND CHANNELS
# Each row has a channel above it with one Metal4 track per net. Pins rise to it on
# Metal3, capacitor plates on Metal5 or TopMetal1.

def row(items, y):
    """Place one row at y; returns its top and its pins."""
    groups = []
    for item in items:
        key = (item[1], item[-1] if item[1] == "pmos" else None)
        if groups and groups[-1][0] == key:
            groups[-1][1].append(item)
        else:
            groups.append((key, [item]))
    x, pins, top_y = 0.0, [], y
    for (kind, bulk), members in groups:
        start = x
        x += 0 if kind == "mim" else 1.4
        for item in members:
            if kind == "mim":
                right, found = mim(item, x, y + 1.6)
                top_y = max(top_y, y + 2.8 + item[2])
            else:
                x += 0.8 if item[4] == 1 else 0
                right, found = transistor(item, x, y + 1.6)
                top_y = max(top_y, y + 2.06 + max(item[2] / item[4], 0.3))
            pins += found
            x = right + GAP
        if kind != "mim":
            pcell("ntap1" if kind == "pmos" else "ptap1", start, y, w=f"{x - GAP - start:.2f}u", l="1u")
            via(start + 0.6, y + 0.5, "Metal1", "Metal3", pads=["Metal2"])
            pins.append((start + 0.6, y + 0.5, bulk or "vss", "Metal3"))
        if kind == "pmos":
            area = db.Region(db.DBox(start, y, x - GAP, top_y).to_itype(ly.dbu))
            for name in ("NWell", "pSD"):
                found = db.Region(top.begin_shapes_rec(layer(name))).interacting(area)
                top.shapes(layer(name)).insert(found.bbox() if name == "NWell" else (found & area).bbox())
        x += WELL_GAP - GAP
    return top_y, pins


def channel(pins, bottom):
    """One track for each net: analog nets at the bottom, then bias and supplies, then clocks and logic."""
    tracks, y = {}, bottom + 0.5
    nets = list(dict.fromkeys(net for _, _, net, _ in sorted(pins)))
    for net in sorted(nets, key=lambda net: (2 if net in SWITCHING else 1 if net in QUIET else 0, nets.index(net))):
        width = POWER_TRACK if net in POWER else TRACK
        tracks[net] = (y + width / 2, width)
        y += width + TRACK_SPACE
    return tracks, y + 0.5


def riser(x, y, start, track_y):
    if start == "Metal5":
        rect("Metal5", x - SPINE / 2, y, x + SPINE / 2, track_y + 0.31)
        via(x, track_y, "Metal4", "Metal5", pads=[])
    elif start == "TopMetal1":
        rect("TopMetal1", x - 0.82, y, x + 0.82, track_y + 0.82)
        via(x, track_y, "Metal4", "TopMetal1", pads=["Metal5"])
    else:
        if start == "gate":
            via(x, y, "Metal1", "Metal3", pads=["Metal2"], flat=True)
        elif start != "Metal3":
            via(x, y, start, "Metal3", pads=["Metal1", "Metal2"] if start == "Metal1" else [])
        rect("Metal3", x - RISER / 2, y - 0.15, x + RISER / 2, track_y + 0.145)
        via(x, track_y, "Metal3", "Metal4", pads=[])


y, placed = 0.0, []
for items in ROWS:
    top_y, pins = row(items, y)
    tracks, y = channel(pins, top_y + 0.5)
    placed.append((pins, tracks))
    y += 0.5

# BUS BAND
# Top plates reach TopMetal2 buses, bottom plates Metal3 buses, under the array.
TM2_BUSES, M3_BUSES = ["inn", "inp", "topp", "topn"], ["outp", "outn", "csp", "csn"]
band_bottom = y + 1.0
bus_y = {net: band_bottom + 1.0 + 6.0 * i for i, net in enumerate(reversed(TM2_BUSES))}
bus_y |= {net: band_bottom + 1.5 + 2.0 * i for i, net in enumerate(reversed(M3_BUSES))}
band_top = max(bus_y.values()) + BUS / 2 + 1.0

# CAPACITOR ARRAY
# Columns 0 and 11, rows 0 and 5 are dummies; a skirt of Metal5 joins their plates.
x_array = 8.0
y_array = band_top + 3.0 + SKIRT + 0.6
columns = len(COLUMNS) + 2
rows = ARRAY_ROWS + 2


def unit(column, row_index):
    return x_array + column * PITCH_X, y_array + row_index * PITCH_Y


ring = db.DBox(x_array - 0.6, y_array - 0.6, x_array + (columns - 1) * PITCH_X + UNIT + 0.6,
               y_array + (rows - 1) * PITCH_Y + UNIT + 0.6)
for edge in (db.DBox(ring.left - SKIRT, ring.bottom - SKIRT, ring.right + SKIRT, ring.bottom),
             db.DBox(ring.left - SKIRT, ring.top, ring.right + SKIRT, ring.top + SKIRT),
             db.DBox(ring.left - SKIRT, ring.bottom, ring.left, ring.top),
             db.DBox(ring.right, ring.bottom, ring.right + SKIRT, ring.top)):
    rect("Metal5", edge.left, edge.bottom, edge.right, edge.top)


def tab(cx, cy, dx, dy, start, end, half):
    """A TopMetal1 tab from start to end along (dx, dy) from the centre (cx, cy), half wide each side."""
    x0, x1 = sorted((cx + dx * start, cx + dx * end)) if dx else (cx - half, cx + half)
    y0, y1 = sorted((cy + dy * start, cy + dy * end)) if dy else (cy - half, cy + half)
    rect("TopMetal1", x0, y0, x1, y1)


# dummy units, top plate to the skirt
reach = UNIT / 2 + 0.6 + SKIRT / 2
for column in range(columns):
    for row_index in range(rows):
        ux, uy = unit(column, row_index)
        pcell("cmim", ux, uy, w=f"{UNIT}u", l=f"{UNIT}u")
        if column in (0, columns - 1):
            dx, dy = (-1 if column == 0 else 1), 0
        elif row_index in (0, rows - 1):
            dx, dy = 0, (-1 if row_index == 0 else 1)
        else:
            continue
        cx, cy = ux + UNIT / 2, uy + UNIT / 2
        tab(cx, cy, dx, dy, UNIT / 2 - 1.0, reach, 1.0)
        via(cx + dx * reach, cy + dy * reach, "Metal5", "TopMetal1")

# active units
# Top plates reach a TopMetal1 strap in a gap, bottom plates a Metal4 strip below the column.
strap_net, strap_top, bus_x = {}, {}, {net: [] for net in TM2_BUSES + M3_BUSES}
for index, nets in enumerate(COLUMNS):
    column = index + 1
    ux, _ = unit(column, 0)
    left_half = column <= len(COLUMNS) // 2
    mixed = len(nets) > 1
    strip_width = 1.5 if mixed else 2.0
    strips = {bottom: ux + (UNIT / 2 if not mixed else 2.5 + k * (UNIT - 5.0)) for k, (_, bottom) in enumerate(nets)}
    if not mixed:
        rect("Metal5", ux - 0.6, unit(column, 1)[1] - 0.6, ux + UNIT + 0.6, unit(column, ARRAY_ROWS)[1] + UNIT + 0.6)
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
        via(strips[bottom_net], uy - 0.3, "Metal4", "Metal5", width=strip_width - 0.3)
    for bottom, sx in strips.items():
        bus_x[bottom].append(sx)
        rect("Metal4", sx - strip_width / 2, bus_y[bottom] - 0.5, sx + strip_width / 2, unit(column, ARRAY_ROWS)[1] - 0.1)
        via(sx, bus_y[bottom], "Metal3", "Metal4", width=strip_width - 0.3, height=0.5)

for gap_x, net in strap_net.items():
    rect("TopMetal1", gap_x - STRAP / 2, bus_y[net] - BUS / 2, gap_x + STRAP / 2, strap_top[gap_x])
    via(gap_x, bus_y[net], "TopMetal1", "TopMetal2")

# SPINE
# One Metal5 line per net that leaves its channel or is a port, left of the rows.
used = {}
for pins, tracks in placed:
    for net in tracks:
        used[net] = used.get(net, 0) + 1
spine_nets = ["vss", "plate", "vdd", "outp", "outn"]
spine_nets += [net for net in used if net not in spine_nets + ["inn", "inp"] and (used[net] > 1 or net in PORTS)]
spine, x = {}, -1.0
for net in spine_nets:
    width = POWER_SPINE if net in POWER else SPINE
    spine[net] = x - width / 2
    x -= width + SPINE_SPACE
spine_low = {net: min(tracks[net][0] for _, tracks in placed if net in tracks) for net in spine_nets}
spine_high = {net: max(tracks[net][0] for _, tracks in placed if net in tracks) for net in spine_nets}

# resonator capacitors
cg_x = {}
for index, (net, bottom_net) in enumerate((("topp", "cgp"), ("topn", "cgn"))):
    cx, cy = ring.right + SKIRT + 2.0 + 5.0 * index, band_bottom - 4.0
    pcell("cmim", cx, cy, w=f"{CG}u", l=f"{CG}u")
    rect("TopMetal1", cx + CG / 2 - 0.82, cy + 0.4, cx + CG / 2 + 0.82, bus_y[net])
    via(cx + CG / 2, bus_y[net], "TopMetal1", "TopMetal2")
    label(bottom_net, "Metal5", cx + CG / 2, cy - 0.3)
    cg_x[net] = cx + CG / 2

# Summing nodes drop from their buses straight to the input pair, over a column of their own plates.
drops = {}
for net in ("inn", "inp"):
    gates = [px for px, _, pin_net, _ in placed[-1][0] if pin_net == net]
    centres = [unit(index + 1, 0)[0] + UNIT / 2 for index, nets in enumerate(COLUMNS) if nets[0][0] == net]
    drops[net] = min(centres, key=lambda cx: abs(cx - sum(gates) / len(gates)))
    track_y = placed[-1][1][net][0]
    via(drops[net], bus_y[net], "Metal5", "TopMetal2", pads=["Metal5", "TopMetal1"])
    rect("Metal5", drops[net] - SPINE / 2, track_y - 0.31, drops[net] + SPINE / 2, bus_y[net])
    via(drops[net], track_y, "Metal4", "Metal5", pads=[])

# band buses
for net in TM2_BUSES + M3_BUSES:
    metal, half = ("TopMetal2", BUS / 2) if net in TM2_BUSES else ("Metal3", 0.5)
    xs = bus_x[net] + [spine.get(net, cg_x.get(net, drops.get(net, max(bus_x[net]) + 2.0)))]
    rect(metal, min(xs) - 1.0, bus_y[net] - half, max(xs) + 1.0, bus_y[net] + half)
    if net in spine:
        low, high = sorted((metal, "Metal5"), key=METALS.index)
        via(spine[net], bus_y[net], low, high, pads=["Metal4", "Metal5", "TopMetal1"])
        spine_high[net] = bus_y[net]
    else:
        label(net, metal, max(xs), bus_y[net])

# REPLICA CAPACITORS
# Eight units left of the ring, over the spine. Bottom plates join the skirt, top plates
# join by TopMetal1 and drop to the spine's plate line.
x_replica = ring.left - SKIRT - 2.6 - PITCH_X - UNIT
replica_bottom = y_array + PITCH_Y
for column in range(2):
    rx = x_replica + column * PITCH_X
    for r in range(4):
        ry = replica_bottom + r * PITCH_Y
        pcell("cmim", rx, ry, w=f"{UNIT}u", l=f"{UNIT}u")
        if r:
            rect("TopMetal1", rx + UNIT / 2 - 1.0, ry - PITCH_Y + UNIT - 1.0, rx + UNIT / 2 + 1.0, ry + 1.0)
    rect("Metal5", rx - 0.6, replica_bottom - 0.6, rx + UNIT + 0.6, replica_bottom + 3 * PITCH_Y + UNIT + 0.6)
rect("TopMetal1", x_replica + 1.0, replica_bottom + 2.0, x_replica + PITCH_X + UNIT - 1.0, replica_bottom + 4.0)
rect("Metal5", x_replica - 0.6, replica_bottom - 2.6, ring.left, replica_bottom - 0.6)
plate_y = replica_bottom - 6.0
rect("TopMetal1", spine["plate"] - 1.0, plate_y - 1.0, spine["plate"] + 1.0, replica_bottom + 4.0)
via(spine["plate"], plate_y, "Metal5", "TopMetal1")
spine_high["plate"] = plate_y
spine_high["vss"] = replica_bottom - 1.0

for net in spine_nets:
    width = POWER_SPINE if net in POWER else SPINE
    rect("Metal5", spine[net] - width / 2, spine_low[net] - 0.5, spine[net] + width / 2, spine_high[net] + 0.31)
    if net in PORTS:
        label(net, "Metal5", spine[net], spine_high[net] - 0.3)

# RISERS AND TRACKS
for pins, tracks in placed:
    span = {}
    for px, py, net, start in pins:
        riser(px, py, start, tracks[net][0])
        span.setdefault(net, []).append(px)
    for net, xs in span.items():
        if net in spine:
            xs.append(spine[net])
            via(spine[net], tracks[net][0], "Metal4", "Metal5", pads=[])
        if net in drops and tracks is placed[-1][1]:
            xs.append(drops[net])
        ty, width = tracks[net]
        rect("Metal4", min(xs) - 0.4, ty - width / 2, max(xs) + 0.4, ty + width / 2)


# MEASURES
def region(name):
    return db.Region(top.begin_shapes_rec(layer(name))).merged()


def tie_distance():
    """Largest distance from N+ outside a well to the nearest substrate tie, by bisection on a grown tie region."""
    nplus = region("Activ") - region("pSD") - region("NWell")
    ties = (region("Activ") & region("pSD")) - region("NWell")
    if nplus.is_empty():
        return 0.0
    low, high = 0.0, 100.0
    while high - low > 0.01:
        mid = (low + high) / 2
        r = int(mid / ly.dbu)
        disc = db.Polygon([db.Point(r * math.cos(a * math.pi / 32), r * math.sin(a * math.pi / 32)) for a in range(64)])
        grown = ties.minkowski_sum(disc) + ties
        low, high = (mid, high) if not (nplus - grown).is_empty() else (low, mid)
    return high


def wide_space(name, width, run, search=20.0):
    """Smallest space beside a line wider than width over a parallel run above run, as the kit's deck finds wide lines.
    Shielding is off, since the wide part's own edges would otherwise hide every neighbour."""
    metal = region(name)
    half = int(width / 2 / ly.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return "none"
    pairs = metal.separation_check(wide, int(search / ly.dbu), False, db.Region.Projection, None, int(run / ly.dbu) + 1,
                                   None, False)
    found = [pair.distance() * ly.dbu for pair in pairs.each()]
    return f"{min(found):.3f}" if found else f"over {search:g}"


out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/int1_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
box = top.dbbox()
print(f"int1_core_width_um = {box.width():.2f}")
print(f"int1_core_height_um = {box.height():.2f}")
print(f"lu_b_tie_distance_um = {tie_distance():.2f}")
print(f"metal1_space_beside_wide_um = {wide_space('Metal1', 0.3, 1.0)}")
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    print(f"{metal.lower()}_space_beside_wide_um = {wide_space(metal, 0.39, 1.0)}")
    print(f"{metal.lower()}_space_beside_10um_um = {wide_space(metal, 10.0, 10.0)}")
print(f"topmetal2_space_beside_wide_um = {wide_space('TopMetal2', 5.0, 50.0)}")
