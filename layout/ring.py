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
TRACK = 600         # met2 track pitch
TRUNK = 800         # met3 trunk pitch
GAP = 600           # diff to diff between elements of a row
SLOT = 21500        # array slot pitch

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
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

def strip(x0, y0, width, terminals, gates, kind):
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
    pins.append((net, cx, ly + 230, "gate"))


def tap_island(x0, y0, width, net):
    rect("tap", x0, y0, x0 + 410, y0 + width)
    licons = cut_stack("licon", x0 + 120, x0 + 290, y0, y0 + width, 170, 340, 120)
    ys = [c[1] for c in licons]
    rect("li", x0 + 120, min(ys) - 80, x0 + 290, max(ys) + 250)
    mcons = cut_stack("mcon", x0 + 120, x0 + 290, min(ys), max(ys) + 170, 170, 360, 0)
    rect("met1", x0 + 75, min(c[1] for c in mcons) - 60, x0 + 335, y0 + width)
    return 410, [(net, x0 + 205, y0 + width, "sd")]


# ROWS

class Row:
    """Devices side by side, gates wired below and sources and drains above.

    An element is (x, width, terminals, gates) for a strip or (x, width, None, None)
    for a tap island; x None packs it after the previous element."""

    def __init__(self, kind, elements):
        self.kind, self.elements = kind, elements
        self.rail = "vdd" if kind == "p" else "vss"
        self.wmax = max(e[1] for e in elements)
        gates, sd = [], []
        for _, _, terminals, gate_list in elements:
            if terminals is None:
                sd.append(self.rail)
            else:
                sd += terminals
                gates += [g[0] for g in gate_list]
        self.gate_nets = order(gates)
        self.sd_nets = [n for n in order(sd) if n != self.rail] + [self.rail]
        self.depth = 800 + (len(self.gate_nets) - 1) * TRACK + 450
        self.height = self.wmax + 600 + (len(self.sd_nets) - 1) * TRACK + 450

    def place(self, x0, y0):
        self.y0 = y0
        self.pins, self.spans = [], []
        x = x0
        for at, width, terminals, gate_list in self.elements:
            if at is not None:
                x = at
            if terminals is None:
                length, pins = tap_island(x, y0, width, self.rail)
            else:
                length, pins = strip(x, y0, width, terminals, gate_list, self.kind)
            self.spans.append((x, x + length, terminals is None))
            self.pins += pins
            x += length + GAP
        self.x0, self.x1 = self.spans[0][0], self.spans[-1][1]
        self.implants()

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

    def gate_track(self, i):
        return self.y0 - 800 - i * TRACK

    def sd_track(self, i):
        return self.y0 + self.wmax + 600 + i * TRACK

    def wire(self, tracks):
        for net, x, y, side in self.pins:
            if side == "gate":
                ty = self.gate_track(self.gate_nets.index(net))
                rect("met1", x - 130, ty - 175, x + 130, y)
            else:
                ty = self.sd_track(self.sd_nets.index(net))
                rect("met1", x - 130, y - 100, x + 130, ty + 175)
            rect("via", x - 75, ty - 75, x + 75, ty + 75)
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
    spare = half[total:]
    given = {name: 0 for name, _ in SHARES}
    slots = {centre: ("u0", False)}
    for i, (c, r) in enumerate(half[:total]):
        name = max(SHARES, key=lambda s: s[1] * (i + 1) / total - given[s[0]])[0]
        given[name] += 1
        slots[(c, r)] = (name, False)
        slots[(INNER_C - 1 - c, INNER_R - 1 - r)] = (name, True)
    for k, (c, r) in enumerate(spare):
        slots[(c, r)] = ("rd" if k == 0 else "ds", False)
        slots[(INNER_C - 1 - c, INNER_R - 1 - r)] = ("ds", True)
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
            inner = (c - 1, r - 1)
            name, mirrored = slots.get(inner, ("dummy", False))
            terminals, gates = slot_device(name, mirrored)
            length = SD * len(terminals) + sum(l for _, l in gates)
            at = x0 + c * SLOT + (SLOT - length) // 2 // 5 * 5
            elements.append((at, 840, terminals, gates))
        rows.append(Row("n", elements))
    return rows


# STAGE ROWS

def mos(width, drain, gate_net, source, l, fingers=1):
    if fingers == 1:
        return (None, width, [source, drain], [(gate_net, l)])
    return (None, width, [source, drain, source], [(gate_net, l), (gate_net, l)])


def tap(width):
    return (None, width, None, None)


def nmos_row():
    e = [tap(840),
         mos(3200, "nctl", "nctl", "vss", 1000)]
    for b, w in enumerate([420, 420, 420, 420, 840, 1680]):
        e.append(mos(w, "dac%d" % b, "code%d" % b, "ctl", 150))
    e.append(tap(840))
    for k in range(1, 6):
        e += [mos(2000, "low%d" % k, "gate%d" % k, "vss", 150),
              mos(3200, "ramp%d" % k, "nctl", "low%d" % k, 1000),
              mos(420, "sense%d" % k, "ramp%d" % k, "vss", 500),
              mos(420, "gate%d" % (k % 5 + 1), "sense%d" % k, "vss", 150),
              tap(840)]
    e += [mos(420, "tapa1", "gate2", "vss", 150),
          mos(420, "tapa", "tapa1", "vss", 150),
          mos(420, "tapb", "gate3", "vss", 150),
          mos(420, "clk1", "gate3", "vss", 150),
          mos(420, "clk2", "clk1", "vss", 2000),
          mos(840, "qclk", "clk2", "vss", 150),
          tap(840)]
    return Row("n", e)


def pmos_row():
    e = [tap(2000),
         mos(10000, "ctl", "ctl", "vdd", 1000, fingers=2),
         mos(10000, "nctl", "ctl", "vdd", 1000),
         tap(2000)]
    for k in range(1, 6):
        if k == 2:
            sense = mos(840, "sense2", "ramp2", "vdd", 500)
        else:
            sense = mos(3000, "sense%d" % k, "ctl", "vdd", 1000)
        e += [mos(4000, "high%d" % k, "gate%d" % k, "vdd", 150),
              mos(10000, "ramp%d" % k, "ctl", "high%d" % k, 1000),
              sense,
              mos(840, "gate%d" % (k % 5 + 1), "sense%d" % k, "vdd", 150),
              tap(2000)]
    e += [mos(840, "tapa1", "gate2", "vdd", 150),
          mos(840, "tapa", "tapa1", "vdd", 150),
          mos(840, "tapb", "gate3", "vdd", 150),
          mos(840, "clk1", "gate3", "vdd", 150),
          mos(840, "clk2", "clk1", "vdd", 2000),
          mos(1680, "qclk", "clk2", "vdd", 150),
          tap(2000)]
    return Row("p", e)


# MIM CAPACITORS

MIM = 7000
MIM_GAP = 1500


def mims(y0, count):
    """Bottom plates share one met3 sheet that also carries the vss trunk."""
    pitch = MIM + MIM_GAP
    rect("met3", -300, y0 - 300, TRUNK_VSS + 200, y0 + count * pitch - MIM_GAP + 300)
    tops = []
    for k in range(count):
        y = y0 + k * pitch
        rect("capm", 0, y, MIM, y + MIM)
        rect("met4", 0, y, MIM, y + MIM)
        cut_stack("via3", 0, MIM, y, y + MIM, 200, 800, 500)
        tops.append(y + MIM // 2)
    return tops


# ASSEMBLY

TRUNK_VSS = MIM + 500
TRUNK_FIRST = MIM + 2000


def build():
    array = array_rows(0)
    nrow, prow = nmos_row(), pmos_row()
    rows = array + [nrow, prow]

    channels = {}
    for row in rows:
        for net in row.gate_nets + row.sd_nets:
            channels[net] = channels.get(net, 0) + 1
    mim_nets = ["ramp%d" % k for k in range(1, 6)]
    array_nets = order(sum([r.gate_nets + r.sd_nets for r in array], []))
    stage_nets = order(nrow.gate_nets + nrow.sd_nets + prow.gate_nets + prow.sd_nets)
    left = ["vss"] + [n for n in array_nets if n != "vss" and (channels[n] > 1 or n in PORTS)]
    local = [n for n in stage_nets if n not in array_nets
             and (channels[n] > 1 or n in PORTS or n in mim_nets)]
    trunk_x = {n: TRUNK_FIRST + i * TRUNK for i, n in enumerate(left[1:])}
    trunk_x["vss"] = TRUNK_VSS
    x_devices = TRUNK_FIRST + len(left) * TRUNK + 1000

    for row in array:
        for k, element in enumerate(row.elements):
            row.elements[k] = (element[0] + x_devices,) + element[1:]

    tracks = {}
    y = 0
    for r, row in enumerate(array):
        y0 = y + row.depth
        row.place(x_devices, y0)
        row.wire(tracks)
        strip_y = y0 + row.height
        rail_y = row.sd_track(len(row.sd_nets) - 1)
        drops = [p[1] for p in row.pins if p[0] == "vss" and p[3] == "sd"][::3]
        tap_strip(row.x0, row.x1, strip_y, "vss", drops, rail_y, tracks)
        y = strip_y + 410 + 300
    y_mim = y
    for row in (nrow, prow):
        y0 = y + row.depth
        row.place(x_devices, y0)
        row.wire(tracks)
        y = y0 + row.height

    # Nets of the stage rows get their trunks among their own pins, which keeps
    # their tracks short. Long parallel tracks coupled sense to ramp and gate by
    # about 20 fF and stopped the ring.
    reach = {}
    for (net, _), xs in tracks.items():
        reach.setdefault(net, []).extend(xs)
    last = -10 * TRUNK
    for net in sorted(local, key=lambda n: sorted(reach[n])[len(reach[n]) // 2]):
        xs = sorted(reach[net])
        x = max(xs[len(xs) // 2] // 5 * 5, last + TRUNK)
        trunk_x[net] = last = x

    tops = mims(y_mim, 5)
    vias3 = {}
    for k, ym in enumerate(tops):
        net = "ramp%d" % (k + 1)
        xt = trunk_x[net]
        rect("met4", MIM - 100, ym - 250, xt + 250, ym + 250)
        rect("via3", xt - 100, ym - 100, xt + 100, ym + 100)
        vias3[net] = ym

    spans = {}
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
    for net, ym in vias3.items():
        lo, hi = spans[net]
        spans[net] = (min(lo, ym), max(hi, ym))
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
