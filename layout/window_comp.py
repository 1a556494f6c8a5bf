"""The window comparator's layout (cells/window_comp.sch), drawn with the kit's PCells.

Rows of devices, bottom to top: the long NMOS mirrors (two rows each), the VIN PMOS (tails, bias,
edge-current mirror), the two rows of the input pairs with the reference's pair and capacitor, the
VOUT-supplied output stages (NMOS, then PMOS), and a band with the resistor array and the pair loads.
Every gate has its contact above its device and every diffusion stripe that is not a body tie jumps
down on Metal3 to a Metal2 track in the channel below its row; a net in more than one channel rises
on Metal3 at the left, where the ports are labelled. Each row has its body tie strip under it; the
input pairs and the VIN PMOS have tie columns beside their devices too, so that no P+ lies farther
than 20 um from its well tie (LU.a).
"""
import re
import sys

from primitives import TAP, Canvas, db

# RULES USED BY THE STRAPS (um)
CONT, POLY_OVER_CONT, CONT_TO_ACTIV = 0.16, 0.07, 0.30
JUMPER, TRACK, TRACK_PITCH = 0.30, 0.40, 1.00
RISER, RISER_PITCH = 0.40, 1.00
GAP = 2.0                 # between devices in a row
STRIP_GAP = 0.8           # from a row's tie strip to its devices' diffusion
STRIP_OUT = 1.4           # a strip's reach beyond the devices of its group
WELL = 0.70               # NWell around a group's devices, strip and columns
WELL_SPACE = 2.0          # between NWells of different nets (NW.b1: 1.8)
PAD_ZONE = 0.9            # gate contacts above a row

canvas = Canvas("window_comp")
layout, top, layer = canvas.layout, canvas.top, canvas.layer
box, via_stack, contacts, tap = canvas.box, canvas.via_stack, canvas.contacts, canvas.tap


# DEVICES
class Device:
    """One kit PCell with the net of each diffusion stripe and each gate; gates are contacted above.

    stripes: one net per stripe; a net equal to the device's body is run on Metal1 straight down onto
    the tie strip under the row, any other jumps down on Metal3 to its track in the channel below.
    """

    def __init__(self, name, pcell, w, l, ng, stripes, gates, body):
        self.name, self.ng, self.body = name, ng, body
        self.stripes, self.gates = stripes, gates
        assert len(stripes) == ng + 1 and len(gates) == ng, name
        self.cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        self.finger = w / ng
        metal = sorted(s.dbbox() for s in self.cell.shapes(layout.layer(8, 0)).each())
        poly = sorted({(b.left, b.right) for b in (s.dbbox() for s in self.cell.shapes(layout.layer(5, 0)).each())})
        self.stripe_x = sorted({(b.left + b.right) / 2 for b in metal})
        self.gate_x = poly
        assert len(self.stripe_x) == ng + 1 and len(self.gate_x) == ng, name
        self.width = self.stripe_x[-1] + 0.15
        self.height = self.finger

    def place(self, x, y, row, tap_to):
        self.x, self.y = x, y
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y)))
        w = self.finger
        # gate contacts, one Metal1 bus for each run of neighbouring gates on one net
        c0 = y + w + CONT_TO_ACTIV
        pads = []
        for (left, right), net in zip(self.gate_x, self.gates):
            left, right = left + x, right + x
            if right - left < CONT + 2 * POLY_OVER_CONT:          # a short gate gets a wider pad
                middle = (left + right) / 2
                box("GatPoly", left, y + w, right, c0)
                left, right = middle - 0.15, middle + 0.15
            else:
                box("GatPoly", left, y + w, right, c0)
            box("GatPoly", left, c0 - POLY_OVER_CONT, right, c0 + CONT + POLY_OVER_CONT)
            contacts(left + POLY_OVER_CONT, c0, right - POLY_OVER_CONT, c0 + CONT)
            pads.append([left, right, net])
        buses = []
        for left, right, net in pads:
            if buses and buses[-1][2] == net:
                buses[-1][1] = right
            else:
                buses.append([left, right, net, (left + right) / 2])
        for left, right, net, middle in buses:
            box("Metal1", left, c0 - 0.05, right, c0 + CONT + 0.05)
            jumpers.append((row + 1, "lower", net, middle, c0 + CONT / 2, 1))
        # stripes
        for sx, net in zip(self.stripe_x, self.stripes):
            sx += x
            if net == self.body:
                box("Metal1", sx - 0.08, tap_to, sx + 0.08, y + w)
                continue
            vy = y + w / 2 if w < 2 else y + 0.5
            via_stack(sx, vy, 1, 3)
            jumpers.append((row, "upper", net, sx, vy, 3))


KITS = {"n": "nmosHV", "p": "pmosHV", "nlv": "nmos", "plv": "pmos"}


def mos(name, kind, w, l, ng, stripes, gates, body):
    if isinstance(gates, str):
        gates = [gates] * ng
    return Device(name, KITS[kind], w, l, ng, stripes, gates, body)


def alternate(ng, even, odd):
    return [even if k % 2 == 0 else odd for k in range(ng + 1)]


def between(source, drains):
    """Stripes of two-finger units: the source, then each drain followed by the source again."""
    return [source] + [net for drain in drains for net in (drain, source)]


# INPUT PAIRS: each device of a pair (480 um / 1 um) in four groups of three 40 um fingers, ABBA in one
# row and BAAB in the row above, each group in its own well on its source (the body is the source).
# 40 um fingers rather than the schematic's 20 um: half as many devices to simulate, the same area.
def pair_group(name, source, drain, gate):
    return mos(name, "p", 120, 1, 3, alternate(3, source, drain), gate, source)


def pair_row(first):
    groups = []
    for side, a, b in (("H", ("SAH", "DAH", "G"), ("SBH", "DBH", "GF")),
                       ("L", ("SAL", "DAL", "GF"), ("SBL", "DBL", "G"))):
        order = (a, b, b, a) if first == "A" else (b, a, a, b)
        for k, (source, drain, gate) in enumerate(order):
            groups.append(("n", source, True, [pair_group(f"M{source[1]}{side}_{first}{k}", source, drain, gate)]))
    return groups


# CAPACITOR: top plate through TopMetal1 to a stack at its left, bottom plate through a Metal5 tab below
class Capacitor:
    def __init__(self, net, side):
        self.name, self.net, self.side = "CR", net, side
        self.gates, self.stripes, self.body = [], [net, "VSS"], None
        self.width, self.height = side + 3.5, side + 0.6

    def place(self, x, y, row, tap_to):
        (bx, by), (tx, ty) = canvas.cmim(self.side, x + 3.5, y)
        jumpers.append((row, "upper", "VSS", bx, by, 3))
        jumpers.append((row, "upper", self.net, tx, ty, 3))


OUT = {"H": "HI", "L": "LO"}

# ROWS: each a list of groups (tie kind, body net, tie columns between devices, devices)
ROWS = [
    # NMOS BIAS MIRROR: MB0 (IWC), MB2 (PB), MB4 (PV) and MID (IDLE) on 1 um fingers of 16 um, two rows
    # of seven in mirrored order (common centroid), two fingers on each drain stripe; MB1; MRC and MRD
    # sharing their source; MIC
    [("p", "VSS", False, [
        mos("Mbias_a", "n", 7, 16, 7, ["VSS", "PB", "VSS", "IWC", "VSS", "PV", "VSS", "IDLE"], "IWC", "VSS"),
        mos("MB1", "n", 1, 0.5, 1, ["IWC", "VSS"], "TMB", "VSS"),
        mos("Mrcd", "n", 4, 4, 2, ["LOAD", "VSS", "SINK"], "LOAD", "VSS")])],
    [("p", "VSS", False, [
        mos("Mbias_b", "n", 7, 16, 7, ["IDLE", "VSS", "PV", "VSS", "IWC", "VSS", "PB", "VSS"], "IWC", "VSS"),
        mos("MIC", "n", 1, 0.5, 1, ["SINK", "VSS"], "IDLE", "VSS")])],
    # NMOS SINK MIRROR: MRN (MIRROR), MOH (SBH), MOL (SBL), MHH and MHL on 1 um fingers of 16 um, two
    # rows of nine, the offset sinks MOH and MOL about the mirror's diode MRN; the steering switches
    [("p", "VSS", False, [
        mos("Msink_a", "n", 9, 16, 9, ["NHH", "VSS", "MIRROR", "VSS", "SBH", "VSS", "SBL", "VSS", "SBH", "VSS"],
            "SINK", "VSS"),
        mos("Msw_h", "n", 8, 0.5, 2, ["SAH", "NHH", "SBH"], ["HI", "HIB"], "VSS")])],
    [("p", "VSS", False, [
        mos("Msink_b", "n", 9, 16, 9, ["VSS", "SBL", "VSS", "SBH", "VSS", "SBL", "VSS", "MIRROR", "VSS", "NHL"],
            "SINK", "VSS"),
        mos("Msw_l", "n", 8, 0.5, 2, ["SAL", "NHL", "SBL"], ["LO", "LOB"], "VSS")])],
    # VIN PMOS: MB3, MRT, the tails MTH and MTL, MIU, MRP and MRM interdigitated (4 um fingers)
    [("n", "VIN", True, [
        mos("MB3", "p", 40, 1, 2, ["VIN", "PB", "VIN"], "PB", "VIN"),
        mos("MRT", "p", 10, 1, 1, ["VIN", "TAIL"], "PB", "VIN"),
        mos("MTH", "p", 320, 1, 8, alternate(8, "VIN", "TH"), "PB", "VIN"),         # 40 um fingers, as the pairs
        mos("MTL", "p", 320, 1, 8, alternate(8, "VIN", "TL"), "PB", "VIN"),
        mos("MIU", "p", 0.5, 40, 1, ["VIN", "IDLE"], "VSS", "VIN"),
        mos("Mmir", "p", 44, 4, 11, ["VIN", "SET", "VIN", "SET", "VIN", "MIRROR", "VIN", "SET", "VIN", "SET",
                                     "VIN", "SET"], "MIRROR", "VIN")])],
    # INPUT PAIRS, FIRST ROW, and the reference pair MRA (VREF) and MRB (SET) in ABBA on its tail's well
    pair_row("A") + [("n", "TAIL", True, [
        mos("Mrab", "p", 20, 4, 4, ["LOAD", "TAIL", "SINK", "TAIL", "LOAD"], ["VREF", "SET", "SET", "VREF"],
            "TAIL")]),
        ("p", "VSS", False, [Capacitor("SINK", 40)])],           # CR, 40 um x 40 um
    # INPUT PAIRS, SECOND ROW
    pair_row("B"),
    # VOUT-SUPPLIED NMOS: MB7; NAH and NBH sharing their source; N3H, K3H, I1NH, I2NH; the same for L
    [("p", "VSS", False, [
        mos("MB7", "nlv", 0.5, 0.13, 1, ["TMB", "VSS"], "TM", "VSS")]
        + [device for s in "HL" for device in (
            mos(f"Mn{s}", "nlv", 8, 4, 2, [f"XA{s}", "VSS", f"Y2{s}"], f"XA{s}", "VSS"),
            mos(f"N3{s}", "nlv", 1, 0.5, 1, [f"Y3{s}", "VSS"], f"Y2{s}", "VSS"),
            mos(f"K3{s}", "nlv", 0.5, 0.13, 1, [f"Y3{s}", "VSS"], "TMB", "VSS"),
            mos(f"I1N{s}", "nlv", 0.5, 0.13, 1, [OUT[s] + "B", "VSS"], f"Y3{s}", "VSS"),
            mos(f"I2N{s}", "nlv", 1, 0.13, 1, [OUT[s], "VSS"], OUT[s] + "B", "VSS"))])],
    # VOUT-SUPPLIED PMOS in the VOUT well: MB5, MB6, MB8, T2H, P3H, I1PH, I2PH and the same for L; the
    # level shifters' pairs PAH/PBH and PAL/PBL in ABBA, each in its own well on its tail
    [("n", "VOUT", False, [
        mos("MB5", "plv", 2, 2, 1, ["VOUT", "PV"], "PV", "VOUT"),
        mos("MB6", "plv", 0.5, 0.13, 1, ["PV", "VOUT"], "TM", "VOUT"),
        mos("MB8", "plv", 1, 0.13, 1, ["TMB", "VOUT"], "TM", "VOUT")]
        + [device for s in "HL" for device in (
            mos(f"T2{s}", "plv", 6, 2, 3, alternate(3, "VOUT", f"T2{s}"), "PV", "VOUT"),
            mos(f"P3{s}", "plv", 6, 2, 3, alternate(3, "VOUT", f"Y3{s}"), "PV", "VOUT"),
            mos(f"I1P{s}", "plv", 1, 0.13, 1, [OUT[s] + "B", "VOUT"], f"Y3{s}", "VOUT"),
            mos(f"I2P{s}", "plv", 2, 0.13, 1, [OUT[s], "VOUT"], OUT[s] + "B", "VOUT"))])]
    + [("n", f"T2{s}", False, [
        mos(f"Mp{s}", "plv", 32, 0.5, 4, [f"XA{s}", f"T2{s}", f"Y2{s}", f"T2{s}", f"XA{s}"],
            [f"D{k}{s}" for k in "ABBA"], f"T2{s}")]) for s in "HL"],
]


# THE BAND ABOVE: resistor array, pair loads, the reference's capacitor
# The resistor array: the 23 units of the edge current's resistor (RR1 to RR23, one series chain) and
# the four offset resistors, all 4 um x 44 um, in one row of 27 with a dummy at each end. The offset
# resistors sit at the middle, RAH and RAL, RBH and RBL mirrored about the chain's own centroid (RR12).
def chain(k):
    low, high = ("SET" if k == 1 else f"R{k - 1}"), ("VSS" if k == 23 else f"R{k}")
    return (f"RR{k}", low, high) if k % 2 else (f"RR{k}", high, low)        # (name, bottom, top)


DUMMY = ("dummy", "VSS", "VSS")
RES_BARS = ([DUMMY] + [chain(k) for k in range(1, 12)]
            + [("RAH", "SAH", "TH"), ("RBH", "SBH", "TH"), chain(12), ("RBL", "SBL", "TL"), ("RAL", "SAL", "TL")]
            + [chain(k) for k in range(13, 24)] + [DUMMY])
RES_W, RES_L, RES_PITCH = 4, 44, 5.0


# The loads, 1 um x 288 um each, as six bars of 48 um in series; a dummy at each end
def load(name, drain):
    nets = [drain] + [f"{name}_{k}" for k in range(1, 6)] + ["VSS"]
    return [(name, nets[k], nets[k + 1]) if k % 2 == 0 else (name, nets[k + 1], nets[k]) for k in range(6)]


LOAD_BARS = [DUMMY] + load("LAH", "DAH") + load("LBH", "DBH") + load("LBL", "DBL") + load("LAL", "DAL") + [DUMMY]
LOAD_W, LOAD_L, LOAD_PITCH = 1, 48, 2.0


def head_groups(bars):
    """Runs of neighbouring bars with one net at one end: (side, net, first, last)."""
    groups = []
    for side in (1, 2):
        for k, bar in enumerate(bars):
            if groups and groups[-1][0] == side and groups[-1][1] == bar[side] and groups[-1][3] == k - 1:
                groups[-1][3] = k
            else:
                groups.append([side, bar[side], k, k])
    return groups


def bar_jumps(bars):
    """The head runs that jump to a track: all but an inner net of the chain or a load that one run joins,
    and but a top run that holds a dummy (its top is joined to its lower end beside it)."""
    groups = head_groups(bars)
    count = {}
    for _, net, _, _ in groups:
        count[net] = count.get(net, 0) + 1
    return [g for g in groups if (count[g[1]] > 1 or not re.fullmatch(r"R\d+|L[AB][HL]_\d", g[1]))
            and not (g[0] == 2 and any(bars[k] is DUMMY for k in range(g[2], g[3] + 1)))]


def band_nets(way):
    side = 1 if way == "down" else 2
    nets = [g[1] for bars in (RES_BARS, LOAD_BARS) for g in bar_jumps(bars) if g[0] == side]
    return nets


# CHANNELS: the nets whose tracks each channel holds
def unique(nets):
    return list(dict.fromkeys(nets))


def row_nets(row, way):
    nets = []
    for kind, body, columns, devices in row:
        if way == "down":
            nets.append(body)
        for device in devices:
            nets += device.gates if way == "up" else [n for n in device.stripes if n != device.body]
    return unique(nets)


BAND = len(ROWS)
HV_ROWS = 7                                    # the NMOS, VIN PMOS and pair rows
channels = []
for index in range(BAND + 2):
    lower = unique(band_nets("up")) if index == BAND + 1 else (row_nets(ROWS[index - 1], "up") if index else [])
    upper = [] if index > BAND else unique(band_nets("down")) if index == BAND else row_nets(ROWS[index], "down")
    channels.append({"lower": lower, "upper": upper})

track_count = {}
for channel in channels:
    for net in channel["lower"] + channel["upper"]:
        track_count[net] = track_count.get(net, 0) + 1
PORTS = ["VIN", "VOUT", "VSS", "G", "GF", "VREF", "IWC", "TM", "HI", "LO"]
RISER_NETS = PORTS + sorted(net for net, count in track_count.items() if count > 1 and net not in PORTS)
riser_x = {net: 1.0 + RISER_PITCH * k for k, net in enumerate(RISER_NETS)}
X0 = riser_x[RISER_NETS[-1]] + 3.0

# VERTICAL STACK
BAND_STRIP_GAP = 1.3      # the array's EXTBlock stays 0.31 um from the strip's pSD (EXTB.c)
BAND_HEIGHT = max(RES_L, LOAD_L) + 0.43
y = 0.0
rows_y = []
for index, channel in enumerate(channels):
    start = y + (PAD_ZONE if index else 0.3)
    ty = start + 0.3
    channel["track_y"] = {}
    for group in ("lower", "upper"):
        for net in channel[group]:
            channel["track_y"][(group, net)] = ty
            ty += TRACK_PITCH
    last = ty - TRACK_PITCH
    if index <= BAND:
        strip_bottom = max(last + 0.8, start + 0.5)
        row_y = strip_bottom + TAP + (BAND_STRIP_GAP if index == BAND else STRIP_GAP)
        rows_y.append(row_y)
        y = row_y + (BAND_HEIGHT if index == BAND else max(d.height for g in ROWS[index] for d in g[3]))
    else:
        y = last + 1.0
CELL_TOP = y


# DEVICE ROWS
jumpers = []                                   # (channel, group, net, x, y, metal level at (x, y))
row_right = []
TGO_TOP = 0.0


def strip_and_jumper(kind, net, row, left, right):
    s0 = rows_y[row] - (BAND_STRIP_GAP if row == BAND else STRIP_GAP) - TAP
    tap(kind, left, s0, right, s0 + TAP)
    via_stack(left + 0.4, s0 + TAP / 2, 1, 3)
    jumpers.append((row, "upper", net, left + 0.4, s0 + TAP / 2, 3))
    return s0


for index, row in enumerate(ROWS):
    x = X0
    y = rows_y[index]
    for kind, body, columns, devices in row:
        left = x
        s0 = y - STRIP_GAP - TAP
        x = left + STRIP_OUT
        edges = []
        for device in devices:
            device.place(x, y, index, s0 + 0.1)
            edges.append((x, x + device.width))
            x += device.width + GAP
        right = x - GAP + STRIP_OUT
        strip_and_jumper(kind, body, index, left, right)
        height = max(d.height for d in devices)
        if columns:
            for cx in [left] + [a + 0.6 for (_, a), _ in zip(edges, edges[1:])] + [right - TAP]:
                tap(kind, cx, s0 + TAP, cx + TAP, y + height)
        if kind == "n":
            box("NWell", left - WELL, s0 - WELL, right + WELL, y + height + WELL)
            x = right + 2 * WELL + WELL_SPACE
        else:
            x = right + 1.0
    row_right.append(x)
    if index == HV_ROWS - 1:
        TGO_TOP = y + max(d.height for g in row for d in g[3]) + PAD_ZONE + 0.3
# thick gate oxide over the HV rows (each HV PCell draws its own; one box keeps them merged)
box("ThickGateOx", X0 - 1.0, 0.0, max(row_right[:HV_ROWS]) + 1.0, TGO_TOP)

# THE BAND
band_y = rows_y[BAND]


def bar_array(bars, w, l, x0, pitch):
    cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": 0})
    xs = [x0 + pitch * k for k in range(len(bars))]
    heads = {1: (band_y - 0.43, band_y - 0.13), 2: (band_y + l + 0.13, band_y + l + 0.43)}
    for x in xs:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, band_y)))
    for side, net, first, last in head_groups(bars):
        box("Metal1", xs[first] + 0.02, heads[side][0], xs[last] + w - 0.02, heads[side][1])
    for k, bar in enumerate(bars):                   # a dummy's ends joined beside it
        if bar is DUMMY:
            line = xs[k] - 0.9 if k == 0 else xs[k] + w + 0.6
            box("Metal1", line, heads[1][0], line + 0.3, heads[2][1])
            for y0, y1 in heads.values():
                box("Metal1", min(line, xs[k]), y0, max(line + 0.3, xs[k] + w), y1)
    for side, net, first, last in bar_jumps(bars):
        hx, hy = xs[first] + w / 2, sum(heads[side]) / 2
        via_stack(hx, hy, 1, 3)
        jumpers.append((BAND, "upper", net, hx, hy, 3) if side == 1 else (BAND + 1, "lower", net, hx, hy, 3))
    return xs[-1] + w


band_left = X0
res_right = bar_array(RES_BARS, RES_W, RES_L, band_left + STRIP_OUT + 1.0, RES_PITCH)
load_right = bar_array(LOAD_BARS, LOAD_W, LOAD_L, res_right + 4.0, LOAD_PITCH)


strip_and_jumper("p", "VSS", BAND, band_left, load_right + 1.0)
RIGHT = max(row_right + [load_right + 2.0])

# JUMPERS AND TRACKS
spans = {}
for index, group, net, x, y, level in jumpers:
    ty = channels[index]["track_y"][(group, net)]
    if level == 1:
        via_stack(x, y, 1, 3)
    box("Metal3", x - JUMPER / 2, min(y, ty) - 0.15, x + JUMPER / 2, max(y, ty) + 0.15)
    via_stack(x, ty, 2, 3)
    spans.setdefault((index, group, net), []).append(x)
for (index, group, net), xs in spans.items():
    if net in riser_x:
        xs = xs + [riser_x[net]]
    ty = channels[index]["track_y"][(group, net)]
    box("Metal2", min(xs) - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2)

# RISERS AND PORTS
for net, x in riser_x.items():
    ys = [channels[i]["track_y"][(g, n)] for (i, g, n) in spans if n == net]
    assert ys, f"{net} has no track"
    high = max(ys + [CELL_TOP - 3.0 * PORTS.index(net) if net in PORTS else 0.0])     # staggered labels
    box("Metal3", x - RISER / 2, min(ys) - 0.2, x + RISER / 2, high)
    for ty in ys:
        via_stack(x, ty, 2, 3)
    if net in PORTS:
        box("Metal3.pin", x - RISER / 2, high - 2.0, x + RISER / 2, high)
        top.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(x, high - 1.0)))

if __name__ == "__main__":
    canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/window_comp.gds")
