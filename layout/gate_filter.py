"""The gate filter's layout (cells/gate_filter.sch), drawn with the kit's PCells.

R1 (rppd 1 um x 384 um) as eight bars of 48 um in series with a shorted dummy at each end, on a
substrate tie strip; C1 (cmim 28 um x 28 um) beside them, its top plate on GF, its bottom plate on
VIN. Each terminal jumps down on Metal3 to a Metal2 track under the strip; the tracks end at Metal3
risers at the left, where the ports are labelled.
"""
import sys

from primitives import TAP, Canvas, db

canvas = Canvas("gate_filter")
layout, top, layer = canvas.layout, canvas.top, canvas.layer
box, via_stack, tap = canvas.box, canvas.via_stack, canvas.tap

PORTS = ["VSS", "VIN", "GF", "G"]
riser_x = {net: 1.0 + k for k, net in enumerate(PORTS)}
track_y = {net: 1.0 + k for k, net in enumerate(PORTS)}
BAR_W, BAR_L, BAR_PITCH, BARS = 1, 48, 2.0, 8
BAR_Y = 8.0
BAR_X = 8.0
jumpers = []                                           # (net, x, y): a Metal3 stack at (x, y)

# R1: G at the first bar's lower end, GF at the last's; a dummy at each end with its ends joined
nets = ["G"] + [f"r{k}" for k in range(1, BARS)] + ["GF"]
bars = [("VSS", "VSS")] + [(nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k]) for k in range(BARS)]
bars += [("VSS", "VSS")]
cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{BAR_W}u", "l": f"{BAR_L}u", "b": 0})
heads = [(BAR_Y - 0.43, BAR_Y - 0.13), (BAR_Y + BAR_L + 0.13, BAR_Y + BAR_L + 0.43)]
xs = [BAR_X + BAR_PITCH * k for k in range(len(bars))]
for x in xs:
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, BAR_Y)))
for side in (0, 1):                                    # neighbours on one net joined at their heads
    for k in range(1, len(bars) - 2):
        if bars[k][side] == bars[k + 1][side]:
            box("Metal1", xs[k] + 0.02, heads[side][0], xs[k + 1] + BAR_W - 0.02, heads[side][1])
for k, line in ((0, xs[0] - 0.9), (len(bars) - 1, xs[-1] + BAR_W + 0.6)):
    box("Metal1", line, heads[0][0], line + 0.3, heads[1][1])
    for y0, y1 in heads:
        box("Metal1", min(line, xs[k]), y0, max(line + 0.3, xs[k] + BAR_W), y1)
head_y = sum(heads[0]) / 2
jumpers += [("G", xs[1] + BAR_W / 2, head_y), ("GF", xs[BARS] + BAR_W / 2, head_y),
            ("VSS", xs[0] + BAR_W / 2, head_y), ("VSS", xs[-1] + BAR_W / 2, head_y)]

# substrate tie under the bars (the rppd bodies' VSS); its pSD stays 0.31 um from their EXTBlock
STRIP = (BAR_Y - 1.3 - TAP, BAR_Y - 1.3)
tap("p", xs[0] - 1.5, STRIP[0], xs[-1] + BAR_W + 1.5, STRIP[1])
jumpers.append(("VSS", xs[0] - 1.1, sum(STRIP) / 2))

# C1: top plate through TopMetal1 to a stack at its left, bottom plate through a Metal5 tab below
CAP = 28
cx, cy = xs[-1] + BAR_W + 7.0, BAR_Y + 2.6
cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP}u", "l": f"{CAP}u"})
top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(cx, cy)))
box("Metal5", cx - 0.6, cy - 2.6, cx + 2.4, cy - 0.6)
via_stack(cx + 0.9, cy - 1.6, 3, 5)
sx, sy = cx - 2.6, cy + 2.0
via_stack(sx, sy, 3, 5)
box("Metal5", sx - 0.31, sy - 0.31, sx + 0.31, sy + 0.31)
box("TopVia1", sx - 0.21, sy - 0.21, sx + 0.21, sy + 0.21)
box("TopMetal1", sx - 0.82, sy - 0.82, cx + 3.0, sy + 0.82)

# JUMPERS, TRACKS, RISERS AND PORTS
for net, x, y in jumpers:
    via_stack(x, y, 1, 3)
jumpers += [("VIN", cx + 0.9, cy - 1.6), ("GF", sx, sy)]
spans = {net: [riser_x[net]] for net in PORTS}
for net, x, y in jumpers:
    ty = track_y[net]
    box("Metal3", x - 0.15, ty - 0.15, x + 0.15, y + 0.15)
    via_stack(x, ty, 2, 3)
    spans[net].append(x)
TOP = BAR_Y + BAR_L + 2.0
for k, net in enumerate(PORTS):
    ty, x = track_y[net], riser_x[net]
    box("Metal2", min(spans[net]) - 0.2, ty - 0.2, max(spans[net]) + 0.2, ty + 0.2)
    high = TOP - 4.0 * k
    box("Metal3", x - 0.2, ty - 0.2, x + 0.2, high)
    via_stack(x, ty, 2, 3)
    box("Metal3.pin", x - 0.2, high - 2.0, x + 0.2, high)
    top.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(x, high - 1.0)))

if __name__ == "__main__":
    canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gate_filter.gds")
