import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
GRID = 0.005

# CUTS: size and spacing
CUT = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}

# DEVICES
PAIR_W, PAIR_L = 4.25, 0.35     # 8 fingers make each 34 um device
TAIL_W, TAIL_L = 5.0, 0.3       # 12 fingers a half make the 120 um tail
STRIPE = 0.48                   # source and drain width between gates
PAIR_Y, TAIL_Y = 9.9, 1.45

# BUSES (met2 unless noted), lower and upper edges
SRC_BUS = (6.9, 7.6)            # met1
DRAIN_Y, DRAIN_X = (8.0, 8.5), (8.9, 9.4)
GATE_A, GATE_B = (15.2, 15.7), (16.1, 16.6)
STRAP_X = 7.25                  # met3 cross straps, 1 um wide
TAIL_X, SRC_X = 5.4, 6.6        # met2 verticals joining the halves

# TANK MIM
MIM = 14.2
MIM_Y = 18.6


def snap(value):
    return round(value / GRID) * GRID


class Half:
    def __init__(self):
        self.shapes = {name: db.Region() for name in LAYERS}

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)).to_itype(0.001))

    def cuts(self, layer, x1, y1, x2, y2, margin_x=0.0, margin_y=0.0, pitch=None):
        """An array of cuts centred in the box, kept margin inside it."""
        size, space = CUT[layer]
        step = pitch or size + space
        columns = max(1, int((x2 - x1 - 2 * margin_x - size) / step + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin_y - size) / step + 1e-9) + 1)
        left = snap((x1 + x2 - (columns - 1) * step - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * step - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * step, bottom + row * step
                self.box(layer, x, y, x + size, y + size)

    def via(self, layer, x, y):
        size = CUT[layer][0]
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # DEVICE PARTS

    def stripe(self, x, y1, y2, metal_from, metal_to):
        """Contacted source or drain stripe centred at x over diffusion y1..y2, met1 from metal_from to metal_to."""
        self.cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06)
        self.box("li", x - 0.165, y1 + 0.02, x + 0.165, y2 - 0.02)
        self.cuts("mcon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1)
        self.box("met1", x - 0.13, metal_from, x + 0.13, metal_to)

    def poly_contact(self, x, y):
        """licon on poly centred at x, y, with its npc and li pad."""
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def mos(self, x0, y0, width, length, fingers):
        """Diffusion and gates of a multi-finger device; returns the stripe centres."""
        pitch = STRIPE + length
        x1 = x0 + fingers * pitch + STRIPE
        self.box("diff", x0, y0, x1, y0 + width)
        self.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
        for finger in range(fingers):
            left = x0 + STRIPE + finger * pitch
            self.box("poly", left, y0 - 0.15, left + length, y0 + width + 0.15)
        return [x0 + STRIPE / 2 + k * pitch for k in range(fingers + 1)]

    def tap(self, x1, y1, x2, y2):
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.cuts("licon", x1, y1, x2, y2, 0.12, 0.12)
        self.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)


def pair_row(half):
    """Units of two fingers sharing a drain, ABBA. A drains to net x and is driven by net y."""
    top = PAIR_Y + PAIR_W
    x0 = -(8 * (PAIR_L + STRIPE) + STRIPE) / 2
    centres = half.mos(x0, PAIR_Y, PAIR_W, PAIR_L, 8)
    drain_bus = {"A": DRAIN_X, "B": DRAIN_Y}
    gate_bus = {"A": GATE_A, "B": GATE_B}
    contact_y = top + 0.45

    for k, x in enumerate(centres):
        if k % 2 == 0:
            half.stripe(x, PAIR_Y, top, sum(SRC_BUS) / 2, top - 0.04)
            continue
        role = "ABBA"[k // 2]
        low, high = drain_bus[role]
        half.stripe(x, PAIR_Y, top, (low + high) / 2 - 0.16, top - 0.04)
        half.via("via", x, (low + high) / 2)

        # gate bar over both fingers of the unit, contacted above the drain
        half.box("poly", x - STRIPE / 2 - PAIR_L, top + 0.15, x + STRIPE / 2 + PAIR_L, top + 0.65)
        half.poly_contact(x, contact_y)
        half.box("mcon", x - 0.085, contact_y - 0.085, x + 0.085, contact_y + 0.085)
        low, high = gate_bus[role]
        half.box("met1", x - 0.13, contact_y - 0.145, x + 0.13, (low + high) / 2 + 0.16)
        half.via("via", x, (low + high) / 2)

    # one implant over the row and its dummies avoids narrow gaps between them
    edge = abs(x0) + 0.3 + 2 * STRIPE + PAIR_L + 0.125
    half.box("nsdm", -edge, PAIR_Y - 0.125, edge, top + 0.125)

    # buses: x reaches the left strap, y the right one
    first, last = centres[1], centres[7]
    inner = centres[3], centres[5]
    half.box("met2", -STRAP_X - 0.5, DRAIN_X[0], last + 0.2, DRAIN_X[1])
    half.box("met2", inner[0] - 0.2, DRAIN_Y[0], STRAP_X + 0.5, DRAIN_Y[1])
    half.box("met2", first - 0.2, GATE_A[0], STRAP_X + 0.5, GATE_A[1])
    half.box("met2", -STRAP_X - 0.5, GATE_B[0], inner[1] + 0.2, GATE_B[1])
    for bus, side in ((DRAIN_X, -1), (GATE_B, -1), (DRAIN_Y, 1), (GATE_A, 1)):
        half.via("via2", side * STRAP_X, sum(bus) / 2)

    # dummies at both ends, every terminal on a substrate tap
    for side in (-1, 1):
        inside = side * (abs(x0) + 0.3)
        outside = inside + side * (2 * STRIPE + PAIR_L)
        left, right = min(inside, outside), max(inside, outside)
        half.box("diff", left, PAIR_Y, right, top)
        gate = left + STRIPE
        half.box("poly", gate, PAIR_Y - 0.15, gate + PAIR_L, top + 0.65)
        half.poly_contact(gate + PAIR_L / 2, contact_y)
        for x in (left + STRIPE / 2, right - STRIPE / 2):
            half.cuts("licon", x - 0.085, PAIR_Y + 0.06, x + 0.085, top - 0.06)
            half.box("li", x - 0.165, PAIR_Y + 0.02, x + 0.165, contact_y + 0.165)
        tap_inner = outside + side * 0.4
        tap_outer = tap_inner + side * 0.5
        tap_left, tap_right = min(tap_inner, tap_outer), max(tap_inner, tap_outer)
        half.tap(tap_left, PAIR_Y, tap_right, top)
        half.box("li", tap_left + 0.04, PAIR_Y + 0.04, tap_right - 0.04, contact_y + 0.165)
        half.box("li", min(tap_left, left), contact_y - 0.165, max(tap_right, right), contact_y + 0.165)


def tail_half(half):
    """Sources down to the vss bus, drains up to the source bus of the pair, gates on a bar below."""
    top = TAIL_Y + TAIL_W
    x0 = -(12 * (TAIL_L + STRIPE) + STRIPE) / 2
    centres = half.mos(x0, TAIL_Y, TAIL_W, TAIL_L, 12)
    for k, x in enumerate(centres):
        if k % 2 == 0:
            half.stripe(x, TAIL_Y, top, 0.0, top - 0.04)
        else:
            half.stripe(x, TAIL_Y, top, TAIL_Y + 0.04, sum(SRC_BUS) / 2)

    # gate bar, strapped in li under the source stripes
    bar_y = 0.95
    half.box("poly", x0 + STRIPE, bar_y - 0.2, -x0 - STRIPE, TAIL_Y - 0.15)
    half.box("npc", x0 + STRIPE, bar_y - 0.185, -x0 - STRIPE, bar_y + 0.185)
    for k in range(12):
        x = x0 + STRIPE + k * (TAIL_L + STRIPE) + TAIL_L / 2
        half.box("licon", x - 0.085, bar_y - 0.085, x + 0.085, bar_y + 0.085)
    half.box("li", -TAIL_X - 0.165, bar_y - 0.165, TAIL_X + 0.165, bar_y + 0.165)
    for side in (-1, 1):
        x = side * TAIL_X
        half.box("mcon", x - 0.085, bar_y - 0.085, x + 0.085, bar_y + 0.085)
        half.box("met1", x - 0.15, bar_y - 0.16, x + 0.15, bar_y + 0.16)
        half.via("via", x, bar_y)
    half.box("met2", -TAIL_X - 0.15, -bar_y - 0.16, -TAIL_X + 0.15, bar_y + 0.16)

    # source bus, joined to the lower half's by a met2 vertical on each side
    half.box("met1", -SRC_X - 0.3, SRC_BUS[0], SRC_X + 0.3, SRC_BUS[1])
    middle = sum(SRC_BUS) / 2
    for side in (-1, 1):
        half.via("via", side * SRC_X, middle)
    half.box("met2", -SRC_X - 0.2, -middle - 0.25, -SRC_X + 0.2, middle + 0.25)


def tank(half):
    """XC1, top plate on net x through the left strap and met4, bottom plate on net y."""
    left, right = -MIM / 2, MIM / 2
    half.box("capm", left, MIM_Y, right, MIM_Y + MIM)
    half.box("met3", left - 0.5, MIM_Y - 0.5, right + 0.5, MIM_Y + MIM + 0.5)
    half.box("met4", left + 0.1, MIM_Y + 0.1, right - 0.1, MIM_Y + MIM - 0.1)
    half.cuts("via3", left, MIM_Y, right, MIM_Y + MIM, 0.6, 0.6, pitch=0.8)

    # left strap: from the lower plate, past both x buses, up to a met4 tab from the top plate
    strap_top = MIM_Y - 1.5
    half.box("met3", -STRAP_X - 0.5, -(MIM_Y - 0.5) - 0.5, -STRAP_X + 0.5, strap_top)
    half.via("via3", -STRAP_X, strap_top - 0.3)
    half.box("met4", -STRAP_X - 0.5, strap_top - 0.6, -STRAP_X + 0.5, MIM_Y + 0.6)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sro")
    upper = Half()
    pair_row(upper)
    tail_half(upper)
    tank(upper)

    # shared substrate tap and vss bus on the axis
    middle = Half()
    middle.tap(-4.9, -0.3, 4.9, 0.3)
    middle.cuts("mcon", -4.8, -0.2, 4.8, 0.2)
    middle.box("met1", -5.0, -0.35, 5.0, 0.35)

    # The lower half is the upper one turned by 180 degrees, so outn is wired exactly as outp. A mirror
    # that swaps the two nets cannot be drawn, because both nets would cross its axis at one point.
    turn = db.Trans(db.Trans.R180)
    for name, (number, datatype) in LAYERS.items():
        region = upper.shapes[name] + upper.shapes[name].transformed(turn) + middle.shapes[name]
        top.shapes(layout.layer(number, datatype)).insert(region.merged())

    # PORT LABELS
    for text, (number, _), x, y in (("outp", LAYERS["met3"], -STRAP_X, 5.0), ("outn", LAYERS["met3"], STRAP_X, -5.0),
                                    ("tail", LAYERS["met2"], -TAIL_X, 0.0), ("vss", LAYERS["met1"], 0.0, 0.0)):
        top.shapes(layout.layer(number, 5)).insert(db.DText(text, db.DTrans(x, y)))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sro.gds")
