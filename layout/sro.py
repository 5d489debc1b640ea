import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nwell": (64, 20),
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
MIM = 12.49                     # fixed tank capacitors
MIM_Y = 18.6

# TRIM BANK
UNIT = 4.15                     # unit MIM of the trim bank
UNIT_GAP = 1.5                  # capm.2b keeps bottom-plate regions 1.2 um apart
PITCH = UNIT + UNIT_GAP
ARRAY_X0 = -(4 * UNIT + 3 * UNIT_GAP) / 2
ARRAY_Y0 = MIM_Y + MIM + 1.6
ARRAY_TOP = ARRAY_Y0 + 3 * PITCH + UNIT
SLOTS = {(0, 0): 3, (1, 0): 3, (2, 0): 3, (3, 0): 3, (0, 1): 3, (1, 1): 3, (2, 1): 3, (3, 1): 3,
         (0, 2): 2, (1, 2): 2, (2, 2): 2, (3, 2): 2, (0, 3): 1, (1, 3): 1, (2, 3): 0}   # (column, row): bit
STRIP_X = {3: ARRAY_X0 - 0.9, 1: ARRAY_X0 + PITCH + UNIT / 2, 0: ARRAY_X0 + 2 * PITCH + UNIT / 2,
           2: -ARRAY_X0 + 0.9}                                                        # node strips in met4
OUTP_RISER = (ARRAY_X0 + 3 * PITCH + 1.65, ARRAY_X0 + 3 * PITCH + 2.45)               # met3 from the sheet
SWITCH_W, SWITCH_L = 11.5, 0.15
SWITCH_TRIM = {0: 1.1, 2: 0.7}  # fingers grown downwards, to trim a bit's weight against its wiring
SWITCH_ORDER = (3, 1, 0, 2)     # bits left to right, each on its own diffusion
SWITCH_FINGERS = {3: 16, 2: 8, 1: 4, 0: 2}
ISLAND_GAP = 0.8
SWITCH_Y = ARRAY_TOP + 5.0
SWITCH_TOP = SWITCH_Y + SWITCH_W
VSS_BUS = (ARRAY_TOP + 0.8, ARRAY_TOP + 1.2)                                          # met1
NODE_BUS = {bit: (ARRAY_TOP + 1.6 + 0.8 * bit, ARRAY_TOP + 2.1 + 0.8 * bit) for bit in range(4)}
CODE_BUS = {bit: (SWITCH_TOP + 1.0 + 0.8 * bit, SWITCH_TOP + 1.5 + 0.8 * bit) for bit in range(4)}
PULL_W, PULL_L, PULL_STRIPE = 0.42, 0.5, 0.76
PULL_Y = SWITCH_TOP + 5.0
PULL_PAIRS = ((-4.4, 3, 1), (3.2, 0, 2))  # first gate near x, on a switch source, then its left and right bit

# EDGE VERTICALS (met2): code nets cross to the lower half, vss joins the centre bus
CODE_X = {bit: 12.3 + 0.6 * bit for bit in range(4)}
VSS_X = 14.9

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
    contacts = [x0 + STRIPE + k * (TAIL_L + STRIPE) + TAIL_L / 2 for k in range(12)]
    half.box("npc", contacts[0] - 0.185, bar_y - 0.185, contacts[-1] + 0.185, bar_y + 0.185)   # licon.15: 0.1 round each contact
    for x in contacts:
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
    """XC1 and the trim units share one met3 bottom plate, on net x. XC1's top plate is net y."""
    left, right = -MIM / 2, MIM / 2
    half.box("capm", left, MIM_Y, right, MIM_Y + MIM)
    half.box("met3", left - 0.5, MIM_Y - 0.5, right + 0.5, ARRAY_Y0)
    half.box("met4", left + 0.1, MIM_Y + 0.1, right - 0.1, MIM_Y + MIM - 0.1)
    half.cuts("via3", left, MIM_Y, right, MIM_Y + MIM, 0.6, 0.6, pitch=0.8)

    # left strap: from the sheet, past both x buses, down to a met4 tab on the lower top plate
    strap_bottom = -(MIM_Y - 1.5)
    half.box("met3", -STRAP_X - 0.5, strap_bottom, -STRAP_X + 0.5, MIM_Y + 0.5)
    half.box("met3", -STRAP_X - 0.5, MIM_Y - 0.5, left, MIM_Y + 0.5)
    half.via("via3", -STRAP_X, strap_bottom + 0.3)
    half.box("met4", -STRAP_X - 0.5, -(MIM_Y + 0.6), -STRAP_X + 0.5, strap_bottom + 0.6)
    half.box("met4", -STRAP_X - 0.5, -(MIM_Y + 0.6), left + 1.0, -(MIM_Y + 0.1))


def unit_origin(column, row):
    return ARRAY_X0 + column * PITCH, ARRAY_Y0 + row * PITCH


def trim_units(half):
    """Unit MIMs on the sheet; each bit's top plates joined in met4 and led up as one strip."""
    half.box("met3", ARRAY_X0 - 0.15, ARRAY_Y0 - 0.5, -ARRAY_X0 + 0.15, ARRAY_TOP + 0.5)
    for (column, row), bit in SLOTS.items():
        x, y = unit_origin(column, row)
        half.box("capm", x, y, x + UNIT, y + UNIT)
        half.box("met4", x + 0.1, y + 0.1, x + UNIT - 0.1, y + UNIT - 0.1)
        half.cuts("via3", x, y, x + UNIT, y + UNIT, 0.6, 0.6, pitch=0.8)

        # bridges to the right and upper neighbour of the same bit
        if SLOTS.get((column + 1, row)) == bit:
            middle = y + UNIT / 2
            half.box("met4", x + UNIT - 0.2, middle - 0.3, x + PITCH + 0.2, middle + 0.3)
        if column == 0 and SLOTS.get((column, row + 1)) == bit:
            half.box("met4", x + UNIT / 2 - 0.3, y + UNIT - 0.2, x + UNIT / 2 + 0.3, y + PITCH + 0.2)

    # strips up to the pull-up row: bit 3 from the left edge, bit 2 from the right edge
    strip_top = PULL_Y + PULL_W / 2
    x, y = unit_origin(0, 1)
    half.box("met4", STRIP_X[3] - 0.3, y + UNIT / 2 - 0.3, x + 0.2, y + UNIT / 2 + 0.3)
    half.box("met4", STRIP_X[3] - 0.3, y + UNIT / 2 - 0.3, STRIP_X[3] + 0.3, strip_top + 0.3)
    x, y = unit_origin(3, 2)
    half.box("met4", x + UNIT - 0.2, y + UNIT / 2 - 0.3, STRIP_X[2] + 0.3, y + UNIT / 2 + 0.3)
    half.box("met4", STRIP_X[2] - 0.3, y + UNIT / 2 - 0.3, STRIP_X[2] + 0.3, strip_top + 0.3)

    # Bits 1 and 0 leave the array over bit 3's and bit 1's switches. Their strips move over their own
    # switches on their own node bus, so that no strip runs along another bit's drains.
    for bit in (1, 0):
        middle = sum(NODE_BUS[bit]) / 2
        half.box("met4", STRIP_X[bit] - 0.3, ARRAY_TOP - 0.2, STRIP_X[bit] + 0.3, middle + 0.3)
        upper = strip_above(bit)
        half.box("met4", min(STRIP_X[bit], upper) - 0.3, middle - 0.3, max(STRIP_X[bit], upper) + 0.3, middle + 0.3)
        half.box("met4", upper - 0.3, middle - 0.3, upper + 0.3, strip_top + 0.3)

    # landings on the node buses
    for bit, x in STRIP_X.items():
        low, high = NODE_BUS[bit]
        middle = (low + high) / 2
        half.box("met3", x - 0.35, low - 0.05, x + 0.35, high + 0.05)
        half.via("via3", x, middle)
        half.via("via2", x, middle)

    # outp riser from the sheet, through the empty slot, to the pull-up row
    half.box("met3", OUTP_RISER[0], ARRAY_TOP, OUTP_RISER[1], PULL_Y + 1.45)


def switch_stripes():
    """Stripe centres of the switch row, each with its bit and whether it is a drain."""
    width = sum(SWITCH_FINGERS[bit] * (SWITCH_L + STRIPE) + STRIPE for bit in SWITCH_ORDER) + 3 * ISLAND_GAP
    left = -width / 2
    stripes = []
    for bit in SWITCH_ORDER:
        fingers = SWITCH_FINGERS[bit]
        for k in range(fingers + 1):
            stripes.append((left + STRIPE / 2 + k * (SWITCH_L + STRIPE), bit, k % 2 == 1))
        left += fingers * (SWITCH_L + STRIPE) + STRIPE + ISLAND_GAP
    return stripes


def strip_above(bit):
    """Where a bit's strip crosses the switch row: over its own diffusion."""
    if bit in (3, 2):
        return STRIP_X[bit]
    own = [x for x, owner, _ in switch_stripes() if owner == bit]
    return (own[0] + own[-1]) / 2


def switch_row(half):
    """Trim switches, one diffusion a bit: drains down to the node buses, sources down to vss, gates up."""
    stripes = switch_stripes()
    vss_middle = sum(VSS_BUS) / 2
    for bit in SWITCH_ORDER:
        own = [x for x, owner, _ in stripes if owner == bit]
        left, bottom = own[0] - STRIPE / 2, SWITCH_Y - SWITCH_TRIM.get(bit, 0.0)
        half.mos(left, bottom, SWITCH_TOP - bottom, SWITCH_L, SWITCH_FINGERS[bit])
        half.box("poly", left + STRIPE, SWITCH_TOP + 0.15, own[-1] - STRIPE / 2, SWITCH_TOP + 0.65)

    contact_y = SWITCH_TOP + 0.45
    for x, bit, drain in stripes:
        bottom = SWITCH_Y - SWITCH_TRIM.get(bit, 0.0)
        if not drain:
            half.stripe(x, bottom, SWITCH_TOP, vss_middle - 0.2, SWITCH_TOP - 0.04)
            continue
        low, high = NODE_BUS[bit]
        half.stripe(x, bottom, SWITCH_TOP, (low + high) / 2 - 0.16, SWITCH_TOP - 0.04)
        half.via("via", x, (low + high) / 2)

        # gate contact above the drain, up to the code bus
        half.poly_contact(x, contact_y)
        half.box("mcon", x - 0.085, contact_y - 0.085, x + 0.085, contact_y + 0.085)
        low, high = CODE_BUS[bit]
        half.box("met1", x - 0.13, contact_y - 0.145, x + 0.13, (low + high) / 2 + 0.16)
        half.via("via", x, (low + high) / 2)

    # node buses, vss bus and end taps
    for bit, (low, high) in NODE_BUS.items():
        ends = [x for x, owner, drain in stripes if owner == bit and drain] + [STRIP_X[bit]]
        half.box("met2", min(ends) - 0.35, low, max(ends) + 0.35, high)
    first, last = stripes[0][0], stripes[-1][0]
    half.box("met1", -VSS_X - 0.15, VSS_BUS[0], last + 0.13, VSS_BUS[1])
    half.via("via", -VSS_X, vss_middle)
    for side, end in ((-1, first), (1, last)):
        inner = end + side * (STRIPE / 2 + 0.4)
        outer = inner + side * 0.5
        half.tap(min(inner, outer), SWITCH_Y, max(inner, outer), SWITCH_TOP)
        half.box("li", min(end, inner + side * 0.3), SWITCH_Y + 0.5, max(end, inner + side * 0.3), SWITCH_Y + 1.0)


def pull_gates():
    """Gate centres of the pull-up pairs, on switch sources so that their lines miss the gate contacts."""
    sources = [x for x, _, drain in switch_stripes() if not drain]
    gates = []
    for near, left_bit, right_bit in PULL_PAIRS:
        pitch = PULL_STRIPE + PULL_L
        usable = [x for x in sources if any(abs(x + pitch - other) < 1e-6 for other in sources)]
        gates.append((min(usable, key=lambda x: abs(x - near)), left_bit, right_bit))
    return gates


def pull_ups(half):
    """PMOS from the tank node to each node bus, gates on the code, in one well on the tank node."""
    top = PULL_Y + PULL_W
    tap_low, tap_high = top + 0.4, top + 0.9
    lefts = []
    for gate, left_bit, right_bit in pull_gates():
        left = gate - PULL_L / 2 - PULL_STRIPE
        lefts.append(left)
        right = left + 3 * PULL_STRIPE + 2 * PULL_L
        half.box("diff", left, PULL_Y, right, top)
        half.box("psdm", left - 0.125, PULL_Y - 0.125, right + 0.125, top + 0.125)
        for index, bit in enumerate((left_bit, right_bit)):
            gate_x = gate + index * (PULL_STRIPE + PULL_L)
            half.box("poly", gate_x - PULL_L / 2, PULL_Y - 0.8, gate_x + PULL_L / 2, top + 0.13)
            contact_y = PULL_Y - 0.6
            half.poly_contact(gate_x, contact_y)
            half.box("mcon", gate_x - 0.085, contact_y - 0.085, gate_x + 0.085, contact_y + 0.085)
            low, high = CODE_BUS[bit]
            half.box("met1", gate_x - 0.13, (low + high) / 2 - 0.16, gate_x + 0.13, contact_y + 0.145)
            half.via("via", gate_x, (low + high) / 2)

            # drain: via stack up to the bit's met4 strip
            drain = left + PULL_STRIPE / 2 + index * 2 * (PULL_STRIPE + PULL_L)
            middle = PULL_Y + PULL_W / 2
            half.box("licon", drain - 0.085, middle - 0.085, drain + 0.085, middle + 0.085)
            half.box("li", drain - 0.165, PULL_Y + 0.02, drain + 0.165, top - 0.02)
            half.box("mcon", drain - 0.085, middle - 0.085, drain + 0.085, middle + 0.085)
            half.box("met1", drain - 0.17, middle - 0.17, drain + 0.17, middle + 0.17)
            half.via("via", drain, middle)
            half.box("met2", drain - 0.2, middle - 0.2, drain + 0.2, middle + 0.2)
            half.via("via2", drain, middle)
            half.box("met3", drain - 0.3, middle - 0.3, drain + 0.3, middle + 0.3)
            half.via("via3", drain, middle)
            strip = strip_above(bit)
            half.box("met4", min(strip, drain) - 0.3, middle - 0.3, max(strip, drain) + 0.3, middle + 0.3)

        # shared source, tied to the well tap
        source = left + 1.5 * PULL_STRIPE + PULL_L
        half.box("licon", source - 0.085, PULL_Y + PULL_W / 2 - 0.085, source + 0.085, PULL_Y + PULL_W / 2 + 0.085)
        half.box("li", source - 0.165, PULL_Y + 0.02, source + 0.165, tap_high - 0.04)

    # well tap and outp bus
    left, right = lefts[0], lefts[-1] + 3 * PULL_STRIPE + 2 * PULL_L
    half.box("tap", left, tap_low, right, tap_high)
    half.box("nsdm", left - 0.125, tap_low - 0.125, right + 0.125, tap_high + 0.125)
    half.cuts("licon", left, tap_low, right, tap_high, 0.12, 0.12)
    half.box("li", left + 0.04, tap_low + 0.04, right - 0.04, tap_high - 0.04)
    half.cuts("mcon", left, tap_low, right, tap_high, 0.12, 0.12)
    half.box("met1", left - 0.3, tap_low, OUTP_RISER[1], tap_high)
    half.box("nwell", left - 0.4, PULL_Y - 0.4, right + 0.4, tap_high + 0.3)
    riser = sum(OUTP_RISER) / 2
    half.via("via", riser, (tap_low + tap_high) / 2)
    half.box("met2", riser - 0.25, tap_low, riser + 0.25, tap_high)
    half.via("via2", riser, (tap_low + tap_high) / 2)


def edges(half):
    """Code buses to their edge verticals, and vss from the centre bus to the switch row."""
    for bit, (low, high) in CODE_BUS.items():
        x = CODE_X[bit]
        half.box("met2", -x - 0.15, low, x + 0.15, high)
        half.box("met2", -x - 0.15, -high, -x + 0.15, high)
    half.box("met1", -VSS_X - 0.15, -0.35, -5.0, 0.35)
    half.via("via", -VSS_X, 0.0)
    half.box("met2", -VSS_X - 0.15, -0.3, -VSS_X + 0.15, VSS_BUS[1])


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sro")
    upper = Half()
    pair_row(upper)
    tail_half(upper)
    tank(upper)
    trim_units(upper)
    switch_row(upper)
    pull_ups(upper)
    edges(upper)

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
                                    ("tail", LAYERS["met2"], -TAIL_X, 0.0), ("vss", LAYERS["met1"], 0.0, 0.0),
                                    *((f"tank{bit}", LAYERS["met2"], -CODE_X[bit], 0.0) for bit in range(4))):
        top.shapes(layout.layer(number, 5)).insert(db.DText(text, db.DTrans(x, y)))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sro.gds")
