"""Layout of the charge-injection DAC (ci_dac) for sky130A, drawn with klayout.db."""

import argparse
import math
import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

PITCH = 0.5        # pin columns and channel tracks
SPINE = 1.0        # vertical met3 lines between strips
STUB = 0.2         # met1 stub width


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Pen:
    """Draws boxes in um into one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def around(self, layer, x, y, half_x, half_y=None):
        self.box(layer, x - half_x, y - (half_x if half_y is None else half_y), x + half_x, y + (half_x if half_y is None else half_y))

    def label(self, layer, x, y, text):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))

    # contacts and vias, centred on (x, y)
    def mcon(self, x, y):
        self.around("li", x, y, 0.085, 0.165)
        self.around("mcon", x, y, 0.085)
        self.around("m1", x, y, 0.145)

    def via1(self, x, y):
        self.around("m1", x, y, 0.16)
        self.around("via1", x, y, 0.075)
        self.around("m2", x, y, 0.16)

    def via2(self, x, y):
        self.around("m2", x, y, 0.185)
        self.around("via2", x, y, 0.1)
        self.around("m3", x, y, 0.25)

    def via3(self, x, y):
        self.around("m3", x, y, 0.25)
        self.around("via3", x, y, 0.1)
        self.around("m4", x, y, 0.25)

    def stack(self, x, y, low, high):
        """Vias from metal low (0 for li) up to metal high at one spot."""
        steps = [self.mcon, self.via1, self.via2, self.via3]
        for step in steps[low:high]:
            step(x, y)


class Device:
    """A drawn device cell and its pins: {terminal: (x, y)} on met1, with room above for a stub."""

    def __init__(self, cell, pins, width, height, kind):
        self.cell, self.pins, self.width, self.height, self.kind = cell, pins, width, height, kind


def contacts(length, size=0.17, space=0.19, margin=0.06):
    """Centres of a row of contacts along a length."""
    count = max(1, int((length - 2 * margin - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    start = (length - span) / 2 + size / 2
    return [snap(start + i * (size + space)) for i in range(count)]


def draw_mos(layout, kind, w, l):
    """A MOS with its gate pin between source and drain, every pin at the top."""
    cell = layout.create_cell(f"{kind}_w{w:g}_l{l:g}".replace(".", "p"))
    pen = Pen(layout, cell)
    c = max(PITCH, math.ceil((l / 2 + 0.14) / 0.005) * 0.005)
    xs, xg, xd = 0.0, snap(c), snap(2 * c)

    # active and gate
    pen.box("diff", xs - 0.145, 0, xd + 0.145, w)
    yc = snap(w + (0.25 if kind == "pfet" else 0.19) + 0.085)
    pad = max(l, 0.33) / 2
    pen.box("poly", xg - l / 2, -0.13, xg + l / 2, yc + 0.165)
    pen.box("poly", xg - pad, yc - 0.165, xg + pad, yc + 0.165)
    pen.around("licon", xg, yc, 0.085)
    pen.around("npc", xg, yc, 0.185)
    pen.box("li", xg - 0.165, yc - 0.085, xg + 0.165, yc + 0.085)
    pen.around("mcon", xg, yc, 0.085)
    pen.around("m1", xg, yc, 0.145)

    # source and drain
    rows = contacts(w)
    top = rows[-1]
    for x in (xs, xd):
        for y in rows:
            pen.around("licon", x, y, 0.085)
        pen.box("li", x - 0.085, rows[0] - 0.165, x + 0.085, top + 0.165)
        pen.around("mcon", x, top, 0.085)
        pen.around("m1", x, top, 0.145)

    # implants
    # Implants reach half the strip's gap, so that neighbours merge.
    implant = "psdm" if kind == "pfet" else "nsdm"
    pen.box(implant, xs - 0.3, -0.125, xd + 0.3, w + 0.125)
    if kind == "lvt":
        pen.box("lvtn", xs - 0.325, -0.18, xd + 0.325, w + 0.18)
    pins = {"d": (xd, top), "g": (xg, yc), "s": (xs, top)}
    return Device(cell, pins, xd + 0.145, yc + 0.165, kind)


def draw_tap(layout, kind):
    """A substrate (ptap) or well (ntap) tie."""
    cell = layout.create_cell(kind)
    pen = Pen(layout, cell)
    pen.box("tap", -0.145, 0, 0.145, 0.41)
    pen.around("licon", 0, 0.205, 0.085)
    pen.box("li", -0.085, 0.035, 0.085, 0.375)
    pen.around("mcon", 0, 0.205, 0.085)
    pen.around("m1", 0, 0.205, 0.145)
    pen.box("psdm" if kind == "ptap" else "nsdm", -0.3, -0.125, 0.3, 0.535)
    return Device(cell, {"b": (0.0, 0.205)}, 0.145, 0.41, kind)


def draw_res(layout, length):
    """A res_high_po_0p35 segment standing up, its lower end brought up beside it on met1."""
    cell = layout.create_cell(f"res_l{length:g}".replace(".", "p"))
    pen = Pen(layout, cell)
    head = 2.08
    top = snap(length + 2 * head)
    pen.box("poly", -0.175, 0, 0.175, top)
    pen.box("polyres", -0.175, head, 0.175, head + length)
    for y0, y1 in ((0.08, head), (head + length, top - 0.08)):
        pen.box("licon", -0.095, y0, 0.095, y1)
        pen.box("li", -0.175, y0 - 0.08, 0.175, y1 + 0.08)
        for y in contacts(y1 - y0 + 0.16, space=0.19, margin=0.0):
            pen.around("mcon", 0, y0 - 0.08 + y, 0.085)
        pen.box("m1", -0.125, y0 - 0.05, 0.125, y1 + 0.05)
    # lower end up the side
    pen.box("m1", -0.125, 0.03, PITCH + STUB / 2, 0.33)
    pen.box("m1", PITCH - STUB / 2, 0.03, PITCH + STUB / 2, top - 0.03)
    pins = {"a": (0.0, top - 0.08 - 0.145), "b": (PITCH, top - 0.18)}
    return Device(cell, pins, PITCH + STUB / 2, top, "res")


def draw_mim(layout, w, l):
    """A cap_mim_m3_1 with both plates brought up to met1 pins above it."""
    cell = layout.create_cell(f"mim_w{w:g}_l{l:g}".replace(".", "p"))
    pen = Pen(layout, cell)
    pen.box("capm", 0, 0, w, l)
    pen.box("m3", -0.2, -0.2, w + 0.2, l + 0.2)
    pen.box("m4", 0.14, 0.14, w - 0.14, l - 0.14)
    for x in contacts(w - 0.28, size=0.2, space=0.2, margin=0.14):
        for y in contacts(l - 0.28, size=0.2, space=0.2, margin=0.14):
            pen.around("via3", 0.14 + x, 0.14 + y, 0.1)
    # top plate: met4 out to a met3 island 1.2 um clear of the bottom plate
    xt = snap(w / 2 + 0.75)
    yt = snap(l + 0.14 + 1.2 + 0.3)
    pen.box("m4", xt - 0.25, l - 0.5, xt + 0.25, yt + 0.25)
    pen.stack(xt, yt, 1, 4)
    # bottom plate: met3 tongue
    xb = snap(w / 2 - 0.75)
    pen.box("m3", xb - 0.25, l, xb + 0.25, yt + 0.25)
    pen.stack(xb, yt, 1, 3)
    pins = {"t": (xt, yt), "b": (xb, yt)}
    return Device(cell, pins, w + 0.2, yt + 0.25, "mim")


# Netlist

def read_spice(path, seen=None):
    """Subcircuits of a SPICE file and its includes: {name: (ports, defaults, lines)}."""
    path = Path(path)
    text = re.sub(r"\n\+", " ", path.read_text())
    subckts, current = {} if seen is None else seen, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_spice(path.parent / words[1].strip("'\""), subckts)
        elif key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = subckts[words[1]] = (ports, defaults, [])
        elif key == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
    return subckts


def value(text, scope):
    text = text.strip("{}'")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if found:
        return float(found[1]) * scale.get(found[2], 1)
    return float(eval(text, {}, dict(scope)))


def flatten(subckts, name, prefix="", nets=None, scope=None, group=None):
    """Kit devices of a subcircuit as (path, model, nets, params, group)."""
    ports, defaults, lines = subckts[name]
    nets = nets or {p: p for p in ports}
    scope = dict(scope or {})
    for key, text in defaults.items():
        scope.setdefault(key, value(text, scope))
    found = []
    for words in lines:
        if words[0][0].lower() != "x":
            continue
        params = {k: v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        model, pins = plain[-1], plain[:-1]
        mapped = [nets.get(p, prefix + p) for p in pins]
        path = prefix + words[0]
        if model in subckts:
            inner_scope = {k: value(v, scope) for k, v in params.items()}
            sub_ports = subckts[model][0]
            found += flatten(subckts, model, path + "/", dict(zip(sub_ports, mapped)), inner_scope, group or (words[0], model))
        else:
            found.append((path, model, mapped, {k: value(v, scope) for k, v in params.items()}, group or ("", model)))
    return found


# Strips: a line of devices with a channel of met2 tracks above it

class Strip:
    def __init__(self, name, pitch_gap=0.6):
        self.name, self.items, self.cursor, self.gap = name, [], None, pitch_gap
        self.columns = defaultdict(list)     # net: [(x, y)] of pins
        self.islands = []                    # (layers, x0, x1, y0, y1)
        self.height = 0.0

    def add(self, device, nets, gap=None, mirror=False):
        xs = [x for x, _ in device.pins.values()]
        if mirror:
            xs = [-x for x in xs]
        start = 0.0 if self.cursor is None else self.cursor + (self.gap if gap is None else gap)
        origin = snap(start - min(xs))
        self.items.append((device, origin, mirror))
        for terminal, (x, y) in device.pins.items():
            net = nets.get(terminal)
            if net:
                self.columns[net].append((snap(origin + (-x if mirror else x)), y))
        self.cursor = origin + max(xs)
        self.height = max(self.height, device.height)
        return origin

    def width(self):
        return self.cursor or 0.0

    def tracks(self, spines):
        """Left-edge track assignment: {net: (track index, x0, x1)}."""
        spans = []
        for net, pins in self.columns.items():
            xs = [x for x, _ in pins]
            if net in spines:
                xs.append(spines[net])
            elif len(xs) < 2:
                continue
            spans.append((min(xs), max(xs), net))
        spans.sort()
        ends, found = [], {}
        for x0, x1, net in spans:
            for index, end in enumerate(ends):
                if x0 >= end + PITCH - 0.005:
                    break
            else:
                index = len(ends)
                ends.append(None)
            ends[index] = x1
            found[net] = (index, x0, x1)
        return found

    def draw(self, layout, top, y0, spines, flip=False):
        """Draws the strip with its devices at y0 and its channel beyond; returns the channel's far edge."""
        sign = -1 if flip else 1
        pen = Pen(layout, top)
        for device, origin, mirror in self.items:
            if mirror and flip:
                trans = db.DTrans(db.DTrans.R180, origin, y0)
            elif mirror:
                trans = db.DTrans(db.DTrans.M90, origin, y0)
            elif flip:
                trans = db.DTrans(db.DTrans.M0, origin, y0)
            else:
                trans = db.DTrans(origin, y0)
            top.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        for layer, x0, x1, b0, b1 in self.islands:
            pen.box(layer, x0, y0 + sign * b0, x1, y0 + sign * b1)
        base = self.height + 0.8
        tracks = self.tracks(spines)
        for net, (index, x0, x1) in tracks.items():
            ty = y0 + sign * (base + index * PITCH)
            pen.box("m2", x0 - 0.16, ty - 0.16, x1 + 0.16, ty + 0.16)
            for x, y in self.columns[net]:
                py = y0 + sign * y
                pen.box("m1", x - STUB / 2, py, x + STUB / 2, ty)
                pen.via1(x, ty)
            if net in spines:
                pen.via2(spines[net], ty)
        count = 1 + max((index for index, _, _ in tracks.values()), default=0)
        self.ys = {net: y0 + sign * (base + index * PITCH) for net, (index, _, _) in tracks.items()}
        return y0 + sign * (base + count * PITCH + 0.3)


# Groups of devices as strips

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "lvt", "sky130_fd_pr__pfet_01v8_hvt": "pfet",
    "sky130_fd_pr__res_high_po_0p35": "res", "sky130_fd_pr__cap_mim_m3_1": "mim",
}


class Library:
    def __init__(self, layout):
        self.layout, self.cells = layout, {}

    def get(self, kind, *size):
        key = (kind, *size)
        if key not in self.cells:
            if kind in ("nfet", "lvt", "pfet"):
                self.cells[key] = draw_mos(self.layout, kind, *size)
            elif kind in ("ptap", "ntap"):
                self.cells[key] = draw_tap(self.layout, kind)
            elif kind == "res":
                self.cells[key] = draw_res(self.layout, *size)
            else:
                self.cells[key] = draw_mim(self.layout, *size)
        return self.cells[key]


def mos_strip(library, name, groups, substrate, taps_every=6):
    """Transistors of each group: pfets in one well island per body net, then nfets with substrate ties."""
    strip = Strip(name)
    since_tap = taps_every
    for devices in groups:
        by_body = defaultdict(list)
        for path, model, nets, params, _ in devices:
            if MODELS[model] == "pfet":
                by_body[nets[3]].append((nets, params))
        for body, pfets in by_body.items():
            tap = library.get("ntap")
            x_tap = strip.add(tap, {"b": body}, gap=2.2)
            first = None
            for nets, params in pfets:
                origin = strip.add(library.get("pfet", params["w"], params["l"]), dict(zip("dgs", nets)))
                first = origin if first is None else first
            height = max(p["w"] for _, p in pfets)
            strip.islands.append(("nwell", x_tap - 0.325, strip.cursor + 0.325, -0.3, max(height, 0.41) + 0.3))
            strip.islands.append(("hvtp", first - 0.325, strip.cursor + 0.325, -0.18, height + 0.18))
            since_tap = taps_every
        gap = 2.2 if by_body else None
        for path, model, nets, params, _ in devices:
            kind = MODELS[model]
            if kind not in ("nfet", "lvt"):
                continue
            if since_tap >= taps_every:
                strip.add(library.get("ptap"), {"b": substrate}, gap=gap)
                gap, since_tap = None, 0
            strip.add(library.get(kind, params["w"], params["l"]), dict(zip("dgs", nets)), gap=gap)
            gap, since_tap = None, since_tap + 1
    strip.add(library.get("ptap"), {"b": substrate})
    return strip


def res_strip(library, name, devices, substrate):
    strip = Strip(name, pitch_gap=1.0)
    for path, model, nets, params, _ in devices:
        strip.add(library.get("res", params["l"]), {"a": nets[0], "b": nets[1]})
    top = max(device.height for device, _, _ in strip.items)
    first = strip.items[0][1]
    for layer, margin, low in (("rpm", 0.635, -0.2), ("npc", 0.27, -0.095), ("psdm", 0.635, -0.2)):
        strip.islands.append((layer, first - margin, strip.cursor - PITCH + margin, low, top - low))
    # substrate tie beside the island
    strip.add(library.get("ptap"), {"b": substrate}, gap=1.5)
    return strip


def mim_strip(library, name, devices):
    strip = Strip(name, pitch_gap=3.0)
    for path, model, nets, params, _ in devices:
        strip.add(library.get("mim", params["w"], params["l"]), {"t": nets[0], "b": nets[1]})
    return strip


def build(strips, ports, substrate, layout, top, spine_gap=3.0):
    """Stacks the strips, joins nets shared between strips by met3 spines on the right, and labels the ports."""
    count = defaultdict(set)
    for strip in strips:
        for net in strip.columns:
            count[net].add(strip.name)
    shared = sorted(net for net, names in count.items() if len(names) > 1 or net in ports)
    right = max(strip.width() for strip in strips) + spine_gap
    spines = {net: snap(right + i * SPINE) for i, net in enumerate(shared)}
    y = 0.0
    for strip in strips:
        y = strip.draw(layout, top, y, spines) + 1.0
    pen = Pen(layout, top)
    for net, x in spines.items():
        ys = [strip.ys[net] for strip in strips if net in strip.ys]
        pen.box("m3", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
        if net in ports:
            pen.label("m3", x, max(ys), net)
    return spines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--netlist", default="spice/ci_dac.spice")
    parser.add_argument("--cell", default="ci_dac")
    parser.add_argument("--substrate", default="vss")
    args = parser.parse_args()

    subckts = read_spice(args.netlist)
    ports = subckts[args.cell][0]
    devices = flatten(subckts, args.cell)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(args.cell)
    library = Library(layout)

    by_group = defaultdict(list)
    for device in devices:
        by_group[device[4]].append(device)
    mos = [d for d in devices if MODELS[d[1]] in ("nfet", "lvt", "pfet")]
    strips = []
    if mos:
        strips.append(mos_strip(library, "mos", [mos], args.substrate))
    res = [d for d in devices if MODELS[d[1]] == "res"]
    if res:
        strips.append(res_strip(library, "res", res, args.substrate))
    mim = [d for d in devices if MODELS[d[1]] == "mim"]
    if mim:
        strips.append(mim_strip(library, "mim", mim))
    build(strips, ports, args.substrate, layout, top)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
