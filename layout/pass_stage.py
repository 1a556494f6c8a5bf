import sys

from primitives import TAP, VIA, Canvas, db

# The pass stage, drawn: Mp's 200 fingers in two rows of 100 with Md's two fingers at the array's
# centroid, Mn's 50 fingers in a row of their own with the replica Mrep at its centre, the clamp,
# the EN switches, Mcp and Crep. VIN and VOUT are strapped over the array on Metal2 to Metal5 and fed
# from its middle on TopMetal1; layout/straps.py reads the straps' resistance from the GDS.

# RULES USED BY THE STRAPS AND WIRES (um)
CONT, POLY_OVER_CONT, CONT_TO_ACTIV = 0.16, 0.07, 0.30
JUMPER, TRACK, TRACK_PITCH = 0.30, 0.40, 1.00
RISER_PITCH = 1.00
GAP = 2.0                   # between devices in a row
WELL = 0.70
VIA_PITCH = 0.50            # Via2 to Via4 arrays (0.29 space inside an array)
VIA1_PITCH = 0.41           # one column of Via1 on a finger's stripe (0.22 space)
STRIPE_PAD = 0.21           # Metal1 around a column of Via1: 0.01 at its sides
TOP_VIA, TOP_VIA_PITCH = 0.42, 0.84
FEED = 5.0                  # TopMetal1 feeds, VIN and VOUT, from the array's middle
BAND_SPACE = 0.6            # between two straps on one metal

canvas = Canvas("pass_stage")
layout, top, layer = canvas.layout, canvas.top, canvas.layer
box, via_stack, contacts = canvas.box, canvas.via_stack, canvas.contacts
tap, ring = canvas.tap, canvas.ring
TM1_PIN, TM1_TEXT = layout.layer(126, 2), layout.layer(126, 25)


def pcell(kind, w, l, ng):
    return layout.create_cell({"n": "nmosHV", "p": "pmosHV"}[kind], "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


def geometry(cell, ng):
    metal = sorted(s.dbbox() for s in cell.shapes(layout.layer(8, 0)).each())
    poly = sorted(s.dbbox() for s in cell.shapes(layout.layer(5, 0)).each())
    assert len(metal) == ng + 1 and len(poly) == ng
    return [(b.left + b.right) / 2 for b in metal], [(b.left, b.right) for b in poly]


def gate_pads(x, y, w, gate_x, side):
    """Poly contacts of the gates listed, above (side "top") or below the active; returns the pad row's y."""
    c0 = y + w + CONT_TO_ACTIV if side == "top" else y - CONT_TO_ACTIV - CONT
    for left, right in gate_x:
        box("GatPoly", left + x, c0 - POLY_OVER_CONT, right + x, c0 + CONT + POLY_OVER_CONT)
        box("GatPoly", left + x, y + w if side == "top" else c0, right + x, c0 if side == "top" else y)
        contacts(left + x + POLY_OVER_CONT, c0, right + x - POLY_OVER_CONT, c0 + CONT)
    return c0


def snap(value):
    return round(value / 0.005) * 0.005


def via_array(name, x0, y0, x1, y1, size=VIA, pitch=VIA_PITCH, margin=0.1):
    """Vias of one kind filling a box, `margin` inside its edges, on the kit's 5 nm grid."""
    nx = int((x1 - x0 - 2 * margin - size) / pitch) + 1
    ny = int((y1 - y0 - 2 * margin - size) / pitch) + 1
    sx = snap((x0 + x1 - size - (nx - 1) * pitch) / 2)
    sy = snap((y0 + y1 - size - (ny - 1) * pitch) / 2)
    for i in range(nx):
        for j in range(ny):
            box(name, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


# SMALL DEVICES, wired as in layout/ea.py: each stripe and each gate bus jumps on Metal3 to a Metal2
# track in the channel between the NMOS and PMOS regions, or runs on Metal1 to its tap strip.
class Device:
    def __init__(self, name, kind, w, l, ng, stripes, gate):
        self.name, self.ng, self.w = name, ng, w / ng
        self.stripes, self.gate = stripes, gate
        assert len(stripes) == ng + 1, name
        self.cell = pcell(kind, w, l, ng)
        self.stripe_x, self.gate_x = geometry(self.cell, ng)
        self.width = self.stripe_x[-1] + 0.15

    def place(self, x, y, side, tap_to, jumpers):
        """Places the PCell with its active's lower left at (x, y), gate pads on `side`; taps run away from them."""
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y)))
        w = self.w
        c0 = gate_pads(x, y, w, self.gate_x, side)
        left = self.gate_x[0][0] + x
        right = self.gate_x[-1][1] + x
        jx = x - 0.46                                   # the gate bus's jumper, left of the device
        box("Metal1", jx - 0.2, c0 - 0.05, right, c0 + CONT + 0.05)
        assert left > jx
        jumpers.append((self.gate, jx, c0 + CONT / 2, 1))
        for sx, net in zip(self.stripe_x, self.stripes):
            sx += x
            if net == "tap":                             # straight to the ring's strip, away from the pads
                box("Metal1", sx - 0.08, tap_to, sx + 0.08, y + w if tap_to < y else y)
                continue
            vy = y + w / 2 if w < 2 else (y + w - 0.5 if side == "top" else y + 0.5)
            via_stack(sx, vy, 1, 3)
            jumpers.append((net, sx, vy, 3))
        return self


# FLOOR PLAN (um), from the bottom: the NMOS row in its substrate ring, the channel of tracks, the
# PMOS array in its well ring; Crep to the right.
RISERS = ["VSS", "VE", "ICL", "VRF", "ENB", "G", "IAD", "ENV"]
TRACKS = ["nx", "VE", "VRF", "ICL", "ENB", "G", "IAD", "ENV", "VSS"]
riser_x = {net: 1.0 + RISER_PITCH * k for k, net in enumerate(RISERS)}
RING_LEFT = riser_x[RISERS[-1]] + 2.5
X0 = RING_LEFT + TAP + 2.0

# NMOS ROW: Mn's two halves of 25 fingers with Mrep between them, then the clamp and the EN switches.
# Gates are contacted on top; sources on VSS run down on Metal1 to the ring's bottom strip.
N_BOTTOM = (0.0, TAP)
N_Y = TAP + 1.5
mn_half = ["nx" if k % 2 == 0 else "tap" for k in range(26)]            # nx ... VSS next to Mrep
NMOS = [
    Device("MnL", "n", 50, 0.5, 25, mn_half, "VE"),
    Device("Mrep", "n", 2, 0.5, 1, ["tap", "VRF"], "VRF"),
    Device("MnR", "n", 50, 0.5, 25, mn_half[::-1], "VE"),
    Device("Mcl", "n", 20, 1, 2, ["nx", "G", "nx"], "ICL"),
    Device("Mcld", "n", 1, 10, 1, ["tap", "ICL"], "ICL"),
    Device("Mcoff", "n", 1, 0.5, 1, ["tap", "ICL"], "ENB"),
    Device("Meoff", "n", 1, 0.5, 1, ["tap", "VE"], "ENB"),
]
SPACING = {"Mrep": 1.0, "MnR": 1.0}     # Mrep close to the fingers on each side
jumpers = []
x = X0
for k, device in enumerate(NMOS):
    if k:
        x += SPACING.get(device.name, GAP)
    device.place(x, N_Y, "top", N_BOTTOM[1] - 0.1, jumpers)
    x += device.width
NMOS_RIGHT = x + 1.5 + TAP
NMOS_TOP = N_Y + max(d.w for d in NMOS)

# CHANNEL OF TRACKS
track_y = {net: NMOS_TOP + 1.2 + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
N_TOP_STRIP = (track_y[TRACKS[-1]] + 0.8, track_y[TRACKS[-1]] + 0.8 + TAP)
P_BOTTOM_STRIP = (N_TOP_STRIP[1] + 2.2, N_TOP_STRIP[1] + 2.2 + TAP)

# PMOS ARRAY
# Each row: a dummy finger, 50 of Mp's fingers, one of Md's, 50 of Mp's, a dummy (two PCells of 51
# fingers and Md's own). Md's finger is drawn source left, drain right in both rows, at the array's
# centre in x, and the two rows put its two fingers about the centroid in y. Gates are contacted on
# the rows' inner sides, where G runs the array's length on Metal1 and Metal2 between the rows; the
# drains on VOUT run on past the rows' outer sides to a Metal1 bus.
W_P, L_P = 7.5, 0.45          # Mp's fingers: 300 mV dropout at 5 mA, ss cold
HALF = 50                      # Mp's fingers in each half-row: 200 in all
W_D = 7.5                      # Md's finger, one in each row: K = 100
MP_HALF = pcell("p", W_P * (HALF + 1), L_P, HALF + 1)
MD = pcell("p", W_D, L_P, 1)
mp_x, mp_gates = geometry(MP_HALF, HALF + 1)
md_x, md_gates = geometry(MD, 1)
HALF_WIDTH = mp_x[-1] + 0.15
MD_GAP = 1.0
LEFT_STRIPES = ["VIN"] + ["VIN" if k % 2 else "VOUT" for k in range(1, HALF + 2)]     # dummy, then S D S ... S
RIGHT_STRIPES = LEFT_STRIPES[::-1]

XA = X0 + 14.0                         # the array's left end; Mgoff and Mcp stand at its left
XMD = XA + HALF_WIDTH + MD_GAP
XB = XMD + md_x[-1] + 0.15 + MD_GAP
XM = XMD + (md_x[0] + md_x[-1]) / 2   # the array's middle
X_END = XB + HALF_WIDTH

R1 = P_BOTTOM_STRIP[1] + 2.0           # lower row's active
CHANNEL = 2.0
R2 = R1 + W_P + CHANNEL                # upper row's active
P_TOP_STRIP = (R2 + W_P + 2.0, R2 + W_P + 2.0 + TAP)

# The straps on each row: the half toward the channel is VIN's, the outer half VOUT's.
BUS = 0.4                              # VOUT's Metal1 bus, 0.35 um outside the active
ROWS = [
    {"y": R1, "inner": "top", "vin": (R1 + W_P / 2 + BAND_SPACE / 2, R1 + W_P - 0.3),
     "vout": (R1 - 0.85, R1 + W_P / 2 - BAND_SPACE / 2), "bus": (R1 - 0.35 - BUS, R1 - 0.35)},
    {"y": R2, "inner": "bottom", "vin": (R2 + 0.3, R2 + W_P / 2 - BAND_SPACE / 2),
     "vout": (R2 + W_P / 2 + BAND_SPACE / 2, R2 + W_P + 0.85), "bus": (R2 + W_P + 0.35, R2 + W_P + 0.35 + BUS)},
]
G_LINE = (R1 + W_P + 0.2, R2 - 0.2)    # G on Metal2 over both rows' gate buses


def stripe_vias(sx, y0, y1):
    """A finger's stripe widened to hold one column of Via1 between y0 and y1."""
    box("Metal1", sx - STRIPE_PAD / 2, y0, sx + STRIPE_PAD / 2, y1)
    via_array("Via1", sx - STRIPE_PAD / 2, y0, sx + STRIPE_PAD / 2, y1, pitch=VIA1_PITCH, margin=0.05)


for row in ROWS:
    y, inner = row["y"], row["inner"]
    y_md = y + W_P - W_D if inner == "top" else y                 # Md's active from the row's inner side
    pieces = [(XA, y, W_P, MP_HALF, mp_x, mp_gates, LEFT_STRIPES, "left"),
              (XMD, y_md, W_D, MD, md_x, md_gates, ["VIN", "G"], None),
              (XB, y, W_P, MP_HALF, mp_x, mp_gates, RIGHT_STRIPES, "right")]
    bus_x, row["VIN"], row["VOUT"] = [], [], []           # each stripe's Via1 column, drawn with its strap
    for x0, y0, height, cell, stripe_x, gate_x, nets, dummy in pieces:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
        c0 = gate_pads(x0, y0, height, gate_x, inner)
        pad = (c0 - 0.05, c0 + CONT + 0.05)
        if dummy:                                                                      # dummy's gate on VIN
            d_gate, d_stripe = (gate_x[0], stripe_x[0]) if dummy == "left" else (gate_x[-1], stripe_x[-1])
            xs = [d_stripe + x0 - 0.08, d_stripe + x0 + 0.08, d_gate[0] + x0, d_gate[1] + x0]
            box("Metal1", min(xs), pad[0], max(xs), pad[1])
            box("Metal1", d_stripe + x0 - 0.08, y + W_P / 2, d_stripe + x0 + 0.08, pad[1] if inner == "top" else pad[0])
        for sx, net in zip(stripe_x, nets):
            sx += x0
            if net == "VIN":
                row["VIN"].append((sx, max(row["vin"][0], y0), min(row["vin"][1], y0 + height)))
            elif net == "VOUT":
                row["VOUT"].append((sx, max(row["vout"][0], y), min(row["vout"][1], y + W_P)))
                edge = y if inner == "top" else y + W_P                                     # outer side
                box("Metal1", sx - 0.08, row["bus"][0] if inner == "top" else edge, sx + 0.08,
                    edge if inner == "top" else row["bus"][1])
                bus_x.append(sx)
            else:                                                                           # Md's drain on G
                box("Metal1", sx - 0.08, pad[0] if inner == "bottom" else y0, sx + 0.08, pad[1] if inner == "top" else y0 + height)
    # one G bus from the first live finger of the left half to the last of the right half
    box("Metal1", XA + mp_gates[1][0], pad[0], XB + mp_gates[HALF - 1][1], pad[1])
    box("Metal1", min(bus_x) - 0.08, row["bus"][0], max(bus_x) + 0.08, row["bus"][1])         # VOUT's Metal1 bus
    row["bus_x"], row["pad"] = (min(bus_x), max(bus_x)), pad

# G: Metal2 over the two gate buses, Via1 onto each every third gate, out to the left
box("Metal2", XA - 2.4, G_LINE[0], X_END - 0.5, G_LINE[1])
for row in ROWS:
    vy = (row["pad"][0] + row["pad"][1]) / 2
    for k in range(0, HALF, 3):
        for gx in (XA + sum(mp_gates[k + 1]) / 2, XB + sum(mp_gates[k]) / 2):
            box("Via1", gx - VIA / 2, vy - VIA / 2, gx + VIA / 2, vy + VIA / 2)
G_RISER_X = XA - 2.0
via_stack(G_RISER_X, (G_LINE[0] + G_LINE[1]) / 2, 2, 3)
jumpers.append(("G", G_RISER_X, (G_LINE[0] + G_LINE[1]) / 2, 3))


# STRAPS: VIN and VOUT on Metal2 to Metal5 over the array. Each band has its stripes' Via1 columns
# and Via2 to Via4 arrays over its whole area. VIN's two bands are joined on Metal3 to Metal5 across the
# channel (G stays on Metal2 under them); VOUT's bands lie on the rows' outer halves.
STRAP_LEFT, STRAP_RIGHT = XA - 0.2, X_END + 0.2
VIN_FEED = (XM - 1.2 - FEED, XM - 1.2)
VOUT_FEED = (XM + 1.2, XM + 1.2 + FEED)


def vias_beside(name, x0, y0, x1, y1, skip, pitch=VIA_PITCH, margin=0.1):
    """Via arrays over a band but for the feed's x range `skip`, where the feed's landing has its own."""
    if skip is None:
        via_array(name, x0, y0, x1, y1, pitch=pitch, margin=margin)
    else:
        via_array(name, x0, y0, skip[0] - 0.2, y1, pitch=pitch, margin=margin)
        via_array(name, skip[1] + 0.2, y0, x1, y1, pitch=pitch, margin=margin)


def strap(y0, y1, low, high, skip=None):
    for level in range(low, high + 1):
        box(f"Metal{level}", STRAP_LEFT, y0, STRAP_RIGHT, y1)
        if level < high:
            vias_beside(f"Via{level}", STRAP_LEFT, y0, STRAP_RIGHT, y1, skip)


def straps(net):
    for row in ROWS:
        for column in row[net]:
            stripe_vias(*column)
    if net == "VIN":
        for row in ROWS:
            strap(*row["vin"], 2, 3)
        strap(ROWS[0]["vin"][0], ROWS[1]["vin"][1], 3, 5)
    else:
        for row in ROWS:
            strap(*row["vout"], 2, 5, skip=VOUT_FEED)
            vias_beside("Via1", row["bus_x"][0], *row["bus"][:1], row["bus_x"][1], row["bus"][1], VOUT_FEED, pitch=1.0)


for net in ("VIN", "VOUT"):
    straps(net)

# FEEDS: TopMetal1 from the array's middle to the pins at the top edge
CELL_TOP = P_TOP_STRIP[1] + 4.0


def landing(x0, x1, y0, y1, low):
    """TopVia1 from Metal5 (pads) onto a feed, with stacks down to metal `low` under each via."""
    n = int((x1 - x0 - 2 * 0.42 - TOP_VIA) / TOP_VIA_PITCH) + 1
    m = max(1, int((y1 - y0 - 0.2 - TOP_VIA) / TOP_VIA_PITCH) + 1)
    sx = snap((x0 + x1 - TOP_VIA - (n - 1) * TOP_VIA_PITCH) / 2)
    sy = snap((y0 + y1 - TOP_VIA - (m - 1) * TOP_VIA_PITCH) / 2)
    for i in range(n):
        for j in range(m):
            cx, cy = sx + i * TOP_VIA_PITCH + TOP_VIA / 2, sy + j * TOP_VIA_PITCH + TOP_VIA / 2
            box("TopVia1", cx - TOP_VIA / 2, cy - TOP_VIA / 2, cx + TOP_VIA / 2, cy + TOP_VIA / 2)
            box("Metal5", cx - 0.31, cy - 0.31, cx + 0.31, cy + 0.31)
            if low < 5:
                via_stack(cx, cy, low, 5)


box("TopMetal1", VOUT_FEED[0], ROWS[0]["vout"][0] - 0.6, VOUT_FEED[1], CELL_TOP)
box("TopMetal1", VIN_FEED[0], ROWS[0]["vin"][0] - 0.6, VIN_FEED[1], CELL_TOP)
for row in ROWS:
    landing(*VOUT_FEED, *row["bus"], 1)                 # onto VOUT's bus, through its band
    band = row["vout"]
    if row is ROWS[0]:
        landing(*VOUT_FEED, row["y"] + 0.1, band[1], 2)
    else:
        landing(*VOUT_FEED, band[0], row["y"] + W_P - 0.1, 2)
landing(*VIN_FEED, ROWS[0]["vin"][0], ROWS[1]["vin"][1], 5)
landing(*VIN_FEED, *P_TOP_STRIP, 1)                     # the well's ring, from VIN's feed
for net, (x0, x1) in (("VIN", VIN_FEED), ("VOUT", VOUT_FEED)):
    top.shapes(TM1_PIN).insert(db.DBox(x0, CELL_TOP - 2.0, x1, CELL_TOP))
    top.shapes(TM1_TEXT).insert(db.DText(net, db.DTrans((x0 + x1) / 2, CELL_TOP - 1.0)))

# MGOFF AND MCP, at the upper row's left in the same well: gates below, VIN stripes up to the ring
PMOS_SMALL = [
    Device("Mgoff", "p", 2, 0.5, 1, ["tap", "G"], "ENV"),
    Device("Mcp", "p", 0.6, 0.65, 1, ["tap", "IAD"], "G"),
]
x = XA - 4.0
for device in reversed(PMOS_SMALL):
    x -= device.width
    device.place(x, R2, "bottom", P_TOP_STRIP[0] + 0.1, jumpers)
    x -= GAP
P_LEFT = RING_LEFT
P_RIGHT = X_END + 1.5 + TAP
assert x > P_LEFT + TAP + 1.0

# RINGS AND WELL
ring("p", RING_LEFT, NMOS_RIGHT, [N_BOTTOM, N_TOP_STRIP])
ring("n", P_LEFT, P_RIGHT, [P_BOTTOM_STRIP, P_TOP_STRIP])
box("NWell", P_LEFT - WELL, P_BOTTOM_STRIP[0] - WELL, P_RIGHT + WELL, P_TOP_STRIP[1] + WELL)


# CREP: 26 um square of MIM on VRF, right of both rings; its top plate through TopMetal1 to a stack
def capacitor(net, side, x, y):
    (bx, by), (tx, ty) = canvas.cmim(side, x, y)
    jumpers.append(("VSS", bx, by, 3))
    jumpers.append((net, tx, ty, 3))


CAP_X = max(NMOS_RIGHT, P_RIGHT + WELL) + 5.0
capacitor("VRF", 26, CAP_X, 3.0)
RIGHT = CAP_X + 27.0
box("ThickGateOx", RING_LEFT - 1.0, -1.0, P_RIGHT + 1.0, P_TOP_STRIP[1] + 1.2)

# JUMPERS, TRACKS AND PORTS
spans = {}
for net, jx, jy, level in jumpers:
    ty = track_y[net]
    if level == 1:
        via_stack(jx, jy, 1, 3)
    box("Metal3", jx - JUMPER / 2, min(jy, ty) - 0.15, jx + JUMPER / 2, max(jy, ty) + 0.15)
    via_stack(jx, ty, 2, 3)
    spans.setdefault(net, []).append(jx)
for net, x in riser_x.items():
    spans.setdefault(net, []).append(x)
    ty = track_y[net]
    high = ty + 2.5
    box("Metal3", x - 0.2, ty - 0.2, x + 0.2, high)
    via_stack(x, ty, 2, 3)
    box("Metal3.pin", x - 0.2, high - 2.0, x + 0.2, high)
    top.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(x, high - 1.0)))
for net, xs in spans.items():
    ty = track_y[net]
    box("Metal2", min(xs) - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2)
# the substrate ring takes VSS where its track crosses the ring's left column
ty = track_y["VSS"]
box("Metal1", RING_LEFT, ty - 0.2, RING_LEFT + TAP, ty + 0.2)
box("Via1", RING_LEFT + TAP / 2 - VIA / 2, ty - VIA / 2, RING_LEFT + TAP / 2 + VIA / 2, ty + VIA / 2)

if __name__ == "__main__":
    canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pass_stage.gds")
