"""The pass device's VIN and VOUT straps, read from the drawn GDS.

Capacitance-only extraction cannot see a strap's resistance, so this script measures it. It follows
each net from its pin label through every metal and via of the kit (Metal1 to TopMetal1), lays the
net's shapes on a grid of `--grid` um, and solves the sheet as a resistor network: each metal with the
kit's sheet resistance (RPSQ) and each via with its own (RPV), both read from the kit's typical ITF
file. The pass device's current leaves through its stripes: the parts of the net's Metal1 over p+
Activ, each drawing a share in proportion to its length, so the fingers' current is spread evenly
along the array. The pin's own shape is held at 0 V.

It prints, for each net, the resistance that dissipates the same power (NET_res_ohm, which the build
puts into the core's netlist), the highest mean drop of any stripe at the rated 5 mA (NET_drop_mv),
and the highest current density at 20 mA into a short, the current crossing a line of the grid on one
metal over the width of that metal on the line, in mA per um of width: on any metal
(NET_density_ma_um) and on Metal1 to Metal5 (NET_thin_density_ma_um), with each metal's own on the
line before them. A missing or unreadable GDS, a net with no pin, no stripe, or a part of the
net that the grid leaves unjoined, ends with a message and exit 2, and prints no figure.
"""

import argparse
import math
import os
import re
import sys

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

import rules  # noqa: E402  (layout/, beside this script: the kit's layer table)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech")
LAYER_TABLE = os.path.join(KIT, "klayout/tech/sg13g2.lyp")
ITF = os.path.join(KIT, "parasitics/itf/sg13g2_typ.itf")
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]          # VIAS[k] joins METALS[k] and METALS[k + 1]
RATED, SHORT = 5e-3, 20e-3                                  # A
COVERED = 0.02                                              # least part of a grid square that makes a node


class StrapError(Exception):
    pass


# THE KIT'S FILES
def kit_layers(table=LAYER_TABLE):
    needed = [f"{m}.{kind}" for m in METALS for kind in ("drawing", "pin", "text")]
    needed += [f"{v}.drawing" for v in VIAS] + ["Activ.drawing", "pSD.drawing"]
    return rules.kit_layers(table, needed, StrapError)


def kit_resistances(path=ITF):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StrapError(f"cannot read the kit's ITF file {path}: {error}")
    sheet = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*?RPSQ=([\d.eE+-]+)", text)}
    via = {name: float(value) for name, value in re.findall(r"VIA\s+(\w+)\s*\{[^}]*?RPV=([\d.eE+-]+)", text)}
    missing = [m for m in METALS if m not in sheet] + [v for v in VIAS if v not in via]
    if missing:
        raise StrapError(f"{path} gives no resistance for {', '.join(missing)}")
    return sheet, via


# THE NET'S SHAPES
def read_gds(path, numbers):
    if not os.path.isfile(path):
        raise StrapError(f"{path} is missing: run make gds")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise StrapError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StrapError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    shapes, labels = {}, {}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region.insert(top.begin_shapes_rec(index))
            if name.endswith(".text"):
                labels[name] = texts(top, index)
        shapes[name] = region
    return shapes, labels, layout.dbu, top.name


def same_cell(netlist, name):
    """The extracted netlist must define the GDS's top cell, so that the figures are the signed-off cell's."""
    try:
        with open(netlist) as text:
            cells = [line.split()[1] for line in text if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    except OSError as error:
        raise StrapError(f"cannot read the netlist {netlist}: {error}")
    if name not in cells:
        raise StrapError(f"the netlist {netlist} defines no {name}, only {', '.join(cells) or 'nothing'}")


def texts(top, index):
    found = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            point = iterator.trans() * shape.text.trans.disp
            found.append((shape.text.string, point))
        iterator.next()
    return found


def follow(shapes, labels, net):
    """The net's metal on each layer, from its pin label through the vias; and the pin's own shape."""
    metal = {m: shapes[f"{m}.drawing"].merged() for m in METALS}
    start, pin = None, None
    for m in METALS:
        for text, point in labels.get(f"{m}.text", []):
            if text == net:
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                piece = metal[m].interacting(probe)
                if piece.is_empty():
                    raise StrapError(f"the label {net} on {m} lies on no {m}")
                start = (m, piece)
                pin_shape = shapes[f"{m}.pin"].interacting(probe)
                pin = (m, pin_shape if not pin_shape.is_empty() else probe)
                break
        if start:
            break
    if start is None:
        raise StrapError(f"no label {net} on any metal")
    found = {m: db.Region() for m in METALS}
    found[start[0]] = start[1]
    vias = {}
    changed = True
    while changed:
        changed = False
        for k, via in enumerate(VIAS):
            low, high = METALS[k], METALS[k + 1]
            cut = shapes[f"{via}.drawing"]
            down = metal[low].interacting(cut.interacting(found[high]))
            up = metal[high].interacting(cut.interacting(found[low]))
            for m, new in ((low, down), (high, up)):
                grown = (found[m] + new).merged()
                if grown.count() != found[m].count() or grown.area() != found[m].area():
                    found[m] = grown
                    changed = True
    for k, via in enumerate(VIAS):
        vias[via] = shapes[f"{via}.drawing"].interacting(found[METALS[k]]).interacting(found[METALS[k + 1]])
    return found, vias, pin


# THE GRID
def coverage(region, x0, y0, step, shape):
    """The part of each grid square that the region covers."""
    cover = np.zeros(shape)
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if piece.area() != box.area():
                raise StrapError(f"a shape that is not a rectangle at {box}")
            cover += square_parts(box, x0, y0, step, shape)
    return np.minimum(cover, 1.0)


def square_parts(box, x0, y0, step, shape):
    def parts(low, high, origin, count):
        edges = origin + step * np.arange(count + 1)
        return np.clip(np.minimum(edges[1:], high) - np.maximum(edges[:-1], low), 0, None) / step
    return np.outer(parts(box.bottom, box.top, y0, shape[0]), parts(box.left, box.right, x0, shape[1]))


def solve(shapes, labels, dbu, net, step_um):
    sheet, via_r = kit_resistances()
    found, vias, (pin_metal, pin_region) = follow(shapes, labels, net)
    stripes = (found["Metal1"] & shapes["Activ.drawing"] & shapes["pSD.drawing"]).merged()
    if stripes.is_empty():
        raise StrapError(f"{net} has no stripe on p+ Activ")
    extent = db.Region()
    for m in METALS:
        extent += found[m]
    box = extent.bbox()
    step = round(step_um / dbu)
    x0, y0 = box.left - step, box.bottom - step
    shape = (math.ceil(box.height() / step) + 2, math.ceil(box.width() / step) + 2)
    cover = {m: coverage(found[m], x0, y0, step, shape) for m in METALS}

    index = {}
    count = 0
    for m in METALS:
        ids = np.full(shape, -1)
        where = cover[m] > COVERED
        ids[where] = np.arange(count, count + where.sum())
        count += where.sum()
        index[m] = ids
    rows, cols, values = [], [], []

    def link(a, b, g):
        keep = (a >= 0) & (b >= 0) & (g > 0)
        rows.append(a[keep]), cols.append(b[keep]), values.append(g[keep])

    for m in METALS:                                 # within a metal, both ways
        c, ids = cover[m], index[m]
        link(ids[:, :-1], ids[:, 1:], np.minimum(c[:, :-1], c[:, 1:]) / sheet[m])
        link(ids[:-1, :], ids[1:, :], np.minimum(c[:-1, :], c[1:, :]) / sheet[m])
    for k, via in enumerate(VIAS):                   # each via at its centre's square
        cuts = np.zeros(shape)
        for polygon in vias[via].each():
            centre = polygon.bbox().center()
            cuts[(centre.y - y0) // step, (centre.x - x0) // step] += 1
        link(index[METALS[k]], index[METALS[k + 1]], cuts / via_r[via])
    a = np.concatenate(rows)
    b = np.concatenate(cols)
    g = np.concatenate(values)
    laplacian = coo_matrix((np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                           shape=(count, count)).tocsr()

    # the stripes' current, 1 A in all, and the pin's squares held at 0 V
    sink = np.zeros(count)
    pieces = []
    lengths = [max(p.bbox().width(), p.bbox().height()) for p in stripes.each()]
    for polygon, length in zip(stripes.each(), lengths):
        part = coverage(db.Region(polygon), x0, y0, step, shape) * (cover["Metal1"] > COVERED)
        if part.sum() == 0:
            raise StrapError(f"the grid misses the stripe at {polygon.bbox()}")
        nodes = index["Metal1"][part > 0]
        share = part[part > 0] / part.sum() * length / sum(lengths)
        np.add.at(sink, nodes, share)
        pieces.append((nodes, share))
    pin_part = coverage(pin_region & found[pin_metal], x0, y0, step, shape)
    held = index[pin_metal][(pin_part > 0) & (index[pin_metal] >= 0)]
    if held.size == 0:
        raise StrapError(f"the pin of {net} covers no square of the grid")

    parts, label = connected_components(laplacian, directed=False)
    joined = np.isin(label, np.unique(label[held]))
    if not joined[sink > 0].all():
        raise StrapError(f"a part of {net} that carries current is unjoined on a {step_um} um grid")
    free = np.flatnonzero(joined & ~np.isin(np.arange(count), held))
    voltage = np.zeros(count)
    voltage[free] = spsolve(laplacian[free][:, free].tocsc(), -sink[free])
    drop = -voltage                                  # V per A, from the pin to each square

    resistance = float(sink @ drop)                  # the same power as the stripes draw
    worst = max(float(share @ drop[nodes]) / share.sum() for nodes, share in pieces)
    density = {m: 0.0 for m in METALS}
    for m in METALS:                                 # current over width across each line of the grid
        c, ids = cover[m], index[m]
        v = np.where(ids >= 0, drop[np.maximum(ids, 0)], 0.0)
        for axis in (0, 1):
            first, second = (slice(None, -1), slice(1, None))
            pick = (lambda part: (part, slice(None))) if axis == 0 else (lambda part: (slice(None), part))
            width = np.minimum(c[pick(first)], c[pick(second)]) * ((ids[pick(first)] >= 0) & (ids[pick(second)] >= 0))
            current = width * np.diff(v, axis=axis) / sheet[m]                  # A per A, per square of the line
            crossing = np.abs(current.sum(axis=1 - axis))
            span = width.sum(axis=1 - axis) * step * dbu                           # um of metal on the line
            valid = span > 0
            if valid.any():
                line = (crossing[valid] / span[valid]).max() * SHORT * 1e3         # mA per um at 20 mA
                density[m] = max(density[m], line)
    return {"res_ohm": resistance, "drop_mv": worst * RATED * 1e3, "density": density,
            "stripes": len(pieces), "nodes": int(joined.sum())}


def main(arguments):
    parser = argparse.ArgumentParser(prog="straps.py")
    parser.add_argument("gds", nargs="?", default="build/gds/pass_stage.gds")
    parser.add_argument("--nets", default="VIN,VOUT")
    parser.add_argument("--grid", type=float, default=0.2, help="grid step, um")
    parser.add_argument("--spice", help="write the straps as the subcircuit pass_straps to this file")
    parser.add_argument("--netlist", help="the netlist extracted from the same layout, which must define its top cell")
    options = parser.parse_args(arguments)
    try:
        shapes, labels, dbu, name = read_gds(options.gds, kit_layers())
        if options.netlist is not None:
            same_cell(options.netlist, name)
        results = {net: solve(shapes, labels, dbu, net, options.grid) for net in options.nets.split(",")}
    except StrapError as error:
        print(f"straps: {error}", file=sys.stderr)
        return 2
    for net, result in results.items():
        name = net.lower()
        density = result["density"]
        print(f"{name}: {result['stripes']} stripes, {result['nodes']} squares of {options.grid} um; at 20 mA, "
              + ", ".join(f"{m} {density[m]:.3f}" for m in METALS) + " mA/um")
        thin = max(METALS[:-1], key=lambda m: density[m])
        print(f"{name}_res_ohm = {result['res_ohm']:.4f}")
        print(f"{name}_drop_mv = {result['drop_mv']:.3f}")
        print(f"{name}_density_ma_um = {max(density.values()):.3f}")
        print(f"{name}_thin_density_ma_um = {density[thin]:.3f}")
    if options.spice:
        os.makedirs(os.path.dirname(options.spice) or ".", exist_ok=True)
        with open(options.spice, "w") as handle:
            handle.write(f"* Generated by layout/straps.py from {options.gds} (make gds); do not edit.\n"
                         "* The pass device's straps as drawn: each the resistance that dissipates the same power\n"
                         "* as the strap does with the fingers' current spread evenly along the array.\n"
                         ".subckt pass_straps " + " ".join(f"{n.lower()}_pin {n.lower()}_array" for n in results) + "\n")
            for net, result in results.items():
                handle.write(f"R{net.lower()} {net.lower()}_pin {net.lower()}_array {result['res_ohm']:.5g}\n")
            handle.write(".ends\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
