import os
import sys

import klayout.db as db

# Every length is in nm, on the 5 nm grid.

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "met3_label": (70, 5),
}

PORTS = ["iref", "code0", "code1", "code2", "code3", "code4", "code5",
         "tapa", "tapb", "qclk", "vdd", "vss"]

SD = 290            # source or drain region, licon 60 from gate and from diff end
TRACK = 600         # met2 track pitch in a channel
TRUNK = 800         # met3 trunk pitch
GAP = 600           # diff to diff between elements of a row
SLOT = 21500        # array slot pitch

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
drawing = [True]    # off for the dry placements that plan the tracks
mirror = [None]     # a flipped row is drawn upright and reflected in y = M / 2


def rect(layer, x1, y1, x2, y2):
    if not drawing[0]:
        return
    if mirror[0] is not None:
        y1, y2 = mirror[0] - y1, mirror[0] - y2
    top.shapes(index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut_stack(layer, x1, x2, y1, y2, size, pitch, margin):
    """Cuts of one size spread over a box, centred, at least margin inside."""
    nx = max(1, (x2 - x1 - 2 * margin - size) // pitch + 1)
    ny = max(1, (y2 - y1 - 2 * margin - size) // pitch + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) // 2 // 5 * 5
    y0 = (y1 + y2 - (ny - 1) * pitch - size) // 2 // 5 * 5
    cuts = []
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + i * pitch, y0 + j * pitch
            rect(layer, cx, cy, cx + size, cy + size)
            cuts.append((cx, cy))
    return cuts


# DEVICES

def strip(x0, y0, width, terminals, gates):
    """Diffusion strip with gates across it. Returns pins (net, x, y, side)."""
    length = SD * len(terminals) + sum(l for _, l in gates)
    rect("diff", x0, y0, x0 + length, y0 + width)
    pins = []
    x = x0
    for i, net in enumerate(terminals):
        pins.append((net, x + SD // 2, y0 + width, "sd"))
        licons = cut_stack("licon", x + 60, x + 230, y0, y0 + width, 170, 340, 60)
        ys = [c[1] for c in licons]
        rect("li", x + 60, min(ys) - 80, x + 230, max(ys) + 250)
        mcons = cut_stack("mcon", x + 60, x + 230, min(ys), max(ys) + 170, 170, 360, 0)
        rect("met1", x + 15, min(c[1] for c in mcons) - 60, x + 275, y0 + width)
        x += SD
        if i < len(gates):
            net_g, l = gates[i]
            gate(x, y0, width, l, net_g, pins)
            x += l
    return length, pins


def gate(x, y0, width, l, net, pins):
    cx = x + l // 2
    ly = y0 - 290 - 170
    rect("poly", x, y0 - 540, x + l, y0 + width + 130)
    rect("poly", cx - 165, ly - 80, cx + 165, ly + 250)
    rect("licon", cx - 85, ly, cx + 85, ly + 170)
    rect("npc", cx - 185, ly - 100, cx + 185, ly + 270)
    rect("li", cx - 165, ly - 80, cx + 165, ly + 250)
    rect("mcon", cx - 85, ly, cx + 85, ly + 170)
    pins.append((net, cx, ly + 85, "gate"))


def tap_island(x0, y0, width, net):
    rect("tap", x0, y0, x0 + 410, y0 + width)
    licons = cut_stack("licon", x0 + 120, x0 + 290, y0, y0 + width, 170, 340, 120)
    ys = [c[1] for c in licons]
    rect("li", x0 + 120, min(ys) - 80, x0 + 290, max(ys) + 250)
    mcons = cut_stack("mcon", x0 + 120, x0 + 290, min(ys), max(ys) + 170, 170, 360, 0)
    rect("met1", x0 + 75, min(c[1] for c in mcons) - 60, x0 + 335, y0 + width)
    return 410, [(net, x0 + 205, y0 + width, "sd")]


# ROWS

def length(element):
    _, _, terminals, gates = element
    if terminals is None:
        return 410
    return SD * len(terminals) + sum(l for _, l in gates)


def pack(spans):
    """Left-edge packing of (net, lo, hi) onto as few tracks as possible."""
    ends, slot = [], {}
    for net, lo, hi in sorted(spans, key=lambda s: (s[1], s[0])):
        for t, end in enumerate(ends):
            if end + 400 <= lo:
                ends[t], slot[net] = hi, t
                break
        else:
            slot[net] = len(ends)
            ends.append(hi)
    return slot, len(ends)


class Row:
    """Devices side by side, gates wired below and sources and drains above.

    An element is (x, width, terminals, gates) for a strip, or (x, width, None, None)
    for a tap island."""

    def __init__(self, kind, elements, joins=()):
        self.kind, self.elements = kind, elements
        self.joins = set(joins)
        self.linked = set()
        self.rail = "vdd" if kind == "p" else "vss"
        self.wmax = max(e[1] for e in elements)

    def nets(self):
        found = []
        for _, _, terminals, gates in self.elements:
            found += [self.rail] if terminals is None else terminals + [g[0] for g in gates]
        return order(found)

    def plan(self, trunk_x):
        """Tracks for both channels, from a dry placement."""
        drawing[0] = False
        self.place(0)
        drawing[0] = True
        self.track, self.count = {}, {}
        for side in ("gate", "sd"):
            reach = {}
            for net, x, _, pin_side in self.pins:
                if pin_side == side:
                    reach.setdefault(net, []).append(x)
            spans = []
            for net, xs in reach.items():
                if net in trunk_x:
                    xs = xs + [trunk_x[net]]
                if side == "sd" and net == self.rail:
                    continue
                spans.append((net, min(xs) - 250, max(xs) + 250))
            slot, count = pack(spans)
            if side == "sd":
                slot[self.rail] = count
                count += 1
            self.track[side], self.count[side] = slot, count
        self.depth = 800 + (self.count["gate"] - 1) * TRACK + 450
        self.height = self.wmax + 600 + (self.count["sd"] - 1) * TRACK + 450

    def place(self, y0):
        self.y0 = y0
        self.spans, groups = [], []
        for x, width, terminals, gate_list in self.elements:
            if terminals is None:
                size, pins = tap_island(x, y0, width, self.rail)
            else:
                size, pins = strip(x, y0, width, terminals, gate_list)
            self.spans.append((x, x + size, terminals is None))
            groups.append(pins)
        self.x0, self.x1 = self.spans[0][0], self.spans[-1][1]
        self.implants()

        # A drain that feeds the first gate of the next device is joined to it in
        # li on the gate side, and only the gate goes on to a track.
        dropped = set()
        for a, b in zip(range(len(groups)), range(1, len(groups))):
            if self.elements[a][2] is None or self.elements[b][2] is None:
                continue
            drain, gate_pin = groups[a][-1], groups[b][1]
            if drain[0] != gate_pin[0] or drain[0] not in self.joins:
                continue
            if self.elements[a][3][-1][1] < 400:
                sys.exit("join after a gate shorter than 0.4 um")
            left = drain[1] - 145 + 100
            rect("li", left, y0 - 540, left + 170, y0 + 300)
            rect("li", left, y0 - 540, gate_pin[1] + 165, y0 - 210)
            dropped.add((a, len(groups[a]) - 1))
        self.pins = [pin for k, group in enumerate(groups) for i, pin in enumerate(group)
                     if (k, i) not in dropped]
        self.link_pins = {}
        for pin in self.pins:
            if pin[3] == "gate" and (pin[0], pin[1]) in self.linked:
                self.link_pins[(pin[0], pin[1])] = pin[2] if mirror[0] is None else mirror[0] - pin[2]
        self.pins = [p for p in self.pins if not (p[3] == "gate" and (p[0], p[1]) in self.linked)]

    def implants(self):
        main, other = ("psdm", "nsdm") if self.kind == "p" else ("nsdm", "psdm")
        y1, y2 = self.y0 - 125, self.y0 + self.wmax + 125
        edges = [self.spans[0][0] - GAP // 2]
        for left, right in zip(self.spans, self.spans[1:]):
            edges.append((left[1] + right[0]) // 2 // 5 * 5)
        edges.append(self.spans[-1][1] + GAP // 2)
        for k, (_, _, is_tap) in enumerate(self.spans):
            rect(other if is_tap else main, edges[k], y1, edges[k + 1], y2)
        if self.kind == "p":
            rect("nwell", self.x0 - 400, self.y0 - 400, self.x1 + 400, self.y0 + self.wmax + 400)

    def track_y(self, side, net):
        if side == "gate":
            return self.y0 - 800 - self.track["gate"][net] * TRACK
        return self.y0 + self.wmax + 600 + self.track["sd"][net] * TRACK

    def wire(self, tracks):
        for net, x, y, side in self.pins:
            ty = self.track_y(side, net)
            if side == "gate":
                rect("met1", x - 130, ty - 175, x + 130, y + 145)
            else:
                rect("met1", x - 130, y - 100, x + 130, ty + 175)
            rect("via", x - 75, ty - 75, x + 75, ty + 75)
            if mirror[0] is not None:
                ty = mirror[0] - ty
            tracks.setdefault((net, ty), []).append(x)


def order(nets):
    seen = []
    for n in nets:
        if n not in seen:
            seen.append(n)
    return seen


def tap_strip(x1, x2, y, net, drops, rail_y, tracks):
    """Horizontal substrate tap with its own met1, dropped onto the rail track below."""
    rect("tap", x1, y, x2, y + 410)
    rect("psdm", x1 - 125, y - 125, x2 + 125, y + 535)
    cut_stack("licon", x1, x2, y + 120, y + 290, 170, 1000, 120)
    rect("li", x1 + 40, y + 40, x2 - 40, y + 370)
    cut_stack("mcon", x1 + 100, x2 - 100, y + 120, y + 290, 170, 1000, 0)
    rect("met1", x1 + 40, y + 60, x2 - 40, y + 350)
    for x in drops:
        rect("met1", x - 130, rail_y - 175, x + 130, y + 200)
        rect("via", x - 75, rail_y - 75, x + 75, rail_y + 75)
        tracks.setdefault((net, rail_y), []).append(x)


# DAC ARRAY
# The inner 9 x 11 slots are filled in point-symmetric pairs, nearest the centre
# first, each pair going to the group that is furthest behind its share. The centre
# slot holds the single bit-0 unit, and a ring of dummy slots surrounds the lot.

COLUMNS, ROWS = 11, 13
INNER_C, INNER_R = COLUMNS - 2, ROWS - 2
SHARES = [("u5", 16), ("u4", 8), ("u3", 4), ("u2", 2), ("u1", 1), ("rb", 13)]


def slot_map():
    centre = (INNER_C // 2, INNER_R // 2)
    half = [(c, r) for r in range(INNER_R) for c in range(INNER_C)
            if r * INNER_C + c < centre[1] * INNER_C + centre[0]]
    half.sort(key=lambda s: ((s[0] - centre[0]) * 2.1) ** 2 + (s[1] - centre[1]) ** 2)
    total = sum(n for _, n in SHARES)
    given = {name: 0 for name, _ in SHARES}

    # The 27th reference finger takes the slot beside the centre, with a dummy
    # finger beside it and a dummy slot opposite.
    slots = {centre: ("u0", False)}
    c, r = half[0]
    slots[(c, r)] = ("rd", False)
    slots[(INNER_C - 1 - c, INNER_R - 1 - r)] = ("ds", True)
    for i, (c, r) in enumerate(half[1:total + 1]):
        name = max(SHARES, key=lambda s: s[1] * (i + 1) / total - given[s[0]])[0]
        given[name] += 1
        slots[(c, r)] = (name, False)
        slots[(INNER_C - 1 - c, INNER_R - 1 - r)] = (name, True)
    for c, r in half[total + 1:]:
        slots[(c, r)] = ("ds", False)
        slots[(INNER_C - 1 - c, INNER_R - 1 - r)] = ("ds", True)

    for name in ["u0"] + [n for n, _ in SHARES]:
        places = [s for s, v in slots.items() if v[0] == name]
        if (sum(p[0] for p in places) * 2 != centre[0] * 2 * len(places)
                or sum(p[1] for p in places) * 2 != centre[1] * 2 * len(places)):
            sys.exit("group %s is off the centre" % name)
    return slots


def slot_device(name, mirrored):
    if name[0] == "u":
        terminals, gates = ["vss", "dac" + name[1]], [("iref", 20000)]
    elif name == "rb":
        terminals, gates = ["iref", "vss", "ctl"], [("iref", 8000), ("iref", 8000)]
    elif name == "rd":
        terminals, gates = ["iref", "vss", "vss"], [("iref", 8000), ("vss", 8000)]
    elif name == "ds":
        terminals, gates = ["vss", "vss", "vss"], [("vss", 8000), ("vss", 8000)]
    else:
        terminals, gates = ["vss", "vss"], [("vss", 20000)]
    if mirrored:
        terminals, gates = terminals[::-1], gates[::-1]
    return terminals, gates


def array_rows(x0):
    slots = slot_map()
    rows = []
    for r in range(ROWS):
        elements = []
        for c in range(COLUMNS):
            name, mirrored = slots.get((c - 1, r - 1), ("dummy", False))
            terminals, gates = slot_device(name, mirrored)
            element = (0, 840, terminals, gates)
            at = x0 + c * SLOT + (SLOT - length(element)) // 2 // 5 * 5
            elements.append((at,) + element[1:])
        rows.append(Row("n", elements))
    return rows


# STAGE ROWS
# PMOS above NMOS, each PMOS in the same column as its NMOS partner. The NMOS row
# is flipped, so both gate channels meet between the rows and the sense nodes,
# joined in li to the buffer gates, never cross a row.

def mos(width, drain, gate_net, source, l, fingers=1):
    terminals = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return (0, width, terminals, [(gate_net, l)] * fingers)


def tap(width):
    return (0, width, None, None)


def inverter(out, inp, l=150, wide=False):
    return (mos(1680 if wide else 840, out, inp, "vdd", l), mos(840 if wide else 420, out, inp, "vss", l))


def stage(k, extra=()):
    # Stages 1 and 3 invert twice more, and stage 2 takes its bias from ctl2.
    following = "gate%d" % (k % 5 + 1)
    bias = "ctl2" if k == 2 else "ctl"
    columns = [(mos(4000, "high%d" % k, "gate%d" % k, "vdd", 150),
                mos(2000, "low%d" % k, "gate%d" % k, "vss", 150)),
               (mos(2500, "ramp%d" % k, bias, "high%d" % k, 1000, fingers=4),
                mos(3200, "ramp%d" % k, "nctl", "low%d" % k, 1000)),
               (mos(3000, "sense%d" % k, bias, "vdd", 1000),
                mos(420, "sense%d" % k, "ramp%d" % k, "vss", 500))]
    if k in (1, 3):
        columns += [inverter("mid%d" % k, "sense%d" % k), inverter(following, "mid%d" % k)]
    else:
        columns.append(inverter(following, "sense%d" % k))
    return columns + list(extra) + [(tap(2000), tap(840))]


def stage_columns():
    # The stages are interleaved (1 5 2 4 3) so that every ring net spans at most
    # two stages, and the tap and clock inverters sit between stages 2 and 4. The
    # start-up sensor sits beside the mirrors, near the iref trunk, and the ctl2
    # filter at the right end, next to the hold capacitors.
    columns = [(tap(2000), tap(840)),
               (mos(2500, "ctl", "ctl", "vdd", 1000, fingers=8),
                mos(1600, "nctl", "nctl", "vss", 1000, fingers=2)),
               (mos(2500, "nctl", "ctl", "vdd", 1000, fingers=4), None),
               (mos(3000, "sensed", "ctl", "vdd", 1000), mos(840, "sensed", "iref", "vss", 8000)),
               inverter("start", "sensed"),
               (None, mos(840, "ctl", "start", "vss", 150)),
               (tap(2000), tap(840))]
    columns += stage(1) + stage(5) + stage(2, extra=[inverter("tapb", "sense2")])
    columns += [inverter("tapa", "gate2"),
                inverter("clk1", "gate3"),
                inverter("clk2", "clk1"),
                inverter("clk3", "clk2"),
                inverter("qclk", "clk3", wide=True),
                (tap(2000), tap(840))]
    columns += stage(4) + stage(3)
    columns += [(None, mos(420, "ctl2", "vdd", "ctl", 500)),
                (None, mos(420, "ctl2", "start", "vss", 500)),
                (tap(2000), tap(840))]
    return columns


def switch_row(x0):
    elements = [tap(840)]
    for b, w in enumerate([420, 420, 420, 420, 840, 1680]):
        elements.append(mos(w, "dac%d" % b, "code%d" % b, "ctl", 150))
    elements.append(tap(840))
    placed, x = [], x0
    for element in elements:
        placed.append((x,) + element[1:])
        x += length(element) + GAP
    return Row("n", placed)


def stage_rows(x0):
    p_elements, n_elements = [], []
    x = x0
    for p, n in stage_columns():
        for element, target in ((p, p_elements), (n, n_elements)):
            if element is not None:
                target.append((x,) + element[1:])
        x += max(length(e) for e in (p, n) if e is not None) + GAP
    ramps = ["ramp%d" % k for k in range(1, 6)]
    senses = ["sense%d" % k for k in range(1, 6)] + ["sensed"]
    return Row("n", n_elements, joins=ramps + senses), Row("p", p_elements, joins=senses)


# MIM CAPACITORS
# One row above the PMOS, each ramp capacitor over its own ramp trunk. The bottom
# plates share one met3 sheet, which runs left to the vss trunk. Stage 2's is
# larger, for the on-phase.

MIM = 6300
MIM_ON = 7000
TRUNK_VSS = 500
TRUNK_FIRST = TRUNK_VSS + TRUNK


def mims(y0, caps):
    caps = sorted(caps)
    right = max(x + size // 2 for x, size in caps)
    rect("met3", TRUNK_VSS - 200, y0 - 300, right + 300, y0 + max(s for _, s in caps) + 300)
    for (a, sa), (b, sb) in zip(caps, caps[1:]):
        if b - a < (sa + sb) // 2 + 1000:
            sys.exit("capacitors closer than 1 um")
    for x, size in caps:
        plate(x - size // 2, y0, x + size // 2, y0 + size)


def plate(x1, y1, x2, y2):
    rect("capm", x1, y1, x2, y2)
    rect("met4", x1, y1, x2, y2)
    cut_stack("via3", x1, x2, y1, y2, 200, 800, 500)


# HOLD CAPACITORS
# Right of the stage rows and above the array. The nctl capacitor sits on a vss
# sheet, and those of ctl and ctl2 share a vdd sheet above it, so that the held
# nodes are the top plates. Risers right of the rows carry each net up or down
# to its plate: met3 into a sheet, met4 onto a top plate.

HOLD_W = 110000
HOLD_L = {"nctl": 4400, "ctl": 36200, "ctl2": 8900}
RISERS = ["ctl2", "ctl", "nctl", "vdd", "vss"]
SHEET_GAP = 1300    # bottom plates 1.2 um apart, capm 1.34 um from the other sheet


def holds(x0, y0, risers, ends):
    """Sheets, plates and straps from (x0, y0). risers gives each net's x, ends the y span of its tracks."""
    vss_top = y0 + HOLD_L["nctl"] + 280
    rect("met3", x0, y0, x0 + HOLD_W + 280, vss_top)
    plate(x0 + 140, y0 + 140, x0 + 140 + HOLD_W, y0 + 140 + HOLD_L["nctl"])
    vdd_bottom = vss_top + SHEET_GAP
    ctl_y = vdd_bottom + 140
    ctl2_y = ctl_y + HOLD_L["ctl"] + 840
    rect("met3", x0, vdd_bottom, x0 + HOLD_W + 280, ctl2_y + HOLD_L["ctl2"] + 140)
    plate(x0 + 140, ctl_y, x0 + 140 + HOLD_W, ctl_y + HOLD_L["ctl"])
    plate(x0 + 140, ctl2_y, x0 + 140 + HOLD_W, ctl2_y + HOLD_L["ctl2"])
    bands = {"nctl": (y0 + 140, y0 + 140 + HOLD_L["nctl"]),
             "ctl": (ctl_y, ctl_y + HOLD_L["ctl"]),
             "ctl2": (ctl2_y, ctl2_y + HOLD_L["ctl2"])}

    # vss and vdd join their sheets in met3: vss at the bottom, vdd above every
    # point that the vss riser reaches.
    spans = {}
    y_vss = (y0 + vss_top) // 2
    rect("met3", risers["vss"] - 200, y_vss - 200, x0 + 200, y_vss + 200)
    spans["vss"] = (y_vss, y_vss)
    y_vdd = max(ends["vdd"][1], ends["vss"][1] + 1100, vdd_bottom + 400)
    rect("met3", risers["vdd"] - 200, y_vdd - 200, x0 + 200, y_vdd + 200)
    spans["vdd"] = (y_vdd, y_vdd)
    for net, (lo, hi) in bands.items():
        y = min(max(ends[net][0], lo + 600), hi - 600)
        xr = risers[net]
        rect("via3", xr - 100, y - 100, xr + 100, y + 100)
        rect("met4", xr - 250, y - 250, x0 + 140 + 1000, y + 250)
        spans[net] = (y, y)
    return spans


# ASSEMBLY

def build():
    # Array nets meet on trunks left of the array. Nets of the stage rows get
    # trunks among their own pins, which keeps their tracks short: long parallel
    # tracks coupled sense to ramp and gate by about 20 fF and slowed the ring.
    probe_array = array_rows(0)
    probe_n, probe_p = stage_rows(0)
    array_nets = order(sum([r.nets() for r in probe_array], []))
    left = ["vss"] + [n for n in array_nets if n != "vss"]
    x_devices = TRUNK_FIRST + len(left) * TRUNK + 1000
    trunk_x = {n: TRUNK_FIRST + i * TRUNK for i, n in enumerate(left[1:])}
    trunk_x["vss"] = TRUNK_VSS

    array = array_rows(x_devices)
    switches = switch_row(x_devices)
    nrow, prow = stage_rows(x_devices)
    mim_nets = ["ramp%d" % k for k in range(1, 6)]

    # Risers of the hold capacitors sit right of every pin. ctl and vss keep their
    # trunks left of the array and reach their risers on one track each.
    drawing[0] = False
    nrow.place(0)
    prow.place(0)
    drawing[0] = True
    x_end = max(nrow.x1, prow.x1)
    risers = {net: x_end + 1000 + i * TRUNK for i, net in enumerate(RISERS)}
    for net in ("ctl2", "nctl", "vdd"):
        trunk_x[net] = risers[net]

    # An NMOS and a PMOS gate of one net in the same column are linked by a
    # straight met1 across both gate channels. Only the PMOS gate then needs a
    # track, and none at all if the net has no other pin.
    by_net = {}
    for row, name in ((switches, "s"), (nrow, "n"), (prow, "p")):
        drawing[0] = False
        row.place(0)
        drawing[0] = True
        for net, x, _, side in row.pins:
            by_net.setdefault(net, []).append((name, side, x))
    for net, pins in by_net.items():
        n_gates = [p[2] for p in pins if p[:2] == ("n", "gate")]
        p_gates = [p[2] for p in pins if p[:2] == ("p", "gate")]
        for x in n_gates:
            if x in p_gates:
                nrow.linked.add((net, x))
                if len(pins) == 2:
                    prow.linked.add((net, x))

    reach, groups = {}, {}
    for number, row in enumerate((switches, nrow, prow)):
        drawing[0] = False
        row.place(0)
        drawing[0] = True
        for net, x, _, side in row.pins:
            reach.setdefault(net, []).append(x)
            groups.setdefault(net, set()).add((number, side))
    local = [net for net in reach if net not in trunk_x
             and (len(groups[net]) > 1 or net in PORTS or net in mim_nets)]
    last = -10 * TRUNK
    median = {net: sorted(reach[net])[len(reach[net]) // 2] for net in local}
    for net in sorted(local, key=lambda n: (median[n], n)):
        trunk_x[net] = last = max(median[net] // 5 * 5, last + TRUNK)
    if last >= risers[RISERS[0]] - TRUNK:
        sys.exit("a stage trunk runs into the risers")

    tracks = {}
    y = 0
    for row in array:
        row.plan(trunk_x)
        y0 = y + row.depth
        row.place(y0)
        row.wire(tracks)
        strip_y = y0 + row.height
        rail_y = row.track_y("sd", "vss")
        drops = [p[1] for p in row.pins if p[0] == "vss" and p[3] == "sd"][::3]
        tap_strip(row.x0, row.x1, strip_y, "vss", drops, rail_y, tracks)
        y = strip_y + 410 + 300
    y_array = y
    for row in (switches, nrow, prow):
        row.plan(trunk_x)
        if row is nrow:
            mirror[0] = y + row.height
            row.place(0)
            row.wire(tracks)
            n_mirror = mirror[0]
            y = mirror[0] + row.depth
            mirror[0] = None
        else:
            y0 = y + row.depth
            row.place(y0)
            row.wire(tracks)
            y = y0 + row.height

    for (net, x), y_n in nrow.link_pins.items():
        if (net, x) in prow.link_pins:
            y_p = prow.link_pins[(net, x)]
        else:
            y_p = [p[2] for p in prow.pins if p[:2] == (net, x) and p[3] == "gate"][0]
        rect("met1", x - 130, y_n - 145, x + 130, y_p + 145)

    # Ramp trunks end 1.8 um below the capacitors (met3 to capm 1.34 um).
    y_cap = y + 2000
    ramps = ["ramp%d" % k for k in range(1, 6)]
    mims(y_cap, [(trunk_x[n], MIM_ON if n == "ramp2" else MIM) for n in ramps])
    spans = {"vss": (y_cap, y_cap)}
    for net in ramps:
        xt, yv = trunk_x[net], y - 100
        rect("met4", xt - 250, yv - 250, xt + 250, y_cap + 500)
        rect("via3", xt - 100, yv - 100, xt + 100, yv + 100)
        spans[net] = (yv, yv)

    ends = {}
    for net in ("ctl", "vss"):
        ty = n_mirror - nrow.track_y("sd", net)
        tracks[(net, ty)].append(risers[net])
        rect("via2", risers[net] - 100, ty - 100, risers[net] + 100, ty + 100)
        ends[net] = (ty, ty)
    for (net, ty) in tracks:
        if net in ("ctl2", "nctl", "vdd"):
            lo, hi = ends.get(net, (ty, ty))
            ends[net] = (min(lo, ty), max(hi, ty))
    hold_spans = holds(risers["vss"] + 1400, y_array + 800, risers, ends)
    for net in ("ctl", "vss"):
        lo = min(ends[net][0], hold_spans[net][0])
        hi = max(ends[net][1], hold_spans[net][1])
        rect("met3", risers[net] - 200, lo - 300, risers[net] + 200, hi + 300)
    for net in ("ctl2", "nctl", "vdd"):
        spans[net] = hold_spans[net]

    for (net, ty), xs in tracks.items():
        if net in trunk_x:
            xt = trunk_x[net]
            rect("met2", min(xs + [xt]) - 250, ty - 150, max(xs + [xt]) + 250, ty + 150)
            rect("via2", xt - 100, ty - 100, xt + 100, ty + 100)
            lo, hi = spans.get(net, (ty, ty))
            spans[net] = (min(lo, ty), max(hi, ty))
        else:
            if len(xs) < 2:
                sys.exit("net %s has one pin in its channel" % net)
            rect("met2", min(xs) - 250, ty - 150, max(xs) + 250, ty + 150)
    for net, (lo, hi) in spans.items():
        xt = trunk_x[net]
        rect("met3", xt - 200, lo - 300, xt + 200, hi + 300)
        if net in PORTS:
            top.shapes(index["met3_label"]).insert(db.Text(net, db.Trans(xt, (lo + hi) // 2)))
    missing = [n for n in PORTS if n not in spans]
    if missing:
        sys.exit("ports without a trunk: " + " ".join(missing))


if __name__ == "__main__":
    build()
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    print("wrote", out)
