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

    def poly_contact(self, x, y, half=0.165):
        """A poly pad at least 0.33 um wide with its contact up to metal 1."""
        self.around("poly", x, y, max(half, 0.165), 0.165)
        self.around("licon", x, y, 0.085)
        self.around("npc", x, y, 0.185)
        self.around("li", x, y, 0.165, 0.085)
        self.around("mcon", x, y, 0.085)
        self.around("m1", x, y, 0.145)

    def stack(self, x, y, low, high):
        """Vias from metal low (0 for li) up to metal high at one spot."""
        steps = [self.mcon, self.via1, self.via2, self.via3]
        for step in steps[low:high]:
            step(x, y)


class Device:
    """A drawn device cell and its pins: {terminal: (x, y)} on met1, with room above for a stub."""

    def __init__(self, cell, pins, width, height, kind, span=None):
        self.cell, self.pins, self.width, self.height, self.kind = cell, pins, width, height, kind
        xs = [x for x, _ in pins.values()]
        self.span = span or (min(xs), max(xs))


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
    p_type = kind.startswith("pfet")
    yc = snap(w + (0.25 if p_type else 0.19) + 0.085)
    pen.box("poly", xg - l / 2, -0.13, xg + l / 2, yc + 0.165)
    pen.poly_contact(xg, yc, l / 2)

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
    implant = "psdm" if p_type else "nsdm"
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
    return Device(cell, pins, w + 0.2, yt + 0.25, "mim", (-0.2, w + 0.2))


# Unit slice

def draw_slice(layout, sizes, kind="active"):
    """One slice standing on its M4 drain at y = 0, its pins at the top; the mirrored slice below shares the drain.

    kind "dummy" keeps M4 and Cy with every terminal on vss, and "blank" keeps Cy alone on vss.
    """
    cell = layout.create_cell(f"ci_slice_{kind}")
    pen = Pen(layout, cell)
    w4, l4 = sizes["m4"]
    wn, wp, lp = sizes["wn"], sizes["wp"], sizes["lp"]
    cw, cl = sizes["cy"]

    span, width = 3.5, 3.6

    # heights
    ys = snap(l4 + 0.28)
    top_a = ys + 0.145
    y_b = snap(top_a + 0.3)
    rows_n = [y_b + y for y in contacts(wn)]
    y_pad = snap(y_b + wn + 0.275)
    y_mid = snap(rows_n[-1] + 0.42)
    y_c = snap(y_b + wn + 0.52)
    rows_p = [y_c + y for y in contacts(wp)]
    y_drive = snap(y_c + wp + 0.335)
    y_tap = snap(y_c + wp + 0.27)
    y_v = snap(y_tap + 0.41 + 0.55)
    y_cap = snap(y_v + 1.65)
    y_pin = snap(y_cap + cl + 0.64)
    x_cap = snap(1.5 - cw / 2)

    # injection capacitor, and its plates brought down to the vy and vss columns
    pen.box("capm", x_cap, y_cap, x_cap + cw, y_cap + cl)
    pen.box("m3", x_cap - 0.14, y_cap - 0.14, x_cap + cw + 0.14, y_cap + cl + 0.14)
    pen.box("m4", x_cap + 0.14, y_cap + 0.14, x_cap + cw - 0.14, y_cap + cl - 0.14)
    for x in contacts(cw - 0.28, size=0.2, space=0.2, margin=0.14):
        for y in contacts(cl - 0.28, size=0.2, space=0.2, margin=0.14):
            pen.around("via3", x_cap + 0.14 + x, y_cap + 0.14 + y, 0.1)
    pen.box("m4", 0.75, y_v - 0.25, 1.25, y_cap + 0.5)
    pen.stack(1.0, y_v, 1, 4)
    pen.box("m3", 1.75, y_v - 0.25, 2.25, y_cap)
    pen.stack(2.0, y_v, 1, 3)

    if kind == "blank":
        pen.box("m1", 1.0, y_v - 0.16, 2.0, y_v + 0.16)
        pen.box("m1", 2.0 - STUB / 2, y_v, 2.0 + STUB / 2, y_pin)
        pen.around("m1", 2.0, y_pin, 0.145)
        return Device(cell, {"vss": (2.0, y_pin)}, width, y_pin + 0.145, "slice", (0.0, span))

    # limiting device, drain row on the axis
    drain = contacts(w4)
    pen.box("diff", 0, -0.145, w4, top_a)
    for x in drain:
        pen.around("licon", x, 0, 0.085)
        pen.around("licon", x, ys, 0.085)
    pen.box("li", drain[0] - 0.165, -0.085, drain[-1] + 0.165, 0.085)
    pen.box("li", drain[0] - 0.165, ys - 0.085, max(drain[-1] + 0.165, 1.085), ys + 0.085)
    y_gate = snap(0.14 + l4 - 0.3)
    pen.box("poly", -0.13, 0.14, w4 + 0.13, 0.14 + l4)
    pen.box("poly", -0.44, y_gate - 0.165, 0, y_gate + 0.165)
    pen.around("licon", -0.275, y_gate, 0.085)
    pen.around("npc", -0.275, y_gate, 0.185)
    pen.around("li", -0.275, y_gate, 0.165, 0.085)
    pen.box("nsdm", -0.125, -0.3, w4 + 0.125, top_a + 0.175)
    # lvtn covers all of M4's diffusion and ends 0.18 um short of the switch row's gates (lvtn.3a)
    pen.box("lvtn", -0.18, -0.3, w4 + 0.18, y_b - 0.18)

    if kind == "dummy":
        # every terminal, and both plates of Cy, on vss
        pen.box("li", -0.36, -0.085, drain[0], 0.085)
        pen.box("li", -0.36, -0.085, -0.19, ys + 0.085)
        pen.box("li", -0.36, ys - 0.085, drain[0], ys + 0.085)
        pen.mcon(-0.275, ys)
        pen.box("m1", -0.275, ys - 0.1, 2.0, ys + 0.1)
        pen.box("m1", 1.0 - STUB / 2, ys, 1.0 + STUB / 2, y_v)
        pen.box("m1", 2.0 - STUB / 2, ys, 2.0 + STUB / 2, y_pin)
        pen.box("tap", 1.855, y_b, 2.145, y_b + 0.41)
        pen.around("licon", 2.0, y_b + 0.205, 0.085)
        pen.mcon(2.0, y_b + 0.205)
        pen.box("psdm", 1.7, top_a + 0.175, 2.3, y_b + 0.535)
        pen.around("m1", 2.0, y_pin, 0.145)
        return Device(cell, {"vss": (2.0, y_pin)}, width, y_pin + 0.145, "slice", (0.0, span))

    pen.mcon(drain[len(drain) // 2], 0)
    pen.via1(w4 / 2, 0)
    pen.box("m1", min(drain[len(drain) // 2], w4 / 2) - 0.16, -0.145, max(drain[len(drain) // 2], w4 / 2) + 0.16, 0.145)
    pen.box("li", 0.915, ys, 1.085, y_b + 0.2)

    # switch and driver row: vrst, rst, vy, clr, vss, drive, gate
    pen.box("diff", -0.145, y_b, 3.145, y_b + wn)
    for x in (0.0, 1.0, 2.0, 3.0):
        for y in rows_n:
            pen.around("licon", x, y, 0.085)
        pen.box("li", x - 0.085, rows_n[0] - 0.165, x + 0.085, rows_n[-1] + 0.165)
    for x in (0.0, 1.0, 2.0, 3.0):
        pen.mcon(x, rows_n[0])
    for x in (0.5, 1.5):
        pen.box("poly", x - 0.075, y_b - 0.13, x + 0.075, y_pad)
        pen.poly_contact(x, y_pad)
    pen.box("nsdm", -0.3, y_b - 0.125, 3.3, y_b + wn + 0.125)
    pen.box("nsdm", -0.125, top_a, w4 + 0.125, y_b)

    # gate line from the driver to M4
    pen.mcon(-0.275, y_gate)
    pen.box("m1", -0.42, y_gate, -0.13, ys + 0.1)
    pen.box("m1", -0.42, ys - 0.1, 3.1, ys + 0.1)

    pen.box("m1", 2.9, ys - 0.1, 3.1, rows_n[0])

    # driver pfet: gate net at 2.0 on li only, so that the vss column passes over it
    pen.box("li", 1.915, y_mid - 0.085, 3.085, y_mid + 0.085)
    pen.box("li", 2.915, rows_n[-1], 3.085, y_mid)
    pen.box("diff", 1.855, y_c, 3.145, y_c + wp)
    for x in (2.0, 3.0):
        for y in rows_p:
            pen.around("licon", x, y, 0.085)
    pen.box("li", 1.915, y_mid, 2.085, rows_p[-1] + 0.165)
    pen.box("li", 2.915, rows_p[0] - 0.165, 3.085, rows_p[-1] + 0.165)
    pen.mcon(3.0, rows_p[-1])
    pen.box("poly", 2.5 - lp / 2, y_b - 0.13, 2.5 + lp / 2, y_drive)
    pen.poly_contact(2.5, y_drive, lp / 2)
    pen.box("psdm", 1.7, y_b + wn + 0.125, 3.3, y_c + wp + 0.125)
    pen.box("tap", 2.855, y_tap, 3.145, y_tap + 0.41)
    pen.around("licon", 3.0, y_tap + 0.205, 0.085)
    pen.mcon(3.0, y_tap + 0.205)
    pen.box("nsdm", 2.7, y_c + wp + 0.125, 3.3, y_tap + 0.535)
    pen.box("nwell", 1.675, y_c - 0.18, 3.325, y_tap + 0.59)
    if sizes["hvt"]:
        pen.box("hvtp", 1.675, y_c - 0.18, 3.325, y_c + wp + 0.18)

    # reset gate driver, right of M4
    # The same inverter as the gate driver, drawn beside M4 so that the slice keeps its width and the
    # top-plate line its length. It stands clear of the axis, whose line it would load.
    y_rn = 1.1
    rows_rn = [y_rn + y for y in contacts(wn)]
    y_rmid = snap(rows_rn[-1] + 0.42)
    y_rc = snap(y_rn + wn + 0.52)
    rows_rp = [y_rc + y for y in contacts(wp)]
    y_rpad = snap(y_rc + wp + 0.335)
    y_rtap = snap(y_rc + wp + 0.27)
    pen.box("diff", 1.855, y_rn, 3.145, y_rn + wn)
    pen.box("diff", 1.855, y_rc, 3.145, y_rc + wp)
    for x in (2.0, 3.0):
        for y in rows_rn:
            pen.around("licon", x, y, 0.085)
        for y in rows_rp:
            pen.around("licon", x, y, 0.085)
    pen.box("li", 1.915, -0.165, 2.085, rows_rn[-1] + 0.165)
    pen.box("li", 2.915, rows_rn[0] - 0.165, 3.085, y_rmid)
    pen.box("li", 1.915, y_rmid - 0.085, 3.085, y_rmid + 0.085)
    pen.box("li", 1.915, y_rmid, 2.085, rows_rp[-1] + 0.165)
    pen.box("li", 2.915, rows_rp[0] - 0.165, 3.085, y_rtap + 0.375)
    pen.box("poly", 2.5 - lp / 2, y_rn - 0.13, 2.5 + lp / 2, y_rpad)
    pen.poly_contact(2.5, y_rpad, lp / 2)
    pen.box("nsdm", 1.7, y_rn - 0.125, 3.3, y_rn + wn + 0.125)
    pen.box("psdm", 1.7, y_rn + wn + 0.125, 3.3, y_rc + wp + 0.125)
    pen.box("tap", 2.855, y_rtap, 3.145, y_rtap + 0.41)
    pen.around("licon", 3.0, y_rtap + 0.205, 0.085)
    pen.box("nsdm", 2.7, y_rc + wp + 0.125, 3.3, y_rtap + 0.535)
    pen.box("nwell", 1.675, y_rc - 0.18, 3.325, y_rtap + 0.59)
    if sizes["hvt"]:
        pen.box("hvtp", 1.675, y_rc - 0.18, 3.325, y_rc + wp + 0.18)

    # substrate tie on the axis, shared with the mirrored slice
    pen.box("tap", 1.855, -0.205, 2.145, 0.205)
    pen.around("licon", 2.0, 0, 0.085)
    pen.box("psdm", 1.73, -0.33, 2.27, 0.33)

    # its vss to the vss column, vref to the gate driver's, and the reset gate over M4 on met2
    pen.mcon(2.0, rows_rn[0])
    pen.box("m1", 1.5, rows_rn[0] - 0.1, 2.0, rows_rn[0] + 0.1)
    pen.via1(1.5, rows_rn[0])
    pen.box("m2", 1.4, rows_rn[0], 1.6, rows_n[0])
    pen.via1(1.5, rows_n[0])
    pen.via1(2.0, rows_n[0])
    pen.box("m2", 1.5, rows_n[0] - 0.16, 2.0, rows_n[0] + 0.16)
    pen.mcon(3.0, rows_rp[-1])
    pen.via1(3.0, rows_rp[-1])
    pen.box("m2", 2.9, rows_rp[-1], 3.1, rows_p[-1])
    pen.via1(3.0, rows_p[-1])
    pen.mcon(2.0, rows_rp[-1])
    pen.box("m1", 1.0, rows_rp[-1] - 0.1, 2.0, rows_rp[-1] + 0.1)
    pen.via1(1.0, rows_rp[-1])
    pen.box("m2", 0.9, rows_rp[-1], 1.1, y_pad)
    pen.box("m2", 0.5, y_pad - 0.1, 1.0, y_pad + 0.1)
    pen.via1(0.5, y_pad)
    pen.box("m1", 2.5, y_rpad - 0.1, 3.5, y_rpad + 0.1)

    # columns up to the pins
    # vrst steps over to x = 0.5 above the reset pad, away from the release column of the slice on its left
    y_jog = snap(y_pad + 0.43)
    pen.box("m1", -STUB / 2, rows_n[0], STUB / 2, y_jog + STUB / 2)
    pen.box("m1", -STUB / 2, y_jog - STUB / 2, 0.5 + STUB / 2, y_jog + STUB / 2)
    pins = {"vrst": 0.5, "clr": 1.5, "vss": 2.0, "drive": 2.5, "vref": 3.0, "release": 3.5}
    starts = {"vrst": y_jog, "clr": y_pad, "vss": rows_n[0], "drive": y_drive, "vref": rows_p[-1], "release": y_rpad}
    for name, x in pins.items():
        pen.box("m1", x - STUB / 2, starts[name], x + STUB / 2, y_pin)
        pen.around("m1", x, y_pin, 0.145)
    pen.box("m1", 1.0 - STUB / 2, rows_n[0], 1.0 + STUB / 2, y_v)
    return Device(cell, {name: (x, y_pin) for name, x in pins.items()}, width, y_pin + 0.145, "slice", (0.0, span))


def slice_sizes(subckts):
    """Sizes of the devices of ci_slice, found by their terminals."""
    sizes = {"hvt": False}
    for path, model, nets, params, _ in flatten(subckts, "ci_slice"):
        kind = MODELS[model]
        if kind == "lvt":
            sizes["m4"] = (params["w"], params["l"])
        elif kind == "mim":
            sizes["cy"] = (params["w"], params["l"])
        elif kind.startswith("pfet"):
            found = (params["w"], params["l"], kind == "pfet")
            if "wp" in sizes and found != (sizes["wp"], sizes["lp"], sizes["hvt"]):
                raise SystemExit(f"ci_slice: the two pfets share one diffusion and need one size and kind, not {path}")
            sizes["wp"], sizes["lp"], sizes["hvt"] = found
        else:
            sizes.setdefault("wn", params["w"])
            if params["w"] != sizes["wn"] or params["l"] != 0.15:
                raise SystemExit(f"ci_slice: the row of small nfets assumes one width and l = 0.15, not {path}")
    return sizes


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
    def __init__(self, name, pitch_gap=0.6, leading=()):
        self.name, self.items, self.cursor, self.gap = name, [], None, pitch_gap
        self.leading = list(leading)         # shared nets on the first tracks, in this order
        self.columns = defaultdict(list)     # net: [(x, y)] of pins
        self.islands = []                    # (layers, x0, x1, y0, y1)
        self.height = 0.0

    def add(self, device, nets, gap=None, mirror=False):
        xs = [-x for x in device.span] if mirror else list(device.span)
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
        """Track assignment: the leading nets, then by the left-edge rule nets within the strip nearest the
        devices: {net: (track, x0, x1)}."""
        local, shared = [], []
        for net, pins in self.columns.items():
            xs = [x for x, _ in pins]
            if net in spines:
                shared.append((min(xs + [spines[net]]), max(xs + [spines[net]]), net))
            elif len(xs) > 1:
                local.append((min(xs), max(xs), net))
        found = {}
        for x0, x1, net in sorted(shared):
            if net in self.leading:
                found[net] = (self.leading.index(net), x0, x1)
        shared = [span for span in shared if span[2] not in found]
        for spans in (local, shared):
            ends, base = [], len(set(index for index, _, _ in found.values()))
            for x0, x1, net in sorted(spans):
                for index, end in enumerate(ends):
                    if x0 >= end + PITCH - 0.005:
                        break
                else:
                    index = len(ends)
                    ends.append(None)
                ends[index] = x1
                found[net] = (base + index, x0, x1)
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
            pen.box("m2", x0 - 0.16, ty - 0.1, x1 + 0.16, ty + 0.1)
            for x, y in self.columns[net]:
                py = y0 + sign * y
                pen.box("m1", x - STUB / 2, py, x + STUB / 2, ty)
                pen.via1(x, ty)
            if net in spines:
                pen.via2(spines[net], ty)
            # Close the notches between via pads that sit closer than the met2 spacing.
            pads = sorted([(x - 0.16, x + 0.16) for x, _ in self.columns[net]]
                          + ([(spines[net] - 0.185, spines[net] + 0.185)] if net in spines else []))
            for (_, end), (start, _) in zip(pads, pads[1:]):
                if start - end < 0.3:
                    pen.box("m2", end - 0.01, ty - 0.16, start + 0.01, ty + 0.16)
        count = 1 + max((index for index, _, _ in tracks.values()), default=0)
        self.ys = {net: y0 + sign * (base + index * PITCH) for net, (index, _, _) in tracks.items()}
        return y0 + sign * (base + count * PITCH + 0.3)


# Groups of devices as strips

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "lvt", "sky130_fd_pr__pfet_01v8_hvt": "pfet",
    "sky130_fd_pr__pfet_01v8": "pfet_svt",
    "sky130_fd_pr__res_high_po_0p35": "res", "sky130_fd_pr__cap_mim_m3_1": "mim",
}


class Library:
    def __init__(self, layout):
        self.layout, self.cells = layout, {}

    def get(self, kind, *size):
        key = (kind, *size)
        if key not in self.cells:
            if kind in ("nfet", "lvt", "pfet", "pfet_svt"):
                self.cells[key] = draw_mos(self.layout, kind, *size)
            elif kind in ("ptap", "ntap"):
                self.cells[key] = draw_tap(self.layout, kind)
            elif kind == "res":
                self.cells[key] = draw_res(self.layout, *size)
            else:
                self.cells[key] = draw_mim(self.layout, *size)
        return self.cells[key]


def mos_strip(library, name, groups, substrate, taps_every=4, reverse=()):
    """Transistors of each group: pfets in one well island per body net, then nfets with substrate ties.

    Groups whose index is in reverse are drawn right to left, as a mirror image of the same group unreversed.
    """
    strip = Strip(name)
    since_tap = taps_every

    def islands(devices, order):
        by_body = defaultdict(list)
        for path, model, nets, params, _ in devices[::order]:
            if MODELS[model].startswith("pfet"):
                by_body[nets[3], MODELS[model]].append((nets, params))
        for (body, kind), pfets in by_body.items():
            tap = library.get("ntap")
            left = strip.add(tap, {"b": body}, gap=2.2) if order > 0 else None
            first = None
            for index, (nets, params) in enumerate(pfets):
                if index and index % taps_every == 0:
                    strip.add(tap, {"b": body})
                origin = strip.add(library.get(kind, params["w"], params["l"]), dict(zip("dgs", nets)),
                                   gap=2.2 if first is None and order < 0 else None)
                first = origin if first is None else first
            last = strip.cursor
            if order < 0:
                strip.add(tap, {"b": body})
                left = first
            height = max(p["w"] for _, p in pfets)
            strip.islands.append(("nwell", left - 0.325, strip.cursor + 0.325, -0.3, max(height, 0.41) + 0.3))
            if kind == "pfet":
                strip.islands.append(("hvtp", first - 0.325, last + 0.325, -0.18, height + 0.18))
        return bool(by_body)

    def nfets(devices, order, gap):
        nonlocal since_tap
        for path, model, nets, params, _ in devices[::order]:
            kind = MODELS[model]
            if kind not in ("nfet", "lvt"):
                continue
            if since_tap >= taps_every:
                strip.add(library.get("ptap"), {"b": substrate}, gap=gap)
                gap, since_tap = None, 0
            strip.add(library.get(kind, params["w"], params["l"]), dict(zip("dgs", nets)), gap=gap)
            gap, since_tap = None, since_tap + 1

    for index, devices in enumerate(groups):
        if index in reverse:
            since_tap = taps_every
            nfets(devices, -1, 2.2)
            islands(devices, -1)
        else:
            if islands(devices, 1):
                since_tap = taps_every
                nfets(devices, 1, 2.2)
            else:
                nfets(devices, 1, None)
    strip.add(library.get("ptap"), {"b": substrate}, gap=2.2)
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
    strip = Strip(name, pitch_gap=1.5)
    for path, model, nets, params, _ in devices:
        strip.add(library.get("mim", params["w"], params["l"]), {"t": nets[0], "b": nets[1]})
    return strip


# Columns of one side from its outer end, (upper, lower), by the cell's place in COUNTS: the weight-8
# cell, the two weight-4 cells, weight 2 and weight 1, None for Cy alone. Every cell sits symmetric
# about the side's middle, and the two weight-4 cells take mirrored slots of the two rows.
COUNTS = [8, 4, 4, 2, 1]
COLUMNS = [(0, 0), (1, 2), (0, 0), (2, 1), (4, 3), (None, 3), (2, 1), (0, 0), (1, 2), (0, 0)]


def slice_rows(library, sizes, instances):
    """The upper and lower slice strips, P on the left and N mirrored on the right, and each side's drain x."""
    active = draw_slice(library.layout, sizes)
    dummy = draw_slice(library.layout, sizes, "dummy")
    blank = draw_slice(library.layout, sizes, "blank")
    # vrst takes the track between those of vss and vref, which shield it from the switching lines.
    upper, lower = (Strip(name, pitch_gap=0.8, leading=["vss", "vrst", "vref"]) for name in ("slices_upper", "slices_lower"))
    drains = {}
    for side, top_net in enumerate(("topp", "topn")):
        by_drive = defaultdict(list)
        for nets in instances:
            if nets["dac"] == top_net:
                by_drive[nets["drive"]].append(nets)
        cells = sorted(by_drive, key=lambda net: (-len(by_drive[net]), net))
        if [len(by_drive[net]) for net in cells] != COUNTS:
            raise SystemExit(f"{top_net}: the slice rows assume cells of 8, 4, 4, 2 and 1 slices")
        columns = [(None, None)]
        for up, down in COLUMNS:
            columns.append(tuple(by_drive[cells[rank]].pop() if rank is not None else None for rank in (up, down)))
        columns.append((None, None))
        if side:
            columns.reverse()
        xs = []
        for index, (up, down) in enumerate(columns):
            gap = 2.4 if side and index == 0 else None
            for strip, nets in ((upper, up), (lower, down)):
                end = index in (0, len(columns) - 1)
                device = dummy if end else active if nets else blank
                given = nets if nets else {"vss": "vss"}
                origin = strip.add(device, {k: v for k, v in given.items() if k != "dac"}, gap=gap, mirror=bool(side))
            if 0 < index < len(columns) - 1:
                xs.append(origin + (-1 if side else 1) * sizes["m4"][0] / 2)
        drains[top_net] = xs
    return upper, lower, drains


def pack(make, groups, width):
    """Strips of whole groups, each strip as wide as fits."""
    strips, part = [], []
    for group in groups:
        if part and make(part + [group], len(strips)).width() > width:
            strips.append(make(part, len(strips)))
            part = []
        part.append(group)
    if part:
        strips.append(make(part, len(strips)))
    return strips


def stages(group):
    """A group's devices by the gate (subcircuit instance) that holds them, so that each gate's pfets
    and nfets sit side by side and its internal nets stay short."""
    parts = defaultdict(list)
    for device in group:
        names = device[0].split("/")
        parts[names[1] if len(names) > 2 else ""].append(device)
    return list(parts.values())


def split(items, size):
    return [items[i:i + size] for i in range(0, len(items), size)]


def draw_ci_dac(subckts, layout, top, substrate="vss"):
    library = Library(layout)
    ports = subckts["ci_dac"][0]
    devices = flatten(subckts, "ci_dac")

    # slices
    if "ci_slice" not in subckts:
        raise SystemExit("the netlist has no ci_slice: the layout draws the CI DAC built of unit slices")
    slice_ports = subckts["ci_slice"][0]
    instances = [dict(zip(slice_ports, [w for w in words[1:] if "=" not in w][:-1]))
                 for words in subckts["ci_dac"][2] if words[0][0].lower() == "x" and words[-1] == "ci_slice"]
    sizes = slice_sizes(subckts)
    upper, lower, drains = slice_rows(library, sizes, instances)

    # everything else, by the instance that holds it
    groups = defaultdict(list)
    for device in devices:
        if device[4][1] != "ci_slice":
            groups[device[4][0] or device[1]].append(device)
    others = [g for name, g in groups.items() if g[0][4][1] != "ci_control"]
    mos = [[d for d in g if MODELS[d[1]] not in ("res", "mim")] for g in others]
    mos.sort(key=lambda g: not g or g[0][4][1] != "pulse_gen")
    loose = sorted((d for g in mos if g and g[0][4][0] == "" for d in g), key=lambda d: d[1])
    mos = [part for g in mos if g and g[0][4][0] != "" for part in stages(g)] + split(loose, 8)
    parallel = defaultdict(list)
    for device in devices:
        if MODELS[device[1]] == "res":
            parallel[tuple(sorted(device[2][:2]))].append(device)
    res = [device for copies in parallel.values() for device in copies]
    mim = [d for d in devices if MODELS[d[1]] == "mim" and d[4][1] != "ci_slice"]

    # Controls in pairs, P on the left and N mirrored on the right, largest weight nearest the slices.
    side = {nets["drive"]: nets["dac"] for nets in instances}
    weight = defaultdict(int)
    for nets in instances:
        weight[nets["drive"]] += 1
    controls = {"topp": [], "topn": []}
    for name, group in groups.items():
        if group[0][4][1] == "ci_control":
            drive = next(n for d in group for n in d[2] if n in side)
            controls[side[drive]].append((-weight[drive], name, group))
    pairs = list(zip(sorted(controls["topp"]), sorted(controls["topn"])))
    strips = []
    for i, (p, n) in enumerate(pairs):
        left, right = stages(p[2]), stages(n[2])[::-1]
        strips.append(mos_strip(library, f"controls{i}", left + right, substrate,
                                reverse=set(range(len(left), len(left) + len(right)))))

    # the rest in strips no wider than the control pairs, the reservoir last
    width = max(max(strip.width() for strip in strips), upper.width())
    strips += pack(lambda part, i: mos_strip(library, f"logic{i}", part, substrate), mos, width)
    strips += [res_strip(library, f"string{i}", part, substrate) for i, part in enumerate(split(res, int(width // 1.5)))]
    strips += [mim_strip(library, f"reservoir{i}", part) for i, part in enumerate(split(mim, max(1, int(width // 24))))]

    # Nets that leave a strip run on met3 spines, each at the median of its strips' pin centres, which
    # puts the pulse spine on the axis of the mirrored control pairs. Spines of nets in the lower slice
    # channel or among the MIMs pass outside, so that they cross no capacitor: P nets on the left, the
    # rest on the right.
    placed = [upper, lower] + strips
    count, xs = defaultdict(set), defaultdict(list)
    for strip in placed:
        for net, pins in strip.columns.items():
            count[net].add(strip.name)
            xs[net].append((min(x for x, _ in pins) + max(x for x, _ in pins)) / 2)
    shared = sorted(net for net, names in count.items() if len(names) > 1 or net in ports)
    reservoir = [s for s in strips if s.name.startswith("reservoir")]
    outside = [net for net in shared if net in lower.columns or any(net in s.columns for s in reservoir)]
    centre = (max(drains["topp"]) + min(drains["topn"])) / 2
    pins = {net: [x for x, _ in lower.columns.get(net, [])] for net in outside}
    left = [net for net in outside if pins[net] and all(x < centre for x in pins[net])]
    near = [net for net in outside if pins[net] and all(x > centre for x in pins[net])]
    far = [net for net in outside if net not in left + near]
    spines = {net: snap(-3.0 - i * SPINE) for i, net in enumerate(left)}
    spines.update({net: snap(SPINE * round((upper.width() + 3.0) / SPINE) + SPINE / 2 + i * SPINE) for i, net in enumerate(near)})
    taken = {round(x / SPINE - 0.5) for x in spines.values()}
    inner = sorted(set(shared) - set(outside), key=lambda n: (-len(xs[n]), n))
    slots = range(0, int(max(strip.width() for strip in placed) / SPINE) + len(inner) + len(near))
    for net in inner:
        want = round(sorted(xs[net])[len(xs[net]) // 2] / SPINE)
        slot = min((k for k in slots if k not in taken), key=lambda k: abs(k - want))
        taken.add(slot)
        spines[net] = snap(slot * SPINE + SPINE / 2)
    right = max([strip.width() for strip in placed] + list(spines.values())) + 3.0
    spines.update({net: snap(right + i * SPINE) for i, net in enumerate(far)})
    lower.draw(layout, top, 0.0, spines, flip=True)
    y = upper.draw(layout, top, 0.0, spines) + 1.5
    for strip in strips:
        y = strip.draw(layout, top, y, spines) + 1.5
    pen = Pen(layout, top)
    for net, x in spines.items():
        ys = [strip.ys[net] for strip in placed if net in strip.ys]
        pen.box("m3", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
        if net in ports:
            pen.label("m3", x, max(ys), net)

    # top-plate lines on the drain axis
    for net, xs in drains.items():
        pen.box("m2", min(xs) - 0.16, -0.07, max(xs) + 0.16, 0.07)
        pen.label("m2", sum(xs) / len(xs), 0, net)
    missing = set(ports) - set(spines) - set(drains)
    if missing:
        raise SystemExit(f"ports with no wire: {sorted(missing)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--netlist", default="spice/ci_dac.spice")
    args = parser.parse_args()
    subckts = read_spice(args.netlist)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ci_dac")
    draw_ci_dac(subckts, layout, top)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
