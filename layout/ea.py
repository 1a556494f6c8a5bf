import sys

from primitives import TAP, VIA, Canvas, db

# RULES USED BY THE STRAPS (um)
CONT, POLY_OVER_CONT, CONT_TO_ACTIV = 0.16, 0.07, 0.30
JUMPER, TRACK, TRACK_PITCH = 0.30, 0.40, 1.00
RISER, RISER_PITCH = 0.40, 1.00
GAP = 2.0
WELL = 0.70

canvas = Canvas("ea")
layout, top, layer = canvas.layout, canvas.top, canvas.layer
box, via_stack, contacts = canvas.box, canvas.via_stack, canvas.contacts
tap, ring = canvas.tap, canvas.ring


# DEVICES
class Device:
    """One kit PCell with the net of each diffusion stripe and each gate.

    stripes: one (net, way) per stripe, way "up"/"down" for an M3 jumper to the channel above or below,
    or "tap" for Metal1 run straight onto the tap strip below. gates: one (net, side) per gate, the
    side of its poly contact; gates of one net on one side share a Metal1 bus.
    """

    def __init__(self, name, pcell, w, l, ng, stripes, gates):
        self.name, self.ng = name, ng
        self.stripes, self.gates = stripes, gates
        assert len(stripes) == ng + 1 and len(gates) == ng, name
        self.cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        self.finger = w / ng
        metal = sorted(s.dbbox() for s in self.cell.shapes(layout.layer(8, 0)).each())
        poly = sorted(s.dbbox() for s in self.cell.shapes(layout.layer(5, 0)).each())
        self.stripe_x = [(b.left + b.right) / 2 for b in metal]
        self.gate_x = [(b.left, b.right) for b in poly]
        assert len(self.stripe_x) == ng + 1 and len(self.gate_x) == ng, name
        self.width = self.stripe_x[-1] + 0.15
        self.height = w / ng

    def place(self, x, y, jumpers, tap_to=None):
        """Places the PCell with its active area's lower left at (x, y) and draws its local straps."""
        self.x, self.y = x, y
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y)))
        w = self.finger
        # gate contacts and buses
        for side in ("top", "bottom"):
            pads = [(left + x, right + x, net) for (left, right), (net, where) in zip(self.gate_x, self.gates)
                    if where == side]
            buses = []
            for left, right, net in pads:
                if buses and buses[-1][2] == net:
                    buses[-1][1] = right
                else:
                    buses.append([left, right, net])
            c0 = y + w + CONT_TO_ACTIV if side == "top" else y - CONT_TO_ACTIV - CONT
            for left, right, net in pads:
                box("GatPoly", left, c0 - POLY_OVER_CONT, right, c0 + CONT + POLY_OVER_CONT)
                box("GatPoly", left, y + w if side == "top" else c0, right, c0 if side == "top" else y)
                contacts(left + POLY_OVER_CONT, c0, right - POLY_OVER_CONT, c0 + CONT)
            for left, right, net in buses:
                box("Metal1", left, c0 - 0.05, right, c0 + CONT + 0.05)
                first = next(p for p in pads if p[0] >= left - 1e-6)
                jumpers.append((self.name, net, (first[0] + first[1]) / 2, c0 + CONT / 2, 1,
                                "up" if side == "top" else "down"))
        # stripes
        for sx, (net, way) in zip(self.stripe_x, self.stripes):
            sx += x
            if way == "tap":
                assert all(side == "top" for _, side in self.gates), f"{self.name}: a tap run would cross a gate bus"
                box("Metal1", sx - 0.08, tap_to, sx + 0.08, y + w)
                continue
            vy = y + w / 2 if w < 2 else (y + w - 0.5 if way == "up" else y + 0.5)
            via_stack(sx, vy, 1, 3)
            jumpers.append((self.name, net, sx, vy, 3, way))


def mos(name, kind, w, l, ng, stripes, gates):
    return Device(name, {"n": "nmosHV", "p": "pmosHV"}[kind], w, l, ng, stripes, gates)


def alternate(ng, even, odd):
    return [even if k % 2 == 0 else odd for k in range(ng + 1)]


# INPUT PAIR: two rows of 30 two-finger units, ABBA in one row and BAAB in the other, each unit
# sharing its drain between its two fingers and its sources with its neighbours; one shorted
# dummy finger at each end of a row (gate and both diffusions on t1)
def pair_row(name, first):
    units = [first if u % 4 in (0, 3) else ("B" if first == "A" else "A") for u in range(30)]
    drain = {"A": "f1", "B": "f2"}
    gate = {"A": ("vrefi", "top"), "B": ("FB", "bottom")}
    way = "down" if name.endswith("1") else "up"
    dummy = ("t1", "bottom" if way == "down" else "top")
    stripes = [("t1", way)]
    gates = [dummy]
    for u in units:
        stripes += [("t1", way), (drain[u], way)]
        gates += [gate[u], gate[u]]
    stripes += [("t1", way), ("t1", way)]
    gates += [dummy]
    return mos(name, "p", 620, 1.5, 62, stripes, gates)


# FOLDING SINKS: 12 two-finger units in ABBA order, sources on VSS
def sink_pair():
    order = "ABBAABBAABBA"
    stripes = []
    for u in order:
        stripes += [("VSS", "down"), ({"A": "f1", "B": "f2"}[u], "up")]
    stripes.append(("VSS", "down"))
    return mos("Ms", "n", 96, 3, 24, stripes, [("IAD", "bottom")] * 24)


ROWS = [
    # NMOS CAPACITORS
    [mos(f"Mcl{k}", "n", 10, 50, 1, [("VSS", "tap")] * 2, [("IAD", "top")]) for k in (1, 2, 3)],
    [mos(f"Mcl{k}", "n", 10, 50, 1, [("VSS", "tap")] * 2, [("IAD", "top")]) for k in (4, 5)]
    + [mos("Mccn", "n", 20, 20, 1, [("VSS", "tap")] * 2, [("vcn", "top")]),
       mos("Mcnd", "n", 1, 40, 1, [("VSS", "tap"), ("vcn", "up")], [("vcn", "top")])],
    # NMOS SINKS, CASCODES AND BIAS
    [mos("Mnb", "n", 4, 3, 1, [("VSS", "down"), ("IAD", "down")], [("IAD", "bottom")]),
     mos("Mnp", "n", 40, 3, 10, alternate(10, ("VSS", "down"), ("pb", "up")), [("IAD", "bottom")] * 10),
     mos("Mcpbn", "n", 1, 12, 1, [("VSS", "down"), ("vcp", "up")], [("IAD", "bottom")]),
     sink_pair(),
     mos("Mc1", "n", 20, 1, 2, [("f1", "up"), ("d", "up"), ("f1", "up")], [("vcn", "bottom")] * 2),
     mos("Mc2", "n", 20, 1, 2, [("f2", "up"), ("VE", "up"), ("f2", "up")], [("vcn", "bottom")] * 2)],
    # INPUT PAIR
    [pair_row("Mi_row1", "A")],
    [pair_row("Mi_row2", "B")],
    # PMOS BIAS, TAILS, MIRROR AND CASCODES
    [mos("Mpb", "p", 32, 1, 8, alternate(8, ("VIN", "tap"), ("pb", "up")), [("pb", "top")] * 8),
     mos("Mt1", "p", 64, 1, 16, alternate(16, ("VIN", "tap"), ("t1", "down")), [("pb", "top")] * 16),
     mos("Mt2", "p", 9, 2.4, 1, [("VIN", "tap"), ("t2", "up")], [("pb", "top")]),
     mos("Mcnbp", "p", 1, 4, 1, [("VIN", "tap"), ("vcn", "up")], [("pb", "top")]),
     mos("Mcpd", "p", 1, 40, 1, [("VIN", "tap"), ("vcp", "up")], [("vcp", "top")]),
     mos("Mccp", "p", 20, 20, 1, [("VIN", "tap")] * 2, [("vcp", "top")]),
     mos("Mpm", "p", 8, 2, 2, [("p1", "up"), ("VIN", "tap"), ("p2", "up")], [("d", "top")] * 2),
     mos("Mpc1", "p", 8, 1, 1, [("p1", "up"), ("d", "up")], [("vcp", "top")]),
     mos("Mpc2", "p", 8, 1, 1, [("p2", "up"), ("VE", "up")], [("vcp", "top")])],
]
# GAIN-SETTING PAIR, in its own well on t2: f1 | VRF | t2 | VE | f2
GAIN_PAIR = mos("Mj", "p", 30, 1.5, 2, [("f1", "down"), ("t2", "up"), ("f2", "down")], [("VRF", "top"), ("VE", "top")])


# CHANNELS
def terminals(devices, way):
    nets = []
    for device in devices:
        for net, where in device.stripes:
            if where == way and net not in nets:
                nets.append(net)
        for net, side in device.gates:
            if (side == "top") == (way == "up") and net not in nets:
                nets.append(net)
    return nets


def has_pads(devices, side):
    return any(s == side for device in devices for _, s in device.gates)


ROWS[-1].append(GAIN_PAIR)
RESISTOR_ROW = ["VREF", "vrefi", "VE", "VSS"]          # nets that the resistor and capacitor row sends down
channels = []
for index in range(len(ROWS) + 1):
    below = ROWS[index - 1] if index > 0 else []
    above = ROWS[index] if index < len(ROWS) else []
    lower = terminals(below, "up")
    upper = terminals(above, "down") if above else list(RESISTOR_ROW)
    channels.append({"lower": lower, "upper": upper})
channels[4]["lower"].append("VIN")                     # ring tap of the PMOS well
assert "VSS" in channels[2]["upper"]                 # ring tap of the NMOS region

# Risers join a net's tracks in several channels. The amplifier's output and the mirror node rise at
# the right, near their devices and away from the inputs, which rise at the left between supplies.
RISER_NETS = ["VREF", "VIN", "FB", "VSS", "vrefi", "IAD", "VRF", "t1", "f1", "f2", "pb", "vcn", "vcp"]
RIGHT_RISERS = ["d", "VE"]
PORTS = ["VIN", "VSS", "VREF", "FB", "VE", "VRF", "IAD"]
riser_x = {net: 1.0 + RISER_PITCH * k for k, net in enumerate(RISER_NETS)}
RING_LEFT = riser_x[RISER_NETS[-1]] + 2.5
X0 = RING_LEFT + TAP + 2.0

# VERTICAL STACK
PAD_ZONE = 0.9
y = 0.0
rows_y = []
for index, channel in enumerate(channels):
    below = ROWS[index - 1] if index > 0 else []
    above = ROWS[index] if index < len(ROWS) else []
    start = y + (PAD_ZONE if has_pads(below, "top") else 0.3)
    count = len(channel["lower"]) + len(channel["upper"])
    double = index in (3, 6)
    tracks_height = count * TRACK_PITCH + 0.3
    strips_height = (5.4 if double else 1.8) + (0.6 if index in (1, 5) else 0)
    end = start + max(tracks_height, strips_height)
    end += PAD_ZONE if has_pads(above, "bottom") else 0.3
    if index == 0:
        end = max(end, 3.0)
    channel["y0"], channel["y1"], channel["start"] = y, end, start
    ty = start + 0.3
    channel["track_y"] = {}
    for group in ("lower", "upper"):
        for net in channel[group]:
            channel["track_y"][(group, net)] = ty
            ty += TRACK_PITCH
    y = end
    if above:
        rows_y.append(y)
        y += max(d.height for d in above)
TOP_OF_DEVICES = y

# strips inside channels
def strip_under(row_index):
    return rows_y[row_index] - 1.3, rows_y[row_index] - 0.5


c = channels
strip = {
    0: strip_under(0),
    1: strip_under(1),
    2: ((c[2]["y0"] + c[2]["y1"]) / 2 - 0.4, (c[2]["y0"] + c[2]["y1"]) / 2 + 0.4),
    4: ((c[4]["y0"] + c[4]["y1"]) / 2 - 0.4, (c[4]["y0"] + c[4]["y1"]) / 2 + 0.4),
    5: strip_under(5),
}
ptap3 = (c[3]["start"] + 0.2, c[3]["start"] + 1.0)
ntap3 = (ptap3[1] + 2.2, ptap3[1] + 3.0)
ntap6 = (c[6]["start"] + 0.2, c[6]["start"] + 1.0)
ptap6 = (ntap6[1] + 2.2, ntap6[1] + 3.0)
assert ntap3[1] + 0.5 < rows_y[3] - 0.6 and strip[0][0] > 0

# DEVICE ROWS
jumpers = []
rights = []
for index, row in enumerate(ROWS):
    x = X0
    tap_to = strip.get(index, (0, 0))[0] + 0.1
    for device in row:
        if device is GAIN_PAIR:
            continue
        device.place(x, rows_y[index], jumpers, tap_to)
        x += device.width + GAP
    rights.append(x - GAP)

NMOS_RIGHT = max(rights[:3]) + 1.5 + TAP
PMOS_RIGHT = max(rights[3:]) + 1.5 + TAP
nmos_strips = [strip[0], strip[1], strip[2], ptap3]
pmos_strips = [ntap3, strip[4], strip[5], ntap6]
ring("p", RING_LEFT, NMOS_RIGHT, nmos_strips)
ring("n", RING_LEFT, PMOS_RIGHT, pmos_strips)
box("NWell", RING_LEFT - WELL, ntap3[0] - WELL, PMOS_RIGHT + WELL, ntap6[1] + WELL)

# gain-setting pair in its own well on t2
MJ_LEFT = PMOS_RIGHT + 2 * WELL + 1.8
GAIN_PAIR.place(MJ_LEFT + TAP + 1.5, rows_y[5], jumpers)
MJ_RIGHT = GAIN_PAIR.x + GAIN_PAIR.width + 1.5 + TAP
ring("n", MJ_LEFT, MJ_RIGHT, [strip[5], ntap6])
box("NWell", MJ_LEFT - WELL, strip[5][0] - WELL, MJ_RIGHT + WELL, ntap6[1] + WELL)
box("ThickGateOx", RING_LEFT - 1.0, 0.0, MJ_RIGHT + 1.0, ntap6[1] + 1.2)

# REFERENCE FILTER: four rppd bars in series, on the substrate inside their own ring
RES_Y = TOP_OF_DEVICES + 1.0
BAR_X = RING_LEFT + TAP + 3.5
BAR_LENGTH = 115.0
bars = []
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "2u", "l": f"{BAR_LENGTH}u", "b": 0})
for k in range(4):
    by = RES_Y + 3.0 * k
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DTrans.R270.rot, False, BAR_X, by + 2.0)))
    bars.append(by)
head_left = (BAR_X - 0.43, BAR_X - 0.13)
head_right = (BAR_X + BAR_LENGTH + 0.13, BAR_X + BAR_LENGTH + 0.43)
box("Metal1", head_right[0], bars[0] + 0.02, head_right[1], bars[1] + 1.98)     # rf1
box("Metal1", head_left[0], bars[1] + 0.02, head_left[1], bars[2] + 1.98)       # rf2
box("Metal1", head_right[0], bars[2] + 0.02, head_right[1], bars[3] + 1.98)     # rf3
box("Metal1", BAR_X - 1.8, bars[3] + 0.6, head_left[1], bars[3] + 1.4)         # vrefi
RES_RIGHT = head_right[1] + 2.5 + TAP
RES_TOP = bars[3] + 2.0 + 1.5
ring("p", RING_LEFT, RES_RIGHT, [ptap6, (RES_TOP, RES_TOP + TAP)])
res_jumpers = [("VREF", BAR_X - 0.28, bars[0] + 1.0, 1), ("vrefi", BAR_X - 1.5, bars[3] + 1.0, 1)]


# CAPACITORS: top plate through TopMetal1 to a stack beside it, bottom plate through a Metal5 tab
def capacitor(net, side, x, y):
    (bx, by), (tx, ty) = canvas.cmim(side, x, y)
    res_jumpers.append(("VSS", bx, by, 3))
    res_jumpers.append((net, tx, ty, 3))
    return x + side + 0.6


CAP_Y = RES_Y + 2.6
next_x = capacitor("vrefi", 24, RES_RIGHT + 5.0, CAP_Y)
next_x = capacitor("VE", 12, next_x + 5.0, CAP_Y)
CELL_TOP = max(RES_TOP + TAP, CAP_Y + 24.6) + 1.0
RIGHT = max(NMOS_RIGHT, MJ_RIGHT, RES_RIGHT, next_x) + 2.5
riser_x.update({net: RIGHT + RISER_PITCH * k for k, net in enumerate(RIGHT_RISERS)})

# JUMPERS AND TRACKS
row_of = {device.name: index for index, row in enumerate(ROWS) for device in row}
wires = []                                           # (channel, group, net, x, y, layer)
for name, net, x, y, level, way in jumpers:
    index = row_of[name] + (1 if way == "up" else 0)
    wires.append((index, "lower" if way == "up" else "upper", net, x, y, level))
for net, x, y, level in res_jumpers:
    wires.append((6, "upper", net, x, y, level))
wires.append((6, "upper", "VSS", RING_LEFT + TAP / 2, RES_Y + 1.0, 1))       # filter's ring
wires.append((6, "lower", "t2", MJ_LEFT + TAP / 2, rows_y[5] + 5.0, 1))     # gain pair's well

spans = {}
for index, group, net, x, y, level in wires:
    ty = channels[index]["track_y"][(group, net)]
    if level == 1:
        via_stack(x, y, 1, 3)
    box("Metal3", x - JUMPER / 2, min(y, ty) - 0.15, x + JUMPER / 2, max(y, ty) + 0.15)
    via_stack(x, ty, 2, 3)
    spans.setdefault((index, group, net), []).append(x)
# the NMOS ring and the PMOS well's ring take VSS and VIN where those tracks cross their left column
spans.setdefault((4, "lower", "VIN"), []).append(RING_LEFT + TAP)
for (index, net) in ((2, "VSS"), (4, "VIN")):
    group = "lower" if net in channels[index]["lower"] else "upper"
    ty = channels[index]["track_y"][(group, net)]
    box("Metal1", RING_LEFT, ty - 0.2, RING_LEFT + TAP, ty + 0.2)
    box("Via1", RING_LEFT + TAP / 2 - VIA / 2, ty - VIA / 2, RING_LEFT + TAP / 2 + VIA / 2, ty + VIA / 2)
for (index, group, net), xs in spans.items():
    if net in riser_x:
        xs = xs + [riser_x[net]]
    ty = channels[index]["track_y"][(group, net)]
    box("Metal2", min(xs) - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2)

# RISERS AND PORTS
for net, x in riser_x.items():
    ys = [channels[i]["track_y"][(g, n)] for (i, g, n) in spans if n == net]
    assert ys, f"{net} has no track"
    high = max(ys + [CELL_TOP - 4.0 * PORTS.index(net) if net in PORTS else 0.0])     # staggered labels
    box("Metal3", x - RISER / 2, min(ys) - 0.2, x + RISER / 2, high)
    for ty in ys:
        via_stack(x, ty, 2, 3)
    if net in PORTS:
        box("Metal3.pin", x - RISER / 2, high - 2.0, x + RISER / 2, high)
        top.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(x, high - 1.0)))

if __name__ == "__main__":
    canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ea.gds")
