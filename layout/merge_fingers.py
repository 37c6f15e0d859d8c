#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Magic gives one MOS instance a finger, four to five times the devices of the
# schematic, and ngspice's time goes with the PSP instance count. Fingers that
# share gate, bulk, length and both diffusion nets are parallel, so they become
# one device with ng fingers and the summed width, areas and perimeters, each
# kept on its own net. Capacitors pass unchanged.
#
# A merged device is named after its gate and diffusion nets (XM_vbp_tail_vdd_xota_tail),
# so that a probe in a deck still finds it after the layout is drawn again.

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$", re.IGNORECASE)
VALUE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError("cannot read %r as a number" % text)
    return float(match[1]) * VALUE[match[2]]


def merge(text):
    lines, groups, order = [], defaultdict(list), []
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(word.split("=", 1) for word in rest.split())
        if set(values) != {"ad", "pd", "as", "ps", "w", "l", "pre_layout"}:
            raise ValueError("unexpected parameters on %s: %s" % (name, rest))
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, values["l"], values["pre_layout"])
        if key not in groups:
            order.append(key)
            lines.append(key)
        area = {drain: number(values["ad"]), source: number(values["as"])}
        perimeter = {drain: number(values["pd"]), source: number(values["ps"])}
        groups[key].append((number(values["w"]), area, perimeter))

    out, names = [], {}
    for key in order:
        model, gate, bulk, first, second, length, layout = key
        name = "XM_%s_%s_%s" % (gate, first, second)
        if sum(other[1:5] == key[1:5] for other in order) > 1:
            name += "_l" + length.replace(".", "p")
        if name in names.values():
            raise ValueError("two merged devices would both be named %s" % name)
        names[key] = name
    for line in lines:
        if not isinstance(line, tuple):
            out.append(line)
            continue
        model, gate, bulk, first, second, length, layout = line
        fingers = groups[line]
        width = sum(finger[0] for finger in fingers)
        area = {net: sum(finger[1].get(net, 0.0) for finger in fingers) for net in (first, second)}
        perimeter = {net: sum(finger[2].get(net, 0.0) for finger in fingers) for net in (first, second)}
        if first == second:
            area[first] = sum(sum(finger[1].values()) for finger in fingers) / 2
            perimeter[first] = sum(sum(finger[2].values()) for finger in fingers) / 2
        out.append("%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu pre_layout=%s" % (
            names[line], first, gate, second, bulk, model, width * 1e6, length, len(fingers),
            area[first] * 1e12, perimeter[first] * 1e6, area[second] * 1e12, perimeter[second] * 1e6, layout))
    return "\n".join(out) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    text, fingers, devices = merge(args.extracted.read_text())
    args.output.write_text("* Written by layout/merge_fingers.py from %s\n" % args.extracted.name + text)
    print("%d fingers merged into %d devices" % (fingers, devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
