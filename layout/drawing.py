import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS AND RULES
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

# SCHEMATIC
# Sizes and nets are read from the block files, flattened with the extraction's
# names: a device is INSTANCE.DEVICE and an inner net INSTANCE_NET (xota_tail).
Mos = namedtuple("Mos", "name kind w l ng drain gate source bulk")
Mim = namedtuple("Mim", "name side top bottom")


def number(text):
    return float(re.fullmatch(r"([0-9.]+)u", text)[1])


def read_subcircuits(paths):
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
            lines = [line.split("$")[0].split() for line in match[3].lower().splitlines()]
            found[match[1].lower()] = (match[2].lower().split(), [line for line in lines if line and line[0][0] == "x"])
    return found


def flatten(subcircuits, name, prefix="", nets=None):
    ports, lines = subcircuits[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        return nets.get(local, "x%s_%s" % (prefix.rstrip(".").replace(".", "_x"), local) if prefix else local)

    devices = {}
    for fields in lines:
        words = [word for word in fields if "=" not in word]
        size = dict(word.split("=") for word in fields if "=" in word)
        key, model = prefix + words[0][1:], words[-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, bulk = map(net, words[1:5])
            devices[key] = Mos(key, model[-4:], number(size["w"]), number(size["l"]), int(size.get("ng", 1)),
                               drain, gate, source, bulk)
        elif model == "cap_cmim":
            assert size["w"] == size["l"], f"{key} is not square"
            devices[key] = Mim(key, number(size["w"]), net(words[1]), net(words[2]))
        else:
            inner = dict(zip(subcircuits[model][0], map(net, words[1:-1])))
            devices.update(flatten(subcircuits, model, key + ".", inner))
    return devices


# DRAWING
class Canvas:
    """A cell drawn in local coordinates, which a mirror about the axis x = 0 can flip."""

    def __init__(self, layout, name, cells):
        self.layout, self.cell, self.flip, self.cells = layout, layout.create_cell(name), False, cells

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def x(self, x):
        return -x if self.flip else x

    def box(self, x0, y0, x1, y1):
        x0, x1 = self.x(x0), self.x(x1)
        return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def rect(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(self.box(x0, y0, x1, y1))

    def label(self, net, metal, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[metal][0], 25)).insert(db.DText(net, self.x(x), y))

    def pcell(self, name, x, y, **params):
        """A kit PCell with its origin at (x, y); returns the cell's shapes' boxes as placed, per layer."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        cell = self.cells[key]
        trans = db.DTrans(db.DTrans.M90, -x, y) if self.flip else db.DTrans(x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes(self, cell, name, x, y):
        """Merged shapes of a placed PCell in local coordinates, left to right."""
        region = db.Region(cell.begin_shapes_rec(self.layer(name))).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu).moved(x, y) for p in region.each()), key=lambda b: b.left)

    def cuts(self, name, box, size, space):
        count_x = max(1, int((box.width() - size) / (size + space) + 1e-6) + 1)
        count_y = max(1, int((box.height() - size) / (size + space) + 1e-6) + 1)
        x0 = box.center().x - ((count_x - 1) * (size + space)) / 2
        y0 = box.center().y - ((count_y - 1) * (size + space)) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high, width=0.0, height=0.0, pads=METALS, flat=False):
        """Via stack from metal low up to high over a width by height area centred on (x, y), with pads on the
        metals named in pads (the others are wires that already enclose the cuts); flat turns the pads sideways."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            name, size, space, below, above = CUTS[lower]
            w, h = max(width, size), max(height, size)
            self.cuts(name, db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2), size, space)
            for metal, enclosure in ((lower, below), (upper, above)):
                if metal in pads:
                    least_w, least_h = PADS[metal][::-1] if flat else PADS[metal]
                    pad_w, pad_h = max(w + 2 * enclosure, least_w), max(h + 2 * enclosure, least_h)
                    self.rect(metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)

    # DEVICES
    # Each returns its right edge and its pins (x, y, net, what a riser starts from), in local coordinates.

    def mos(self, device, x, y, nets=None):
        """A MOS with its source and drain fingers strapped on Metal2 and its gates on a poly bar at the top."""
        _, kind, w, l, ng, drain, gate, source, _ = device
        drain, gate, source = nets or (drain, gate, source)
        cell = self.pcell(kind, x, y, w=f"{w:.4g}u", l=f"{l:g}u", ng=str(ng))
        finger = w / ng
        fingers = self.shapes(cell, "Metal1", x, y)
        gates = self.shapes(cell, "GatPoly", x, y)
        top_y = y + max(finger, 0.3)

        # gate bar and strap
        centre = gates[0].center().x
        left, right = (min(gates[0].left, centre - 0.15), max(gates[0].right, centre + 0.15)) if ng == 1 \
            else (gates[0].left - 0.1, gates[-1].right + 0.1)
        self.rect("GatPoly", left, top_y + 0.16, right, top_y + 0.46)
        for g in gates:
            self.rect("Cont", g.center().x - 0.08, top_y + 0.23, g.center().x + 0.08, top_y + 0.39)
        if ng == 1:
            self.rect("Metal1", x - 0.7, top_y + 0.18, centre + 0.13, top_y + 0.44)
            return fingers[-1].right, [(x - 0.55, top_y + 0.31, gate, "gate"),
                                       (fingers[0].center().x, y + finger / 2, source, "Metal1"),
                                       (fingers[1].center().x, y + finger / 2, drain, "Metal1")]
        assert finger >= 2.6, f"{device.name}: fingers under 2.6 um leave no room for both straps"
        # The strap runs past the last finger so that the gate's via clears the drain's riser.
        self.rect("Metal1", fingers[0].left, top_y + 0.18, fingers[-1].right + 0.2, top_y + 0.44)

        # source and drain straps
        for parity, low in ((0, y + 0.3), (1, y + finger - 1.3)):
            self.rect("Metal2", fingers[0].center().x - 0.145, low, fingers[-1].center().x + 0.145, low + 1.0)
            for f in fingers[parity::2]:
                self.via(f.center().x, low + 0.5, "Metal1", "Metal2", height=0.6, pads=["Metal1"])
        return fingers[-1].right + 0.2, [(fingers[0].center().x, y + 0.8, source, "Metal2"),
                                         (fingers[len(fingers) // 2].center().x, y + finger - 0.8, drain, "Metal2"),
                                         (fingers[-1].center().x + 0.1, top_y + 0.31, gate, "gate")]

    def dummy(self, device, x, y):
        """A device of the same size with every terminal on its bulk, at the end of a matched row."""
        return self.mos(device, x, y, (device.bulk,) * 3)

    def mim(self, device, x, y):
        side = device.side
        self.pcell("cmim", x + 0.6, y + 0.6, w=f"{side:g}u", l=f"{side:g}u")
        top_y = y + 0.6 + side
        return x + side + 1.2, [(x + 1.0, top_y, device.bottom, "Metal5"),
                                (x + side - 0.6, top_y - 1.5, device.top, "TopMetal1")]

    def tie(self, kind, x0, x1, y, net):
        """A tap row 1 um high under x0 to x1, ntap1 in a well or ptap1 on the substrate, with its pin on Metal3."""
        self.pcell("ntap1" if kind == "pmos" else "ptap1", x0, y, w=f"{x1 - x0:.2f}u", l="1u")
        self.via(x0 + 0.6, y + 0.5, "Metal1", "Metal3", pads=["Metal2"])
        return (x0 + 0.6, y + 0.5, net, "Metal3")

    def cover(self, x0, y0, x1, y1):
        """One NWell and one pSD over a PMOS group and its tap, so that the fingers' own pieces merge."""
        area = db.Region(self.box(x0, y0, x1, y1).to_itype(self.layout.dbu))
        for name in ("NWell", "pSD"):
            found = db.Region(self.cell.begin_shapes_rec(self.layer(name))).interacting(area)
            self.cell.shapes(self.layer(name)).insert(found.bbox() if name == "NWell" else (found & area).bbox())


def abba(devices, first, second, units):
    """Two matched devices each cut into an even number of units, interleaved ABBA, with a dummy at each end.
    Returns (device, is_dummy) in order."""
    a, b = devices[first], devices[second]
    fingers = a.ng // units
    assert units % 2 == 0 and units * fingers == a.ng and (b.w, b.l, b.ng) == (a.w, a.l, a.ng), \
        f"{first} and {second} do not split into {units} equal units each"
    part = {d.name: d._replace(w=d.w / units, ng=fingers) for d in (a, b)}
    return [(part[first], True), *((part[n], False) for n in [first, second, second, first] * (units // 2)),
            (part[first], True)]


# MEASURES

def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


def tie_distance(cell):
    """Largest distance from N+ outside a well to the nearest substrate tie, by bisection on a grown tie region."""
    dbu = cell.layout().dbu
    nplus = region(cell, "Activ") - region(cell, "pSD") - region(cell, "NWell")
    ties = (region(cell, "Activ") & region(cell, "pSD")) - region(cell, "NWell")
    if nplus.is_empty():
        return 0.0
    low, high = 0.0, 100.0
    while high - low > 0.01:
        mid = (low + high) / 2
        r = int(mid / dbu)
        disc = db.Polygon([db.Point(r * math.cos(a * math.pi / 32), r * math.sin(a * math.pi / 32)) for a in range(64)])
        grown = ties.minkowski_sum(disc) + ties
        low, high = (mid, high) if not (nplus - grown).is_empty() else (low, mid)
    return high


def wide_space(cell, name, width, run, search=20.0):
    """Smallest space beside a line wider than width over a parallel run above run, as the kit's deck finds wide lines.
    Shielding is off, since the wide part's own edges would otherwise hide every neighbour."""
    dbu = cell.layout().dbu
    metal = region(cell, name)
    half = int(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return "none"
    pairs = metal.separation_check(wide, int(search / dbu), False, db.Region.Projection, None, int(run / dbu) + 1,
                                   None, False)
    found = [pair.distance() * dbu for pair in pairs.each()]
    return f"{min(found):.3f}" if found else f"over {search:g}"


def print_measures(cell):
    box = cell.dbbox()
    print(f"{cell.name}_width_um = {box.width():.2f}")
    print(f"{cell.name}_height_um = {box.height():.2f}")
    print(f"lu_b_tie_distance_um = {tie_distance(cell):.2f}")
    print(f"metal1_space_beside_wide_um = {wide_space(cell, 'Metal1', 0.3, 1.0)}")
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        print(f"{metal.lower()}_space_beside_wide_um = {wide_space(cell, metal, 0.39, 1.0)}")
        print(f"{metal.lower()}_space_beside_10um_um = {wide_space(cell, metal, 10.0, 10.0)}")
    print(f"topmetal2_space_beside_wide_um = {wide_space(cell, 'TopMetal2', 5.0, 50.0)}")
